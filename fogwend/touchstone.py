"""Touchstone 2.0 from ngspice S-parameters written by wrdata."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from fogwend import MeasurementError

COLUMNS = ["frequency", "s_1_1", "s_1_1", "s_2_1", "s_2_1", "s_1_2", "s_1_2", "s_2_2", "s_2_2"]


def read_wrdata(path):
    """Reads 'wrdata FILE s_1_1 s_2_1 s_1_2 s_2_2' taken with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise MeasurementError(f"{path}: header must name {' '.join(COLUMNS)}")
    try:
        rows = np.array([[float(token) for token in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"{path}: garbled number in the data") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(COLUMNS):
        raise MeasurementError(f"{path}: expected rows of {len(COLUMNS)} numbers")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasurementError(f"{path}: data not finite or frequencies not increasing")
    return rows


def touchstone_lines(rows, references):
    lines = [
        "[Version] 2.0",
        "# Hz S RI R 50",
        "[Number of Ports] 2",
        "[Two-Port Data Order] 12_21",
        f"[Number of Frequencies] {len(rows)}",
        "[Reference] " + " ".join(f"{value:g}" for value in references),
        "[Network Data]",
    ]
    # two-port data lines run S11 S21 S12 S22 unless told otherwise, so say 12_21 and write that order
    for row in rows:
        frequency, s11, s21, s12, s22 = row[0], row[1:3], row[3:5], row[5:7], row[7:9]
        values = [frequency, *s11, *s12, *s21, *s22]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    lines.append("[End]")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fogwend.touchstone",
                                     description="Converts ngspice wrdata S-parameters to Touchstone 2.0.")
    parser.add_argument("data", help="wrdata output")
    parser.add_argument("output", help="Touchstone file to write (.s2p)")
    parser.add_argument("--z0", type=float, nargs=2, required=True, metavar=("PORT1", "PORT2"),
                        help="reference impedances of the ports in ohms")
    args = parser.parse_args(argv)
    if not all(math.isfinite(value) and value > 0 for value in args.z0):
        raise MeasurementError(f"--z0 must be positive, got {args.z0}")
    rows = read_wrdata(args.data)
    Path(args.output).write_text("\n".join(touchstone_lines(rows, args.z0)) + "\n")
    return []


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
