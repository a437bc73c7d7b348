#!/usr/bin/env python3
"""Gate-level Verilog to SPICE subcircuit for sky130_fd_sc_hd."""

import argparse
import os
import re
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PREFIX = "sky130_fd_sc_hd__"
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}
RENAMED = "sar_logic__"

# Junction depth of a contacted diffusion (um), as in the kit's xschem symbols
DIFFUSION = 0.29

# Routing estimate for a block of about 40 by 40 um: 0.2 fF/um over about 5 um a net and 2.5 um a sink
WIRE_BASE_FF = 1.0
WIRE_PER_SINK_FF = 0.5


def fail(message):
    sys.exit(f"gates_to_spice: error: {message}")


def read_cells(path):
    """Ports and device lines of every hd cell in the kit's SPICE library."""
    cells, current = {}, None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt" and fields[1].startswith(PREFIX):
                current = fields[1]
                cells[current] = (fields[2:], [])
            elif keyword == ".ends":
                current = None
            elif current and not line.startswith("*"):
                cells[current][1].append(line.rstrip("\n"))
    if not cells:
        fail(f"no {PREFIX} subcircuits in {path}")
    return cells


def with_junctions(line):
    """Add drain and source areas and perimeters to one kit transistor line, as the kit's symbols compute them."""
    fields = line.split()
    if not fields[0].upper().startswith("X") or not any(f.startswith("sky130_fd_pr__") and "fet" in f for f in fields):
        return line
    width = None
    for field in fields:
        match = re.fullmatch(r"w=([0-9.eE+-]+)u", field, re.I)
        if match:
            width = float(match.group(1)) * 1e-6
    if width is None or any(f.lower().startswith(("ad=", "as=", "pd=", "ps=")) for f in fields):
        fail(f"cannot add junctions to: {line.strip()[:80]}")
    area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def wire_load(sinks):
    """Estimated routing capacitance of a logic net in fF."""
    return WIRE_BASE_FF + WIRE_PER_SINK_FF * sinks


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize_statements(body):
    # Split on semicolons outside of escaped identifiers
    statements, current, escaped = [], [], False
    for char in body:
        if escaped:
            current.append(char)
            if char.isspace():
                escaped = False
            continue
        if char == "\\":
            escaped = True
            current.append(char)
        elif char == ";":
            statements.append("".join(current).strip())
            current = []
        else:
            current.append(char)
    if "".join(current).strip():
        fail(f"unterminated statement: {''.join(current).strip()[:80]}")
    return [s for s in statements if s]


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.ranges = {}
        self.directions = {}
        self.cells = []
        self.assigns = []


def parse_range(text):
    match = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", text.strip())
    if not match:
        fail(f"cannot parse range {text!r}")
    return int(match.group(1)), int(match.group(2))


