"""Gate netlist from Yosys JSON to a SPICE subcircuit of sg13g2_stdcell instances (used by
benches/adc_power.py)."""

import re


class NetlistError(Exception):
    pass


CELL_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")

# Flop types with the internal node that holds their state. In sg13g2_dfrbpq_1 the slave
# latch node net5 equals Q, and the slave holds while CLK is low.
STORAGE = {"sg13g2_dfrbpq_1": "net5"}
SEQUENTIAL = re.compile(r"^sg13g2_(s?df|dl[hl])")


def kit_pin_orders(spice_text):
    """Pin order of every .subckt in the kit's standard-cell SPICE."""
    orders = {}
    lines = []
    for line in spice_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            orders[fields[1]] = [pin for pin in fields[2:] if "=" not in pin]
    return orders


def wire_load(liberty_text, name):
    """Capacitance per unit length, fanout lengths and slope of one Liberty wire_load table."""
    unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", liberty_text)
    if not unit or unit.group(1).lower() != "pf":
        raise NetlistError("the Liberty does not give capacitance in pF")
    match = re.search(r'wire_load\s*\(\s*"' + re.escape(name) + r'"\s*\)\s*\{([^}]*)\}', liberty_text)
    if not match:
        raise NetlistError(f"the Liberty has no wire_load {name}")
    body = match.group(1)
    capacitance = re.search(r"capacitance\s*:\s*([-+0-9.eE]+)", body)
    slope = re.search(r"slope\s*:\s*([-+0-9.eE]+)", body)
    lengths = sorted((int(fanout), float(length)) for fanout, length in
                     re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([-+0-9.eE]+)\s*\)", body))
    if not capacitance or not slope or not lengths:
        raise NetlistError(f"wire_load {name} lacks capacitance, slope or fanout_length")
    return float(capacitance.group(1)), lengths, float(slope.group(1))


def wire_capacitance(table, fanout):
    """Estimated wire capacitance in pF of a net with this fanout."""
    per_length, lengths, slope = table
    if fanout < 1:
        return 0.0
    for (low_fanout, low_length), (high_fanout, high_length) in zip(lengths, lengths[1:]):
        if fanout <= high_fanout:
            if fanout <= low_fanout:
                return per_length * low_length
            share = (fanout - low_fanout) / (high_fanout - low_fanout)
            return per_length * (low_length + share * (high_length - low_length))
    last_fanout, last_length = lengths[-1]
    if fanout <= last_fanout:
        return per_length * last_length
    return per_length * (last_length + (fanout - last_fanout) * slope)


def port_nodes(name, bits):
    """One node per port bit, most significant first, as the testbenches list buses."""
    if len(bits) == 1:
        return [(name, bits[0])]
    return [(f"{name}_{index}", bits[index]) for index in reversed(range(len(bits)))]


def convert(design, pin_orders, top, subckt, wires=None, supply="VDD", ground="VSS"):
    if top not in design.get("modules", {}):
        raise NetlistError(f"module {top} is not in the gate netlist")
    module = design["modules"][top]

    # Ports keep their declaration order
    ports = []
    node_of_bit = {}
    for name, port in module["ports"].items():
        for node, bit in port_nodes(name, port["bits"]):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to constant {bit!r}")
            if bit in node_of_bit:
                raise NetlistError(f"port {node} shares its net with port {node_of_bit[bit]}")
            node_of_bit[bit] = node
            ports.append(node)

    def node(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to constant {bit!r}, expected a tie cell")
        return node_of_bit.setdefault(bit, f"n{bit}")

    # Every output port drives one load outside the core
    fanout = {}
    for name, port in module["ports"].items():
        if port["direction"] == "output":
            for node_name, _ in port_nodes(name, port["bits"]):
                fanout[node_name] = 1

    # Cells in kit pin order, supplies last
    instances = []
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if not CELL_NAME.match(cell_name):
            raise NetlistError(f"cell name {cell_name!r} is not a plain identifier; rename the cells first")
        if kind not in pin_orders:
            raise NetlistError(f"cell {cell_name} of type {kind} is not in the kit's SPICE")
        pins = pin_orders[kind]
        if pins[-2:] != ["VDD", "VSS"]:
            raise NetlistError(f"{kind} does not end in VDD VSS in the kit's SPICE")
        connections = cell["connections"]
        extra = set(connections) - set(pins[:-2])
        if extra:
            raise NetlistError(f"{cell_name} ({kind}) has pins {sorted(extra)} that the kit's SPICE lacks")
        nodes = []
        for pin in pins[:-2]:
            bits = connections.get(pin)
            if bits is None:
                if cell.get("port_directions", {}).get(pin) != "output":
                    raise NetlistError(f"{cell_name} ({kind}) leaves input {pin} unconnected")
                nodes.append(f"open{number}_{pin.lower()}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"{cell_name} ({kind}) pin {pin} is {len(bits)} bits wide")
            nodes.append(node(bits[0], f"{cell_name} pin {pin}"))
            if cell.get("port_directions", {}).get(pin) == "input":
                fanout[nodes[-1]] = fanout.get(nodes[-1], 0) + 1
        instances.append(f"x{cell_name} {' '.join(nodes)} {supply} {ground} {kind}")

    # Every port must reach a cell
    used = {field for line in instances for field in line.split()[1:]}
    for name in ports:
        if name not in used:
            raise NetlistError(f"port {name} reaches no cell")

    # Estimated wire load on every net, from its fanout
    wire_lines = []
    if wires is not None:
        for name in sorted(fanout, key=lambda text: (len(text), text)):
            farads = wire_capacitance(wires, fanout[name]) * 1e-12
            if farads > 0:
                wire_lines.append(f"xwire_{name} {name} {ground} cparasitic c={farads:.4g}")

    header = [f".subckt {subckt}"]
    line = "+"
    for name in ports + [supply, ground]:
        if len(line) + len(name) > 100:
            header.append(line)
            line = "+"
        line += " " + name
    header.append(line)
    return "\n".join(header + instances + wire_lines + [f".ends {subckt}", ""]), ports, len(instances)


def flops(design, top):
    """Every flop of the gate netlist as (cell name, storage node inside the cell), sorted."""
    found = []
    for cell_name, cell in sorted(design["modules"][top]["cells"].items()):
        kind = cell["type"]
        if kind in STORAGE:
            found.append((cell_name, STORAGE[kind]))
        elif SEQUENTIAL.match(kind):
            raise NetlistError(f"{cell_name} is a {kind}, whose storage node is not known here")
    return found
