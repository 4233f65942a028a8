#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# control_spice.py   Write a gate netlist as SPICE
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_PORTS = ["vdd", "vss"]
RULE = "* " + "-" * 78


class NetlistError(Exception):
    pass


def default_cell_file():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}")


# cell pin order

def read_cell_pins(path):
    lines = []
    for raw in read_text(path, "cell file").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not pins:
        raise NetlistError(f"no .subckt found in cell file {path}")
    return pins


# Verilog netlist

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+"
                   r"|\d+|[(),;.=:\[\]]")


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"unexpected character {text[position]!r} on line {line}")
        tokens.append(match.group(0))
        position = match.end()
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
            raise NetlistError("netlist ends early")
        if expected is not None and token != expected:
            raise NetlistError(f"expected {expected!r} but found {token!r}")
        self.index += 1
        return token

    def name(self):
        token = self.take()
        if not re.match(r"\\|[A-Za-z_]", token):
            raise NetlistError(f"expected a name but found {token!r}")
        return token

    def name_list(self, end):
        names = [self.name()]
        while self.peek() == ",":
            self.take(",")
            names.append(self.name())
        self.take(end)
        return names


def parse_header(parser):
    parser.take("module")
    module = {"name": parser.name(), "cells": []}
    parser.take("(")
    module["ports"] = parser.name_list(")")
    parser.take(";")
    return module


def parse_module(text):
    parser = Parser(tokenize(text))
    module = parse_header(parser)
    directions = {}

    while True:
        token = parser.peek()
        if token is None:
            raise NetlistError("missing endmodule")
        if token == "endmodule":
            break
        if token in ("input", "output", "inout", "wire"):
            parser.take()
            if parser.peek() == "[":
                raise NetlistError("bus declarations are not supported, flatten the netlist")
            for name in parser.name_list(";"):
                if token != "wire":
                    directions[name] = token
        elif token == "assign":
            raise NetlistError("assign statements cannot be written as cells, "
                               "buffer them in synthesis")
        else:
            module["cells"].append(parse_instance(parser))
    parser.take("endmodule")

    for port in module["ports"]:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return module


def parse_instance(parser):
    cell = parser.name()
    instance = parser.name()
    parser.take("(")
    connections = {}
    while parser.peek() == ".":
        parser.take(".")
        pin = parser.name()
        parser.take("(")
        net = parser.take()
        if not re.match(r"\\|[A-Za-z_]", net):
            raise NetlistError(f"pin {pin} of {instance} is tied to {net}, "
                               "only named nets are supported")
        parser.take(")")
        connections[pin] = net
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    return {"cell": cell, "instance": instance, "connections": connections}


# Port order

DIRECTIONS = {"input", "output", "inout"}
NET_TYPES = {"wire", "logic", "reg", "tri", "var", "signed", "unsigned"}


