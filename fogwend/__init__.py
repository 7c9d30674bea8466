"""Fogwend product measurement scripts."""

import math
import re
import sys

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
