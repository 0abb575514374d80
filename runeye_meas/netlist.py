import re
from collections import defaultdict

from .errors import MeasurementError

SUBCKT = re.compile(r"^\.subckt\s+(?P<name>\S+)(?P<ports>.*?)$(?P<body>.*?)^\.ends\b.*?$", re.M | re.S | re.I)


def subcircuit(netlist, name):
    """Ports and body lines of one subcircuit, with continuation lines joined."""
    found = [m for m in SUBCKT.finditer(netlist) if m.group("name").lower() == name.lower()]
    if len(found) != 1:
        raise MeasurementError(f"subcircuit {name} found {len(found)} times, not once")
    lines = []
    for line in found[0].group("body").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip():
            lines.append(line.strip())
    return found[0].group("ports").split(), lines


def mos_terminals(line):
    """(drain, gate, source, body, model) of a MOS instance line, or None for any other element."""
    text = line.split(";")[0]
    fields = text.split()
    if not fields or fields[0][0].lower() not in "xm":
        return None
    nodes = [field for field in fields[1:] if "=" not in field]
    if len(nodes) != 5 or not re.search(r"[np]fet", nodes[4], re.I):
        return None
    return tuple(nodes)


def cut_gates(netlist, name, cuts):
    """Copy of a subcircuit with chosen transistor gates moved to new ports.

    cuts maps a gate net to (new gate net, pair of channel nets). Every device whose gate
    is on that net must have exactly those channel nets, in either order, because an
    extracted netlist renames devices and may swap drain and source. The copy is named
    NAME_open and has, after the old ports, each gate net and its new net.
    """
    ports, lines = subcircuit(netlist, name)
    moved = {gate: 0 for gate in cuts}
    for index, line in enumerate(lines):
        terminals = mos_terminals(line)
        if terminals is None:
            continue
        drain, gate, source = (node.lower() for node in terminals[:3])
        for net, (new_net, channel) in cuts.items():
            if gate != net.lower():
                continue
            if {drain, source} != {node.lower() for node in channel}:
                raise MeasurementError(f"a device on {net} has channel {drain}, {source}, not {channel[0]}, {channel[1]}")
            fields = line.split(";")[0].split()
            fields[2] = new_net
            lines[index] = " ".join(fields)
            moved[net] += 1
    for net, count in moved.items():
        if count == 0:
            raise MeasurementError(f"no device has its gate on {net}")
    new_ports = []
    for net, (new_net, _) in cuts.items():
        new_ports += [net, new_net]
    return f".subckt {name}_open {' '.join(ports + new_ports)}\n" + "\n".join(lines) + f"\n.ends {name}_open\n", moved


def element_nodes(line):
    """(name, nodes, model) of an X or M element line; a bare C, R or L gives None."""
    fields = line.split(";")[0].split()
    if not fields or fields[0][0].lower() not in "xm":
        return None
    nodes = [field.lower() for field in fields[1:] if "=" not in field]
    if len(nodes) < 2:
        raise MeasurementError(f"element line without nodes: {line}")
    return fields[0].lower(), nodes[:-1], nodes[-1]


def core_groups(netlist, sides=("sig", "rep")):
    """Noise group of every device of rgc_core, found by its terminals, not by its name.

    Groups are m1, booster (MB, RB, RSB), input_sink (MS, RSS), rd and dummy. A device
    that fits no group is an error, so that a renamed net shows up and is not lost.
    """
    _, lines = subcircuit(netlist, "rgc_core")
    nets = {}
    for side in sides:
        nets.update({
            f"gate_{side}": "booster", f"rb_mid_{side}": "booster", f"boost_{side}": "booster",
            f"sink_{side}": "input_sink", f"rss_mid_{side}": "input_sink",
            f"rd_mid_{side}": "rd", f"out_{side}": "rd",
        })
    gates = {f"gate_{side}": "m1" for side in sides}
    gates.update({f"in_{side}": "booster" for side in sides})
    gates["vbs"] = "input_sink"
    groups = {}
    for line in lines:
        element = element_nodes(line)
        if element is None:
            continue
        name, nodes, model = element
        if re.search(r"[np]fet", model):
            drain, gate, source = nodes[:3]
            if {drain, gate, source} == {"vss"}:
                groups[name] = "dummy"
            elif gate in gates:
                groups[name] = gates[gate]
            else:
                raise MeasurementError(f"{name}: a transistor with its gate on {gate} fits no group")
        elif "res_" in model:
            found = {nets[node] for node in nodes[:2] if node in nets}
            if set(nodes[:2]) == {"vss"}:
                groups[name] = "dummy"
            elif len(found) == 1:
                groups[name] = found.pop()
            else:
                raise MeasurementError(f"{name}: a resistor between {nodes[0]} and {nodes[1]} fits no group")
        elif "cap_" in model:
            groups[name] = "dummy"
        else:
            raise MeasurementError(f"{name}: device {model} fits no group")
    return groups


def capacitors(netlist, cell="rgc_core"):
    """Every capacitor of a cell's extraction as (first net, second net, farads), nets in lower case."""
    _, lines = subcircuit(netlist, cell)
    found = []
    for line in lines:
        fields = line.split()
        if not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise MeasurementError(f"capacitor line without a value: {line}")
        try:
            value = float(re.sub(r"f$", "e-15", fields[3], flags=re.I))
        except ValueError:
            raise MeasurementError(f"capacitor value not a number: {line}") from None
        found.append((fields[1].lower(), fields[2].lower(), value))
    return found


def net_capacitance(netlist, cell="rgc_core"):
    """Wiring capacitance on every net of a cell's extraction, to vss and to every other net, in farads."""
    total = defaultdict(float)
    for first, second, value in capacitors(netlist, cell):
        total[first] += value
        total[second] += value
    if not total:
        raise MeasurementError(f"{cell} has no wiring capacitance")
    return total
