#!/usr/bin/env python3
"""Flow report reader."""
# Usage: python3 flow/read_reports.py WORK_HOME   (reports under reports/asap7/beglo_ctrl/base/)
#
# Read three reports, each one the flow wrote:
#   6_corners.rpt    flow/corners.tcl after the final report: for each corner of CORNERS, its worst
#                    setup and hold paths (report_checks, one per path group) and its slew,
#                    capacitance and fanout violators (report_check_types -violators)
#   5_route_drc.rpt  detailed routing's DRC report (one "violation type:" entry per violation)
#   6_finish.rpt     the final report: report_power under "Corner: NAME" for each corner
# and print, as "name = number": setup_slack_ps and hold_slack_ps (worst over the corners),
# drc_violations, electrical_violations (slew + capacitance + fanout violators of the worse corner)
# and logic_power_uw (the larger corner's total power, at 250 MHz and the flow's default activity).
# A missing report or section, a corner missing, or a line it can't read raises ReportError (exit 1).

import os
import re
import sys

CORNERS = ("slow", "fast")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    """A report, a section or a line that the reader can't take."""


def _sections(text):
    """'=== CORNER WHAT' headers -> {(corner, what): [lines]}; the text ends with '=== end'."""
    secs, key, ended = {}, None, False
    for line in text.splitlines():
        m = re.match(r"^=== (\S+)(?: (\S+))?\s*$", line)
        if m:
            if m.group(1) == "end" and m.group(2) is None:
                ended, key = True, None
                continue
            key = (m.group(1), m.group(2))
            if key in secs:
                raise ReportError(f"section {key} twice")
            secs[key] = []
        elif key is not None:
            secs[key].append(line)
    if not ended:
        raise ReportError("6_corners.rpt ends without '=== end' (cut short)")
    return secs


def _section(secs, corner, what):
    if (corner, what) not in secs:
        raise ReportError(f"no section '=== {corner} {what}' in 6_corners.rpt")
    return secs[(corner, what)]


def worst_slack(lines, where):
    """The least 'slack (MET|VIOLATED)' of a report_checks section (one path a group)."""
    slacks = []
    for line in lines:
        if "slack" in line and ("MET" in line or "VIOLATED" in line):
            m = re.match(rf"^\s*({NUM})\s+slack \((MET|VIOLATED)\)\s*$", line)
            if not m:
                raise ReportError(f"{where}: unparsed slack line: {line!r}")
            slacks.append(float(m.group(1)))
        elif line.strip().startswith("No paths"):
            raise ReportError(f"{where}: no paths")
    if not slacks:
        raise ReportError(f"{where}: no slack line")
    return min(slacks)


_HEADS = ("max slew", "max fanout", "max capacitance")


def count_violators(lines, where):
    """Violator rows of a report_check_types -violators section; every other line must be a
    title, a column header, a rule or blank."""
    n = 0
    for line in lines:
        s = line.strip()
        if not s or s in _HEADS or re.fullmatch(r"-+", s) or re.match(r"^Pin\s+Limit\s", s):
            continue
        # a row: pin, limit, value and slack (a fanout slack of -1 is printed blank)
        if re.match(rf"^\S+\s+{NUM}\s+{NUM}(?:\s+{NUM})?\s+\(VIOLATED\)$", s):
            n += 1
            continue
        raise ReportError(f"{where}: unparsed line: {line!r}")
    return n


def read_corners(text):
    """6_corners.rpt -> {corner: {'setup': ps, 'hold': ps, 'electrical': count}} for CORNERS."""
    secs = _sections(text)
    out = {}
    for c in CORNERS:
        out[c] = {"setup": worst_slack(_section(secs, c, "setup"), f"{c} setup"),
                  "hold": worst_slack(_section(secs, c, "hold"), f"{c} hold"),
                  "electrical": count_violators(_section(secs, c, "electrical"),
                                                f"{c} electrical")}
    extra = sorted({k[0] for k in secs} - set(CORNERS))
    if extra:
        raise ReportError(f"corners not expected: {extra}")
    return out


def read_drc(text):
    """5_route_drc.rpt -> violations (an empty report: none)."""
    n = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            n += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError(f"5_route_drc.rpt: unparsed line: {line!r}")
    return n


def read_power(text):
    """6_finish.rpt's 'finish report_power' section, one table under 'Corner: NAME' for each
    corner -> {corner: total W}, for CORNERS."""
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if line.strip() == "finish report_power"]
    if len(heads) != 1:
        raise ReportError(f"6_finish.rpt: {len(heads)} 'finish report_power' sections, not 1")
    power, corner = {}, None
    for line in lines[heads[0] + 1:]:
        if line.startswith("=" * 10):
            break
        m = re.match(r"^Corner:\s*(\S+)\s*$", line)
        if m:
            if corner is not None:
                raise ReportError(f"6_finish.rpt: corner {corner}'s power has no Total line")
            corner = m.group(1)
            if corner in power:
                raise ReportError(f"6_finish.rpt: power of corner {corner} twice")
        elif line.startswith("Total"):
            m = re.match(rf"^Total\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s+{NUM}%\s*$", line)
            if not m or corner is None:
                raise ReportError(f"6_finish.rpt: unparsed power line: {line!r}")
            power[corner] = float(m.group(4))
            corner = None
        elif not _power_line(line):
            raise ReportError(f"6_finish.rpt: unparsed power line: {line!r}")
    if corner is not None:
        raise ReportError(f"6_finish.rpt: corner {corner}'s power has no Total line")
    missing = [c for c in CORNERS if c not in power]
    if missing:
        raise ReportError(f"6_finish.rpt: no report_power for corner(s) {missing}")
    return power


def _power_line(line):
    """A line of a report_power table other than its Corner and Total lines."""
    s = line.strip()
    return (not s or re.fullmatch(r"-+", s) is not None
            or re.match(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$", s) is not None
            or re.match(r"^Power\s+Power\s+Power\s+Power \(Watts\)$", s) is not None
            or re.match(rf"^({NUM}%\s+){{3}}$", s + " ") is not None
            or re.match(rf"^[A-Z][a-z]+\s+({NUM}\s+){{4}}{NUM}%$", s) is not None)


def figures(corners, drc, power):
    """The bench's figures: worst over both corners."""
    return {"setup_slack_ps": min(corners[c]["setup"] for c in CORNERS),
            "hold_slack_ps": min(corners[c]["hold"] for c in CORNERS),
            "drc_violations": drc,
            "electrical_violations": max(corners[c]["electrical"] for c in CORNERS),
            "logic_power_uw": max(power[c] for c in CORNERS) * 1e6}


def _read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as fh:
        return fh.read()


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: read_reports.py WORK_HOME")
    rep = os.path.join(argv[1], "reports", "asap7", "beglo_ctrl", "base")
    try:
        corners = read_corners(_read(os.path.join(rep, "6_corners.rpt")))
        drc = read_drc(_read(os.path.join(rep, "5_route_drc.rpt")))
        power = read_power(_read(os.path.join(rep, "6_finish.rpt")))
    except ReportError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for c in CORNERS:
        v = corners[c]
        print(f"flow: corner {c}: setup {v['setup']:.2f} ps, hold {v['hold']:.2f} ps, "
              f"electrical violators {v['electrical']}, power {power[c] * 1e6:.2f} uW",
              file=sys.stderr)
    for k, v in figures(corners, drc, power).items():
        print(f"{k} = {v:.2f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
