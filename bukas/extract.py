"""Magic's extraction of a drawn cell with its parallel unit devices
joined, for simulation.

Run as `python3 -m bukas.extract SOURCE DESTINATION`. Devices of one model,
width, length, gate, body and drain-source pair are written as one instance
with m and mult set to their count, which ngspice simulates exactly as the
separate units; mult keeps the kit's mismatch of the joined units, which
scales as 1 / sqrt(l w mult). A dummy with every terminal on one net is
dropped. Every other line, the parasitic capacitors too, is kept as it is.
"""
import os
import sys

from .rf import MeasurementError

GEOMETRY = ("ad", "as", "pd", "ps")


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


def join(lines):
    """The lines of a joined netlist, from the lines of Magic's."""
    groups = {}
    order = []
    output = []
    ends = None
    for number_, line in enumerate(lines, start=1):
        fields = line.split()
        where = f"line {number_}"
        if fields and fields[0].lower() == ".ends":
            ends = len(output)
        if not is_mos(fields):
            output.append(line)
            continue
        drain, gate, source, body, model, parameters = parse_device(fields, where)
        if drain == gate == source == body:
            continue
        key = (model, body, gate, frozenset((drain, source)),
               number(parameters["w"], where), number(parameters["l"], where))
        if key not in groups:
            groups[key] = []
            order.append(key)
        values = {name: number(parameters[name], where) for name in GEOMETRY}
        if drain != min(drain, source):
            values = {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]}
        groups[key].append((min(drain, source), max(drain, source), gate, body, model, parameters, values))
    if ends is None:
        raise MeasurementError("no .ends: the netlist is cut short")
    joined = []
    for index, key in enumerate(order):
        units = groups[key]
        drain, source, gate, body, model, parameters, _ = units[0]
        count = len(units)
        mean = {name: sum(unit[6][name] for unit in units) / count for name in GEOMETRY}
        geometry = " ".join(f"{name}={mean[name]:.6g}" for name in GEOMETRY)
        joined.append(f"XJ{index} {drain} {gate} {source} {body} {model} {geometry} "
                      f"w={parameters['w']} l={parameters['l']} mult={count} m={count}")
    return output[:ends] + joined + output[ends:]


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
    print(f"{source}: {devices} devices joined into {sum(1 for line in joined if line.startswith('XJ'))}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
