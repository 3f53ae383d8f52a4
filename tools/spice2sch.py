#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spice2sch.py  place a SPICE leaf cell as an xschem schematic
# ------------------------------------------------------------------------------
"""Write an xschem schematic from a hand-written leaf subcircuit.

Every device is placed on a grid with a net label at each of its pins, and the
comment at the end of its line is written beside it. The subcircuit's ports
become iopin symbols in port order. Usage: spice2sch.py CELL.spice OUT.sch
"""

import os
import re
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_XSCHEM = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "xschem")
KIT_CELLS = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                         "spice", "sky130_fd_sc_hd.spice")
CELL_SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

COLUMN_PITCH = 420
ROW_PITCH = 160
COLUMNS = 6


# ------------------------------------------------------------------------------
# Reading the draft
# ------------------------------------------------------------------------------

def read_lines(path):
    """Join continuation lines, keeping each device's trailing comment."""
    lines = []
    for raw in open(path, encoding="utf-8"):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            body, _, note = raw[1:].partition(";")
            lines[-1][0] += " " + body.strip()
            if note.strip():
                lines[-1][1] = (lines[-1][1] + " " + note.strip()).strip()
            continue
        body, _, note = raw.partition(";")
        lines.append([body.strip(), note.strip()])
    return lines


def parse(path):
    name, ports, devices, banner = None, [], [], ""
    for body, note in read_lines(path):
        if not body:
            continue
        if body.startswith("*"):
            text = body.lstrip("* ").strip()
            if not banner and text and not text.startswith("---"):
                banner = text
            continue
        words = body.split()
        head = words[0].lower()
        if head == ".subckt":
            if name:
                raise SystemExit(f"{path}: more than one .subckt")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            break
        elif head.startswith("."):
            raise SystemExit(f"{path}: unsupported line: {body}")
        elif name:
            devices.append((words, note))
    if not name:
        raise SystemExit(f"{path}: no .subckt found")
    return name, ports, devices, banner


# ------------------------------------------------------------------------------
# Symbols
# ------------------------------------------------------------------------------

def symbol_pins(symbol_path):
    """Pins of a symbol as (name, x, y); an attribute block may span lines."""
    text = open(symbol_path, encoding="utf-8").read()
    pins = []
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.M):
        x = (float(match.group(1)) + float(match.group(3))) / 2
        y = (float(match.group(2)) + float(match.group(4))) / 2
        pin = re.search(r"name=(\S+)", match.group(5)).group(1)
        pins.append((pin, round(x, 3), round(y, 3)))
    return pins


def kit_cell_ports(cell):
    pattern = re.compile(r"\.subckt\s+" + re.escape(cell) + r"\s+(.*)", re.I)
    for line in open(KIT_CELLS, encoding="utf-8"):
        match = pattern.match(line)
        if match:
            return match.group(1).split()
    raise SystemExit(f"{cell}: not in the kit's cell netlist")


# Pin order of each kit device in SPICE, against the symbol's pin names
DEVICE_PINS = {
    "fet": ["D", "G", "S", "B"],
    "res": ["M", "P", "B"],
    "cap_mim": ["c0", "c1"],
    "pnp": ["collector", "base", "emitter"],
    "npn": ["collector", "base", "emitter"],
    "diode": ["d1", "d0"],
}


def device_kind(model):
    if "fet" in model:
        return "fet"
    if model.startswith("res_"):
        return "res"
    if model.startswith("cap_mim"):
        return "cap_mim"
    if model.startswith("pnp"):
        return "pnp"
    if model.startswith("npn"):
        return "npn"
    if model.startswith("diode"):
        return "diode"
    raise SystemExit(f"unsupported kit device {model}")


def split_params(words):
    params = {}
    for word in words:
        key, _, value = word.partition("=")
        params[key.lower() if key.lower() in ("w", "l", "nf", "mult", "m") else key] = value
    return params


