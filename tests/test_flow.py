import importlib.util
import shutil

import pytest

from tests.test_measure import ROOT

SPEC = importlib.util.spec_from_file_location("flow", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# corner slack

def test_slack_worst_of_both_corners():
    assert flow.parse_slack(case("flow_slack.txt")) == {"setup": 29.8908, "hold": 0.1591}
    assert flow.parse_slack(case("flow_slack_reversed.txt")) == {"setup": 8.75, "hold": -0.042}


def test_slack_line_order_does_not_matter():
    lines = case("flow_slack.txt").splitlines()
    assert flow.parse_slack("\n".join(reversed(lines))) == flow.parse_slack("\n".join(lines))


def test_slack_missing_corner_fails():
    with pytest.raises(flow.ParseError, match="no hold slack for corner fast"):
        flow.parse_slack(case("flow_slack_missing.txt"))
    with pytest.raises(flow.ParseError, match="no setup slack for corner slow"):
        flow.parse_slack("")


def test_slack_garbled_or_unconstrained_fails():
    with pytest.raises(flow.ParseError, match="unread slack line"):
        flow.parse_slack(case("flow_slack_garbled.txt"))
    with pytest.raises(flow.ParseError, match="unconstrained"):
        flow.parse_slack(case("flow_slack_unconstrained.txt"))
    with pytest.raises(flow.ParseError, match="given twice"):
        flow.parse_slack(case("flow_slack.txt") + "slow hold 0.7\n")


# violations

def test_violations_from_last_counts():
    assert flow.parse_violations(case("flow_route.txt")) == 3


def test_violations_missing_or_garbled_count_fails():
    with pytest.raises(flow.ParseError, match="no antenna violation count"):
        flow.parse_violations(case("flow_route_noantenna.txt"))
    with pytest.raises(flow.ParseError, match="unread routing violation line"):
        flow.parse_violations(case("flow_route_garbled.txt"))


# power

def test_power_larger_corner_in_both_orders():
    text = case("flow_power.txt")
    assert flow.parse_power(text) == pytest.approx(22.5)
    slow, fast = text.split("Corner: fast")
    assert flow.parse_power("Corner: fast" + fast + "\n" + slow) == pytest.approx(22.5)
    swapped = text.replace("1.50e-05 100.0%", "3.10e-05 100.0%")
    assert flow.parse_power(swapped) == pytest.approx(31.0)


def test_power_missing_or_garbled_fails():
    slow = case("flow_power.txt").split("Corner: fast")[0]
    with pytest.raises(flow.ParseError, match="no total power for corner fast"):
        flow.parse_power(slow)
    with pytest.raises(flow.ParseError, match="unread power line"):
        flow.parse_power(case("flow_power.txt").replace("2.25e-05 100.0%", "2.25e-05"))


# whole script against a stand-in flow

def place_reports(work):
    reports = flow.design_folder(work, "reports")
    logs = flow.design_folder(work, "logs")
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_slack.txt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_route.txt", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_power.txt", reports / "6_finish.rpt")


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    home = tmp_path / "flow_home"
    home.mkdir()
    monkeypatch.setenv("FLOW_HOME", str(home))
    return home


def test_main_prints_figures(tmp_path, stand_in, capsys):
    work = tmp_path / "work"
    reports = flow.design_folder("$(WORK_HOME)", "reports")
    logs = flow.design_folder("$(WORK_HOME)", "logs")
    (stand_in / "Makefile").write_text(
        "all:\n"
        "\t@echo slack = 99\n"
        f"\tmkdir -p {reports} {logs}\n"
        f"\tcp {CASES / 'flow_slack.txt'} {reports}/6_corner_slack.rpt\n"
        f"\tcp {CASES / 'flow_route.txt'} {logs}/5_2_route.log\n"
        f"\tcp {CASES / 'flow_power.txt'} {reports}/6_finish.rpt\n")
    assert flow.main([str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 29.8908", "hold_slack_ns = 0.1591", "violations = 3",
                                                  "power_uw = 22.50"]
    assert "slack = 99" in (work / "flow.log").read_text()


def test_main_fails_with_the_flow(tmp_path, stand_in, capsys):
    (stand_in / "Makefile").write_text("all:\n\t@echo routing stopped\n\t@exit 3\n")
    assert flow.main([str(tmp_path / "work")]) == 1
    assert "flow failed with exit code 2" in capsys.readouterr().err


def test_main_fails_on_a_missing_report(tmp_path, stand_in, capsys):
    (stand_in / "Makefile").write_text("all:\n\t@true\n")
    assert flow.main([str(tmp_path / "work")]) == 1
    assert "missing report" in capsys.readouterr().err


def test_main_clears_an_earlier_run(tmp_path, stand_in, capsys):
    work = tmp_path / "work"
    place_reports(work)
    (stand_in / "Makefile").write_text("all:\n\t@true\n")
    assert flow.main([str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_flow_home(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main([str(tmp_path / "work")]) == 1
    assert "FLOW_HOME is not set" in capsys.readouterr().err


def test_main_refuses_the_source_tree(capsys):
    assert flow.main([str(ROOT / "flow")]) == 2
