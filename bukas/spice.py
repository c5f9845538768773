import os
import re
import subprocess

from .rf import MeasurementError

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"fatal", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
)


def run(deck, folder, name):
    """Write deck to folder/name.sp, run ngspice in batch mode there and
    return its log. Any error line or a non-zero exit is a failure."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(
        ["ngspice", "-b", name + ".sp"],
        cwd=folder,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        timeout=3600,
    )
    log = result.stdout
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited {result.returncode} on {path}")
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise MeasurementError(f"ngspice on {path}: {line.strip()}")
    return log


def read_table(path, complex_names=()):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames.
    Returns the scale and a dict of columns; a name listed in
    complex_names takes two columns (real, imaginary)."""
    if not os.path.exists(path):
        raise MeasurementError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"no data in {path}")
    header, rows = lines[0], lines[1:]
    names = []
    index = 1
    while index < len(header):
        name = header[index]
        if name in complex_names:
            if index + 1 >= len(header) or header[index + 1] != name:
                raise MeasurementError(f"{path}: {name} is not complex")
            names.append((name, index, True))
            index += 2
        else:
            names.append((name, index, False))
            index += 1
    scale, columns = [], {name: [] for name, _, _ in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(row)} fields, {len(header)} expected")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable number")
        scale.append(values[0])
        for name, column, is_complex in names:
            if is_complex:
                columns[name].append(complex(values[column], values[column + 1]))
            else:
                columns[name].append(values[column])
    missing = [name for name in complex_names if name not in columns]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return scale, columns


def print_figures(figures):
    """Print figures as the "name = number" lines that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
