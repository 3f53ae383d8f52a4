# ------------------------------------------------------------------------------
# flow.py  figures of the routed trim logic from the flow reports
# ------------------------------------------------------------------------------

import math
import os
import re
import sys

from .waveform import MeasureError

STAGE_DIR = os.path.join("sky130hd", "hebo_trim", "base")

# OpenSTA gives about 1e30 where no path is constrained
SLACK_LIMIT_NS = 1e6

FINISH_COUNTS = {
    "max_slew": r"max slew violation count (\S+)",
    "max_fanout": r"max fanout violation count (\S+)",
    "max_cap": r"max cap violation count (\S+)",
    "setup": r"setup violation count (\S+)",
    "hold": r"hold violation count (\S+)",
}


def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def count(text, path):
    try:
        value = int(text)
    except ValueError:
        raise MeasureError(f"{path}: {text!r} is not a count") from None
    if value < 0:
        raise MeasureError(f"{path}: negative count {value}")
    return value


# ------------------------------------------------------------------------------
# Violation reports
# ------------------------------------------------------------------------------

def route_drc_count(path):
    """Violations in the detailed router's final DRC report (empty when clean)."""
    violations = 0
    for line in read(path).splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            violations += 1
        elif not line[0].isspace() or violations == 0:
            raise MeasureError(f"{path}: unexpected line {line!r}")
    return violations


def antenna_count(path):
    """Nets that break the antenna rule at the last check of the routing log."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations", read(path))
    if not found:
        raise MeasureError(f"{path}: no antenna check")
    return count(found[-1], path)


def klayout_drc_count(path):
    """Markers that KLayout's DRC deck left on the final GDS."""
    return count(read(path).strip(), path)


def finish_counts(path):
    """Slew, fanout, capacitance, setup and hold counts of the final report."""
    text = read(path)
    counts = {}
    for name, pattern in FINISH_COUNTS.items():
        found = re.findall(pattern, text)
        if not found:
            raise MeasureError(f"{path}: no {name} violation count")
        counts[name] = count(found[-1], path)
    return counts


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def corner_slacks(path, corner):
    """Setup and hold slack in ns that final_timing.tcl wrote for one corner."""
    values = {}
    for line in read(path).splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}: unexpected line {line!r}")
        values[fields[0]] = fields[1]
    if values.get("corner") != corner:
        raise MeasureError(f"{path}: not the {corner} corner")
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
        try:
            slack = float(values[name])
        except ValueError:
            raise MeasureError(f"{path}: {name} {values[name]!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT_NS:
            raise MeasureError(f"{path}: {name} {slack} means no constrained path")
        slacks[name] = slack
    return slacks


def worst_slacks(per_corner):
    """Least setup and least hold slack over the corners."""
    if not per_corner:
        raise MeasureError("no corner timed")
    return {name: min(slacks[name] for slacks in per_corner.values())
            for name in ("setup_slack_ns", "hold_slack_ns")}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(work, corners):
    """The bench figures and the violation counts behind them."""
    reports = os.path.join(work, "reports", STAGE_DIR)
    logs = os.path.join(work, "logs", STAGE_DIR)
    parts = {
        "route_drc": route_drc_count(os.path.join(reports, "5_route_drc.rpt")),
        "antenna": antenna_count(os.path.join(logs, "5_2_route.log")),
        "klayout_drc": klayout_drc_count(os.path.join(reports, "6_drc_count.rpt")),
    }
    parts.update(finish_counts(os.path.join(reports, "6_finish.rpt")))
    per_corner = {corner: corner_slacks(os.path.join(work, f"timing_{corner}.txt"), corner)
                  for corner in corners}
    result = worst_slacks(per_corner)
    result["violations"] = sum(parts.values())
    return result, parts


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m measure.flow WORK CORNER...")
    result, parts = figures(argv[0], argv[1:])
    listed = ", ".join(f"{name} {value}" for name, value in parts.items())
    print(f"flow violations by kind: {listed}", file=sys.stderr)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']:d}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure.flow: {error}", file=sys.stderr)
        sys.exit(1)
