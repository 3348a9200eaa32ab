"""Writes the synthesised control as a SPICE subcircuit of kit cells, for transistor-level runs."""

import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}


def kit_ports(library):
    found = {}
    for match in re.finditer(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", Path(library).read_text()):
        found[match[1]] = match[2].split()
    return found


def bit_names(name, bits):
    """One name a bit, the bus position appended when there are several."""
    return [name] if len(bits) == 1 else [f"{name}_{position}" for position in range(len(bits))]


def main(design, library, output):
    module = json.loads(Path(design).read_text())["modules"]["hwp_control"]
    ports = kit_ports(library)
    # port bits take their port's name, buses listed from the highest bit
    order, names = [], {}
    for name, port in module["ports"].items():
        order += reversed(bit_names(name, port["bits"]))
        for bit, own in zip(port["bits"], bit_names(name, port["bits"])):
            if isinstance(bit, int):
                names.setdefault(bit, own)
    for name, net in module["netnames"].items():
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and (bit not in names or not net.get("hide_name")):
                names.setdefault(bit, re.sub(r"\W", "_", name) + (f"_{position}" if len(net["bits"]) > 1 else ""))

    def node(bit):
        if bit in ("0", "1"):
            raise SystemExit("a constant reaches a cell pin: map it with hilomap")
        return names[bit]

    lines = [f".subckt hwp_control_cells {' '.join(order)} VDD VSS"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        if cell["type"] not in ports:
            raise SystemExit(f"{cell['type']} is not a kit cell")
        pins = [SUPPLIES.get(pin) or node(cell["connections"][pin][0]) for pin in ports[cell["type"]]]
        lines.append(f"x{index} {' '.join(pins)} {cell['type']}")
    # ports that are wired straight to another port keep both names
    for name, port in module["ports"].items():
        for bit, own in zip(port["bits"], bit_names(name, port["bits"])):
            if node(bit) != own:
                lines.append(f"rtie_{own} {own} {node(bit)} 1")
    lines.append(".ends hwp_control_cells")
    Path(output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
