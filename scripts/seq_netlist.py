#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# seq_netlist.py        structural Verilog to a SPICE subcircuit
# ------------------------------------------------------------------------------
"""Write a gate-level Verilog module as a SPICE subcircuit of kit cells.

The port order of every cell is read from the kit's SPICE library and the pin
directions from its Verilog black boxes, both under PDK_ROOT.
"""

import argparse
import os
import pathlib
import re
import sys

LIBRARY = "sky130_fd_sc_hd"
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# Subcircuit port order of the project's own modules. Yosys may reorder ports
# in its output, so the order is fixed here rather than taken from the file.
PORT_ORDER = {
    "sram_seq": ["CLK", "PD", "RST_N", "CKEN", "READY", "CLAMP", "ISO",
                 "SLEEP0", "SLEEP1"],
    "sram_iso": ["QIN", "ISO", "Q"],
}


class NetlistError(Exception):
    pass


# ==== Kit views ===============================================================
def kit_paths():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / LIBRARY
    return (root / "spice" / f"{LIBRARY}.spice",
            root / "verilog" / f"{LIBRARY}__blackbox.v")


def read_spice_ports(path):
    """Map each .subckt name in a SPICE library to its port list."""
    text = pathlib.Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not ports:
        raise NetlistError(f"{path}: no subcircuits found")
    return ports


def read_outputs(path):
    """Map each module of the kit's Verilog black boxes to its output pins."""
    text = strip_comments(pathlib.Path(path).read_text())
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S):
        name, body = match.groups()
        pins = set()
        for declaration in re.finditer(r"\boutput\s+(?:wire\s+)?([^;]+);", body):
            pins.update(p.strip() for p in declaration.group(1).split(","))
        outputs[name] = pins
    if not outputs:
        raise NetlistError(f"{path}: no modules found")
    return outputs


# ==== Verilog parser ==========================================================
TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBdDhH][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}.,;:=]")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize(text):
    text = strip_comments(text)
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise NetlistError(f"cannot parse near {gap.strip()[:30]!r}")
        tokens.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"cannot parse near {text[position:].strip()[:30]!r}")
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("unexpected end of file")
        if expected is not None and token != expected:
            raise NetlistError(f"expected {expected!r}, found {token!r}")
        self.index += 1
        return token

    def name(self):
        token = self.take()
        if not re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", token):
            raise NetlistError(f"expected a name, found {token!r}")
        return token.lstrip("\\")

    def net(self):
        """One net: a name with an optional single-bit index."""
        name = self.name()
        if self.peek() == "[":
            self.take("[")
            bit = self.take()
            if not bit.isdigit():
                raise NetlistError(f"bad bit index {bit!r}")
            self.take("]")
            name = f"{name}[{bit}]"
        return name

    def module(self):
        self.take("module")
        name = self.name()
        ports = []
        self.take("(")
        while self.peek() != ")":
            ports.append(self.name())
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")

        directions, instances = {}, []
        while self.peek() != "endmodule":
            keyword = self.peek()
            if keyword in ("input", "output", "inout", "wire"):
                self.take()
                width = self.range()
                while True:
                    signal = self.name()
                    if keyword != "wire":
                        if width != 1:
                            raise NetlistError(f"bus port {signal} is not supported")
                        directions[signal] = keyword
                    if self.peek() != ",":
                        break
                    self.take(",")
                self.take(";")
            elif keyword == "assign":
                raise NetlistError("assign statements are not supported; buffer them in synthesis")
            else:
                instances.append(self.instance())
        self.take("endmodule")
        if self.peek() is not None:
            raise NetlistError("one module a file is expected")
        for port in ports:
            if port not in directions:
                raise NetlistError(f"port {port} has no direction")
        return name, ports, instances

    def range(self):
        if self.peek() != "[":
            return 1
        self.take("[")
        high = self.take()
        self.take(":")
        low = self.take()
        self.take("]")
        if not (high.isdigit() and low.isdigit()):
            raise NetlistError(f"bad range [{high}:{low}]")
        return abs(int(high) - int(low)) + 1

    def instance(self):
        cell = self.name()
        label = self.name()
        self.take("(")
        pins = {}
        while self.peek() != ")":
            self.take(".")
            pin = self.name()
            self.take("(")
            if self.peek() == ")":
                net = None
            elif re.fullmatch(r"\d+'.*", self.peek() or ""):
                raise NetlistError(f"{label}.{pin}: constant {self.peek()} (map constants to tie cells)")
            else:
                net = self.net()
            self.take(")")
            if pin in pins:
                raise NetlistError(f"{label}: pin {pin} connected twice")
            pins[pin] = net
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        return cell, label, pins


# ==== SPICE writer ============================================================
def node(net):
    return re.sub(r"[\[\]]", "_", net).rstrip("_") if "[" in net else net


def convert(verilog_text, spice_ports, outputs, source="netlist"):
    name, ports, instances = Parser(tokenize(verilog_text)).module()
    order = PORT_ORDER.get(name, ports)
    if sorted(order) != sorted(ports):
        raise NetlistError(f"module {name} has ports {ports}, expected {order}")

    nodes = {}
    def spice_node(net):
        text = node(net)
        if text in ("VDD", "VSS") or text in POWER:
            raise NetlistError(f"net {net} clashes with a supply name")
        if nodes.setdefault(text, net) != net:
            raise NetlistError(f"nets {nodes[text]} and {net} map to one node {text}")
        return text

    lines = []
    for cell, label, pins in instances:
        if not cell.startswith(LIBRARY + "__") or cell not in spice_ports:
            raise NetlistError(f"{label}: unknown cell {cell}")
        cell_outputs = outputs.get(cell, set())
        connections = []
        for pin in spice_ports[cell]:
            if pin in POWER:
                connections.append(POWER[pin])
            elif pins.get(pin) is not None:
                connections.append(spice_node(pins[pin]))
            elif pin in cell_outputs:
                connections.append(spice_node(f"open_{label}_{pin}"))
            else:
                raise NetlistError(f"{label}: input {pin} of {cell} is not connected")
        extra = set(pins) - set(spice_ports[cell])
        if extra:
            raise NetlistError(f"{label}: {cell} has no pin {', '.join(sorted(extra))}")
        lines.append(f"X{label} {' '.join(connections)} {cell}")

    rule = "* " + "-" * 78
    header = [
        rule,
        f"* {name}.spice        {name} on {LIBRARY} cells",
        rule,
        f"* Generated by scripts/seq_netlist.py from {source}; do not edit.",
        "",
        f".subckt {name} {' '.join(order)} VDD VSS",
    ]
    return "\n".join(header + lines + [f".ends {name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("spice")
    args = parser.parse_args(argv)
    spice_library, blackbox = kit_paths()
    try:
        text = convert(pathlib.Path(args.verilog).read_text(),
                       read_spice_ports(spice_library), read_outputs(blackbox),
                       source=args.verilog)
    except (NetlistError, OSError) as error:
        print(f"seq_netlist: {args.verilog}: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.spice).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
