"""Noise figure from ngspice input-referred noise (wrdata of inoise_spectrum)."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

from fogwend import MeasurementError, check_prefix, in_band, result_line, run

T0 = 290.0

# ngspice uses the 2014 CODATA Boltzmann constant, 3.5e-7 below the SI value we use,
# so a lossless network can land a hair under F = 1. Anything further below means the
# source noise was taken too high (wrong --rs or --temp).
F_FLOOR = 1 - 1e-5


def read_inoise(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None

    # wrdata writes a real vector as two columns (scale, value) and a complex one as three
    frequency, inoise = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
        try:
            frequency.append(float(fields[0]))
            inoise.append(float(fields[1]))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not frequency:
        raise MeasurementError(f"{path}: no data")

    frequency, inoise = np.array(frequency), np.array(inoise)
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(inoise))):
        raise MeasurementError(f"{path}: data are not finite")
    if np.any(frequency <= 0) or np.any(inoise <= 0):
        raise MeasurementError(f"{path}: frequency and noise density must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies are not increasing")
    return frequency, inoise


def noise_factor(inoise, rs, temp_celsius, source_in_data=True):
    """ngspice gives the source resistor 4kT*RS of noise at the simulation temperature.
    The noise figure wants the source at T0, so that part is taken out and put back at T0.
    An S-parameter port's own resistance is noiseless, and then there is nothing to take out."""
    temperature = temp_celsius + zero_Celsius
    source = 4 * Boltzmann * temperature * rs if source_in_data else 0.0
    return 1 + (inoise ** 2 - source) / (4 * Boltzmann * T0 * rs)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m fogwend.noise_figure",
        description="Worst noise figure over a band from ngspice inoise_spectrum written by wrdata.")
    parser.add_argument("file", metavar="FILE", help="output of 'wrdata FILE inoise_spectrum'")
    parser.add_argument("--rs", type=float, required=True, metavar="OHMS", help="source resistance of the noise bench")
    parser.add_argument("--temp", type=float, required=True, metavar="CELSIUS", help="simulation temperature")
    parser.add_argument("--fmin", type=float, required=True, metavar="HZ")
    parser.add_argument("--fmax", type=float, required=True, metavar="HZ")
    parser.add_argument("--noiseless-source", action="store_true",
                        help="the source was a noiseless port resistance, so the data holds no source noise")
    parser.add_argument("--at", type=float, metavar="HZ", help="also print nf_at_db, interpolated at this frequency")
    parser.add_argument("--prefix", metavar="NAME", help="prepended to every result name with '_'")
    args = parser.parse_args(argv)

    # Arguments
    check_prefix(args.prefix)
    if not (math.isfinite(args.rs) and args.rs > 0):
        raise MeasurementError(f"--rs must be positive, got {args.rs}")
    if not (math.isfinite(args.temp) and args.temp > -zero_Celsius):
        raise MeasurementError(f"--temp must be above absolute zero, got {args.temp} C")
    if not 0 <= args.fmin <= args.fmax:
        raise MeasurementError(f"need 0 <= fmin <= fmax, got {args.fmin:.6g} and {args.fmax:.6g}")

    frequency, inoise = read_inoise(args.file)
    factor = noise_factor(inoise, args.rs, args.temp, not args.noiseless_source)
    if np.any(factor < F_FLOOR):
        low = frequency[factor < F_FLOOR][0]
        raise MeasurementError(
            f"{args.file}: noise at {low:.6g} Hz is below the thermal noise of {args.rs:g} ohm at {args.temp:g} C, "
            "check --rs and --temp")

    # Worst in band
    inside = in_band(frequency, args.fmin, args.fmax)
    if not inside.any():
        raise MeasurementError(f"{args.file}: no points between {args.fmin:.6g} and {args.fmax:.6g} Hz")
    lines = [result_line("nf_max_db", 10 * math.log10(factor[inside].max()), args.prefix)]

    if args.at is not None:
        if not frequency[0] <= args.at <= frequency[-1]:
            raise MeasurementError(
                f"{args.file}: --at {args.at:.6g} Hz is outside the data ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
        at = np.interp(args.at, frequency, factor)
        lines.append(result_line("nf_at_db", 10 * math.log10(at), args.prefix))
    return lines


if __name__ == "__main__":
    sys.exit(run(main))
