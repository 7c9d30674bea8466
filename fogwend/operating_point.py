"""HBT self-heating and the current split between a stage's devices, from an ngspice ASCII raw file of one operating point."""

import argparse
import math
import re
from pathlib import Path

from fogwend import MeasurementError, result_line, run

THERMAL = re.compile(r"^v\((.+)\.t\)$", re.I)
COLLECTOR = re.compile(r"^i\(@q\.(.+)\.qnpn13g2\[ic\]\)$", re.I)


def read_raw(path):
    """Names and values of a one-point ASCII raw file (write after 'set filetype=ascii')."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasurementError(f"{path}: not an ngspice ASCII raw file") from None
    if points != 1:
        raise MeasurementError(f"{path}: {points} points, expected one operating point")

    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasurementError(f"{path}: garbled variable line {line.strip()!r}")
        names.append(fields[1])
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise MeasurementError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    return dict(zip(names, values))


def thermal_rise(vectors):
    rises = {THERMAL.match(name).group(1): value for name, value in vectors.items() if THERMAL.match(name)}
    if not rises:
        raise MeasurementError("no HBT thermal node in the operating point")
    bad = [name for name, value in rises.items() if not math.isfinite(value)]
    if bad:
        raise MeasurementError(f"thermal node of {bad[0]} is {rises[bad[0]]}")
    return max(rises.values())


def device_spread(vectors, stage, least):
    """Largest deviation of one device's collector current from the mean of its stage, in percent."""
    prefix = stage.lower() + "."
    currents = [value for name, value in vectors.items()
                if COLLECTOR.match(name) and COLLECTOR.match(name).group(1).lower().startswith(prefix)]
    if len(currents) < least:
        raise MeasurementError(f"{stage}: {len(currents)} HBTs found, expected at least {least}")
    if not all(math.isfinite(value) for value in currents):
        raise MeasurementError(f"{stage}: a collector current is not finite")
    mean = sum(currents) / len(currents)
    if mean <= 0:
        raise MeasurementError(f"{stage}: mean collector current {mean} is not positive")
    return 100 * max(abs(value / mean - 1) for value in currents)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fogwend.operating_point", description=__doc__)
    parser.add_argument("file", help="ASCII raw file of one operating point, written with device currents")
    parser.add_argument("--stage", action="append", default=[], metavar="NAME=PATH:COUNT",
                        help="a stage's figure name, its instance path and its least device count")
    args = parser.parse_args(argv)

    vectors = read_raw(args.file)
    lines = [result_line("hbt_rise_max_k", thermal_rise(vectors))]
    for stage in args.stage:
        match = re.fullmatch(r"([A-Za-z]\w*)=([\w.]+):(\d+)", stage)
        if not match:
            raise MeasurementError(f"--stage {stage!r}: expected NAME=PATH:COUNT")
        name, path, least = match.group(1), match.group(2), int(match.group(3))
        lines.append(result_line(f"{name}_device_spread_pct", device_spread(vectors, path, least)))
    return lines


if __name__ == "__main__":
    raise SystemExit(run(main))