def instance(words, note):
    """Return (symbol, pin->net, attributes) for one draft line."""
    name = words[0]
    if name[0] in "Cc" and not any(w.startswith("sky130") for w in words):
        attrs = {"name": name, "value": words[3], "m": "1"}
        return "devices/capa.sym", {"p": words[1], "m": words[2]}, attrs
    if name[0] not in "Xx":
        raise SystemExit(f"{name}: only X devices and wire capacitors Cw are placed")
    model_at = next(i for i, w in enumerate(words) if w.startswith("sky130_"))
    nets, model, params = words[1:model_at], words[model_at], split_params(words[model_at + 1:])
    if model.startswith("sky130_fd_sc_hd__"):
        cell = model[len("sky130_fd_sc_hd__"):]
        ports = kit_cell_ports(model)
        if len(ports) != len(nets):
            raise SystemExit(f"{name}: {model} has {len(ports)} pins, {len(nets)} given")
        attrs = {"name": name, "prefix": "sky130_fd_sc_hd__"}
        pins = {}
        for port, net in zip(ports, nets):
            if port in CELL_SUPPLIES:
                attrs[port] = net
            else:
                pins[port] = net
        return f"sky130_stdcells/{cell}.sym", pins, attrs
    if not model.startswith("sky130_fd_pr__"):
        raise SystemExit(f"{name}: unknown model {model}")
    base = model[len("sky130_fd_pr__"):]
    kind = device_kind(base)
    order = DEVICE_PINS[kind]
    if len(order) != len(nets):
        raise SystemExit(f"{name}: {base} takes {len(order)} nets, {len(nets)} given")
    attrs = {"name": name[1:], "spiceprefix": "X"}
    symbol = base
    if kind == "fet":
        attrs["model"] = base
        for key in ("L", "W", "nf", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult"):
            value = params.get(key.lower(), params.get(key))
            if value is not None:
                attrs[key] = value
        attrs.setdefault("mult", "1")
        attrs.setdefault("nf", "1")
    elif kind == "res":
        attrs["model"] = base
        attrs["W"] = params.get("w", "0.35")
        attrs["L"] = params.get("l", "1")
        attrs["mult"] = params.get("mult", "1")
        if re.search(r"_\dp\d\d$", base):
            del attrs["W"]
    elif kind == "cap_mim":
        attrs["model"] = base
        attrs["W"] = params.get("w", "1")
        attrs["L"] = params.get("l", "1")
        attrs["MF"] = params.get("MF", params.get("mf", "1"))
    else:
        symbol = {"pnp": "pnp_05v5", "npn": "npn_05v5", "diode": "diode"}[kind]
        attrs["model"] = base
        for key, value in params.items():
            attrs[key] = value
    return f"sky130_fd_pr/{symbol}.sym", dict(zip(order, nets)), attrs


# ------------------------------------------------------------------------------
# Writing the schematic
# ------------------------------------------------------------------------------

def quote(value):
    return value.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def attributes(attrs):
    text = " ".join(f"{k}={v}" if " " not in v and '"' not in v else f'{k}="{v}"'
                    for k, v in attrs.items())
    return "{" + text + "}"


def symbol_file(symbol):
    library = symbol.split("/")[0]
    if library == "devices":
        return os.path.join("/usr/local/share/xschem/xschem_library", symbol)
    return os.path.join(KIT_XSCHEM, symbol)


def write_schematic(draft, out):
    name, ports, devices, banner = parse(draft)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    title = f"{name}.sch  {banner.split('  ', 1)[-1] if banner else name}"
    lines.append(f"T {{{quote(title)}}} 0 -260 0 0 0.6 0.6 {{}}")
    lines.append(f"T {{{quote('Devices placed from a SPICE draft by tools/spice2sch.py')}}} "
                 "0 -200 0 0 0.3 0.3 {}")

    for index, port in enumerate(ports):
        y = index * 40
        lines.append(f"C {{devices/iopin.sym}} -200 {y} 0 0 {{name=p{index + 1} lab={port}}}")

    for index, (words, note) in enumerate(devices):
        symbol, pins, attrs = instance(words, note)
        x0 = 200 + (index % COLUMNS) * COLUMN_PITCH
        y0 = (index // COLUMNS) * ROW_PITCH
        lines.append(f"C {{{symbol}}} {x0} {y0} 0 0 {attributes(attrs)}")
        placed = symbol_pins(symbol_file(symbol))
        unplaced = set(pins) - {pin for pin, _, _ in placed}
        if unplaced:
            raise SystemExit(f"{words[0]}: pins {sorted(unplaced)} not found on {symbol}")
        for pin, px, py in placed:
            if pin not in pins:
                raise SystemExit(f"{words[0]}: pin {pin} of {symbol} has no net")
            flip = 1 if px < 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x0 + px:g} {y0 + py:g} 0 {flip} "
                         f"{{name=l{index}_{pin} lab={pins[pin]}}}")
        if note:
            lines.append(f"T {{{quote(note)}}} {x0 + 70} {y0 - 50} 0 0 0.2 0.2 {{}}")

    with open(out, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: spice2sch.py CELL.spice OUT.sch")
    write_schematic(sys.argv[1], sys.argv[2])
