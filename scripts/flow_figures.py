#!/usr/bin/env python3
"""Violations and worst slacks of the routed sequencer, from its route and corner reports."""

import argparse
import pathlib
import re
import sys

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# one entry of the detailed router's DRC report
DRC_LINES = [
    re.compile(r"violation type: .+"),
    re.compile(r"srcs: .*"),
    re.compile(r"bbox = \(.+\) - \(.+\) on Layer \S+"),
]

# lines of a corner report, each of which must appear exactly once
CORNER_LINES = {
    "corner": re.compile(r"^corner (\S+)$"),
    "setup": re.compile(rf"^worst slack max {NUMBER}$"),
    "hold": re.compile(rf"^worst slack min {NUMBER}$"),
    "slew": re.compile(r"^max slew violation count (\d+)$"),
    "capacitance": re.compile(r"^max cap violation count (\d+)$"),
    "fanout": re.compile(r"^max fanout violation count (\d+)$"),
    "antenna": re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$"),
}


class ReportError(Exception):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text(errors="replace")


def drc_violations(path):
    """Entries of the detailed router's DRC report; the router leaves it empty when clean."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.fullmatch(line) for pattern in DRC_LINES):
            raise ReportError(f"{path}:{number}: unexpected line in the DRC report: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


def corner_figures(path):
    found = {}
    for line in read_text(path).splitlines():
        for key, pattern in CORNER_LINES.items():
            match = pattern.match(line.strip())
            if match:
                if key in found:
                    raise ReportError(f"{path}: more than one '{pattern.pattern}' line")
                found[key] = match.group(1)
    missing = [pattern.pattern for key, pattern in CORNER_LINES.items() if key not in found]
    if missing:
        raise ReportError(f"{path}: no line matching {', '.join(missing)}")
    figures = {"corner": found["corner"]}
    for key in ("setup", "hold"):
        figures[key] = float(found[key])
    for key in ("slew", "capacitance", "fanout", "antenna"):
        figures[key] = int(found[key])
    return figures


def summarize(drc_path, corner_paths):
    corners = [corner_figures(path) for path in corner_paths]
    names = [corner["corner"] for corner in corners]
    if len(set(names)) != len(names):
        raise ReportError(f"a corner is given twice: {' '.join(names)}")
    drc = drc_violations(drc_path)

    # the antenna check sees geometry alone, so every corner holds the same count
    antenna = max(corner["antenna"] for corner in corners)
    limits = sum(max(corner[key] for corner in corners) for key in ("slew", "capacitance", "fanout"))
    summary = {
        "drc_violations": drc,
        "antenna_violations": antenna,
        "limit_violations": limits,
        "violations": drc + antenna + limits,
    }
    for corner in corners:
        summary[f"setup_slack_{corner['corner']}_ns"] = corner["setup"]
        summary[f"hold_slack_{corner['corner']}_ns"] = corner["hold"]
    summary["setup_slack_ns"] = min(corner["setup"] for corner in corners)
    summary["hold_slack_ns"] = min(corner["hold"] for corner in corners)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("corners", nargs="+", help="one report of flow/corner_timing.tcl for each corner")
    arguments = parser.parse_args(argv)
    try:
        summary = summarize(arguments.drc, arguments.corners)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in summary.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
