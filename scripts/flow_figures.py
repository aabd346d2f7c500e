#!/usr/bin/env python3
"""Sequencer flow figures from the OpenROAD reports.

Reads the detailed router's log and DRC report, the antenna check's log and
the per-corner slack reports that flow/sta.tcl writes, checks that the routed
netlist still holds every kit cell the RTL keeps, and prints one
"name = number" line for each figure. Any report missing or not understood
stops it with exit status 1 and no figure.
"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).absolute().parent))
import ctrl_spice  # noqa: E402

CORNERS = ("slow", "fast")
# a slack this large means no constrained path, which OpenSTA reports as about 1e30
LARGEST_SLACK_NS = 100.0


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def route_violations(log_text, drc_text):
    """DRC violations after the detailed router's last iteration, checked against its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log_text, flags=re.M)
    if not counts:
        raise ReportError("route log: no 'Number of violations' line (DRT-0199)")
    if not counts[-1].isdigit():
        raise ReportError(f"route log: violation count '{counts[-1]}' is not a whole number")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.M))
    if listed != count:
        raise ReportError(f"route log counts {count} violations, its DRC report lists {listed}")
    return count


def antenna_violations(log_text):
    """Nets breaking the antenna rule, from the one ANT-0002 line of the check's log."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", log_text)
    if len(counts) != 1:
        raise ReportError(f"antenna log: {len(counts)} 'Found N net violations' lines, one expected")
    if not counts[0].isdigit():
        raise ReportError(f"antenna log: count '{counts[0]}' is not a whole number")
    return int(counts[0])


def slacks(text, corner):
    """Worst setup and hold slack in ns from a slack report of flow/sta.tcl, for the corner it names."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ReportError(f"slack report: line '{line}' not understood")
        if words[0] in values:
            raise ReportError(f"slack report: {words[0]} given twice")
        values[words[0]] = words[1]
    if values.get("corner") != corner:
        raise ReportError(f"slack report: corner {values.get('corner')!r}, {corner} expected")
    result = []
    for name in ("setup_slack", "hold_slack"):
        if name not in values:
            raise ReportError(f"slack report of {corner}: no {name}")
        try:
            value = float(values[name])
        except ValueError:
            raise ReportError(f"slack report of {corner}: {name} '{values[name]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"slack report of {corner}: {name} {values[name]} means no constrained path")
        result.append(value)
    return tuple(result)


def figures(route_log, drc_report, antenna_log, slack_reports):
    found = {
        "drc_violations": route_violations(read(route_log), read(drc_report)),
        "antenna_violations": antenna_violations(read(antenna_log)),
    }
    for corner in CORNERS:
        if corner not in slack_reports:
            raise ReportError(f"no slack report for the {corner} corner")
        setup, hold = slacks(read(slack_reports[corner]), corner)
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    parser.add_argument("--drc-report", required=True, help="the detailed router's DRC report")
    parser.add_argument("--antenna-log", required=True, help="log of flow/antenna.tcl")
    parser.add_argument("--slack", action="append", default=[], metavar="CORNER=REPORT",
                        help="slack report of flow/sta.tcl, once for each corner")
    parser.add_argument("--netlist", help="routed Verilog that must hold the RTL's kept cells")
    parser.add_argument("--rtl", help="RTL naming the kept cells")
    arguments = parser.parse_args(argv)

    try:
        reports = {}
        for item in arguments.slack:
            corner, _, path = item.partition("=")
            if corner not in CORNERS or not path:
                raise ReportError(f"--slack {item}: CORNER=REPORT with a corner of {', '.join(CORNERS)}")
            reports[corner] = path
        if bool(arguments.netlist) != bool(arguments.rtl):
            raise ReportError("--netlist and --rtl go together")
        if arguments.netlist:
            cells, _ = ctrl_spice.cells_from_verilog(arguments.netlist)
            ctrl_spice.check_kept(ctrl_spice.kept_cells(arguments.rtl), cells)
        found = figures(arguments.route_log, arguments.drc_report, arguments.antenna_log, reports)
    except (ReportError, ctrl_spice.NetlistError, OSError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
