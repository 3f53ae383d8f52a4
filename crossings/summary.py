# ------------------------------------------------------------------------------
# summary.py  table of the corner crossing runs
# ------------------------------------------------------------------------------

import glob
import os
import re
import sys

# ------------------------------------------------------------------------------
# Figures and limits
# ------------------------------------------------------------------------------

# (figure, least, greatest); None is no bound, and a figure with neither is
# printed only
FIGURES = {
    "bias": [
        ("t_start_us", None, 10.0),
        ("t_ramp_us", None, None),
        ("i_bias_ua", None, None),
        ("isink_vc3_ua", None, None),
        ("isink_zcd5_ua", None, None),
        ("i_pd_ua", None, None),
    ],
    "vcomp": [
        ("hysteresis_mv", 3.0, 5.0),
        ("offset_mv", None, None),
        ("delay_us", None, 0.5),
        ("i_ua", None, None),
        ("i_pd_ua", None, None),
    ],
    "zcd_delay": [
        ("delay_5v0_ns", None, 8.0),
        ("delay_3v3_ns", None, 12.0),
        ("latch_5v0_ns", None, None),
        ("latch_3v3_ns", None, None),
        ("trip_5v0_mv", None, None),
        ("trip_3v3_mv", None, None),
        ("i_idle_ua", None, None),
        ("i_on_5v0_ua", None, None),
        ("i_on_3v3_ua", None, None),
    ],
    "zcd_trim": [
        ("offset_5v0_mv", None, None),
        ("offset_3v3_mv", None, None),
        ("code_5v0", None, None),
        ("code_3v3", None, None),
        ("trip_5v0_mv", -3.0, 3.0),
        ("trip_3v3_mv", -3.0, 3.0),
        ("hyst_5v0_mv", None, None),
        ("hyst_3v3_mv", None, None),
        ("t_cal_us", None, None),
        ("t_ready_us", None, None),
    ],
    "single_pulse": [
        ("ipk_5v0_ma", 80.0, 120.0),
        ("ipk_3v3_ma", 80.0, 120.0),
        ("junction_5v0_ns", None, 1.5),
        ("junction_3v3_ns", None, 1.5),
        ("sw_minus_vmax3_v", None, 0.4),
        ("ioff_5v0_ma", -20.0, 20.0),
        ("ioff_3v3_ma", -20.0, 20.0),
        ("q_out3v3_during_5v0_nc", None, 0.15),
        ("q_out5v0_during_3v3_nc", None, 0.15),
        ("sw_over_5v0_v", None, None),
        ("dead_5v0_ns", None, None),
        ("dead_3v3_ns", None, None),
        ("tgn5", None, None),
    ],
}

CORNERS = ["slow_cold", "slow_cold_high", "fast_hot_low", "tt", "ss", "ff"]

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
EXIT_LINE = re.compile(r"^exit = (\d+)$", re.MULTILINE)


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


def judge(value, least, greatest):
    if least is None and greatest is None:
        return ""
    if value is None:
        return "no figure"
    if (least is not None and value < least) or (greatest is not None and value > greatest):
        return "miss"
    return ""


def limit_text(least, greatest):
    if least is not None and greatest is not None:
        return f"{least:g} to {greatest:g}"
    if greatest is not None:
        return f"at most {greatest:g}"
    if least is not None:
        return f"at least {least:g}"
    return "printed"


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
        for figure, least, greatest in FIGURES[bench]:
            value = figures.get(figure)
            verdict = judge(value, least, greatest)
            text_value = "" if value is None else f"{value:.4g}"
            if verdict:
                text_value = f"{text_value} ({verdict})".strip()
                problems.append(f"{run}: {figure} = {value} against {limit_text(least, greatest)}")
            cells.append(text_value)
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
        header = ["Corner", "Passives", "Run"] + [figure for figure, _, _ in FIGURES[bench]]
        limits = ["limit", "", ""] + [limit_text(least, greatest) for _, least, greatest in FIGURES[bench]]
        lines.append(f"## {bench}\n")
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|" + "---|" * len(header))
        lines.append("| " + " | ".join(limits) + " |")
        for row in table:
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")
    lines.append("## Misses and failed runs\n")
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
