#!/usr/bin/env python3
"""Place an xschem schematic and symbol from a cell's device list (cells/NAME.net)."""
import argparse
import pathlib
import re
import sys

KIT = "sg13g2_pr"

# model: (symbol, pin names in the order the list gives nets, extra nets as attributes)
SYMBOLS = {
    "sg13_hv_nmos": (f"{KIT}/sg13_hv_nmos.sym", ["D", "G", "S", "B"], []),
    "sg13_hv_pmos": (f"{KIT}/sg13_hv_pmos.sym", ["D", "G", "S", "B"], []),
    "rppd": (f"{KIT}/rppd.sym", ["P", "M"], ["body"]),
    "cap_cmim": (f"{KIT}/cap_cmim.sym", ["c0", "c1"], []),
    "cparasitic": (f"{KIT}/cap_cpara.sym", ["c0", "c1"], []),
    "pnpMPA": (f"{KIT}/pnpMPA.sym", ["collector", "base", "emitter"], []),
}

# pin offsets of the kit symbols at rotation 0, read from their .sym files
PIN_XY = {
    "sg13_hv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_hv_pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
    "cparasitic": {"c0": (0, -30), "c1": (0, 30)},
    "pnpMPA": {"collector": (20, 30), "base": (-20, 0), "emitter": (20, -30)},
}

PORT_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
HEADER = "v {xschem version=3.4.7 file_version=1.2\n}\n"


class Device:
    def __init__(self, name, nets, model, params, reason):
        self.name, self.nets, self.model = name, nets, model
        self.params, self.reason = params, reason


def parse(path):
    ports, dirs, devices, cell = [], {}, [], None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        body, _, reason = line.partition(";")
        words = body.split()
        head = words[0].lower()
        if head == ".subckt":
            cell, ports = words[1], words[2:]
        elif head == ".pins":
            for item in words[1:]:
                port, _, direction = item.partition(":")
                dirs[port] = {"i": "in", "o": "out", "b": "inout"}[direction.lower()]
        elif head == ".ends":
            break
        else:
            params = [w for w in words[1:] if "=" in w]
            positional = [w for w in words[1:] if "=" not in w]
            model = positional[-1]
            if model not in SYMBOLS:
                sys.exit(f"{path}:{number}: unknown model {model}")
            nets = positional[:-1]
            _, pins, extra = SYMBOLS[model]
            if len(nets) != len(pins) + len(extra):
                sys.exit(f"{path}:{number}: {model} takes {len(pins) + len(extra)} nets")
            if not reason.strip():
                sys.exit(f"{path}:{number}: {words[0]} has no reason for its size")
            devices.append(Device(words[0], nets, model, params, reason.strip()))
    if cell is None:
        sys.exit(f"{path}: no .subckt line")
    for port in ports:
        dirs.setdefault(port, "inout")
    return cell, ports, dirs, devices


def instance_attrs(device):
    name = device.name[1:] if device.name[0] in "Xx" else device.name
    attrs = [f"name={name}", f"model={device.model}", "spiceprefix=X"]
    _, pins, extra = SYMBOLS[device.model]
    for key, net in zip(extra, device.nets[len(pins):]):
        attrs.append(f"{key}={net}")
    attrs += device.params
    keys = {a.split("=")[0].lower() for a in attrs}
    if "m" not in keys and device.model != "cparasitic":
        attrs.append("m=1")
    if device.model.startswith("sg13_hv") and "ng" not in keys:
        attrs.append("ng=1")
    if device.model == "rppd" and "b" not in keys:
        attrs.append("b=0")
    return " ".join(attrs)


def write_schematic(path, cell, ports, dirs, devices, source):
    out = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    out.append(f"T {{placed by tools/schgen.py from {source}; edit that list, not this file}} "
               "-400 -160 0 0 0.3 0.3 {}\n")
    for row, port in enumerate(ports):
        out.append(f"C {{{PORT_SYMBOL[dirs[port]]}}} -400 {row * 40} 0 0 "
                   f"{{name=p{row + 1} lab={port}}}\n")
    columns = 4
    for index, device in enumerate(devices):
        x = (index % columns) * 420
        y = (index // columns) * 200
        symbol, pins, _ = SYMBOLS[device.model]
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{instance_attrs(device)}}}\n")
        for pin, net in zip(pins, device.nets):
            dx, dy = PIN_XY[device.model][pin]
            flip = 1 if dx < 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                       f"{{name=l{index}_{pin} lab={net}}}\n")
        out.append(f"T {{{device.reason}}} {x + 60} {y - 60} 0 0 0.18 0.18 {{}}\n")
    path.write_text("".join(out))


def write_symbol(path, cell, ports, dirs):
    left = [p for p in ports if dirs[p] == "in"]
    right = [p for p in ports if dirs[p] != "in"]
    height = 20 * max(len(left), len(right), 1) + 20
    out = [HEADER, "G {}\n"]
    out.append('K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n')
    out.append("V {}\nS {}\nE {}\n")
    out.append(f"B 4 -80 -20 80 {height - 20} {{}}\n")
    # pins are written in port order, which sets the order of @pinlist
    for port in ports:
        on_left = dirs[port] == "in"
        row = (left if on_left else right).index(port)
        x, y = (-100 if on_left else 100), row * 20
        edge = -80 if on_left else 80
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={dirs[port]}}}\n")
        out.append(f"L 4 {x} {y} {edge} {y} {{}}\n")
        tx = edge + 5 if on_left else edge - 5
        out.append(f"T {{{port}}} {tx} {y - 6} 0 {0 if on_left else 1} 0.15 0.15 {{}}\n")
    out.append(f"T {{@symname}} 0 {height - 15} 0 0 0.2 0.2 {{hcenter=true}}\n")
    out.append("T {@name} -80 -35 0 0 0.2 0.2 {}\n")
    path.write_text("".join(out))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=pathlib.Path)
    args = parser.parse_args()
    cell, ports, dirs, devices = parse(args.netlist)
    base = args.netlist.with_suffix("")
    write_schematic(base.with_suffix(".sch"), cell, ports, dirs, devices, args.netlist.name)
    write_symbol(base.with_suffix(".sym"), cell, ports, dirs)


if __name__ == "__main__":
    main()