def parse_module(text):
    text = strip_comments(text)
    match = re.search(r"\bmodule\s+(" + IDENT + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        fail("no module found")
    if re.search(r"\bmodule\b", text[match.end():]):
        fail("more than one module; flatten the design first")
    ports = [p.strip() for p in match.group(2).split(",") if p.strip()]
    module = Module(match.group(1).strip(), ports)

    for statement in tokenize_statements(match.group(3)):
        declaration = re.fullmatch(r"(input|output|inout|wire)\s*(\[[^\]]*\])?\s*(.+)", statement, re.S)
        if declaration:
            kind, width, names = declaration.groups()
            for name in names.split(","):
                name = name.strip()
                if not re.fullmatch(IDENT, name):
                    fail(f"cannot parse declaration: {statement[:80]}")
                if width:
                    module.ranges[name] = parse_range(width)
                if kind in ("input", "output", "inout"):
                    module.directions[name] = kind
            continue
        assign = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, re.S)
        if assign:
            module.assigns.append((assign.group(1), assign.group(2)))
            continue
        cell = re.fullmatch(r"(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)", statement, re.S)
        if cell:
            pins = {}
            for pin in re.finditer(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", cell.group(3), re.S):
                pins[pin.group(1)] = pin.group(2)
            connected = re.sub(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", "", cell.group(3), flags=re.S)
            if connected.strip():
                fail(f"cannot parse connections of {cell.group(2)}: {connected.strip()[:80]}")
            module.cells.append((cell.group(1), cell.group(2).strip(), pins))
            continue
        fail(f"cannot parse statement: {statement[:80]}")
    return module


def bits_of(name, module):
    if name in module.ranges:
        high, low = module.ranges[name]
        step = -1 if high >= low else 1
        return [f"{name}[{i}]" for i in range(high, low + step, step)]
    return [name]


def expand(expression, module):
    """List the bits of a net expression, most significant first."""
    expression = expression.strip()
    if expression.startswith("{"):
        if not expression.endswith("}"):
            fail(f"cannot parse concatenation {expression[:80]}")
        bits = []
        for part in split_top(expression[1:-1]):
            bits += expand(part, module)
        return bits
    if re.fullmatch(r"\d+'[bhd][0-9a-fA-FxXzZ_]+", expression):
        fail(f"constant {expression} left in the netlist (run hilomap)")
    match = re.fullmatch(r"(" + IDENT + r")\s*(?:\[\s*(\d+)\s*(?::\s*(\d+)\s*)?\])?", expression)
    if not match:
        fail(f"cannot resolve net expression {expression[:80]}")
    name, high, low = match.group(1).strip(), match.group(2), match.group(3)
    if high is None:
        return bits_of(name, module)
    if name not in module.ranges:
        fail(f"bit select on scalar {name}")
    if low is None:
        return [f"{name}[{high}]"]
    high, low = int(high), int(low)
    step = -1 if high >= low else 1
    return [f"{name}[{i}]" for i in range(high, low + step, step)]


def split_top(text):
    parts, depth, current = [], 0, []
    for char in text:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char == "," and depth == 0:
            parts.append("".join(current))
            current = []
        else:
            current.append(char)
    parts.append("".join(current))
    return [p for p in parts if p.strip()]


def spice_name(bit):
    name = bit.lstrip("\\").strip()
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    cells = read_cells(args.cells)
    with open(args.verilog) as handle:
        module = parse_module(handle.read())
    print(f"gates_to_spice: {module.name}, {len(module.cells)} cells, {len(module.assigns)} assigns")

    # Order the subcircuit ports
    for port in module.ports:
        if port not in module.directions:
            fail(f"port {port} has no direction")
    port_bits = [bit for port in module.ports for bit in bits_of(port, module)]

    # Resolve assigns into net aliases
    parent = {}

    def find(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    port_set = set(port_bits)
    for left, right in module.assigns:
        left_bits, right_bits = expand(left, module), expand(right, module)
        if len(left_bits) != len(right_bits):
            fail(f"width mismatch in assign {left} = {right}")
        for a, b in zip(left_bits, right_bits):
            root_a, root_b = find(a), find(b)
            if root_a == root_b:
                continue
            if root_a in port_set and root_b in port_set:
                fail(f"ports {root_a} and {root_b} are shorted; a subcircuit cannot alias two ports")
            if root_b in port_set:
                root_a, root_b = root_b, root_a
            parent[root_b] = root_a

    def node(bit):
        return spice_name(find(bit))

    names = {}
    for bit in port_bits:
        spice = spice_name(bit)
        if spice in names or spice in ("vdd", "vss"):
            fail(f"port bit {bit} collides with {names.get(spice, spice)} as {spice}")
        names[spice] = bit

    # Write one X line per cell
    lines, used, sinks = [], set(), {}
    for cell_type, instance, pins in module.cells:
        if cell_type not in cells:
            fail(f"unknown cell {cell_type} ({instance})")
        used.add(cell_type)
        order = cells[cell_type][0]
        for pin in pins:
            if pin not in order:
                fail(f"pin {pin} of {instance} is not on {cell_type}")
        nodes = []
        for pin in order:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pins.get(pin):
                bits = expand(pins[pin], module)
                if len(bits) != 1:
                    fail(f"pin {pin} of {instance} is not one bit")
                nodes.append(node(bits[0]))
                if pin not in OUTPUT_PINS:
                    sinks[nodes[-1]] = sinks.get(nodes[-1], 0) + 1
                else:
                    sinks.setdefault(nodes[-1], 0)
            elif pin in OUTPUT_PINS:
                nodes.append(f"{spice_name(instance)}_{pin.lower()}_open")
            else:
                fail(f"input {pin} of {instance} ({cell_type}) is unconnected")
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {RENAMED}{cell_type[len(PREFIX):]}")

    # Load every net with its wiring estimate
    for net in sorted(sinks):
        lines.append(f"cwire_{net} {net} vss {wire_load(sinks[net]):g}f")

    with open(args.output, "w") as handle:
        handle.write(f"* {module.name}: generated by scripts/gates_to_spice.py from {os.path.basename(args.verilog)}\n")
        handle.write("* The kit's hd cells are copied under their own names with junction areas on every transistor.\n")
        handle.write(f".subckt {module.name} {' '.join(spice_name(b) for b in port_bits)} vdd vss\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {module.name}\n")
        for cell_type in sorted(used):
            ports, body = cells[cell_type]
            handle.write(f"\n.subckt {RENAMED}{cell_type[len(PREFIX):]} {' '.join(ports)}\n")
            handle.write("\n".join(with_junctions(line) for line in body) + "\n")
            handle.write(f".ends\n")
    print(f"gates_to_spice: {len(used)} cell types with junctions, {len(sinks)} nets with wire loads")
    print(f"gates_to_spice: wrote {args.output}")


if __name__ == "__main__":
    main()
