import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "flow_report.py"
CASES = ROOT / "tests" / "cases" / "flow"

ROUTE_CLEAN = (CASES / "route_clean.log").read_text()
ROUTE_DIRTY = (CASES / "route_dirty.log").read_text()
DRC_CLEAN = (CASES / "drc_clean.rpt").read_text()
DRC_DIRTY = (CASES / "drc_dirty.rpt").read_text()
CORNERS = (CASES / "corners.rpt").read_text()


def run(tmp_path, route=ROUTE_CLEAN, drc=DRC_CLEAN, timing=CORNERS):
    files = {}
    for name, text in (("route.log", route), ("drc.rpt", drc), ("corners.rpt", timing)):
        if text is not None:
            (tmp_path / name).write_text(text)
        files[name] = tmp_path / name
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--route-log", str(files["route.log"]), "--drc-report", str(files["drc.rpt"]),
         "--timing-report", str(files["corners.rpt"])],
        capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def fails(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


# known answers
def test_clean_run(tmp_path):
    values = figures(run(tmp_path))
    assert values == {"route_violations": 0, "setup_slack_ns": 23.167, "hold_slack_ns": 0.133}


def test_violations_counted_after_the_last_iteration(tmp_path):
    values = figures(run(tmp_path, route=ROUTE_DIRTY, drc=DRC_DIRTY))
    assert values["route_violations"] == 3


def test_count_of_the_last_routing_run(tmp_path):
    values = figures(run(tmp_path, route=ROUTE_CLEAN + ROUTE_DIRTY, drc=DRC_DIRTY))
    assert values["route_violations"] == 3
    values = figures(run(tmp_path, route=ROUTE_DIRTY + ROUTE_CLEAN))
    assert values["route_violations"] == 0


# signs
def test_negative_setup_slack(tmp_path):
    timing = CORNERS.replace("23.167   slack (MET)", "-1.250   slack (VIOLATED)")
    assert figures(run(tmp_path, timing=timing))["setup_slack_ns"] == -1.25


def test_negative_hold_slack(tmp_path):
    timing = CORNERS.replace(" 0.133   slack (MET)", "-0.041   slack (VIOLATED)")
    values = figures(run(tmp_path, timing=timing))
    assert values["hold_slack_ns"] == -0.041
    assert values["setup_slack_ns"] == 23.167


# worst of the groups, in both orders
def test_worst_group_second(tmp_path):
    timing = CORNERS.replace("23.920   slack", "30.000   slack").replace("23.167   slack", " 2.500   slack")
    assert figures(run(tmp_path, timing=timing))["setup_slack_ns"] == 2.5


def test_worst_group_first(tmp_path):
    timing = CORNERS.replace("23.920   slack", " 2.500   slack").replace("23.167   slack", "30.000   slack")
    assert figures(run(tmp_path, timing=timing))["setup_slack_ns"] == 2.5


def test_hold_not_taken_from_setup(tmp_path):
    timing = CORNERS.replace(" 0.133   slack", " 9.000   slack")
    assert figures(run(tmp_path, timing=timing))["hold_slack_ns"] == 9.0


# missing or garbled input
def test_missing_timing_report(tmp_path):
    fails(run(tmp_path, timing=None), "no such report")


def test_missing_drc_report(tmp_path):
    fails(run(tmp_path, drc=None), "no such report")


def test_missing_hold_section(tmp_path):
    fails(run(tmp_path, timing=CORNERS.split("\n\n=====")[0]), "no section 'hold fast'")


def test_section_without_paths(tmp_path):
    header, _ = CORNERS.split("Startpoint: settle_done")
    fails(run(tmp_path, timing=header + "No paths found.\n"), "has no path")


def test_garbled_slack(tmp_path):
    fails(run(tmp_path, timing=CORNERS.replace("0.133   slack (MET)", "0.1#3   slack (MET)")), "slack lines")


def test_path_at_the_wrong_corner(tmp_path):
    fails(run(tmp_path, timing=CORNERS.replace("Corner: fast", "Corner: slow")), "not at corner fast")


def test_route_not_completed(tmp_path):
    route = ROUTE_CLEAN.replace("[INFO DRT-0198] Complete detail routing.", "")
    fails(run(tmp_path, route=route), "completed")


def test_route_without_count(tmp_path):
    route = "\n".join(line for line in ROUTE_CLEAN.splitlines() if "DRT-0199" not in line)
    fails(run(tmp_path, route=route), "no violation count")


@pytest.mark.parametrize("route, drc", [(ROUTE_CLEAN, DRC_DIRTY), (ROUTE_DIRTY, DRC_CLEAN)])
def test_log_and_drc_report_disagree(tmp_path, route, drc):
    fails(run(tmp_path, route=route, drc=drc), "DRC report lists")


def test_drc_report_garbled(tmp_path):
    fails(run(tmp_path, drc="Metal Spacing on Metal2\n"), "no violation entry")
