"""Fogwend product measurement scripts."""

import math
import re
import sys
from pathlib import Path

import numpy as np

PREFIX_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# The band edges get a relative 1e-9 of slack so that a point printed exactly on
# an edge (81 GHz) is not lost to rounding in a unit conversion.
EDGE_TOLERANCE = 1e-9


class MeasurementError(Exception):
    pass


def check_prefix(prefix):
    if prefix is not None and not PREFIX_PATTERN.fullmatch(prefix):
        raise MeasurementError(f"prefix {prefix!r} must be a letter followed by letters, digits or '_'")


def in_band(frequency, fmin, fmax):
    return (frequency >= fmin * (1 - EDGE_TOLERANCE)) & (frequency <= fmax * (1 + EDGE_TOLERANCE))


def result_line(name, value, prefix=None):
    # The sign-off tool reads these lines, so a non-finite figure is an error rather than "nan"
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number ({value})")
    if prefix:
        name = f"{prefix}_{name}"
    return f"{name} = {value:.6g}"


def run(main, argv=None):
    """Calls main(argv), which returns the result lines, and turns MeasurementError into exit status 1."""
    try:
        lines = main(argv)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def read_wrdata(path, header=None, least=2):
    """Header fields and rows of an ngspice wrdata file taken with wr_vecnames (and wr_singlescale).
    Every row must hold one finite number a header field."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    fields = lines[0].split() if lines else []
    if not fields or (header is not None and fields != header):
        raise MeasurementError(f"{path}: header must name {' '.join(header or ['the vectors'])}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        values = line.split()
        if not values:
            continue
        if len(values) != len(fields):
            raise MeasurementError(f"{path}:{number}: expected {len(fields)} numbers, found {len(values)}")
        try:
            rows.append([float(value) for value in values])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled number in {line.strip()!r}") from None
    if len(rows) < least:
        raise MeasurementError(f"{path}: only {len(rows)} rows")
    rows = np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: data are not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasurementError(f"{path}: the scale is not increasing")
    return fields, rows


def netlist_source(cells_text):
    """What a signoff run simulated, from the comment that heads each cell of its cells.spice:
    "extracted cells" when every project cell was extracted (by Magic or from the project's own
    netlist), "extracted stages" when only the two RF stages were, "schematic" when none was."""
    headers = re.findall(r"(?m)^\* (\w+)(, extracted by (?:Magic|the project))?$", cells_text)
    cells = {name for name, _ in headers if not name.startswith("sg13g2_")}
    extracted = {name for name, mark in headers if mark}
    stages = {"lna_stage1", "lna_stage2"}
    if stages <= cells and len(extracted & stages) == 1:
        raise MeasurementError("one stage extracted and the other not")
    if not extracted:
        return "schematic"
    if extracted >= cells:
        return "extracted cells"
    if extracted == stages:
        return "extracted stages"
    return "extracted " + ", ".join(sorted(extracted))
