# ------------------------------------------------------------------------------
# model.py  converter model from block benches, against the transistors
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np

from . import benches, efficiency
from .waveform import MeasureError, crossings, load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Block decks, each simulated with the cells that signoff hands over
POWER_STAGE = "benches/model/power_stage.sp"
IDLE_CURRENT = "benches/model/idle_current.sp"
PULSE_ENERGY = "benches/model/pulse_energy.sp"
VCOMP = "benches/vcomp.sp"
REGULATION = "benches/regulation.sp"

# The cells come from $SIGNOFF_NETLIST, so a deck's own copy is dropped
CELL_INCLUDE = re.compile(r"^\.include\s+\$ROOT/netlist/hebo_zcd\.spice\s*$", re.IGNORECASE)

PROJECT_INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Figures each block deck must give the model
POWER_STAGE_FIGURES = ["v_junction", "junction_share", "c_sw"]
IDLE_FIGURES = ["i_idle_vin", "i_idle_out3", "i_idle_out5", "ratio3", "ratio5"]
PULSE_FIGURES = ["ipk5", "ipk3", "r_mn", "r_mp5", "r_mp3", "t_detect5", "t_detect3",
                 "e_drive_vin5", "e_drive_vin3", "e_drive_vh5", "e_drive_vh3",
                 "q_sub5", "q_sub3"]
VCOMP_FIGURES = ["vfall", "vrise", "delay_us"]

# Model runs: the window of the efficiency run, the longest cold start and
# the hold of each load step
EFFICIENCY_WINDOW = 1e-3
COLDSTART_WINDOW = 10e-3
LOAD_STEP_HOLD = 1e-3


