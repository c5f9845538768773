"""Spread of the step error over the mismatch samples of a steps run.

Run as `python3 -m bukas.spread FOLDER COUNT` on the --out folder of
`signoff sim ... steps --samples COUNT`; prints "name = number" lines and
exits non-zero when a sample is missing or unreadable.
"""
import glob
import math
import os
import re
import sys

from . import rf, spice
from .rf import MeasurementError

FIGURE = "step_error_max_db"
LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def sample_figure(path, name=FIGURE):
    if not os.path.exists(path):
        raise MeasurementError(f"missing {path}")
    found = None
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match and match.group(1) == name:
                try:
                    found = float(match.group(2))
                except ValueError:
                    raise MeasurementError(f"{path}: unreadable {name}")
    if found is None:
        raise MeasurementError(f"{path}: no {name}")
    return rf.finite(found, f"{name} in {path}")


def spread(values):
    if len(values) < 2:
        raise MeasurementError("fewer than two samples")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {
        "samples": len(values),
        "step_error_mean_db": mean,
        "step_error_sigma_db": sigma,
        "step_error_3sigma_db": mean + 3 * sigma,
        "step_error_worst_db": max(values),
    }


def collect(folder, count):
    paths = glob.glob(os.path.join(folder, "spec", "steps", "*_sample_*", "post.log"))
    if len(paths) != count:
        raise MeasurementError(f"{folder}: {len(paths)} samples found, {count} expected")
    return [sample_figure(path) for path in sorted(paths)]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m bukas.spread FOLDER COUNT", file=sys.stderr)
        return 2
    try:
        figures = spread(collect(argv[0], int(argv[1])))
    except (MeasurementError, ValueError) as error:
        print(f"spread failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
