"""Running ngspice on the kit outside signoff, for block benches and sweeps."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CONFIG = ROOT / "signoff" / "soave.toml"

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="typical", cap="typical"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-40, res="high", cap="high"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=125, res="low", cap="low"),
    "ff_hot_rhigh": dict(process="ff", vdd=1.98, temp=125, res="high", cap="high"),

    # crossings of the specification's ranges, run outside signoff
    "ss_cold_rlow": dict(process="ss", vdd=1.62, temp=-40, res="low", cap="low"),
    "ss_hot": dict(process="ss", vdd=1.62, temp=125, res="high", cap="high"),
    "ff_hot_1v62": dict(process="ff", vdd=1.62, temp=125, res="low", cap="low"),
    "ff_hot_1v62_rhigh": dict(process="ff", vdd=1.62, temp=125, res="high", cap="high"),
    "ff_cold": dict(process="ff", vdd=1.98, temp=-40, res="low", cap="low"),
    "sf_cold": dict(process="sf", vdd=1.8, temp=-40, res="typical", cap="typical"),
    "sf_hot": dict(process="sf", vdd=1.8, temp=125, res="typical", cap="typical"),
    "fs_cold": dict(process="fs", vdd=1.8, temp=-40, res="typical", cap="typical"),
    "fs_hot": dict(process="fs", vdd=1.8, temp=125, res="typical", cap="typical"),
}


class SimulationError(RuntimeError):
    pass


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SimulationError(f"no section {name} in {path}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(process="tt", res="typical", cap="typical", mismatch=False):
    """The kit's model cards for one corner, with the passive corner swapped in as signoff does."""
    text = "\n".join(_section(COMBINED, process + ("_mm" if mismatch else "")))
    if res != "typical":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text


def spice_options(config=CONFIG):
    """The [spice] options of the signoff configuration, which every run must share."""
    spice = tomllib.loads(Path(config).read_text()).get("spice", {})
    # only options can be carried into a kit run, so refuse a configuration that needs more
    if set(spice) - {"options"}:
        raise SimulationError(f"[spice] in {config} has {sorted(set(spice) - {'options'})}, which kit runs do not apply")
    return spice.get("options", "")


def spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    return folder


ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|could not find a valid modelname|"
                   r"Unable to open|no such vector", re.M)


def run(body, folder, name="run", process="tt", vdd=1.8, temp=27, res="typical", cap="typical", seed=None, timeout=1800,
        options=""):
    """Run a deck body (no title, models or .end) at one corner in its own folder; returns the log text."""
    folder = spiceinit(folder)
    header = [f"* {name}", model_lines(process, res, cap, seed is not None), f".option seed={seed or 1} {options}".rstrip(),
              f".temp {temp}", f".param vdd={vdd}"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(header) + "\n" + body + "\n.end\n")
    return run_deck(deck, timeout)


def run_deck(deck, timeout=1800):
    """ngspice in batch on a whole deck, in its folder made by spiceinit; the log lands beside it as NAME.log."""
    deck = Path(deck)
    folder = deck.parent
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice ran past {timeout} s on {deck}") from error
    text = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        bad = [line for line in text.split("\n") if ERROR.search(line)][:3]
        raise SimulationError(f"ngspice failed on {deck}: {bad or 'exit ' + str(done.returncode)}")
    return text


def figures(text):
    """The 'name = number' lines that a run printed."""
    return [line.strip() for line in text.splitlines() if re.match(r"\s*\w+\s*=\s*[-+0-9.]", line)]


def main(argv=None):
    """python3 -m soave.kit BODY [CORNER]: a block bench body at one corner, with signoff's [spice] options."""
    args = list(sys.argv[1:] if argv is None else argv)
    if len(args) not in (1, 2) or (len(args) == 2 and args[1] not in CORNERS):
        print(f"usage: python3 -m soave.kit BODY [{'|'.join(CORNERS)}]", file=sys.stderr)
        return 2
    path = Path(args[0])
    corner = args[1] if len(args) == 2 else "tt"
    try:
        body = path.read_text().replace("$ROOT", str(ROOT))
        text = run(body, ROOT / "build" / "blocks" / f"{path.stem}_{corner}", path.stem, options=spice_options(),
                   **CORNERS[corner])
    except (SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures(text)))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
