# ------------------------------------------------------------------------------
# summary.py  table of the corner crossing runs
# ------------------------------------------------------------------------------

import glob
import os
import re
import sys

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The figures printed in each bench's table. Nothing here is judged: the
# limits are rows of crossings/hebo_crossings.toml, and the verdicts are the
# row lines that signoff sim prints.
FIGURES = {
    "bias": ["t_start_us", "t_ramp_us", "i_bias_ua", "isink_vc3_ua", "isink_zcd5_ua", "i_pd_ua"],
    "vcomp": ["hysteresis_mv", "offset_mv", "delay_us", "i_ua", "i_pd_ua"],
    "zcd_delay": ["delay_5v0_ns", "delay_3v3_ns", "latch_5v0_ns", "latch_3v3_ns",
                  "trip_5v0_mv", "trip_3v3_mv", "i_idle_ua", "i_on_5v0_ua", "i_on_3v3_ua"],
    "zcd_trim": ["offset_5v0_mv", "offset_3v3_mv", "code_5v0", "code_3v3", "trip_5v0_mv",
                 "trip_3v3_mv", "hyst_5v0_mv", "hyst_3v3_mv", "t_cal_us", "t_ready_us"],
    "single_pulse": ["ipk_5v0_ma", "ipk_3v3_ma", "junction_5v0_ns", "junction_3v3_ns",
                     "sw_minus_vmax3_v", "ioff_5v0_ma", "ioff_3v3_ma", "q_out3v3_during_5v0_nc",
                     "q_out5v0_during_3v3_nc", "sw_over_5v0_v", "dead_5v0_ns", "dead_3v3_ns", "tgn5"],
}

CORNERS = ["slow_cold", "slow_cold_high", "fast_hot_low", "tt", "ss", "ff"]

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
EXIT_LINE = re.compile(r"^exit = (\d+)$", re.MULTILINE)
# signoff sim's verdict on one row, e.g. "row vcomp_delay, met on the schematic: ..."
ROW_LINE = re.compile(r"^row (\w+), (met|missed|not measured)\b(.*)$", re.MULTILINE)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def read_figures(folder):
    figures = {}
    for name in ("run.log", "post.log"):
        for path in sorted(glob.glob(os.path.join(folder, "spec", "*", "*", name))):
            with open(path) as log:
                for line in log:
                    match = FIGURE_LINE.match(line)
                    if match:
                        figures[match.group(1)] = float(match.group(2))
    return figures


def describe(run):
    """Bench, corner and passives from a run name such as single_pulse-ss-L0.8-C1."""
    parts = run.split("-")
    bench, corner = parts[0], parts[1]
    factors = {part[0]: part[1:] for part in parts[2:]}
    passives = "nominal"
    if factors:
        passives = f"L x{factors.get('L', '1')}, C x{factors.get('C', '1')}"
    return bench, corner, passives


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: summary.py LOGS RUNS OUTPUT")
    logs, runs, output = argv
    rows = {}
    problems = []

    for path in sorted(glob.glob(os.path.join(logs, "*.log"))):
        run = os.path.basename(path)[:-4]
        bench, corner, passives = describe(run)
        if bench not in FIGURES:
            continue
        with open(path) as log:
            text = log.read()
        codes = EXIT_LINE.findall(text)
        status = int(codes[-1]) if codes else None
        figures = read_figures(os.path.join(runs, run))

        cells = []
        for figure in FIGURES[bench]:
            value = figures.get(figure)
            cells.append("" if value is None else f"{value:.4g}")
        verdicts = ROW_LINE.findall(text)
        for row, verdict, rest in verdicts:
            if verdict != "met":
                problems.append(f"{run}: row {row}, {verdict}{rest}")
        if status == 0 and not verdicts:
            problems.append(f"{run}: signoff sim printed no row verdict")
        if status is None:
            state = "unfinished"
        elif status == 0:
            state = "ran"
        else:
            state = f"exit {status}"
        if state != "ran":
            problems.append(f"{run}: signoff sim {state}")
        rows.setdefault(bench, []).append([corner, passives, state] + cells)

    lines = []
    for bench in [name for name in FIGURES if name in rows]:
        table = sorted(rows[bench], key=lambda row: (CORNERS.index(row[0]) if row[0] in CORNERS else len(CORNERS),
                                                     row[1] != "nominal", row[1]))
        header = ["Corner", "Passives", "Run"] + FIGURES[bench]
        lines.append(f"## {bench}\n")
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|" + "---|" * len(header))
        for row in table:
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")
    lines.append("## Rows missed or not measured, and failed runs\n")
    lines.extend(f"- {problem}" for problem in problems)
    if not problems:
        lines.append("None.")
    if not rows:
        lines.append("- no run found in " + logs)
        problems.append("no run")

    with open(output, "w") as table_file:
        table_file.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
