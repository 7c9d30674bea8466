"""Rollett stability figures of two-port Touchstone files."""

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from fogwend import MeasurementError, check_prefix, in_band, result_line, run

def read_header(path, text):
    version = 1
    option_references = [50.0]
    references = None
    frequency_count = None
    has_end = False
    lines = iter(text.splitlines())

    for raw in lines:
        line = raw.split("!", 1)[0].strip()
        lower = line.lower()
        if not line:
            continue
        try:
            if lower.startswith("[version]"):
                version = 2
            elif lower.startswith("#"):
                tokens = lower[1:].split()
                if "r" in tokens:
                    option_references = [float(t) for t in tokens[tokens.index("r") + 1:]]
            elif lower.startswith("[reference]"):
                references = [float(t) for t in line[len("[reference]"):].split()]
                # Touchstone 2.0 lets the reference list run on over the next lines
                while len(references) < 2:
                    references += [float(t) for t in next(lines).split("!", 1)[0].split()]
            elif lower.startswith("[number of frequencies]"):
                frequency_count = int(line[len("[number of frequencies]"):])
            elif lower.startswith("[end]"):
                has_end = True
        except (ValueError, StopIteration):
            raise MeasurementError(f"{path}: garbled header line {raw.strip()!r}") from None

    return version, references or option_references, frequency_count, has_end


def read_two_port(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    if not text.strip():
        raise MeasurementError(f"{path}: empty file")
    version, references, frequency_count, has_end = read_header(path, text)

    # scikit-rf raises all sorts of exceptions on a broken file
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({type(error).__name__}: {error})") from None

    # Sanity checks
    if network.nports != 2:
        raise MeasurementError(f"{path}: has {network.nports} ports, expected 2")
    if version == 2 and not has_end:
        raise MeasurementError(f"{path}: no [End] line, the file looks truncated")
    if frequency_count is not None and frequency_count != len(network.f):
        raise MeasurementError(
            f"{path}: [Number of Frequencies] says {frequency_count}, but {len(network.f)} points were read")
    if not np.all(np.isfinite(network.f)):
        raise MeasurementError(f"{path}: frequency column is not finite")
    bad = ~np.all(np.isfinite(network.s), axis=(1, 2))
    if bad.any():
        raise MeasurementError(f"{path}: S-parameters are not finite at {network.f[bad][0]:.6g} Hz")

    # scikit-rf must keep one reference per port and must not renormalise on load.
    # We check its reading against the file, because every figure is taken on the S-parameters as stored.
    z0 = network.z0
    if np.any(z0.imag != 0) or np.any(z0.real <= 0):
        raise MeasurementError(f"{path}: reference impedances must be real and positive, got {z0[0]}")
    if len(references) not in (1, 2):
        raise MeasurementError(f"{path}: expected one or two reference impedances, the file gives {references}")
    expected = np.broadcast_to(np.array(references, dtype=float), z0.shape)
    if not np.allclose(z0.real, expected, rtol=1e-9):
        raise MeasurementError(f"{path}: scikit-rf read references {z0[0].real}, the file gives {references}")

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
