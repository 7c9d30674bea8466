"""Long records from the model: gain and noise against code, IIP3 against frequency, trim error spread."""

import argparse
import math
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

from fogwend import MeasurementError, run
from fogwend.model import (
    BAND, STAGES, TARGET_CURRENT, amplifier, cascade, cascaded_iip3, figures, friis,
    interface_voltage, intercept_amplitude, lagrange, matching_from, search,
)

LIMIT_PCT = 6.0


def gain_against_code(folder):
    rows = []
    for code in range(32):
        blocks, _, _, cubic = amplifier(folder, {name: code + 0.5 for name in STAGES})
        result = figures(blocks, cubic)
        rows.append((code, result["gain_db"], result["nf_max_db"], result["iip3_dbm"]))
    return rows


def iip3_against_frequency(folder):
    blocks, _, _, cubic = amplifier(folder)
    names = [block.name for block in blocks]
    chain = cascade(blocks)
    gain = 20 * np.log10(abs(chain.s[:, 1, 0]))
    noise = 10 * np.log10(friis(blocks))
    rows = []
    for index, frequency in enumerate(chain.f):
        if not BAND[0] - 5e9 <= frequency <= BAND[1] + 5e9:
            continue
        transfers = [interface_voltage(cascade(blocks[:names.index(name)]), cascade(blocks[names.index(name):]), frequency)
                     for name in STAGES]
        amplitudes = [intercept_amplitude(*cubic[name]) for name in STAGES]
        iip3 = cascaded_iip3(amplitudes, transfers)
        rows.append((frequency / 1e9, gain[index], noise[index], 10 * math.log10(iip3 / 1e-3)))
    return rows


def trim_spread(folder, matching, temperature, samples, seed):
    """Trimmed current error of each stage over mismatch samples: the comparator offset moves the
    search's decisions, and the HBT area and rppd ratio scale the stage against its replica."""
    _, records, _, _ = amplifier(folder)
    thermal_voltage = Boltzmann * (temperature + zero_Celsius) / elementary_charge
    generator = np.random.default_rng(seed)
    spread = {}
    for name in STAGES:
        stage = records[name]
        codes = [record.code for record in stage]
        reference = np.mean([record.reference for record in stage])
        area_sigma = (thermal_voltage * matching.area_sigma
                      * math.sqrt(1 / matching.stage_devices + 1 / matching.replica_devices)
                      / (reference + thermal_voltage))
        resistor_sigma = matching.resistor_sigma * math.sqrt(1 / matching.stage_tail_units + 1 / matching.reference_units)
        errors = []
        for _ in range(samples):
            offset = generator.normal(0, matching.comparator_offset)
            scale = 1 + generator.normal(0, area_sigma) + generator.normal(0, resistor_sigma)
            code = search(lambda trial: lagrange(codes, [r.tail for r in stage], trial), reference + offset)
            current = lagrange(codes, [r.collector for r in stage], code + 0.5) * scale
            errors.append(100 * (current / TARGET_CURRENT - 1))
        spread[name] = np.array(errors)
    return spread


def write(corner, folder, matching, temperature, samples, seed):
    lines = [f"## {corner}", "", "Gain, noise figure and IIP3 at 83.5 GHz with both stages at one code plus the half unit", "",
             "| code | gain, dB | NF max 81-86 GHz, dB | IIP3, dBm |", "| --- | --- | --- | --- |"]
    lines += [f"| {code} | {gain:.2f} | {noise:.2f} | {iip3:.1f} |" for code, gain, noise, iip3 in gain_against_code(folder)]

    lines += ["", "At the trimmed codes, against frequency", "",
              "| GHz | gain, dB | NF, dB | IIP3, dBm |", "| --- | --- | --- | --- |"]
    lines += [f"| {frequency:.1f} | {gain:.2f} | {noise:.2f} | {iip3:.1f} |"
              for frequency, gain, noise, iip3 in iip3_against_frequency(folder)]

    spread = trim_spread(folder, matching, temperature, samples, seed)
    edges = np.arange(-10, 10.5, 1.0)
    lines += ["", f"Trimmed current error over {samples} mismatch samples (seed {seed}), percent", "",
              "| bin, % | " + " | ".join(STAGES) + " |", "| --- | --- | --- |"]
    counts = {name: np.histogram(np.clip(spread[name], edges[0], edges[-1] - 1e-9), edges)[0] for name in STAGES}
    for index in range(len(edges) - 1):
        lines.append(f"| {edges[index]:+.0f} to {edges[index + 1]:+.0f} | "
                     + " | ".join(str(counts[name][index]) for name in STAGES) + " |")
    for name in STAGES:
        errors = spread[name]
        outside = int(np.sum(abs(errors) > LIMIT_PCT))
        lines.append("")
        lines.append(f"{name}: mean {errors.mean():+.2f} %, sigma {errors.std():.2f} %, worst {abs(errors).max():.2f} %, "
                     f"{outside} of {samples} beyond {LIMIT_PCT:g} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fogwend.records", description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("folder", help="the model bench's run folder at that corner")
    parser.add_argument("--models", required=True, help="the kit's ngspice model folder")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    header = folder / "header.spice"
    if not header.is_file():
        raise MeasurementError(f"{header}: no such file")
    temperatures = [line.split()[1] for line in header.read_text().splitlines() if line.startswith(".temp ")]
    if len(temperatures) != 1:
        raise MeasurementError(f"{header}: expected one .temp line")
    matching = matching_from(folder / "cells.spice", args.models)
    return write(args.corner, folder, matching, float(temperatures[0]), args.samples, args.seed)


if __name__ == "__main__":
    raise SystemExit(run(main))
