"""Generator of the control logic's SPICE netlist from Yosys's JSON netlist and the kit's cells"""

import argparse
import collections
import json
import os
import pathlib
import re
import sys

PORTS = ["CLK", "EN", "AUTO", "CHOP", "STATE", "CHOPSTATE"]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1": "VDD", "0": "VSS"}

# Cells that would need a port or supply of their own
REFUSED = re.compile(r"__(conb|fill|decap|tapvpwrvgnd|diode|probe|lpflow)")


class NetlistError(Exception):
    """A netlist that can't be written as asked."""


def kit_spice():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return pathlib.Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_kit(path):
    """{cell: (ports, lines)} of every subcircuit in the kit's SPICE file, continuation lines joined."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: missing")
    lines = []
    for line in path.read_text().split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())

    # Collect each subcircuit
    cells = {}
    name = None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            cells[name] = (fields[2:], [line])
        elif name is not None:
            cells[name][1].append(line)
            if keyword == ".ends":
                name = None
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    return cells


def transistors(lines):
    return sum(1 for line in lines[1:] if line[:1] in ("X", "x", "M", "m") and "_pr__" in line)


def net_names(module):
    """{bit: name} for every bit, ports first, then the netlist's own names, then generated ones."""
    names = {}
    for port in PORTS:
        for bit in module["ports"][port]["bits"]:
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {port} are one net; give each output a driver")
            names[bit] = port
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"
    for net in module["netnames"].values():
        for bit in net["bits"]:
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"n{bit}"

    # SPICE folds case, so two names that differ only in case are one node
    taken = collections.Counter(name.lower() for name in list(names.values()) + ["VDD", "VSS"])
    clash = sorted(name for name, count in taken.items() if count > 1)
    if clash:
        raise NetlistError(f"net names that SPICE reads as one node: {' '.join(clash)}")
    return names


def build(design, kit):
    """(subcircuit lines, {cell type: instances}) for the module control of a Yosys JSON netlist."""
    if "control" not in design.get("modules", {}):
        raise NetlistError("the netlist has no module control")
    module = design["modules"]["control"]
    ports = list(module.get("ports", {}))
    if ports != PORTS:
        raise NetlistError(f"ports {' '.join(ports)}, not {' '.join(PORTS)}")
    names = net_names(module)

    # One instance line per cell, pins in the kit's order
    lines = [".subckt control VDD VSS " + " ".join(PORTS)]
    used = collections.Counter()
    hidden = collections.Counter()
    for name, cell in sorted(module["cells"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"{name}: {kind} is not a kit cell")
        if REFUSED.search(kind):
            raise NetlistError(f"{name}: {kind} needs a port or supply that control does not have")
        pins, _ = kit[kind]
        short = kind.replace("sky130_fd_sc_hd__", "")
        if cell.get("hide_name"):
            hidden[short] += 1
            instance = f"X{short}_{hidden[short]}"
        else:
            instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        connections = cell["connections"]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"{name}: {kind} has no pin {' '.join(sorted(extra))}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                if cell.get("port_directions", {}).get(pin) == "output":
                    nodes.append(f"{instance}_{pin}")
                    continue
                raise NetlistError(f"{name}: input {pin} of {kind} is not connected")
            bit = bits[0]
            if isinstance(bit, int):
                nodes.append(names[bit])
            elif bit in CONSTANTS:
                nodes.append(CONSTANTS[bit])
            else:
                raise NetlistError(f"{name}: pin {pin} of {kind} is {bit!r}")
        lines.append(" ".join([instance] + nodes + [kind]))
        used[kind] += 1
    lines.append(".ends control")
    return lines, used


def write(design_path, kit_path, out_path):
    kit = read_kit(kit_path)
    try:
        design = json.loads(pathlib.Path(design_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise NetlistError(f"{design_path}: {error}") from None
    lines, used = build(design, kit)

    # Count the registers and transistors
    count = sum(transistors(kit[kind][1]) * number for kind, number in used.items())
    registers = sum(number for kind, number in used.items() if re.search(r"__(df|sdf|edf)", kind))
    print(f"control: {sum(used.values())} cells, {registers} registers, {count} transistors")
    for kind, number in sorted(used.items()):
        print(f"  {number:3d} x {kind} ({transistors(kit[kind][1])} transistors)")

    # Write the netlist and the kit cells that it uses
    text = [f"* control: generated by rtl/spice.py from {design_path}; do not edit",
            f"* {registers} registers, {count} transistors", ""]
    text += lines + ["", "* kit cells, copied from " + str(kit_path)]
    for kind in sorted(used):
        text += [""] + kit[kind][1]
    pathlib.Path(out_path).write_text("\n".join(text) + "\n")
    print(f"wrote {out_path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", default=str(kit_spice()), help="the kit's standard cells in SPICE")
    arguments = parser.parse_args()
    try:
        write(arguments.design, arguments.kit, arguments.output)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
