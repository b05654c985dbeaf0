#!/usr/bin/env python3
"""Turn a flat Yosys gate netlist (write_json) into a SPICE subcircuit of kit cells.

The kit's SPICE subcircuits list their ports in another order than its Verilog
(sky130_fd_sc_hd__dfrtp_1 is CLK D RESET_B VGND VNB VPB VPWR Q in SPICE), so
every instance is written by pin name: the port order of each cell is read from
the kit's SPICE library and the nets are placed in that order.

Body and rail pins go to the supplies: VPWR and VPB to the power node, VGND and
VNB to the ground node. Constant bits go to the same nodes ("1" to power, "0"
to ground). Anything that cannot be connected exactly is an error: an unknown
cell, a pin missing on either side, an undefined bit, a net with no driver or
two, a hierarchical (non-flat) netlist, two ports on one net.

A routed netlist also holds physical cells. Those whose kit subcircuit holds no
device (fill, well taps) are dropped, and a comment counts them; any that has a
signal connection is an error. Every other cell stays, decap and antenna diode
cells too, since their devices are on the die. An output pin that the netlist
leaves open (a clock-tree load cell's) gets a node of its own, listed in a
comment; an open input is an error.

Usage:
    gl2spice.py NETLIST.json --lib KIT.spice -o OUT.spice
                [--top NAME] [--ports "vdd vss a b y"] [--power vdd] [--ground vss]
"""

import argparse
import json
import re
import sys

POWER_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class NetlistError(Exception):
    """The gate netlist or the cell library cannot be turned into SPICE."""


def read_spice_ports(path):
    """Map each .subckt name in a SPICE file to its list of ports, in order."""
    return {name: ports for name, (ports, _) in read_spice_library(path).items()}


