#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# compare_steps.py  first pulses at two maximum time steps
# ------------------------------------------------------------------------------
"""Compare the first pulses of two step_check runs, coarse against fine."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import pulses, turnoff                      # noqa: E402
from measure.waveform import MeasureError, load          # noqa: E402

COLUMNS = ["ready", "vdd", "ilm", "lson", "act", "sag3", "sag5", "gp3", "vmax3", "gp5", "vh"]
PEAK_MA = 2.0
TURNOFF_MA = 1.0


def pulse_table(path, count):
    """Output, peak and turn-off current of the first count pulses."""
    data = load(path, COLUMNS)
    time = data["time"]
    rail = float(np.median(data["vdd"]))
    starts, ends = pulses.charges(time, data["lson"], rail)
    if starts.size < count:
        raise MeasureError(f"{path}: {starts.size} charges, {count} are compared")
    offs = {label: turnoff.turnoff_currents(time, data[gate], data[well], data["ilm"])
            for label, gate, well in (("3v3", "gp3", "vmax3"), ("5v0", "gp5", "vh"))}
    rows = []
    for index in range(count):
        start, end = starts[index], ends[index]
        following = starts[index + 1] if index + 1 < starts.size else time[-1]
        found = []
        for label, (instants, currents) in offs.items():
            inside = (instants > end) & (instants < following)
            found += [(instant, label, current) for instant, current in
                      zip(instants[inside], currents[inside])]
        if len(found) != 1:
            raise MeasureError(f"{path}: pulse {index + 1} has {len(found)} turn-offs")
        _, label, current = found[0]
        peak = pulses.peaks(time, data["ilm"], [start], [end])[0]
        rows.append((label, 1e3 * peak, 1e3 * current))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("coarse", help="step_check.txt at the bench's own step")
    parser.add_argument("fine", help="step_check.txt at the fine step")
    parser.add_argument("--pulses", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        coarse = pulse_table(args.coarse, args.pulses)
        fine = pulse_table(args.fine, args.pulses)
    except MeasureError as error:
        print(f"compare_steps: {error}", file=sys.stderr)
        return 1

    print("pulse  output  peak_mA coarse/fine  turnoff_mA coarse/fine")
    for index, (one, two) in enumerate(zip(coarse, fine), start=1):
        print(f"{index:5d}  {one[0]}/{two[0]}  {one[1]:7.2f} {two[1]:7.2f}   "
              f"{one[2]:7.2f} {two[2]:7.2f}")
    same_sequence = [row[0] for row in coarse] == [row[0] for row in fine]
    peak_delta = max(abs(one[1] - two[1]) for one, two in zip(coarse, fine))
    turnoff_delta = max(abs(one[2] - two[2]) for one, two in zip(coarse, fine))
    checks = [("same sequence of outputs", same_sequence),
              (f"peak within {PEAK_MA} mA (worst {peak_delta:.2f})", peak_delta <= PEAK_MA),
              (f"turn-off within {TURNOFF_MA} mA (worst {turnoff_delta:.2f})",
               turnoff_delta <= TURNOFF_MA)]
    for text, passed in checks:
        print(f"{'pass' if passed else 'FAIL'}  {text}")
    return 0 if all(passed for _, passed in checks) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
