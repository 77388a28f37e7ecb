import importlib.util

import pytest

from tests.test_measure import ROOT

SPEC = importlib.util.spec_from_file_location("merge_parallel", ROOT / "scripts" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_parallel)

NETLIST = """* soave_preamp, extracted by Magic
.subckt soave_preamp VDDA VSSA VIN OUTN TAIL
X0 tail VIN OUTN tail sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.29 as=1.2k ps=8.38k w=40 l=1.5
X1 OUTN VIN tail tail sky130_fd_pr__pfet_01v8_lvt ad=2 pd=10 as=3 ps=20 w=40 l=1.5
X2 OUTN VSSA VSSA sky130_fd_pr__res_high_po_2p85 l=28.2
X3 tail VIN OUTN tail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=20 l=1.5
C0 OUTN VSSA 7.7f
.ends soave_preamp
"""


def test_parallel_fingers_joined_with_junctions_kept_by_node():
    merged = merge_parallel.merge(NETLIST.splitlines())
    joined = [line for line in merged if line.startswith("X0 ")]
    assert len(joined) == 1
    words = dict(word.split("=") for word in joined[0].split()[6:])
    assert joined[0].split()[1:5] == ["tail", "VIN", "OUTN", "tail"]
    assert (words["m"], words["mult"]) == ("2", "2")
    # X1 is drawn the other way round, so its source junction (3) joins the group's drain (tail)
    assert float(words["ad"]) == pytest.approx((5.8 + 3) / 2)
    assert float(words["as"]) == pytest.approx((1200 + 2) / 2)
    assert float(words["ps"]) == pytest.approx((8380 + 10) / 2)
    assert not any(line.startswith("X1 ") for line in merged)


def test_other_width_resistor_and_capacitor_kept():
    merged = merge_parallel.merge(NETLIST.splitlines())
    assert any(line.startswith("X3 ") and "w=20" in line and " m=" not in line for line in merged)
    assert any(line.startswith("X2 ") for line in merged)
    assert "C0 OUTN VSSA 7.7f" in merged
    assert merged[-1] == ".ends soave_preamp"


def test_scale_suffixes():
    assert merge_parallel.number("1.2k") == pytest.approx(1200)
    assert merge_parallel.number("3meg") == pytest.approx(3e6)
    assert merge_parallel.number("40") == 40


def test_garbled_or_truncated_netlist_fails(tmp_path):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge([NETLIST.splitlines()[2].replace("ad=5.8", "ad=five")])
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge([NETLIST.splitlines()[2].replace(" w=40", "")])
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(NETLIST.splitlines()[:4]) + "\n")
    assert merge_parallel.main([str(cut), str(tmp_path / "out.spice")]) == 1
    assert merge_parallel.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
