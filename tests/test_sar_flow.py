"""Tests of the SAR logic flow's report reader"""

import subprocess
from pathlib import Path

import pytest

from benches import sar_flow
from benches.sar_flow import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "sar_flow"
GOOD = CASES / "good"


def good_text():
    return (GOOD / "sar_flow.rpt").read_text()


def figures_of(tmp_path, report=None, drc=None, log=None, case=GOOD):
    """Figures of a case, with any of its three files replaced by the text given."""
    paths = []
    for name, text in (("sar_flow.rpt", report), ("5_route_drc.rpt", drc), ("5_2_route.log", log)):
        if text is None:
            paths.append(case / name)
        else:
            path = tmp_path / name
            path.write_text(text)
            paths.append(path)
    return sar_flow.figures(*paths)


def set_slack(text, title, value):
    lines = text.split("\n")
    index = lines.index(f"== {title}")
    words = lines[index + 1].split()
    lines[index + 1] = " ".join(words[:3] + [value])
    return "\n".join(lines)


def test_good_report_gives_its_figures():
    values = sar_flow.figures(GOOD / "sar_flow.rpt", GOOD / "5_route_drc.rpt", GOOD / "5_2_route.log")
    assert values["setup_slack_ns"] == pytest.approx(5.0807)
    assert values["hold_slack_ns"] == pytest.approx(0.1297)
    assert values["violations"] == 0
    assert values["power_uw"] == pytest.approx(20.39841)
    assert values["electrical_violations"] == 0


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worst_slack_is_taken_at_either_corner(tmp_path, check, worse):
    better = "fast" if worse == "slow" else "slow"
    text = set_slack(good_text(), f"{check} {worse}", "1.2500")
    text = set_slack(text, f"{check} {better}", "3.7500")
    values = figures_of(tmp_path, report=text)
    assert values[f"{check}_slack_ns"] == pytest.approx(1.25)


def test_negative_slack_is_read_with_its_sign(tmp_path):
    values = figures_of(tmp_path, report=set_slack(good_text(), "hold fast", "-0.0420"))
    assert values["hold_slack_ns"] == pytest.approx(-0.042)


def test_router_violations_are_counted():
    paths = (GOOD / "sar_flow.rpt", CASES / "route_violations" / "5_route_drc.rpt",
             CASES / "route_violations" / "5_2_route.log")
    values = sar_flow.figures(*paths)
    assert values["violations"] == 90


def test_antenna_violations_add_to_the_router_ones(tmp_path):
    text = good_text().replace("antenna violations 0", "antenna violations 3")
    drc = (CASES / "route_violations" / "5_route_drc.rpt").read_text()
    log = (CASES / "route_violations" / "5_2_route.log").read_text()
    assert figures_of(tmp_path, report=text, drc=drc, log=log)["violations"] == 93


def test_drc_report_and_log_that_disagree_fail(tmp_path):
    drc = (CASES / "route_violations" / "5_route_drc.rpt").read_text()
    with pytest.raises(ReportError, match="90 violations listed against 0"):
        figures_of(tmp_path, drc=drc)


def test_power_is_read_in_microwatts(tmp_path):
    text = good_text().replace("2.039841e-05 100.0%", "2.039841e-03 100.0%")
    assert figures_of(tmp_path, report=text)["power_uw"] == pytest.approx(2039.841)


# Fanout violation as OpenSTA reports it
FANOUT = """max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
clkbuf_0_clk/X                            8     16     -8 (VIOLATED)
"""


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_electrical_violation_is_counted_at_either_corner(tmp_path, corner):
    text = good_text().replace(f"== electrical {corner}\n", f"== electrical {corner}\n{FANOUT}")
    assert figures_of(tmp_path, report=text)["electrical_violations"] == 1


def test_unknown_electrical_line_fails(tmp_path):
    text = good_text().replace("== electrical fast\n", "== electrical fast\nmax slew table not found\n")
    with pytest.raises(ReportError, match="not understood"):
        figures_of(tmp_path, report=text)


@pytest.mark.parametrize("title", ["activity typical", "electrical slow", "electrical fast", "setup slow", "setup fast", "hold slow", "hold fast", "power typical", "antennas"])
def test_missing_section_fails(tmp_path, title):
    text = good_text().replace(f"== {title}\n", f"== {title} left out\n")
    with pytest.raises(ReportError, match=f"no section '{title}'"):
        figures_of(tmp_path, report=text)


def test_stopped_report_fails():
    stopped = CASES / "stopped"
    with pytest.raises(ReportError, match="no section '(power typical|antennas)'"):
        sar_flow.figures(stopped / "sar_flow.rpt", GOOD / "5_route_drc.rpt", GOOD / "5_2_route.log")


def test_stopped_route_fails():
    stopped = CASES / "stopped"
    with pytest.raises(ReportError, match="did not finish"):
        sar_flow.figures(GOOD / "sar_flow.rpt", stopped / "5_route_drc.rpt", stopped / "5_2_route.log")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="no such report"):
        sar_flow.figures(tmp_path / "sar_flow.rpt", GOOD / "5_route_drc.rpt", GOOD / "5_2_route.log")


@pytest.mark.parametrize("value", ["INF", "nan", "5.08ns", ""])
def test_garbled_slack_fails(tmp_path, value):
    with pytest.raises(ReportError):
        figures_of(tmp_path, report=set_slack(good_text(), "setup slow", value))


def test_second_slack_line_fails(tmp_path):
    text = good_text().replace("== hold slow\n", "== hold slow\nworst slack min 9.0000\n")
    with pytest.raises(ReportError, match="not one line"):
        figures_of(tmp_path, report=text)


def test_unparsed_drc_line_fails(tmp_path):
    drc = (CASES / "route_violations" / "5_route_drc.rpt").read_text() + "something else\n"
    log = (CASES / "route_violations" / "5_2_route.log").read_text()
    with pytest.raises(ReportError, match="not a line of a violation"):
        figures_of(tmp_path, drc=drc, log=log)


def test_power_on_unannotated_pins_fails(tmp_path):
    text = good_text().replace("unannotated     0", "unannotated     12")
    with pytest.raises(ReportError, match="12 pins have no activity"):
        figures_of(tmp_path, report=text)


def test_power_on_default_activity_fails(tmp_path):
    text = good_text().replace("== activity typical\n", "== activity typical\ndefault 40\n")
    with pytest.raises(ReportError, match="not understood"):
        figures_of(tmp_path, report=text)


def test_power_without_total_fails(tmp_path):
    text = "\n".join(line for line in good_text().split("\n") if not line.startswith("Total"))
    with pytest.raises(ReportError, match="Total"):
        figures_of(tmp_path, report=text)


def test_stopped_flow_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(sar_flow.subprocess, "run", lambda *args, **options: subprocess.CompletedProcess(args, 2))
    assert sar_flow.main([str(tmp_path)]) == 1


def test_flow_without_reports_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(sar_flow.subprocess, "run", lambda *args, **options: subprocess.CompletedProcess(args, 0))
    assert sar_flow.main([str(tmp_path)]) == 1
