"""Touchstone 2.0 files from ngspice S-parameters written by wrdata."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import skrf

from fogwend import MeasurementError, read_wrdata

COLUMNS = ["frequency", "s_1_1", "s_1_1", "s_2_1", "s_2_1", "s_1_2", "s_1_2", "s_2_2", "s_2_2"]


def read_sweep(path):
    """Frequencies and S-matrices of 'wrdata FILE s_1_1 s_2_1 s_1_2 s_2_2' with wr_singlescale and wr_vecnames set."""
    _, rows = read_wrdata(path, COLUMNS)
    if rows[0, 0] <= 0:
        raise MeasurementError(f"{path}: frequencies are not positive")

    # columns run S11 S21 S12 S22, real then imaginary
    values = rows[:, 1::2] + 1j * rows[:, 2::2]
    s = np.empty((len(rows), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return rows[:, 0], s


def read_network(path, z0):
    # ngspice refers each port's waves to that port's own z0, so the network keeps both references
    frequency, s = read_sweep(path)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=list(z0), f_unit="Hz",
                         name=Path(path).stem)


def touchstone_text(network, name=None):
    # version 1.0 has a single reference, and scikit-rf would renormalise to it
    return network.write_touchstone(name or network.name, return_string=True, version="2.0", skrf_comment=False)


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

    # Write through a string: given a name without an extension, scikit-rf would add ".ts" itself
    text = touchstone_text(read_network(args.data, args.z0))
    Path(args.output).write_text(text)
    return []


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