def parse_figures(text, names, source):
    """Figures printed as 'name = number'; every name must be there once at least."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{source}: {name} is not a number: {value}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing)}")
    return figures


def efficiency_delta_pts(model_pct, transistor_pct):
    """Model efficiency less transistor efficiency, in points.

    A circuit that drains its output capacitors in the window has a
    negative efficiency, and the difference is still printed, so that the
    row fails on the figure.
    """
    for label, value in (("model", model_pct), ("transistor", transistor_pct)):
        if not np.isfinite(value):
            raise MeasureError(f"{label} efficiency {value:g} % is not a number")
    return model_pct - transistor_pct


def assemble(deck_path, header, netlist, params=None):
    """A deck of the project's with the corner's header and cells."""
    with open(os.path.join(ROOT, deck_path), encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise MeasureError(f"{deck_path} is empty")
    top = [lines[0], f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        top.append(f".param {name}={value}")
    return "\n".join(top + inline(lines[1:])) + "\n"


def inline(lines, depth=0):
    """The project's own includes written out, since ngspice does not expand
    $ROOT inside them (d_cosim's image path among others)."""
    if depth > 4:
        raise MeasureError("includes nested too deep")
    result = []
    for line in lines:
        if CELL_INCLUDE.match(line):
            continue
        match = PROJECT_INCLUDE.match(line)
        if match:
            path = os.path.join(ROOT, match.group(1))
            try:
                with open(path, encoding="utf-8") as handle:
                    included = handle.read().splitlines()
            except OSError as error:
                raise MeasureError(f"cannot include {path}: {error}") from error
            result.extend(inline(included, depth + 1))
        else:
            result.append(line.replace("$ROOT", ROOT))
    return result


def simulate(name, deck_path, folder, header, netlist, params=None):
    """Run one deck in its own folder and return its printed output."""
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    deck = os.path.join(run_folder, f"{name}.sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(assemble(deck_path, header, netlist, params))
    log = os.path.join(run_folder, "run.log")
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run_folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = open(log, encoding="utf-8", errors="replace").read()
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    if re.search(r"^Error|simulation\(s\) aborted|Timestep too small", text, re.MULTILINE):
        raise MeasureError(f"{name}: simulation failed, see {log}")
    return text, run_folder


def transistor_efficiency(path):
    """Efficiency of a regulation run over its window at rest, the window's
    length and whether it ends at rest.

    Only the energy books are read, not the burst checks of the regulation
    bench, so that a circuit that regulates badly still gives a figure to
    compare. Where the inductor is never at rest late in the record, the
    window ends with the record and is flagged.
    """
    data = load(path, ["vin", "iin", "vo3", "vo5", "io3", "io5", "il", "ready", "vdd"])
    time = data["time"]
    rail = float(np.median(data["vdd"]))
    ready = crossings(time, data["ready"], 0.5 * rail, +1)
    if ready.size == 0:
        raise MeasureError("ready never rose")
    at_rest = 1
    try:
        begin, end = efficiency.window_at_rest(time, data["il"], ready[0])
    except MeasureError:
        begin, end, at_rest = ready[0] + efficiency.SETTLE, float(time[-1]), 0
    result = efficiency.converter_efficiency_pct(data, begin, end,
                                                 benches.OUTPUT_CAPACITANCE)
    return result, end - begin, at_rest


def model_arguments(power, idle, pulse, vcomp, vin):
    """Plusargs of the SystemVerilog model from the block figures."""
    figures = {
        "vin": vin,
        "r_mn": pulse["r_mn"],
        "r_mp5": pulse["r_mp5"],
        "r_mp3": pulse["r_mp3"],
        "c_sw": power["c_sw"],
        "v_junction": power["v_junction"],
        "junction_share": power["junction_share"],
        "q_sub5": pulse["q_sub5"],
        "q_sub3": pulse["q_sub3"],
        "ipk5": pulse["ipk5"],
        "ipk3": pulse["ipk3"],
        "e_drive_vin5": pulse["e_drive_vin5"],
        "e_drive_vin3": pulse["e_drive_vin3"],
        "e_drive_vh5": pulse["e_drive_vh5"],
        "e_drive_vh3": pulse["e_drive_vh3"],
        "t_detect5": pulse["t_detect5"],
        "t_detect3": pulse["t_detect3"],
        "ratio3": idle["ratio3"],
        "ratio5": idle["ratio5"],
        "i_idle_vin": idle["i_idle_vin"],
        "i_idle_out3": idle["i_idle_out3"],
        "i_idle_out5": idle["i_idle_out5"],
        "v_fall": vcomp["vfall"],
        "v_rise": vcomp["vrise"],
        "t_compare": vcomp["delay_us"] * 1e-6,
    }
    for name, value in figures.items():
        if value != value:
            raise MeasureError(f"block figure {name} is not a number")
    return [f"+{name}={value:.9g}" for name, value in figures.items()]


def run_model(image, arguments, folder, name):
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(["vvp", "-n", image] + arguments, cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = open(log, encoding="utf-8", errors="replace").read()
    if result.returncode != 0 or re.search(r"(?i)\berror\b", text):
        raise MeasureError(f"model run {name} failed, see {log}")
    return text


def main():
    environment = os.environ
    try:
        folder = environment["SIGNOFF_DIR"]
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
        corner = environment["SIGNOFF_CORNER"]
        vin = float(environment["SIGNOFF_VDD"])
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; run through signoff") from error

    # Block benches at the corner
    text, _ = simulate("power_stage", POWER_STAGE, folder, header, netlist)
    power = parse_figures(text, POWER_STAGE_FIGURES, "power_stage")
    text, _ = simulate("idle_current", IDLE_CURRENT, folder, header, netlist)
    idle = parse_figures(text, IDLE_FIGURES, "idle_current")
    text, _ = simulate("pulse_energy", PULSE_ENERGY, folder, header, netlist)
    pulse = parse_figures(text, PULSE_FIGURES, "pulse_energy")
    text, _ = simulate("vcomp", VCOMP, folder, header, netlist)
    vcomp = parse_figures(text, VCOMP_FIGURES, "vcomp")

    # The model, built from its source into the run folder
    image = os.path.join(folder, "hebo_model.vvp")
    source = os.path.join(ROOT, "model", "hebo_model.sv")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, source],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog: {build.stderr.strip()}")
    arguments = model_arguments(power, idle, pulse, vcomp, vin)
    with open(os.path.join(folder, "model_arguments.txt"), "w", encoding="utf-8") as handle:
        handle.write("\n".join(arguments) + "\n")

    efficiency = parse_figures(
        run_model(image, arguments + ["+iload3=1e-3", "+iload5=1e-3",
                                      f"+window={EFFICIENCY_WINDOW}"], folder, "model_efficiency"),
        ["model_efficiency_pct"], "model efficiency")
    cold = parse_figures(
        run_model(image, arguments + ["+coldstart", "+iload3=1e-3", "+iload5=1e-3",
                                      f"+window={COLDSTART_WINDOW}"], folder, "model_coldstart"),
        ["model_coldstart_peak_ma"], "model cold start")
    steps = parse_figures(
        run_model(image, arguments + ["+loadstep", f"+t_step={LOAD_STEP_HOLD}"],
                  folder, "model_load_step"),
        ["model_load_step_3v3_error_pct", "model_load_step_5v0_error_pct"], "model load steps")

    figures = {}
    for name, value in power.items():
        if name in POWER_STAGE_FIGURES:
            figures[f"block_{name}"] = value
    for name in PULSE_FIGURES:
        figures[f"block_{name}"] = pulse[name]
    figures.update(efficiency)
    figures.update(cold)
    figures.update(steps)

    # The transistor efficiency, at typical only
    if corner == "tt":
        _, run_folder = simulate("regulation", REGULATION, folder, header, netlist,
                                 {"iload_3v3": "1e-3", "iload_5v0": "1e-3"})
        transistor, span, at_rest = transistor_efficiency(
            os.path.join(run_folder, "regulation.txt"))
        figures["transistor_efficiency_pct"] = transistor
        figures["transistor_window_us"] = 1e6 * span
        figures["transistor_window_at_rest"] = at_rest
        figures["efficiency_delta_pts"] = efficiency_delta_pts(
            efficiency["model_efficiency_pct"], transistor)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
