"""Magic's extraction of a drawn cell with its parallel unit devices
joined, for simulation.

Run as `python3 -m bukas.extract SOURCE DESTINATION`. Devices of one model,
width, length, gate, body and drain-source pair of nets are written as one
instance with m and mult set to their count, which ngspice simulates exactly
as the separate units; mult keeps the kit's mismatch of the joined units,
which scales as 1 / sqrt(l w mult). A dummy with every terminal on one net
is dropped. Every other line, the parasitic capacitors too, is kept.

A netlist with resistance (parasitics = "rc") gives each finger terminal a
node of its own, named NET__PIECE, in a resistor network of its net. The
terminals of one joined instance are then tied into one node for each
terminal, and every node of the network that no instance, capacitor, port
or other element uses is eliminated exactly (star-mesh). The series
resistance that the joined instance sees is the parallel combination of
its fingers' paths, which holds while the fingers carry equal currents.
"""
import heapq
import itertools
import os
import sys

from .rf import MeasurementError

GEOMETRY = ("ad", "as", "pd", "ps")

# links weaker than this are left out of the reduced network
SMALLEST_SIEMENS = 1e-12


def number(text, where):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    value = text.lower()
    try:
        if value and value[-1] in scale:
            return float(value[:-1]) * scale[value[-1]]
        return float(value)
    except ValueError:
        raise MeasurementError(f"{where}: unreadable number {text!r}")


def parse_device(fields, where):
    """(drain, gate, source, body, model, parameters) of a kit MOS line."""
    if len(fields) < 6:
        raise MeasurementError(f"{where}: a device needs four nets and a model")
    drain, gate, source, body, model = fields[1:6]
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MeasurementError(f"{where}: unreadable parameter {field!r}")
        name, value = field.split("=", 1)
        parameters[name.lower()] = value
    for name in ("w", "l", *GEOMETRY):
        if name not in parameters:
            raise MeasurementError(f"{where}: no {name}")
    if "m" in parameters or "mult" in parameters or "nf" in parameters:
        raise MeasurementError(f"{where}: already a multiple device")
    return drain, gate, source, body, model, parameters


def is_mos(fields):
    return (len(fields) > 5 and fields[0][:1].upper() == "X"
            and fields[5].startswith("sky130_fd_pr__") and "fet" in fields[5])


def net_of(node):
    return node.split("__", 1)[0]


def is_wire(fields):
    """A resistor between two pieces of one net."""
    return (len(fields) >= 4 and fields[0][:1].upper() == "R"
            and fields[1] != fields[2] and net_of(fields[1]) == net_of(fields[2])
            and ("__" in fields[1] or "__" in fields[2]))


def element_nodes(fields):
    """The nodes of a line that is neither a MOS nor a wire."""
    if not fields or fields[0][:1] in ".*+":
        return []
    if fields[0][:1].upper() == "X":
        words = list(itertools.takewhile(lambda field: "=" not in field, fields[1:]))
        return words[:-1]
    return fields[1:3]


