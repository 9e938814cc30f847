#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TOP = "pomelo_seq"

# subcircuit ports, in this order
PORTS = (["VDD", "VSS", "clk", "rst_n"] + [f"code_in[{i}]" for i in range(9, -1, -1)] + ["range_in"]
         + [f"code_out[{i}]" for i in range(9, -1, -1)] + ["range_hi", "busy"])
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def kit_cells(text):
    """{cell: (pins in .subckt order, definition)} of every subcircuit in the kit's SPICE."""
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends[^\n]*$", text, re.M | re.S | re.I):
        name, pins, body = match.group(1), match.group(2).split(), match.group(3)
        cells[name] = (pins, match.group(0), any(line.strip() and not line.startswith("*")
                                                 for line in body.splitlines()))
    return cells


def liberty_directions(text):
    """{cell: {pin: direction}} of the signal pins in a Liberty file."""
    directions = {}
    cell = pin = None
    pattern = r'\b(cell|pg_pin|pin)\s*\(\s*"?(\w+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?'
    for match in re.finditer(pattern, text):
        kind, name, direction = match.groups()
        if kind == "cell":
            cell, pin = name, None
            directions[cell] = {}
        elif kind == "pg_pin":
            pin = None
        elif kind == "pin":
            pin = name
        elif cell and pin:
            directions[cell][pin] = direction
    return directions


def bits(text):
    """Port or wire declarations: {name: (kind, [bit names])}, a bus MSB first."""
    found = {}
    for kind, msb, lsb, names in re.findall(r"\b(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", text):
        for name in names.split(","):
            name = name.strip()
            if not name:
                continue
            if msb:
                step = -1 if int(msb) >= int(lsb) else 1
                found[name] = (kind, [f"{name}[{i}]" for i in range(int(msb), int(lsb) + step, step)])
            else:
                found[name] = (kind, [name])
    return found


def identifier(token):
    token = token.strip()
    if token.startswith("\\"):
        return token[1:].strip()
    return token


def parse_verilog(text):
    """Ports, instances [(cell, name, {pin: net})] and assigns [(left, right)] of the top module."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    module = re.search(rf"\bmodule\s+{TOP}\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not module:
        raise NetlistError(f"no module {TOP} in the netlist")
    body = module.group(2)

    declarations = bits(re.sub(r"\\(\S+)", lambda m: m.group(1), body))
    assigns = []
    for left, right in re.findall(r"\bassign\s+(.+?)\s*=\s*(.+?)\s*;", body):
        assigns.append((identifier(left), identifier(right)))

    instances = []
    for cell, name, pins in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+\s|\S+)\s*\((.*?)\)\s*;", body, re.M | re.S):
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()]*?)\s*\)", pins):
            net = identifier(net)
            if not net:
                continue
            if re.fullmatch(r"\d+'[bh][0-9a-fA-FxXzZ]+", net):
                raise NetlistError(f"{name.strip()}.{pin} is tied to the constant {net}; the flow should use tie cells")
            connections[pin] = net
        instances.append((cell, identifier(name), connections))
    if not instances:
        raise NetlistError("no kit cell instances in the netlist")
    statements = len(re.findall(r";", body))
    expected = len(instances) + len(assigns) + len(re.findall(r"\b(?:input|output|inout|wire)\b", body))
    if statements != expected:
        raise NetlistError(f"{statements - expected} statements of the netlist were not read")
    return declarations, instances, assigns


def spice_name(net, used):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))
    base, k = name, 1
    while name in used and used[name] != net:
        name = f"{base}_{k}"
        k += 1
    used[name] = net
    return name


def convert(verilog, kit_text, liberty_text, source="6_final.v", with_cells=True):
    declarations, instances, assigns = parse_verilog(verilog)
    cells = kit_cells(kit_text)
    directions = liberty_directions(liberty_text)

    port_bits = [b for b in PORTS if b not in ("VDD", "VSS")]
    declared = {b for _, names in declarations.values() for b in names}
    inputs = {b for kind, names in declarations.values() if kind == "input" for b in names}
    missing = [b for b in port_bits if b not in declared]
    if missing:
        raise NetlistError(f"ports missing from the netlist: {', '.join(missing)}")

    # A net joined to another by an assign takes one name; a port keeps its own.
    alias = {}

    def find(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in assigns:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in port_bits and b in port_bits:
            raise NetlistError(f"assign joins two ports, {a} and {b}")
        if b in port_bits:
            alias[a] = b
        else:
            alias[b] = a

    used = {}
    names = {b: spice_name(b, used) for b in port_bits}
    lines = []
    left_out = {}
    kept = {}
    for cell, name, connections in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        pins, definition, has_devices = cells[cell]
        if not has_devices:
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        unknown = [p for p in connections if p not in pins]
        if unknown:
            raise NetlistError(f"{name}: pins {', '.join(unknown)} are not pins of {cell}")
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                net = find(connections[pin])
                if net not in names:
                    names[net] = spice_name(net, used)
                nodes.append(names[net])
            elif directions.get(cell, {}).get(pin) == "output":
                nodes.append(spice_name(f"nc_{name}_{pin}", used))
            else:
                raise NetlistError(f"{name}: pin {pin} of {cell} is not connected and is no output")
        lines.append(f"X{spice_name(name, used)} {' '.join(nodes)} {cell}")
        kept[cell] = definition

    # every net that a cell reads must be driven by a cell or an input port
    driven = {find(b) for b in inputs}
    for cell, name, connections in instances:
        for pin, net in connections.items():
            if directions.get(cell, {}).get(pin) == "output":
                driven.add(find(net))
    for cell, name, connections in instances:
        for pin, net in connections.items():
            if directions.get(cell, {}).get(pin) == "input" and find(net) not in driven:
                raise NetlistError(f"{name}.{pin} reads {net}, which nothing drives")

    header = " ".join(names[b] if b in names else b for b in PORTS)
    out = [f"* written by flow/gates_spice.py from {source}",
           "* cells left out, no devices: " + (", ".join(f"{c} ({n})" for c, n in sorted(left_out.items())) or "none"),
           f".subckt {TOP} {header}"]
    out += lines
    out.append(f".ends {TOP}")
    if with_cells:
        out.append("")
        out.append("* kit cells used above, from " + KIT_SPICE)
        for cell in sorted(kept):
            out.append(kept[cell])
    return "\n".join(out) + "\n", len(lines), left_out


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE subcircuit of the flow's gate netlist on the kit's cells.")
    parser.add_argument("verilog", nargs="?", default=str(ROOT / "build/flow/results/sky130hd/pomelo_seq/base/6_final.v"))
    parser.add_argument("-o", "--output", default=str(ROOT / "build/netlist/pomelo_seq_gates.spice"))
    parser.add_argument("--no-kit-cells", action="store_true",
                        help="leave out the kit cells' subcircuits (for a deck that includes the kit's SPICE)")
    args = parser.parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    try:
        if not pdk:
            raise NetlistError("PDK_ROOT is not set")
        try:
            verilog = Path(args.verilog).read_text()
            kit_text = (Path(pdk) / KIT_SPICE).read_text()
            liberty_text = (Path(pdk) / KIT_LIBERTY).read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {error.filename}: {error.strerror}") from None
        text, count, left_out = convert(verilog, kit_text, liberty_text, Path(args.verilog).name,
                                          not args.no_kit_cells)
    except NetlistError as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"cells = {count}")
    print("left out: " + (", ".join(f"{c} x{n}" for c, n in sorted(left_out.items())) or "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
