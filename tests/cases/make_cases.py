#!/usr/bin/env python3
"""Writes the Touchstone, wrdata and ngspice noise cases for the measurement script tests."""

import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
WRITER = "tests/cases/make_cases.py"
FREQUENCIES = np.linspace(60e9, 100e9, 81)


# Two-port models as ABCD matrices over FREQUENCIES

def pi_pad(z1, z2, loss_db):
    """Shunt, series and shunt resistors of a pi pad matched to z1 and z2 with the given loss."""
    loss = 10 ** (loss_db / 10)
    series = (loss - 1) / 2 * math.sqrt(z1 * z2 / loss)
    shunt1 = 1 / ((loss + 1) / (z1 * (loss - 1)) - 1 / series)
    shunt2 = 1 / ((loss + 1) / (z2 * (loss - 1)) - 1 / series)
    if shunt1 <= 0 or shunt2 <= 0:
        raise ValueError(f"{loss_db} dB is below the minimum loss of a {z1}/{z2} ohm pad")
    return shunt1, series, shunt2


def shunt(admittance):
    abcd = np.zeros((len(FREQUENCIES), 2, 2), complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = admittance
    return abcd


def series(impedance):
    abcd = np.zeros((len(FREQUENCIES), 2, 2), complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = impedance
    return abcd


def cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = total @ stage
    return total


def pad_abcd(z1, z2, loss_db):
    shunt1, middle, shunt2 = pi_pad(z1, z2, loss_db)
    return cascade(shunt(1 / shunt1), series(middle), shunt(1 / shunt2))


def s_parameters(abcd, z1, z2):
    """Power-wave S-parameters for real references z1 and z2."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    denominator = a * z2 + b + c * z1 * z2 + d * z1
    s = np.empty_like(abcd)
    s[:, 0, 0] = (a * z2 + b - c * z1 * z2 - d * z1) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) * math.sqrt(z1 * z2) / denominator
    s[:, 1, 0] = 2 * math.sqrt(z1 * z2) / denominator
    s[:, 1, 1] = (-a * z2 + b - c * z1 * z2 + d * z1) / denominator
    return s


OMEGA = 2 * np.pi * FREQUENCIES
SHUNT_R = 100.0
SHUNT_C = 20e-15
SHUNT_L = 200e-12

# name: (ABCD, port 1 reference, port 2 reference, Touchstone version)
TOUCHSTONE_CASES = {
    "atten6": (pad_abcd(50, 50, 6), 50, 50, 1),
    "pad10_50_100": (pad_abcd(50, 100, 10), 50, 100, 2),
    # Mismatch at port 2 that grows with frequency (RC) or fades (RL)
    "pad10_shunt_rc": (cascade(pad_abcd(50, 100, 10), shunt(1 / (SHUNT_R + 1 / (1j * OMEGA * SHUNT_C)))), 50, 100, 2),
    "pad10_shunt_rl": (cascade(pad_abcd(50, 100, 10), shunt(1 / (SHUNT_R + 1j * OMEGA * SHUNT_L))), 50, 100, 2),
}


# Touchstone writers

def data_rows(s):
    rows = []
    for frequency, matrix in zip(FREQUENCIES, s):
        # Two-port order is S11 S21 S12 S22 in both versions
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        parts = [f"{frequency / 1e9:.6g}"] + [f"{v.real:.12e} {v.imag:.12e}" for v in values]
        rows.append(" ".join(parts))
    return rows


def touchstone(name):
    abcd, z1, z2, version = TOUCHSTONE_CASES[name]
    rows = data_rows(s_parameters(abcd, z1, z2))
    if version == 1:
        if z1 != z2:
            raise ValueError(f"{name}: a version 1 file has one reference")
        header = [f"# GHz S RI R {z1:g}"]
        footer = []
    else:
        header = [
            "[Version] 2.0",
            f"# GHz S RI R {z1:g}",
            "[Number of Ports] 2",
            "[Two-Port Data Order] 21_12",
            f"[Number of Frequencies] {len(rows)}",
            f"[Reference] {z1:g} {z2:g}",
            "[Network Data]",
        ]
        footer = ["[End]"]
    return [f"! Written by {WRITER}", f"! Case {name}"] + header + rows + footer


def broken_touchstone():
    atten = touchstone("atten6")
    pad = touchstone("pad10_50_100")
    first_row = pad.index("[Network Data]") + 1

    garbled = list(atten)
    fields = garbled[10].split()
    fields[5] = "0.2x51"
    garbled[10] = " ".join(fields)

    not_a_number = list(atten)
    fields = not_a_number[12].split()
    fields[3] = "nan"
    not_a_number[12] = " ".join(fields)

    # Cut in the middle of a row, as a full disk would leave it
    truncated = pad[:first_row + 20] + [pad[first_row + 20][:40]]

    # Whole rows lost but [End] still there
    missing_rows = pad[:first_row + 30] + ["[End]"]

    return {
        "garbled.s2p": garbled,
        "nan.s2p": not_a_number,
        "truncated.s2p": truncated,
        "missing_rows.s2p": missing_rows,
    }


# ngspice noise cases

def pad_lines(z, loss_db, first, last):
    shunt1, middle, shunt2 = pi_pad(z, z, loss_db)
    return [
        f"r_pad1 {first} 0 {shunt1:.12g}",
        f"r_pad2 {first} {last} {middle:.12g}",
        f"r_pad3 {last} 0 {shunt2:.12g}",
    ]


NOISE_RS = 50.0
NOISE_C = 30e-15
NOISE_L = 100e-12

# name: (temperature in C, element at the pad input or None)
NOISE_CASES = {
    "atten6_27c": (27.0, None),
    "atten6_85c": (85.0, None),
    "atten6_t0": (290 - 273.15, None),
    "atten6_shunt_c_27c": (27.0, f"c_in a 0 {NOISE_C:g}"),
    "atten6_shunt_l_27c": (27.0, f"l_in a 0 {NOISE_L:g}"),
    "atten6_port_85c": (85.0, None),
}

# driven by an S-parameter port, whose 50 ohm is noiseless
PORT_CASES = {"atten6_port_85c"}


def noise_deck(name, output):
    temperature, input_element = NOISE_CASES[name]
    lines = [f"* Noise case {name}, written by {WRITER}"]
    if name in PORT_CASES:
        lines.append(f"vin a 0 dc 0 ac 1 portnum 1 z0 {NOISE_RS:g}")
    else:
        lines += ["vin in 0 dc 0 ac 1", f"r_source in a {NOISE_RS:g}"]
    if input_element:
        lines.append(input_element)
    lines += pad_lines(NOISE_RS, 6, "a", "out")
    lines += [
        # The load is noiseless so that only the source and the pad show up in inoise
        f"r_load out 0 {NOISE_RS:g} noisy=0",
        f".temp {temperature:.12g}",
        ".control",
        "set num_threads=1",
        # ngspice refuses noise analysis under KLU
        "option sparse",
        f"noise v(out) vin lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}",
        # noise leaves the integrated totals (noise2) as the current plot
        "setplot noise1",
        f"wrdata {output} inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_noise(name, folder):
    deck = folder / f"{name}.cir"
    output = folder / f"{name}.noise"
    deck.write_text(noise_deck(name, output.name))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    temperature = NOISE_CASES[name][0]
    if result.returncode != 0 or not output.is_file() or "error" in log.lower():
        raise RuntimeError(f"ngspice failed on {deck}:\n{log}")
    if f"TEMP = {temperature:.6f}" not in log:
        raise RuntimeError(f"ngspice did not run {name} at {temperature} C:\n{log}")
    return output.read_text()


def broken_noise(text):
    lines = text.splitlines(keepends=True)
    garbled = list(lines)
    garbled[5] = garbled[5].replace("e-09", "e-O9", 1)
    zero = list(lines)
    frequency = zero[7].split()[0]
    zero[7] = f" {frequency}  0.00000000e+00 \n"
    return {
        "noise_garbled.noise": "".join(garbled),
        "noise_zero.noise": "".join(zero),
        "noise_truncated.noise": "".join(lines[:30]) + lines[30][:17] + "\n",
        "noise_empty.noise": "",
    }


# S-parameter case: 20 ohm series, 1 pF shunt and a 10 mS VCCS, ports of 50 and 100 ohm
SP_R, SP_C, SP_GM = 20.0, 1e-12, 10e-3

SP_CONTROL = """.control
set num_threads=1
sp lin {points} {start:g} {stop:g}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {output} s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
"""

SP_DECK = f"""* S-parameter case, written by {WRITER}
v1 a 0 dc 0 ac 1 portnum 1 z0 50
r1 a b {SP_R:g}
c1 b 0 {SP_C:g}
g1 0 b a 0 {SP_GM:g}
v2 b 0 dc 0 portnum 2 z0 100
""" + SP_CONTROL.format(points=5, start=1e9, stop=5e9, output="ports_50_100.dat")

# wrdata pads: name: (port 1 reference, port 2 reference, loss in dB)
WRDATA_PADS = {
    "atten6": (50, 50, 6),
    "pad10_50_100": (50, 100, 10),
}


def pad_sp_deck(name):
    z1, z2, loss_db = WRDATA_PADS[name]
    shunt1, middle, shunt2 = pi_pad(z1, z2, loss_db)
    lines = [
        f"* S-parameter case {name}, written by {WRITER}",
        f"v1 a 0 dc 0 ac 1 portnum 1 z0 {z1:g}",
        f"r_pad1 a 0 {shunt1:.12g}",
        f"r_pad2 a b {middle:.12g}",
        f"r_pad3 b 0 {shunt2:.12g}",
        f"v2 b 0 dc 0 portnum 2 z0 {z2:g}",
    ]
    control = SP_CONTROL.format(points=len(FREQUENCIES), start=FREQUENCIES[0], stop=FREQUENCIES[-1],
                                output=f"{name}.dat")
    return "\n".join(lines) + "\n" + control


def run_sp(deck_text, output_name, folder):
    deck = folder / f"{Path(output_name).stem}.cir"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    output = folder / output_name
    if result.returncode != 0 or not output.is_file():
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout}{result.stderr}")
    return output.read_text()


def broken_wrdata(text):
    lines = text.splitlines(keepends=True)

    header = list(lines)
    header[0] = header[0].replace("s_2_1", "s_1_2", 1)

    garbled = list(lines)
    garbled[6] = garbled[6].replace("e-", "e-O", 1)

    not_a_number = list(lines)
    fields = not_a_number[9].split()
    fields[3] = "nan"
    not_a_number[9] = " " + " ".join(fields) + "\n"

    # two rows swapped, as a merge of two sweeps would leave them
    unordered = list(lines)
    unordered[4], unordered[5] = unordered[5], unordered[4]

    # cut in the middle of a row, as a full disk would leave it
    truncated = lines[:20] + [lines[20][:60] + "\n"]

    return {
        "wrdata_header.dat": "".join(header),
        "wrdata_garbled.dat": "".join(garbled),
        "wrdata_nan.dat": "".join(not_a_number),
        "wrdata_unordered.dat": "".join(unordered),
        "wrdata_truncated.dat": "".join(truncated),
    }


# Run-folder cases for the datasheet plots: a calibration record shaped like the chip bench's
# (a 50 ns bit search from 0.5 us, READY at 1.6 us, standby from 1.8 to 2.1 us) and the head of an
# extracted cells.spice

CHIP_COLUMNS = ["time", "code1", "code2", "v(en)", "v(ready)", "ic1", "ic2", "v(stby)", "idd", "iddh"]


def chip_calibration():
    time = np.arange(0, 251) * 10e-9
    enable = 1.2 * (time >= 500e-9)
    ready = 1.2 * (time >= 1600e-9)
    standby = (time >= 1800e-9) & (time < 2100e-9)
    bits = np.clip(np.floor((time - 500e-9) / 50e-9), 0, 10)
    code1 = np.where(time < 500e-9, 16, 16 + np.minimum(bits, 1))
    code2 = np.where(time < 500e-9, 16, 16 - np.minimum(bits, 1))
    ic1 = np.where(standby, 0.0, 7.8e-3 + 0.2e-3 * (code1 - 16) * (time >= 500e-9))
    ic2 = np.where(standby, 0.0, 8.1e-3 - 0.1e-3 * (16 - code2))
    idd = np.where(standby, 0.45e-3, ic1 + 0.6e-3)
    iddh = np.where(standby, 0.06e-3, ic2 + 8.5e-3)
    lines = [" " + "".join(f"{name:<16}" for name in CHIP_COLUMNS)]
    for row in zip(time, code1, code2, enable, ready, ic1, ic2, 1.2 * standby, idd, iddh):
        lines.append(" " + " ".join(f"{value:.8e}" for value in row) + " ")
    return "\n".join(lines) + "\n"


def broken_chip(text):
    lines = text.splitlines(keepends=True)
    garbled = list(lines)
    garbled[100] = garbled[100].replace("e-0", "e-O", 1)
    return {"chip_garbled.dat": "".join(garbled)}


CELLS_EXTRACTED = """* The cells of bench rf
* lna_stage1, extracted by Magic
.subckt lna_stage1 BP BN CP CN EP EN TAIL BCT VB VSS
.ends
* lna_stage2, extracted by Magic
.subckt lna_stage2 BP BN CP CN EP EN TAIL BCT VB VCAS VCASC VSS
.ends
"""


def main():
    if shutil.which("ngspice") is None:
        sys.exit("make_cases: ngspice is not on PATH")

    for name in TOUCHSTONE_CASES:
        (CASES / f"{name}.s2p").write_text("\n".join(touchstone(name)) + "\n")
    for file_name, lines in broken_touchstone().items():
        (CASES / file_name).write_text("\n".join(lines) + "\n")

    with tempfile.TemporaryDirectory(prefix="fogwend_cases_") as folder:
        outputs = {name: run_noise(name, Path(folder)) for name in NOISE_CASES}
        sp_outputs = {"ports_50_100.dat": run_sp(SP_DECK, "ports_50_100.dat", Path(folder))}
        for name in WRDATA_PADS:
            sp_outputs[f"{name}.dat"] = run_sp(pad_sp_deck(name), f"{name}.dat", Path(folder))
    for name, text in outputs.items():
        (CASES / f"{name}.noise").write_text(text)
    for file_name, text in broken_noise(outputs["atten6_27c"]).items():
        (CASES / file_name).write_text(text)
    for file_name, text in sp_outputs.items():
        (CASES / file_name).write_text(text)
    for file_name, text in broken_wrdata(sp_outputs["pad10_50_100.dat"]).items():
        (CASES / file_name).write_text(text)

    (CASES / "chip_calibration.dat").write_text(chip_calibration())
    for file_name, text in broken_chip(chip_calibration()).items():
        (CASES / file_name).write_text(text)
    (CASES / "cells_extracted.spice").write_text(CELLS_EXTRACTED)


if __name__ == "__main__":
    main()