def read_spice_library(path):
    """Map each .subckt name in a SPICE file to (its ports in order, its device count)."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise NetlistError(f"cannot read cell library {path}: {e}") from e
    # Join continuation lines ("+ ...") onto the line that they continue.
    lines = []
    for line in raw:
        s = line.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    cells = {}
    current = None      # the .subckt being read
    for s in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            words = s.split()
            if len(words) < 2 or words[0].lower() != ".subckt":
                raise NetlistError(f"{path}: garbled .subckt line: {s!r}")
            name, pins = words[1], []
            for w in words[2:]:
                if w.lower() in ("params:", "param:") or "=" in w:
                    break
                pins.append(w)
            if name in cells and cells[name][0] != pins:
                raise NetlistError(f"{path}: .subckt {name} defined twice with other ports")
            cells[name] = (pins, 0)
            current = name
        elif low.startswith(".ends"):
            current = None
        elif current is not None and s[:1].isalpha():
            # A device line (M, X, R, C, D, ...): comments, dot cards and
            # blank lines are not devices.
            pins, count = cells[current]
            cells[current] = (pins, count + 1)
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def load_json(path):
    try:
        with open(path, encoding="utf-8") as f:
            data = json.load(f)
    except OSError as e:
        raise NetlistError(f"cannot read netlist {path}: {e}") from e
    except json.JSONDecodeError as e:
        raise NetlistError(f"{path}: not JSON: {e}") from e
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise NetlistError(f"{path}: no 'modules' object: not a Yosys JSON netlist")
    return data


def pick_top(modules, top):
    if top is not None:
        if top not in modules:
            raise NetlistError(f"top module {top} is not in the netlist")
        return top
    tops = [n for n, m in modules.items()
            if str(m.get("attributes", {}).get("top", "0")).strip("0") != ""]
    if len(tops) != 1:
        raise NetlistError(f"cannot tell the top module (candidates: {tops}); give --top")
    return tops[0]


def safe(name):
    """A SPICE node or instance name from a Verilog name."""
    s = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return s or "n"


def bit_names(port_or_net, bits):
    base = safe(port_or_net)
    if len(bits) == 1:
        return [base]
    return [f"{base}_{i}" for i in range(len(bits))]


def convert(data, lib_ports, top=None, ports=None, power="vdd", ground="vss",
            empty_cells=()):
    """Return the text of a SPICE subcircuit for the top module of `data`.

    empty_cells: cell types whose subcircuit holds no device; their instances
    are dropped (they must have no signal connection) and counted in a comment.
    """
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise NetlistError("no 'modules' object: not a Yosys JSON netlist")
    modules = data["modules"]
    top = pick_top(modules, top)
    mod = modules[top]
    mod_ports = mod.get("ports", {})
    cells = mod.get("cells", {})
    if not isinstance(mod_ports, dict) or not isinstance(cells, dict):
        raise NetlistError(f"module {top}: garbled ports or cells")

    const = {"0": ground, "1": power}
    names = {}          # bit -> node name
    used = {power, ground}
    port_order = []     # subcircuit port names from the module
    drivers = {}        # bit -> count of drivers
    loads = set()       # bits read by a cell input or an output port

    for pname, p in mod_ports.items():
        bits = p.get("bits")
        direction = p.get("direction")
        if not isinstance(bits, list) or direction not in ("input", "output", "inout"):
            raise NetlistError(f"module {top}: garbled port {pname}")
        for b, n in zip(bits, bit_names(pname, bits)):
            if isinstance(b, str):
                raise NetlistError(f"port {pname} is tied to the constant {b!r}; "
                                   "a subcircuit port needs a driving cell")
            if b in names:
                raise NetlistError(f"ports {names[b]} and {n} are one net; "
                                   "a subcircuit cannot join two ports without a device")
            if n in used:
                raise NetlistError(f"port name {n} clashes with a supply or another port")
            names[b] = n
            used.add(n)
            port_order.append(n)
            if direction == "input":
                drivers[b] = drivers.get(b, 0) + 1
            else:
                loads.add(b)

    # Internal nets: the first visible name, else n<bit>.
    for nname, net in sorted(mod.get("netnames", {}).items(),
                             key=lambda kv: (kv[1].get("hide_name", 0), kv[0])):
        if net.get("hide_name", 0):
            continue
        bits = net.get("bits", [])
        for b, n in zip(bits, bit_names(nname, bits)):
            if isinstance(b, int) and b not in names:
                if n in used:
                    n = f"{n}_{b}"
                names[b] = n
                used.add(n)

    def node(b, where):
        if isinstance(b, str):
            if b not in const:
                raise NetlistError(f"{where}: undefined constant {b!r}")
            return const[b]
        if not isinstance(b, int):
            raise NetlistError(f"{where}: garbled bit {b!r}")
        if b not in names:
            n = f"n{b}"
            while n in used:
                n += "_"
            names[b] = n
            used.add(n)
        return names[b]

    inst_lines = []
    inst_names = set()
    dropped = {}        # cell type -> instances dropped
    open_outputs = []   # (instance, pin, node) of outputs left open
    for index, (cname, cell) in enumerate(cells.items()):
        ctype = cell.get("type", "")
        if ctype in modules and not modules[ctype].get("attributes", {}).get("blackbox"):
            raise NetlistError(f"cell {cname} is an instance of module {ctype}: "
                               "the netlist is not flat")
        if ctype not in lib_ports:
            raise NetlistError(f"cell {cname}: type {ctype!r} is not in the cell library")
        conns = cell.get("connections")
        if not isinstance(conns, dict):
            raise NetlistError(f"cell {cname}: garbled connections")
        if ctype in empty_cells:
            if conns:
                raise NetlistError(f"cell {cname} ({ctype}) holds no device but is connected "
                                   f"to {sorted(conns)}")
            dropped[ctype] = dropped.get(ctype, 0) + 1
            continue
        dirs = dict(cell.get("port_directions", {}))
        # Directions of pins left open, from the cell's blackbox module.
        for pin, p in modules.get(ctype, {}).get("ports", {}).items():
            if isinstance(p, dict) and pin not in dirs:
                dirs[pin] = p.get("direction")
        spice_pins = lib_ports[ctype]
        for pin in conns:
            if pin not in spice_pins:
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} is not in the "
                                   f"library's port list {spice_pins}")
        iname = "X" + (safe(cname) if not cell.get("hide_name", 0) else f"{index}")
        iname = f"{iname}_{ctype.rsplit('__', 1)[-1]}"
        while iname in inst_names:
            iname += "_"
        inst_names.add(iname)
        nodes = []
        for pin in spice_pins:
            if pin in POWER_PINS:
                nodes.append(power)
            elif pin in GROUND_PINS:
                nodes.append(ground)
            elif pin not in conns and dirs.get(pin) == "output":
                n = f"nc_{iname[1:]}_{safe(pin)}"
                while n in used:
                    n += "_"
                used.add(n)
                nodes.append(n)
                open_outputs.append((cname, pin, n))
            elif pin in conns:
                bits = conns[pin]
                if not isinstance(bits, list) or len(bits) != 1:
                    raise NetlistError(f"cell {cname} ({ctype}): pin {pin} needs one bit, "
                                       f"has {bits!r}")
                b = bits[0]
                nodes.append(node(b, f"cell {cname} pin {pin}"))
                if isinstance(b, int):
                    if dirs.get(pin) == "output":
                        drivers[b] = drivers.get(b, 0) + 1
                    else:
                        loads.add(b)
            else:
                raise NetlistError(f"cell {cname} ({ctype}): pin {pin} is not connected")
        inst_lines.append(f"{iname} {' '.join(nodes)} {ctype}")

    for b in sorted(loads):
        count = drivers.get(b, 0)
        if count != 1:
            raise NetlistError(f"net {names.get(b, b)} has {count} drivers")
    for b, count in drivers.items():
        if count > 1:
            raise NetlistError(f"net {names.get(b, b)} has {count} drivers")

    if ports is None:
        order = [power, ground] + port_order
    else:
        order = list(ports)
        want = sorted([power, ground] + port_order)
        if sorted(order) != want:
            raise NetlistError(f"--ports {order} do not match the module's ports "
                               f"and supplies {want}")

    out = [f"* {top}: gate netlist as kit cells, connected by pin name.",
           "* Written by tools/gl2spice.py from the gate netlist; do not edit.",
           f"* {len(inst_lines)} cells."]
    if dropped:
        # Short names, so that the comment names no cell that the netlist uses.
        out.append("* Dropped, their kit subcircuits hold no device (fill, well taps): "
                   + ", ".join(f"{n} {t.rsplit('__', 1)[-1]}" for t, n in sorted(dropped.items()))
                   + ".")
    for cname, pin, n in open_outputs:
        out.append(f"* Output {cname}/{pin} is open in the netlist: node {n}.")
    out.append(f".subckt {top} {' '.join(order)}")
    out += inst_lines
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="Yosys write_json output")
    ap.add_argument("--lib", required=True, help="SPICE library of the kit's cells")
    ap.add_argument("-o", "--output", required=True, help="SPICE file to write")
    ap.add_argument("--top", help="top module (default: the one marked top)")
    ap.add_argument("--ports", help="subcircuit port order, space separated")
    ap.add_argument("--power", default="vdd")
    ap.add_argument("--ground", default="vss")
    args = ap.parse_args(argv)
    try:
        library = read_spice_library(args.lib)
        text = convert(load_json(args.netlist), {n: p for n, (p, _) in library.items()},
                       top=args.top, ports=args.ports.split() if args.ports else None,
                       power=args.power, ground=args.ground,
                       empty_cells={n for n, (_, count) in library.items() if count == 0})
    except NetlistError as e:
        print(f"gl2spice: error: {e}", file=sys.stderr)
        return 1
    with open(args.output, "w", encoding="utf-8") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
