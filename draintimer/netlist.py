# ------------------------------------------------------------------
# netlist.py    subcircuits, instances and pins read from SPICE
# ------------------------------------------------------------------

import re
from dataclasses import dataclass, field

from draintimer.errors import MeasurementError

@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str

    def renamed(self, rename, name=None):
        return Instance(name or self.name, tuple(rename(net) for net in self.nets), self.cell)

    def line(self, per_line=16):
        words = [*self.nets, self.cell]
        parts = [" ".join(words[first:first + per_line])
                 for first in range(0, len(words), per_line)]
        return f"{self.name} " + "\n+ ".join(parts)


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    instances: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def instance(self, name):
        found = [item for item in self.instances if item.name.lower() == name.lower()]
        if len(found) != 1:
            raise MeasurementError(f"{self.name} holds {len(found)} instances named {name}")
        return found[0]

    def of_cell(self, cell):
        return [item for item in self.instances if item.cell.lower() == cell.lower()]


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[$;]", stripped, maxsplit=1)[0].strip()
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _instance(line):
    # Parameters follow the cell name, and a quoted expression may hold
    # spaces, so everything from the first '=' on is dropped.
    words = line.split("=", 1)[0].split()
    if "=" in line:
        words = words[:-1]
    if len(words) < 2:
        raise MeasurementError(f"instance line without a cell: {line!r}")
    return Instance(words[0], tuple(words[1:-1]), words[-1])


def library(*texts):
    found = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise MeasurementError(f".subckt {words[1]} opens inside {current.name}")
                if len(words) < 2:
                    raise MeasurementError(f"nameless .subckt line: {line!r}")
                ports = tuple(word for word in words[2:] if "=" not in word)
                current = Subcircuit(words[1], ports)
                if words[1].lower() in found:
                    raise MeasurementError(f"subcircuit {words[1]} is defined twice")
                found[words[1].lower()] = current
            elif keyword == ".ends":
                if current is None:
                    raise MeasurementError(".ends without .subckt")
                current = None
            elif current is not None and keyword[0] == "x":
                current.instances.append(_instance(line))
            elif current is not None and keyword[0] == "c":
                if len(words) < 4:
                    raise MeasurementError(f"capacitor line without a value: {line!r}")
                current.capacitors.append(tuple(words[:4]))
        if current is not None:
            raise MeasurementError(f"subcircuit {current.name} has no .ends")
    return found


def subcircuit(cells, name):
    try:
        return cells[name.lower()]
    except KeyError:
        raise MeasurementError(f"no subcircuit {name}") from None


def ports_of(cells, instance):
    cell = subcircuit(cells, instance.cell)
    if len(cell.ports) != len(instance.nets):
        raise MeasurementError(
            f"{instance.name} connects {len(instance.nets)} nets to {cell.name}, "
            f"which has {len(cell.ports)} ports")
    return dict(zip((port.upper() for port in cell.ports), instance.nets))


# ------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------

def leaves(cells, instances, wanted, prefix=""):
    # (path, cell) of every instance of a wanted cell below the given
    # instances, walking only through subcircuits that are defined
    wanted = {cell.lower() for cell in wanted}
    found = []
    for instance in instances:
        path = prefix + instance.name.lower()
        cell = instance.cell.lower()
        if cell in wanted:
            found.append((path, cell))
        elif cell in cells:
            found += leaves(cells, cells[cell].instances, wanted, path + ".")
    return found


def nets_inside(cell):
    nets = set()
    for instance in cell.instances:
        nets.update(net.lower() for net in instance.nets)
    return nets


# ------------------------------------------------------------------
# Symbol pins
# ------------------------------------------------------------------

def pin_directions(symbol):
    pins = {}
    for line in symbol.splitlines():
        if not line.startswith("B 5 "):
            continue
        attributes = dict(re.findall(r"(\w+)=(\S+?)(?=[\s}])", line))
        if "name" not in attributes or "dir" not in attributes:
            raise MeasurementError(f"pin line without name or dir: {line!r}")
        pins[attributes["name"].upper()] = attributes["dir"].lower()
    if not pins:
        raise MeasurementError("symbol holds no pins")
    return pins


# ------------------------------------------------------------------
# Node names
# ------------------------------------------------------------------
# A net that is a port of its subcircuit carries the name of the net
# outside, so a path such as xrep.rwl becomes rwl one level up when RWL
# is a port of replica_column.

