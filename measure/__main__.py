# ------------------------------------------------------------------------------
# __main__.py  print a bench's figures from its run folder
# ------------------------------------------------------------------------------

import os
import sys

from . import benches, ramps
from .waveform import MeasureError


def show(name, value):
    print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m measure regulation|wakeup|quiescent|powerdown|zcd_trim|cpu FOLDER")
    bench, folder = argv
    folder = os.path.expandvars(folder)
    table = os.path.join(folder, f"{bench}.txt")
    if bench == "cpu":
        figures = {}
    elif bench == "regulation":
        figures, ioff = benches.regulation(table)
        for label, (low, high) in ioff.items():
            show(f"ioff_{label}_ma", low)
            show(f"ioff_{label}_ma", high)
    elif bench == "wakeup":
        figures = benches.wakeup(table)
    elif bench == "quiescent":
        figures, total = benches.supply_current(table, ["ivin", "iout3v3", "iout5v0"],
                                                benches.QUIESCENT_START, trimmed=True)
        figures["iq_ua"] = total
    elif bench == "zcd_trim":
        figures = ramps.zcd_trim(table)
    elif bench == "powerdown":
        figures, total = benches.supply_current(table, ["ivin", "iout3v3", "iout5v0"],
                                                benches.POWERDOWN_START)
        figures["ipd_ua"] = total
    else:
        raise SystemExit(f"unknown bench {bench}")
    for name, value in figures.items():
        show(name, value)
    show("cpu_s", benches.cpu_seconds(os.path.join(folder, "run.log")))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