def header_directions(text, path):
    """Name, and ports with their directions in order, of the first module header."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    start = re.search(r"\bmodule\b", text)
    if not start:
        raise NetlistError(f"no module header in port order file {path}")
    end = text.find(";", start.start())
    if end < 0:
        raise NetlistError(f"module header in {path} has no end")
    parser = Parser(tokenize(text[start.start():end + 1]))
    parser.take("module")
    name = parser.name()
    parser.take("(")
    ports = []
    item = []
    direction = None
    while True:
        token = parser.take()
        if token in (",", ")"):
            names = [t for t in item if t not in DIRECTIONS and t not in NET_TYPES]
            if len(names) != 1 or not re.match(r"\\|[A-Za-z_]", names[0]):
                raise NetlistError(f"cannot read port {' '.join(item) or '(empty)'} "
                                   f"in the header of {path}")
            direction = next((t for t in item if t in DIRECTIONS), direction)
            ports.append((direction, names[0]))
            item = []
            if token == ")":
                break
        elif token == "[":
            raise NetlistError(f"bus port in the header of {path}, ports must be scalar")
        else:
            item.append(token)
    parser.take(";")
    return name, ports


def header_ports(text, path):
    """Port names of the first module header, in order, from a netlist or ANSI RTL."""
    name, ports = header_directions(text, path)
    return name, [port for _, port in ports]


def reorder_ports(module, text, path):
    name, ports = header_ports(text, path)
    if name != module["name"]:
        raise NetlistError(f"port order file {path} holds module {name}, "
                           f"not {module['name']}")
    if sorted(ports) != sorted(module["ports"]):
        raise NetlistError(f"ports of {module['name']} in {path} differ from the netlist: "
                           f"{' '.join(ports)} against {' '.join(module['ports'])}")
    module["ports"] = ports


# SPICE output

def spice_name(name):
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def instance_line(cell, pin_order):
    nodes = []
    for pin in pin_order:
        if pin in SUPPLY_PINS:
            nodes.append(SUPPLY_PINS[pin])
        elif pin in cell["connections"]:
            nodes.append(spice_name(cell["connections"][pin]))
        else:
            raise NetlistError(f"pin {pin} of {cell['instance']} is not connected")
    extra = set(cell["connections"]) - set(pin_order)
    if extra:
        raise NetlistError(f"{cell['instance']} connects pins {sorted(extra)} "
                           f"that {cell['cell']} does not have")
    return " ".join(["x" + spice_name(cell["instance"])] + nodes + [cell["cell"]])


def write_spice(module, cell_pins, output_name, source):
    lines = []
    for cell in module["cells"]:
        if cell["cell"] not in cell_pins:
            raise NetlistError(f"cell {cell['cell']} of {cell['instance']} "
                               "is not in the cell file")
        lines.append(instance_line(cell, cell_pins[cell["cell"]]))

    ports = [spice_name(port) for port in module["ports"]] + SUPPLY_PORTS
    title = f"{output_name}   Gate netlist of {module['name']} on sky130_fd_sc_hd"
    return "\n".join([
        RULE,
        "* " + title,
        RULE,
        "",
        f"* Generated by tools/control_spice.py from {source}. Do not edit.",
        "",
        f".subckt {spice_name(module['name'])} " + " ".join(ports),
        *lines,
        ".ends",
        "",
    ])


def default_liberty():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                        "sky130_fd_sc_hd__tt_025C_1v80.lib")


def read_functions(path):
    """Output pin functions of every combinational cell, from a Liberty file."""
    functions = {}
    text = read_text(path, "Liberty file")
    for block in re.split(r"\n\s*cell\s*\(", text)[1:]:
        name = block[:block.index(")")].strip().strip('"')
        outputs = re.findall(r'pin\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?direction\s*:\s*"?output"?\s*;'
                             r'[^{}]*?function\s*:\s*"([^"]*)"', block)
        if outputs:
            functions[name] = outputs
    if not functions:
        raise NetlistError(f"no cell functions found in {path}")
    return functions


def truth_table(function, inputs):
    """d_lut table of a Liberty function, the first input the least significant bit."""
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    names = set(re.findall(r"[A-Za-z_]\w*", expression)) - {"and", "or", "not"}
    if not names <= set(inputs):
        raise NetlistError(f"function {function!r} uses pins {sorted(names - set(inputs))} "
                           "that are not inputs")
    table = ""
    for index in range(2 ** len(inputs)):
        values = {pin: bool(index >> bit & 1) for bit, pin in enumerate(inputs)}
        try:
            table += "1" if eval(expression, {"__builtins__": {}}, values) else "0"
        except SyntaxError:
            raise NetlistError(f"cannot read the Liberty function {function!r}")
    return table


# Sequential cells: d_dff or d_dlatch pins, with ~ for an active-low pin
SEQUENTIAL = {
    "dfrtp": ("dff", ["D", "CLK", "null", "~RESET_B"], "Q"),
    "dfstp": ("dff", ["D", "CLK", "~SET_B", "null"], "Q"),
    "dfxtp": ("dff", ["D", "CLK", "null", "null"], "Q"),
    "dlxtn": ("dlatch", ["D", "~GATE_N", "null", "null"], "Q"),
}


def write_xspice(module, functions, ports, output_name, source, digital_inputs=()):
    """The gate netlist as XSPICE digital models, with bridges at vdd on its ports.

    The digital inputs are taken as digital nodes, with no bridge.
    """
    name = spice_name(module["name"])
    inputs = [port for direction, port in ports if direction == "input"]
    unknown = set(digital_inputs) - set(inputs)
    if unknown:
        raise NetlistError(f"digital inputs {sorted(unknown)} are not inputs of {name}")
    outputs = [port for direction, port in ports if direction == "output"]
    if len(inputs) + len(outputs) != len(ports):
        raise NetlistError(f"{name} has ports that are neither input nor output")
    digital = {port: f"{port}_d" for port in inputs + outputs}
    digital.update({port: port for port in digital_inputs})

    def net(pin_net):
        return digital.get(pin_net, spice_name(pin_net) + "_d")

    models = {}
    lines = []
    for cell in module["cells"]:
        kind = cell["cell"].split("__")[-1].rsplit("_", 1)[0]
        pins = cell["connections"]
        instance = "a" + spice_name(cell["instance"]).lstrip("x")
        if kind in SEQUENTIAL:
            model, order, output = SEQUENTIAL[kind]
            nodes = []
            for pin in order:
                if pin == "null":
                    nodes.append("null")
                else:
                    inverted = pin.startswith("~")
                    nodes.append(("~" if inverted else "") + net(pins[pin.lstrip("~")]))
            lines.append(f"{instance} {' '.join(nodes)} {net(pins[output])} null control_{model}")
            models[f"control_{model}"] = f"d_{model}"
        elif kind == "dlclkp":
            # latch open while CLK is low, gated clock CLK AND latch
            latch = net(cell["instance"] + "_latch")
            lines.append(f"{instance}_latch {net(pins['GATE'])} ~{net(pins['CLK'])} null null "
                         f"{latch} null control_dlatch")
            lines.append(f"{instance}_and [{net(pins['CLK'])} {latch}] {net(pins['GCLK'])} "
                         "control_and2")
            models["control_dlatch"] = "d_dlatch"
            models["control_and2"] = 'd_lut table_values="0001"'
        elif cell["cell"] in functions:
            for pin, function in functions[cell["cell"]]:
                inputs_used = [p for p in pins if p != pin and pins[p] is not None
                               and p not in ("VPWR", "VGND", "VPB", "VNB")
                               and not any(p == q for q, _ in functions[cell["cell"]])]
                table = truth_table(function, inputs_used)
                model = f"control_lut_{table}"
                models[model] = f'd_lut table_values="{table}"'
                lines.append(f"{instance} [{' '.join(net(pins[p]) for p in inputs_used)}] "
                             f"{net(pins[pin])} {model}")
        else:
            raise NetlistError(f"no digital model for cell {cell['cell']} of {cell['instance']}")

    pins = " ".join(port for _, port in ports)
    text = [RULE, f"* {output_name}   Gate netlist of {name} as XSPICE digital models", RULE, "",
            f"* Generated by tools/control_spice.py from {source}. Do not edit.", "",
            f".subckt {name} {pins} {' '.join(SUPPLY_PORTS)}", "",
            "* inputs, switching at half the supply"]
    text += [f"a{port}_in [{port}] [{port}_d] control_adc" for port in inputs
             if port not in digital_inputs]
    text += ["", "* cells"] + lines
    text += ["", "* outputs, 1 ns edges to the rails"]
    text += [f"a{port}_out [{port}_d] [{port}] control_dac" for port in outputs]
    text += ["", ".model control_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}",
             ".model control_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}"
             " t_rise=1n t_fall=1n"]
    text += [f".model {model} {kind}" for model, kind in sorted(models.items())]
    text += ["", f".ends {name}", ""]
    return "\n".join(text)


def cell_definitions(path, names):
    """The kit's .subckt blocks of the named cells, so a view stands alone."""
    text = read_text(path, "cell file")
    blocks = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise NetlistError(f"cell {name} is not in the cell file {path}")
        blocks.append(match.group(0))
    return "\n".join(["", "* kit cells used above, copied from the kit's SPICE library"] + blocks) + "\n"


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="control_spice.py")
    arguments.add_argument("netlist", nargs="?", help="structural Verilog of kit cells")
    arguments.add_argument("output", help="SPICE file to write")
    arguments.add_argument("--xspice", action="store_true",
                           help="write the netlist as XSPICE digital models, ports from --port-order")
    arguments.add_argument("--with-cells", action="store_true",
                           help="append the kit's definitions of the cells used")
    arguments.add_argument("--digital", nargs="*", default=[], metavar="PORT",
                           help="inputs taken as digital nodes in the XSPICE view")
    arguments.add_argument("--liberty", default=default_liberty(),
                           help="Liberty file that gives the cells' functions")
    arguments.add_argument("--cells", default=default_cell_file(),
                           help="kit SPICE file that defines the cells")
    arguments.add_argument("--port-order", metavar="FILE",
                           help="netlist or RTL whose module header gives the subcircuit port order")
    arguments.add_argument("--source", default="rtl/control.sv",
                           help="RTL named in the generated header")
    options = arguments.parse_args(argv)

    try:
        if not options.netlist:
            raise NetlistError("no netlist given")
        module = parse_module(read_text(options.netlist, "netlist"))
        if options.xspice:
            if not options.port_order:
                raise NetlistError("--xspice needs --port-order")
            name, ports = header_directions(read_text(options.port_order, "port order file"),
                                            options.port_order)
            text = write_xspice(module, read_functions(options.liberty), ports,
                                os.path.basename(options.output), options.source, options.digital)
            with open(options.output, "w") as handle:
                handle.write(text)
            return 0
        if options.port_order:
            reorder_ports(module, read_text(options.port_order, "port order file"),
                          options.port_order)
        cell_pins = read_cell_pins(options.cells)
        text = write_spice(module, cell_pins, os.path.basename(options.output),
                           options.source)
        if options.with_cells:
            text += cell_definitions(options.cells, {cell["cell"] for cell in module["cells"]})
    except NetlistError as error:
        print(f"control_spice.py: error: {error}", file=sys.stderr)
        return 1

    with open(options.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