class Nodes:
    """Union-find over node names."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        root = node
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[node] != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def tie(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first
        return first


def reduce_network(wires, kept):
    """Conductances {(a, b): siemens} between kept nodes, after every other
    node of the network is eliminated. wires holds (a, b, siemens)."""
    links = {}
    for a, b, siemens in wires:
        if a == b:
            continue
        links.setdefault(a, {})
        links.setdefault(b, {})
        links[a][b] = links[a].get(b, 0.0) + siemens
        links[b][a] = links[b].get(a, 0.0) + siemens

    # fewest neighbours first, which keeps the fill small
    queue = [(len(around), node) for node, around in links.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in links or len(links[node]) != degree:
            continue
        around = links.pop(node)
        total = sum(around.values())
        for other in around:
            del links[other][node]
        for a, b in itertools.combinations(around, 2):
            siemens = around[a] * around[b] / total
            links[a][b] = links[a].get(b, 0.0) + siemens
            links[b][a] = links[b].get(a, 0.0) + siemens
        for other in around:
            if other not in kept:
                heapq.heappush(queue, (len(links[other]), other))
    return {(a, b): siemens for a, around in links.items() for b, siemens in around.items()
            if a < b and siemens > SMALLEST_SIEMENS}


def join(lines):
    """The lines of a joined netlist, from the lines of Magic's."""
    ports = []
    wires = []
    devices = []
    output = []
    ends = None
    for number_, line in enumerate(lines, start=1):
        fields = line.split()
        where = f"line {number_}"
        if fields and fields[0].lower() == ".subckt":
            ports = fields[2:]
        if fields and fields[0].lower() == ".ends":
            ends = len(output)
        if is_mos(fields):
            devices.append((parse_device(fields, where), where))
        elif is_wire(fields):
            ohms = number(fields[3], where)
            if not ohms > 0:
                raise MeasurementError(f"{where}: a wire of {fields[3]} ohm")
            wires.append((fields[1], fields[2], 1 / ohms))
        else:
            output.append(line)
    if ends is None:
        raise MeasurementError("no .ends: the netlist is cut short")
    wired = {node for a, b, _ in wires for node in (a, b)}

    def net(node):
        return net_of(node) if node in wired else node

    # parallel fingers, oriented so that the lower net is the drain
    groups = {}
    for (drain, gate, source, body, model, parameters), where in devices:
        if net(drain) == net(gate) == net(source) == net(body):
            continue
        key = (model, net(body), net(gate), frozenset((net(drain), net(source))),
               number(parameters["w"], where), number(parameters["l"], where))
        values = {name: number(parameters[name], where) for name in GEOMETRY}
        if net(drain) != min(net(drain), net(source)):
            drain, source = source, drain
            values = {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]}
        groups.setdefault(key, []).append(((drain, gate, source, body), parameters, values))

    # one node for each terminal of each joined instance
    nodes = Nodes()
    terminals = []
    for units in groups.values():
        ends_of_group = []
        for role in range(4):
            first = units[0][0][role]
            for unit in units[1:]:
                nodes.tie(first, unit[0][role])
            ends_of_group.append(first)
        terminals.append(ends_of_group)

    names = {}
    for port in ports:
        names.setdefault(nodes.find(port), port)

    # Every joined terminal is named after its net, its gate and the far
    # side of its channel, so that a bench can probe it through layout
    # changes. Where the node already has another name (a port, or the one
    # net of a capacitance-only extraction) the terminal's name is tied to it
    # by a 1 mohm probe wire.
    taken = set(names.values())
    own_names = []
    probes = []
    for index, ends_of_group in enumerate(terminals):
        drain, gate, source, body = (net(node) for node in ends_of_group)
        labels = (f"{gate}_{source}", f"g_{drain}_{source}", f"{gate}_{drain}", f"b_{gate}_{drain}_{source}")
        words = []
        for node, label in zip(ends_of_group, labels):
            root = nodes.find(node)
            word = f"{net(node)}__{label}"
            if word in taken:
                word = f"{word}_{index}"
            taken.add(word)
            if root not in names and node in wired:
                names[root] = word
            else:
                probes.append((word, root))
            words.append(word)
        own_names.append(words)

    # elsewhere the piece that bears its net's own name keeps it
    for node in sorted(wired):
        if node == net_of(node):
            names.setdefault(nodes.find(node), node)

    def name(node):
        root = nodes.find(node)
        return names.setdefault(root, root)

    kept = {nodes.find(node) for node in names}
    for line in output:
        kept |= {nodes.find(node) for node in element_nodes(line.split())}
    reduced = reduce_network([(nodes.find(a), nodes.find(b), siemens) for a, b, siemens in wires], kept)

    renamed = []
    for line in output:
        fields = line.split()
        count = len(element_nodes(fields))
        new = [name(node) for node in fields[1:1 + count]]
        if new != fields[1:1 + count]:
            line = " ".join([fields[0], *new, *fields[1 + count:]])
        renamed.append(line)

    joined = []
    for index, (key, units) in enumerate(groups.items()):
        drain, gate, source, body = own_names[index]
        model, parameters = key[0], units[0][1]
        count = len(units)
        mean = {item: sum(unit[2][item] for unit in units) / count for item in GEOMETRY}
        geometry = " ".join(f"{item}={mean[item]:.6g}" for item in GEOMETRY)
        joined.append(f"XJ{index} {drain} {gate} {source} {body} {model} {geometry} "
                      f"w={parameters['w']} l={parameters['l']} mult={count} m={count}")
    resistors = [f"RJ{index} {name(a)} {name(b)} {1 / siemens:.6g}"
                 for index, ((a, b), siemens) in enumerate(sorted(reduced.items()))]
    resistors += [f"RP{index} {word} {name(root)} 1m" for index, (word, root) in enumerate(probes)]
    return renamed[:ends] + joined + resistors + renamed[ends:]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m bukas.extract SOURCE DESTINATION", file=sys.stderr)
        return 2
    source, destination = argv
    try:
        if not os.path.exists(source):
            raise MeasurementError(f"missing {source}")
        with open(source) as handle:
            lines = handle.read().splitlines()
        joined = join(lines)
    except MeasurementError as error:
        print(f"extract failed: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(destination) or ".", exist_ok=True)
    with open(destination, "w") as handle:
        handle.write("\n".join(joined) + "\n")
    devices = sum(1 for line in lines if is_mos(line.split()))
    instances = sum(1 for line in joined if line.startswith("XJ"))
    resistors = sum(1 for line in joined if line.startswith("RJ"))
    print(f"{source}: {devices} devices joined into {instances}, with {resistors} wire resistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
