"""Tests of flow/read_reports.py."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import read_reports as rr  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def log(msg):
    print(f"[test_flow] {msg}", file=sys.stderr, flush=True)


def text(name):
    return (CASES / name).read_text()


def work(tmp_path, corners, drc, finish):
    """A WORK_HOME holding the three reports where the flow writes them."""
    rep = tmp_path / "reports" / "asap7" / "beglo_ctrl" / "base"
    rep.mkdir(parents=True)
    for src, dst in ((corners, "6_corners.rpt"), (drc, "5_route_drc.rpt"),
                     (finish, "6_finish.rpt")):
        if src is not None:
            shutil.copy(CASES / src, rep / dst)
    return tmp_path


# Read each corner's worst slack and violators, the slow corner worse in setup and violators.
def test_corners_slow_worse():
    log("corners: slow worse in setup and electrical, fast worse in hold")
    c = rr.read_corners(text("corners_slow_worse.rpt"))
    assert c["slow"] == {"setup": -31.36, "hold": 168.30, "electrical": 2}
    assert c["fast"] == {"setup": 692.20, "hold": 63.87, "electrical": 0}


# Read the same with the order turned: the fast corner worse in setup and violators.
def test_corners_fast_worse():
    log("corners: fast worse in setup and electrical, slow worse in hold")
    c = rr.read_corners(text("corners_fast_worse.rpt"))
    assert c["slow"] == {"setup": 512.40, "hold": 12.50, "electrical": 0}
    assert c["fast"] == {"setup": -4.75, "hold": 70.00, "electrical": 3}


# Count one DRC violation for each 'violation type:' entry.
def test_drc_count():
    log("drc: three entries, and an empty report")
    assert rr.read_drc(text("route_drc.rpt")) == 3
    assert rr.read_drc("") == 0


# Take each corner's total power from the report_power section alone, in both orders.
def test_power_both_orders():
    log("power: fast larger, then slow larger")
    assert rr.read_power(text("finish_fast_larger.rpt")) == {"slow": 5.13e-4, "fast": 8.19e-4}
    assert rr.read_power(text("finish_slow_larger.rpt")) == {"slow": 9.07e-4, "fast": 2.50e-4}


# Pick the worst of both corners for each figure, whichever corner holds it.
def test_figures_pick_worst():
    log("figures: the worst of both corners")
    drc = rr.read_drc(text("route_drc.rpt"))
    a = rr.figures(rr.read_corners(text("corners_slow_worse.rpt")), drc,
                   rr.read_power(text("finish_fast_larger.rpt")))
    assert a == pytest.approx({"setup_slack_ps": -31.36, "hold_slack_ps": 63.87,
                               "drc_violations": 3, "electrical_violations": 2,
                               "logic_power_uw": 819.0})
    b = rr.figures(rr.read_corners(text("corners_fast_worse.rpt")), 0,
                   rr.read_power(text("finish_slow_larger.rpt")))
    assert b == pytest.approx({"setup_slack_ps": -4.75, "hold_slack_ps": 12.50,
                               "drc_violations": 0, "electrical_violations": 3,
                               "logic_power_uw": 907.0})


# Fail on a section or a corner missing.
@pytest.mark.parametrize("reader,case", [(rr.read_corners, "corners_no_fast_hold.rpt"),
                                         (rr.read_power, "finish_no_fast.rpt")])
def test_missing_section_fails(reader, case):
    log(f"missing section: {case}")
    with pytest.raises(rr.ReportError):
        reader(text(case))


# Fail on a line the reader can't take.
@pytest.mark.parametrize("reader,case", [(rr.read_corners, "corners_garbled.rpt"),
                                         (rr.read_drc, "route_drc_garbled.rpt"),
                                         (rr.read_power, "finish_garbled.rpt")])
def test_unparsed_line_fails(reader, case):
    log(f"unparsed line: {case}")
    with pytest.raises(rr.ReportError):
        reader(text(case))


# Fail on a report cut short before its closing line.
def test_cut_report_fails():
    log("cut report: no '=== end'")
    s = text("corners_slow_worse.rpt").replace("=== end\n", "")
    with pytest.raises(rr.ReportError):
        rr.read_corners(s)


# Print 'name = number' from a whole build, and exit 1 where a report is missing or garbled.
def test_main(tmp_path, capsys):
    log("main: a good build, then a report missing, then a garbled one")
    good = work(tmp_path / "good", "corners_fast_worse.rpt", "route_drc.rpt",
                "finish_slow_larger.rpt")
    assert rr.main(["read_reports.py", str(good)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {k: float(v) for k, v in out.items()} == {
        "setup_slack_ps": -4.75, "hold_slack_ps": 12.5, "drc_violations": 3,
        "electrical_violations": 3, "logic_power_uw": 907.0}
    no_drc = work(tmp_path / "no_drc", "corners_fast_worse.rpt", None, "finish_slow_larger.rpt")
    assert rr.main(["read_reports.py", str(no_drc)]) == 1
    bad = work(tmp_path / "bad", "corners_garbled.rpt", "route_drc.rpt", "finish_fast_larger.rpt")
    assert rr.main(["read_reports.py", str(bad)]) == 1
    assert capsys.readouterr().out == ""
