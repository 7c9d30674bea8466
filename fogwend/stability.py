"""Rollett stability figures of two-port Touchstone files."""

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from fogwend import MeasurementError, check_prefix, in_band, result_line, run


def read_two_port(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    # scikit-rf raises all sorts of exceptions on a broken file
    try:
        touchstone = skrf.io.touchstone.Touchstone(str(path))
        frequency, s = touchstone.get_sparameter_arrays()
        network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=touchstone.z0,
                               f_unit="Hz", name=path.stem)
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({type(error).__name__}: {error})") from None

    # Sanity checks
    if network.nports != 2:
        raise MeasurementError(f"{path}: has {network.nports} ports, expected 2")
    # A version 2 file must count its frequencies, and whole rows lost at the end show only there
    if touchstone.version != "1.0" and touchstone.frequency_nb is None:
        raise MeasurementError(f"{path}: no [Number of Frequencies] line")
    if touchstone.version != "1.0" and touchstone.frequency_nb != len(network.f):
        raise MeasurementError(
            f"{path}: [Number of Frequencies] says {touchstone.frequency_nb}, but {len(network.f)} points were read")
    if not np.all(np.isfinite(network.f)):
        raise MeasurementError(f"{path}: frequency column is not finite")
    bad = ~np.all(np.isfinite(network.s), axis=(1, 2))
    if bad.any():
        raise MeasurementError(f"{path}: S-parameters are not finite at {network.f[bad][0]:.6g} Hz")

    # Every figure is taken on the S-parameters as stored, against each port's own reference
    z0 = network.z0
    if np.any(z0.imag != 0) or np.any(z0.real <= 0):
        raise MeasurementError(f"{path}: reference impedances must be real and positive, got {z0[0]}")

    return network


def stability_figures(network, fmin, fmax, name):
    f = network.f
    inside = in_band(f, fmin, fmax)
    if not inside.any():
        raise MeasurementError(f"{name}: no points between {fmin:.6g} and {fmax:.6g} Hz")

    s = network.s[inside]
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasurementError(f"{name}: S12*S21 is zero at {f[inside][loop == 0][0]:.6g} Hz, so k is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * loop)

    return {
        "k_min": k.min(),
        "delta_max": delta.max(),
        "s11_max": np.abs(s11).max(),
        "s22_max": np.abs(s22).max(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fogwend.stability",
        description="Worst Rollett k, |Delta|, |S11| and |S22| (linear) over a band and over all files.")
    parser.add_argument("files", nargs="+", metavar="FILE", help="two-port Touchstone file (.s2p)")
    parser.add_argument("--fmin", type=float, required=True, metavar="HZ")
    parser.add_argument("--fmax", type=float, required=True, metavar="HZ")
    parser.add_argument("--prefix", metavar="NAME", help="prepended to every result name with '_'")
    args = parser.parse_args(argv)

    check_prefix(args.prefix)
    if not 0 <= args.fmin <= args.fmax:
        raise MeasurementError(f"need 0 <= fmin <= fmax, got {args.fmin:.6g} and {args.fmax:.6g}")

    per_file = [stability_figures(read_two_port(path), args.fmin, args.fmax, path) for path in args.files]

    # Worst over all files
    worst = {
        "k_min": min(figures["k_min"] for figures in per_file),
        "delta_max": max(figures["delta_max"] for figures in per_file),
        "s11_max": max(figures["s11_max"] for figures in per_file),
        "s22_max": max(figures["s22_max"] for figures in per_file),
    }
    return [result_line(name, value, args.prefix) for name, value in worst.items()]


if __name__ == "__main__":
    sys.exit(run(main))
