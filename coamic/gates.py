#-------------------------------------------------------------------------------
# gates.py              gate-level Verilog to a kit-cell SPICE subcircuit
#-------------------------------------------------------------------------------
"""Write a routed gate-level netlist as one SPICE subcircuit of kit standard cells.

    python3 -m coamic.gates VERILOG KIT_SPICE OUTPUT --ports "VDD VSS CLK ..."
"""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(ValueError):
    """The Verilog or the kit's SPICE cannot be turned into a subcircuit."""


# ==== kit cells ================================================================
def read_kit_pins(path):
    """Pin order of every .subckt in a SPICE library, by cell name."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


# ==== Verilog ==================================================================
TOKEN = re.compile(r"""
      (?P<escaped>\\\S+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<constant>\d+'[bB][01xXzZ]+)
    | (?P<index>\[\s*\d+\s*(?::\s*\d+\s*)?\])
    | (?P<number>\d+)
    | (?P<symbol>[().,;=])
""", re.VERBOSE)


def tokenize(text):
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    tokens = []
    position = 0
    while position < len(text):
        if text[position].isspace():
            position += 1
            continue
        match = TOKEN.match(text, position)
        if not match:
            excerpt = text[position:position + 30].split("\n")[0]
            raise NetlistError(f"unexpected text in the Verilog: {excerpt!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
        elif kind == "index":
            value = re.sub(r"\s", "", value)
        tokens.append((kind, value))
        position = match.end()
    return tokens


def bit_names(name, index):
    """The single-bit names of a declaration's range ("[2:0]") or of one bit."""
    if not index:
        return [name]
    bounds = [int(bound) for bound in index[1:-1].split(":")]
    if len(bounds) == 1:
        return [f"{name}[{bounds[0]}]"]
    step = 1 if bounds[1] >= bounds[0] else -1
    return [f"{name}[{bit}]" for bit in range(bounds[0], bounds[1] + step, step)]


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = {}          # bit name: input or output
        self.instances = []      # (cell, instance, {pin: net})
        self.aliases = []        # (left, right) of assign statements


def parse_module(text, top=None):
    tokens = tokenize(text)
    modules = []
    position = 0

    def expect(value):
        nonlocal position
        if position >= len(tokens) or tokens[position][1] != value:
            found = tokens[position][1] if position < len(tokens) else "the end"
            raise NetlistError(f"expected {value!r} in the Verilog, found {found!r}")
        position += 1

    def reference():
        """One net: a name with an optional bit, or a constant."""
        nonlocal position
        kind, value = tokens[position]
        position += 1
        if kind == "constant":
            digits = value.split("'")[1][1:]
            if len(digits) != 1 or digits not in "01":
                raise NetlistError(f"constant {value} is not a single 0 or 1")
            return "VDD" if digits == "1" else "VSS"
        if kind not in ("name", "escaped"):
            raise NetlistError(f"expected a net in the Verilog, found {value!r}")
        if position < len(tokens) and tokens[position][0] == "index":
            bit = tokens[position][1]
            position += 1
            if ":" in bit:
                raise NetlistError(f"a part-select {value}{bit} is not a single net")
            return f"{value}{bit}"
        return value

    while position < len(tokens):
        kind, value = tokens[position]
        if value != "module":
            raise NetlistError(f"expected 'module' in the Verilog, found {value!r}")
        position += 1
        module = Module(tokens[position][1])
        position += 1
        expect("(")
        while tokens[position][1] != ")":
            position += 1
        expect(")")
        expect(";")
        while tokens[position][1] != "endmodule":
            keyword = tokens[position][1]
            if keyword in ("input", "output", "inout", "wire"):
                position += 1
                index = ""
                if tokens[position][0] == "index":
                    index = tokens[position][1]
                    position += 1
                while True:
                    name = tokens[position][1]
                    position += 1
                    if keyword != "wire":
                        if keyword == "inout":
                            raise NetlistError(f"inout port {name} is not supported")
                        for bit in bit_names(name, index):
                            module.ports[bit] = keyword
                    if tokens[position][1] == ",":
                        position += 1
                        continue
                    expect(";")
                    break
            elif keyword == "assign":
                position += 1
                left = reference()
                expect("=")
                right = reference()
                expect(";")
                module.aliases.append((left, right))
            else:
                cell = keyword
                position += 1
                instance = tokens[position][1]
                position += 1
                expect("(")
                connections = {}
                while tokens[position][1] != ")":
                    if tokens[position][1] == ",":
                        position += 1
                        continue
                    expect(".")
                    pin = tokens[position][1]
                    position += 1
                    expect("(")
                    if tokens[position][1] == ")":
                        connections[pin] = None
                    else:
                        connections[pin] = reference()
                    expect(")")
                expect(")")
                expect(";")
                module.instances.append((cell, instance, connections))
        position += 1
        modules.append(module)

    if not modules:
        raise NetlistError("no module in the Verilog")
    if top is None:
        return modules[-1]
    for module in modules:
        if module.name == top:
            return module
    raise NetlistError(f"no module {top} in the Verilog")


# ==== SPICE ====================================================================
def spice_name(name):
    """A net or instance name that ngspice reads: bus bits lose their brackets."""
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def resolve_aliases(module):
    """Each net's representative after assign statements, ports preferred."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module.aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in module.ports and right in module.ports:
            raise NetlistError(f"ports {left} and {right} are joined by an assign")
        if right in module.ports or right in SUPPLIES:
            parent[left] = right
        else:
            parent[right] = left
    return find


def write_subckt(module, kit_pins, ports, drop=()):
    """The subcircuit text, with its ports in the order given."""
    expected = {spice_name(bit) for bit in module.ports} | set(SUPPLIES)
    if set(ports) != expected or len(ports) != len(expected):
        raise NetlistError(f"port list {' '.join(ports)} does not match the module's "
                           f"{' '.join(sorted(expected))}")
    find = resolve_aliases(module)
    used = set(ports)
    names = {}

    def net(name):
        name = find(name)
        if name in SUPPLIES:
            return name
        if name not in names:
            candidate = spice_name(name)
            if name not in module.ports:
                while candidate in used:
                    candidate += "_"
            used.add(candidate)
            names[name] = candidate
        return names[name]

    lines = [f"* {module.name} from its routed gate-level netlist, as kit standard cells",
             f".subckt {module.name} {' '.join(ports)}"]
    instances = set()
    dangling = 0
    for cell, instance, connections in module.instances:
        if cell in drop:
            continue
        if cell not in kit_pins:
            raise NetlistError(f"cell {cell} of instance {instance} is not in the kit's SPICE")
        pins = kit_pins[cell]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"instance {instance}: {cell} has no pin {' '.join(sorted(extra))}")
        nodes = []
        for pin in pins:
            if pin in SUPPLIES and pin not in connections:
                nodes.append(pin)
            elif connections.get(pin) is None:
                dangling += 1
                nodes.append(f"open_{dangling}")
            else:
                nodes.append(net(connections[pin]))
        label = "X" + spice_name(instance)
        while label in instances:
            label += "_"
        instances.add(label)
        lines.append(f"{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def convert(verilog, kit_spice, output, ports, top=None, drop=()):
    module = parse_module(Path(verilog).read_text(), top)
    text = write_subckt(module, read_kit_pins(kit_spice), ports, drop)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coamic.gates")
    parser.add_argument("verilog")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--ports", required=True, help="subcircuit ports, in order")
    parser.add_argument("--top", help="module to write (default: the last one)")
    parser.add_argument("--drop", default="", help="physical-only cells to leave out")
    arguments = parser.parse_args(argv)
    try:
        module = convert(arguments.verilog, arguments.kit_spice, arguments.output,
                         arguments.ports.split(), arguments.top, arguments.drop.split())
    except (NetlistError, OSError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.output}: {len(module.instances)} cells of {module.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
