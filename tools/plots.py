# ------------------------------------------------------------------------------
# plots.py  datasheet plots from the sign-off and hand runs
# ------------------------------------------------------------------------------

import argparse
import glob
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import benches, model  # noqa: E402
from measure.waveform import load, lowpass  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
LOADS = re.compile(r"^(tt|ss|ff)_iload_3v3_([0-9.e-]+)_iload_5v0_([0-9.e-]+)$")


def figures_of(path):
    with open(path, encoding="utf-8", errors="replace") as handle:
        return model.parse_figures(handle.read(), [], path)


def save(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Regulation
# ------------------------------------------------------------------------------

def regulation(spec, out, source):
    points = {corner: [] for corner in CORNERS}
    for folder in sorted(glob.glob(os.path.join(spec, "regulation", "*"))):
        match = LOADS.match(os.path.basename(folder))
        if not match:
            continue
        corner, load3, load5 = match.group(1), float(match.group(2)), float(match.group(3))
        figures = figures_of(os.path.join(folder, "post.log"))
        points[corner].append((load3, load5, figures["efficiency_pct"], figures["vout_error_pct"]))
    if not any(points.values()):
        raise SystemExit(f"no regulation runs under {spec}")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, rows in points.items():
        for load5, marker in ((1e-4, "o"), (1e-3, "s")):
            chosen = sorted((row for row in rows if row[1] == load5), key=lambda row: row[0])
            if not chosen:
                continue
            load3 = [1e3 * row[0] for row in chosen]
            label = f"{corner}, out5v0 {1e3 * load5:g} mA"
            left.plot(load3, [row[2] for row in chosen], marker=marker, color=COLOURS[corner],
                      label=label)
            right.plot(load3, [row[3] for row in chosen], marker=marker, color=COLOURS[corner],
                       label=label)
    left.axhline(70.0, color="0.5", linestyle="--", linewidth=0.8)
    right.axhline(3.0, color="0.5", linestyle="--", linewidth=0.8)
    for axis, title in ((left, "Efficiency (%)"), (right, "Worst output error (%)")):
        axis.set_xscale("log")
        axis.set_xlabel("out3v3 load (mA)")
        axis.set_title(title, fontsize=10)
        axis.grid(True, linewidth=0.3)
    right.set_ylim(0, 3.5)
    left.legend(fontsize=6)
    save(figure, os.path.join(out, "efficiency_error.png"), source)


# ------------------------------------------------------------------------------
# Trip points after trim
# ------------------------------------------------------------------------------

def trips(spec, out, source):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.0), sharey=True)
    found = False
    for axis, name in zip(axes, ("trip_3v3_mv", "trip_5v0_mv")):
        for corner in CORNERS:
            values = []
            for log in glob.glob(os.path.join(spec, "zcd_trim", f"{corner}_sample_*", "post.log")):
                values.append(figures_of(log)[name])
            if values:
                found = True
                axis.hist(values, bins=np.arange(-4.0, 4.01, 0.5), alpha=0.5,
                          color=COLOURS[corner], label=f"{corner} ({len(values)} samples)")
        for limit in (-3.0, 3.0):
            axis.axvline(limit, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_xlabel(f"{name[5:8].replace('v', '.')} V detector trip after trim (mV)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("samples")
    if not found:
        raise SystemExit(f"no zcd_trim runs under {spec}")
    save(figure, os.path.join(out, "trip_histogram.png"), source)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def wakeup(table, out, source):
    data = load(table, ["vo3", "vo5", "ready", "cal"])
    time = 1e6 * data["time"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    # Read through the regulation bench's 20 MHz limit, as the row is
    vo3 = lowpass(data["time"], data["vo3"], benches.RIPPLE_BANDWIDTH)
    vo5 = lowpass(data["time"], data["vo5"], benches.RIPPLE_BANDWIDTH)
    top.plot(time, 100 * (vo3 / 3.3 - 1), label="out3v3", color="tab:blue")
    top.plot(time, 100 * (vo5 / 5.0 - 1), label="out5v0", color="tab:orange")
    for limit in (-3.0, 3.0):
        top.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
    top.set_ylabel("output error, 20 MHz (%)")
    top.legend(fontsize=7)
    top.grid(True, linewidth=0.3)
    bottom.plot(time, data["cal"], label="cal", color="tab:green")
    bottom.plot(time, data["ready"], label="ready", color="tab:red")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from start (us), pd falls at 5 us")
    bottom.legend(fontsize=7)
    bottom.grid(True, linewidth=0.3)
    save(figure, os.path.join(out, "wakeup.png"), source)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_traces(arguments_file, out, source, work):
    with open(arguments_file, encoding="utf-8") as handle:
        arguments = handle.read().split()
    image = os.path.join(work, "hebo_model.vvp")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    subprocess.run(["iverilog", "-g2012", "-o", image,
                    os.path.join(root, "model", "hebo_model.sv")], check=True)
    runs = {}
    for name, extra in (("coldstart", ["+coldstart", f"+window={model.COLDSTART_WINDOW}"]),
                        ("loadstep", ["+loadstep", f"+t_step={model.LOAD_STEP_HOLD}"])):
        trace = os.path.join(work, f"model_{name}.txt")
        subprocess.run(["vvp", "-n", image, f"+trace={trace}"] + extra + arguments,
                       check=True, capture_output=True)
        runs[name] = np.loadtxt(trace, skiprows=1, ndmin=2)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    cold = runs["coldstart"]
    left.plot(1e3 * cold[:, 0], cold[:, 1], label="out3v3")
    left.plot(1e3 * cold[:, 0], cold[:, 2], label="out5v0")
    left.set_xlabel("time from pd falling (ms)")
    left.set_ylabel("V")
    left.set_title("Cold start, 1 mA loads (model)", fontsize=10)
    left.legend(fontsize=7)
    left.grid(True, linewidth=0.3)
    step = runs["loadstep"]
    right.plot(1e3 * step[:, 0], 100 * (step[:, 1] / 3.3 - 1), label="out3v3")
    right.plot(1e3 * step[:, 0], 100 * (step[:, 2] / 5.0 - 1), label="out5v0")
    twin = right.twinx()
    twin.plot(1e3 * step[:, 0], 1e3 * step[:, 3], color="tab:blue", linestyle=":", linewidth=0.8)
    twin.plot(1e3 * step[:, 0], 1e3 * step[:, 4], color="tab:orange", linestyle=":", linewidth=0.8)
    twin.set_ylabel("load (mA), dotted")
    right.set_xlabel("time (ms)")
    right.set_ylabel("output error (%)")
    right.set_title("Load steps 0.1 to 1 mA (model)", fontsize=10)
    right.legend(fontsize=7)
    right.grid(True, linewidth=0.3)
    save(figure, os.path.join(out, "model_coldstart_loadstep.png"), source)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--spec", help="signoff spec folder of a whole hebo run")
    parser.add_argument("--wakeup", help="wakeup.txt of a hand wake-up run")
    parser.add_argument("--model", help="model_arguments.txt of a model bench run")
    parser.add_argument("--source", required=True, help="the run named under each plot")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--work", default="build/plots")
    options = parser.parse_args()
    os.makedirs(options.out, exist_ok=True)
    os.makedirs(options.work, exist_ok=True)
    if options.spec:
        regulation(options.spec, options.out, options.source)
        trips(options.spec, options.out, options.source)
    if options.wakeup:
        wakeup(options.wakeup, options.out, options.source)
    if options.model:
        model_traces(options.model, options.out, options.source, options.work)


if __name__ == "__main__":
    main()