class Scope:
    def __init__(self, cells, instances, prefix="", outer=None):
        self.cells = cells
        self.instances = list(instances)
        self.prefix = prefix
        self.outer = {net.lower(): node for net, node in (outer or {}).items()}

    def node(self, path):
        parts = path.lower().split(".")
        if not all(parts):
            raise MeasurementError(f"node path {path!r} has an empty part")
        return self._node(parts, self.instances, self.prefix, self.outer)

    def _node(self, parts, instances, prefix, outer):
        if len(parts) == 1:
            return outer.get(parts[0], prefix + parts[0])
        found = [item for item in instances if item.name.lower() == parts[0]]
        if len(found) != 1:
            raise MeasurementError(
                f"{len(found)} instances named {parts[0]} under {prefix or 'the top'}")
        instance = found[0]
        connected = ports_of(self.cells, instance)
        inner = {port.lower(): self._node([net.lower()], instances, prefix, outer)
                 for port, net in connected.items()}
        cell = subcircuit(self.cells, instance.cell)
        return self._node(parts[1:], cell.instances, f"{prefix}{instance.name.lower()}.", inner)

    def leaves(self, wanted):
        return leaves(self.cells, self.instances, wanted, self.prefix)


# ------------------------------------------------------------------
# Replica detector
# ------------------------------------------------------------------
# The detector is every gate whose input pin sits on the replica
# bitline. Gates in parallel must be copies driving one net.

def detector(cells, directions, cell="replica_column", bitline="RBL"):
    replica = subcircuit(cells, cell)
    gates = []
    for instance in replica.instances:
        for port, net in ports_of(cells, instance).items():
            if net.upper() == bitline.upper() and directions(instance.cell).get(port) == "in":
                gates.append((instance, port))
    if not gates:
        raise MeasurementError(f"no gate input on {bitline} in {cell}")
    kinds = {(instance.cell.lower(), port) for instance, port in gates}
    outputs = {tuple(sorted(net.upper() for port, net in ports_of(cells, instance).items()
                            if directions(instance.cell).get(port) == "out"))
               for instance, port in gates}
    if len(kinds) != 1 or len(outputs) != 1:
        raise MeasurementError(
            f"gates on {bitline} in {cell} are not one detector: "
            f"{[instance.name for instance, port in gates]}")
    return gates[0]


def trip_copy(cells, directions, name, node, supplies, cell="replica_column", bitline="RBL"):
    # The detector's cell with its input tied to its output settles at
    # its switching threshold.
    gate, input_port = detector(cells, directions, cell, bitline)
    pins = directions(gate.cell)
    nets = []
    for port in subcircuit(cells, gate.cell).ports:
        port = port.upper()
        if port == input_port or pins.get(port) == "out":
            nets.append(node)
        elif port in supplies:
            nets.append(supplies[port])
        else:
            raise MeasurementError(
                f"detector {gate.name} has input {port} besides {bitline}, "
                f"so its trip level cannot be copied")
    return gate, Instance(name, tuple(nets), gate.cell)


# ------------------------------------------------------------------
# Cut of a subcircuit
# ------------------------------------------------------------------
# A bench may place the instances of a subcircuit at its own top level.
# The subcircuit's ports take the bench's nets in order, VSS becomes the
# global 0, and every other net keeps its name in lower case, which
# must not already be a net of the bench.

def net_names(cell, outer, bench_nets=()):
    if len(outer) != len(cell.ports):
        raise MeasurementError(
            f"{len(outer)} bench nets for the {len(cell.ports)} ports of {cell.name}")
    ports = {port.upper(): node for port, node in zip(cell.ports, outer)}
    taken = {net.lower() for net in bench_nets}
    clashes = sorted(net for net in nets_inside(cell)
                     if net.upper() not in ports and net in taken)
    if clashes:
        raise MeasurementError(f"nets {clashes} of {cell.name} are already nets of the bench")

    def rename(net):
        if net.upper() in ports:
            return ports[net.upper()]
        if net.upper() == "VSS":
            return "0"
        return net.lower()
    return rename


def inner_nets(cell, instance, rename):
    # nets of one instance's subcircuit, named as the bench sees them
    # when the instance is flattened into the bench's top level
    connected = {port.upper(): rename(net) for port, net in zip(cell.ports, instance.nets)}

    def inner(net):
        if net.upper() in connected:
            return connected[net.upper()]
        raise MeasurementError(f"{cell.name} net {net} is not one of its ports")
    return inner


def bench_nets(lines):
    # every word of the device lines that can be a net
    nets = set()
    for line in logical_lines("\n".join(lines)):
        words = line.split("=", 1)[0].split()
        if words and words[0][0].lower() in "xmvirlcb":
            nets.update(word.lower() for word in words[1:])
    return nets


def schematic_nets(schematic):
    # net labels of an xschem schematic, in lower case
    return {label.lower() for label in re.findall(r"\blab=([^\s}]+)", schematic)}


def port_directions(cells, cell, directions):
    # A port of a hand-written level is an output if a leaf drives it
    # there, and an input otherwise. directions(leaf) gives pin -> dir.
    level = subcircuit(cells, cell)
    driven = set()
    for instance in level.instances:
        pins = directions(instance.cell)
        for port, net in ports_of(cells, instance).items():
            if pins.get(port) == "out":
                driven.add(net.upper())
    return {port.upper(): "out" if port.upper() in driven else "in" for port in level.ports}
