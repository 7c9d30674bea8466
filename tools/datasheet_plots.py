"""Datasheet plots of the rf and chip benches from sign-off run folders."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fogwend import MeasurementError, in_band, netlist_source, read_wrdata  # noqa: E402
from fogwend.noise_figure import F_FLOOR, noise_factor, read_inoise  # noqa: E402
from fogwend.touchstone import read_network  # noqa: E402

CONFIG = "signoff/fogwend.toml"
LIMITS = "signoff/fogwend.limits.toml"
BAND = (81e9, 86e9)
S_RANGE = (60e9, 110e9)
# the rf bench's ports: 50 ohm at RFIN, 100 ohm across the outputs, both noiseless
PORT_Z0 = (50.0, 100.0)
CHIP_COLUMNS = ["time", "code1", "code2", "v(en)", "v(ready)", "ic1", "ic2", "v(stby)", "idd", "iddh"]
STAGE_TARGET_MA = 8.0

COLOURS = {
    "typ": "#000000",
    "slow_cold": "#1f5fbf",
    "slow_hot": "#c0392b",
    "fast_cold": "#16a085",
    "fast_hot": "#d68910",
}


# Configuration

def load_toml(path):
    try:
        with open(ROOT / path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None


def corners_and_limits():
    limits = load_toml(LIMITS)
    rows = {row["name"]: row for row in limits.get("spec", []) + load_toml(CONFIG).get("spec", [])}
    corners = {corner["name"]: corner["temp"] for corner in limits.get("corner", [])}
    if not corners:
        raise MeasurementError(f"{LIMITS}: no corners")

    # plot: (row, bound)
    wanted = {"s21": ("s21", "min"), "s11": ("s11", "max"), "s22": ("s22_stretch", "max"), "nf": ("nf", "max")}
    values = {}
    for plot, (name, bound) in wanted.items():
        if bound not in rows.get(name, {}):
            raise MeasurementError(f"no {bound} for row {name} in {LIMITS} or {CONFIG}")
        values[plot] = float(rows[name][bound])
    return corners, values


# Run folders

def find_run(folders, bench, corner):
    found = [folder / "spec" / bench / corner for folder in folders if (folder / "spec" / bench / corner).is_dir()]
    if not found:
        raise MeasurementError(f"no {bench} run at {corner} in {', '.join(map(str, folders))}")
    if len(found) > 1:
        raise MeasurementError(f"{bench} at {corner} is in more than one folder: {', '.join(map(str, found))}")
    return found[0]


def netlist_words(run):
    path = run / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text()
    # the rf and chip runs hold both stages, so a lone one is a broken run
    if len(set(re.findall(r"(?m)^\* (lna_stage[12])\b", text))) == 1:
        raise MeasurementError(f"{path}: one stage extracted and the other not")
    try:
        return netlist_source(text)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def caption(source, bench, corner, runs):
    words = {netlist_words(run) for run in runs}
    if len(words) != 1:
        raise MeasurementError(f"the {bench} runs mix netlists: {', '.join(sorted(words))}")
    if source == "run":
        command = f"signoff run {CONFIG}"
    else:
        command = f"signoff sim {CONFIG} {bench} --corner {corner} --samples 0"
    return f"{command}, {words.pop()}"


def read_chip(path):
    _, rows = read_wrdata(path, CHIP_COLUMNS, least=100)
    data = dict(zip(CHIP_COLUMNS, rows.T))
    standby_edges(data, path)
    return data


def standby_edges(data, path):
    """Times at which STBY rises and falls, the one standby cycle of the run."""
    high = data["v(stby)"] > data["v(stby)"].max() / 2
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasurementError(f"{path}: expected one standby cycle, found {len(rises)} rises and {len(falls)} falls of STBY")
    return data["time"][rises[0] + 1], data["time"][falls[0] + 1]


# Figures

def new_axes(title, note, size=(6.2, 3.3)):
    figure, axes = plt.subplots(figsize=size, dpi=100)
    axes.set_title(title, fontsize=10)
    figure.text(0.5, 0.01, note, ha="center", va="bottom", fontsize=6.5, color="#444444")
    return figure, axes


def finish(figure, path, rect=(0, 0.04, 1, 1)):
    figure.tight_layout(rect=rect)
    figure.savefig(path, dpi=100, metadata={"Software": "tools/datasheet_plots.py (make datasheet-plots)"})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def draw_band(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="#e8e8e8", zorder=0, label="81 to 86 GHz")


def draw_limit(axes, value, text):
    axes.hlines(value, BAND[0] / 1e9, BAND[1] / 1e9, colors="#e00000", linestyles="--", linewidth=1.4,
                zorder=3, label=text)


def frequency_plot(curves, ylabel, limit_value, limit_text, title, note, path, ylim=None, band=True):
    figure, axes = new_axes(title, note)
    if band:
        draw_band(axes)
    for corner, (frequency, values) in curves.items():
        axes.plot(frequency / 1e9, values, color=COLOURS.get(corner), linewidth=1.1, label=corner)
    draw_limit(axes, limit_value, limit_text)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(ylabel)
    if ylim:
        axes.set_ylim(*ylim)
    axes.grid(True, linewidth=0.4, color="#cccccc")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1), borderaxespad=0, frameon=False)
    finish(figure, path)


def rf_curves(folders, corners, source):
    runs = {corner: find_run(folders, "rf", corner) for corner in corners}
    note = caption(source, "rf", "CORNER", runs.values())
    if source == "sim":
        note += ", one run per corner"

    s21, s11, s22, nf = {}, {}, {}, {}
    for corner, run in runs.items():
        network = read_network(run / "trimmed.dat", PORT_Z0)
        inside = in_band(network.f, *S_RANGE)
        if inside.sum() < 10:
            raise MeasurementError(f"{run / 'trimmed.dat'}: fewer than 10 points from 60 to 110 GHz")
        frequency, s = network.f[inside], network.s[inside]
        with np.errstate(divide="raise"):
            try:
                s21[corner] = (frequency, 20 * np.log10(np.abs(s[:, 1, 0])))
                s11[corner] = (frequency, 20 * np.log10(np.abs(s[:, 0, 0])))
                s22[corner] = (frequency, 20 * np.log10(np.abs(s[:, 1, 1])))
            except FloatingPointError:
                raise MeasurementError(f"{run / 'trimmed.dat'}: an S-parameter is exactly zero") from None

        frequency, inoise = read_inoise(run / "trimmed.noise")
        factor = noise_factor(inoise, PORT_Z0[0], corners[corner], source_in_data=False)
        if np.any(factor < F_FLOOR):
            raise MeasurementError(f"{run / 'trimmed.noise'}: noise factor below 1")
        inside = in_band(frequency, *BAND)
        if inside.sum() < 2:
            raise MeasurementError(f"{run / 'trimmed.noise'}: fewer than two points from 81 to 86 GHz")
        nf[corner] = (frequency[inside], 10 * np.log10(factor[inside]))
    return {"s21": s21, "s11": s11, "s22": s22, "nf": nf}, note


def rf_plots(curves, note, limits, output):
    title = "after calibration, differential output at 100 ohm"
    frequency_plot(curves["s21"], "S21 (dB)", limits["s21"], "S21 limit (min)",
                   f"S21 {title}", note, output / "rf_s21.png")
    frequency_plot(curves["s11"], "S11 (dB)", limits["s11"], "S11 limit (max)",
                   "S11 after calibration, 50 ohm source", note, output / "rf_s11.png")
    frequency_plot(curves["s22"], "S22 (dB)", limits["s22"], "S22 stretch (max)",
                   f"S22 {title}", note, output / "rf_s22.png")
    frequency_plot(curves["nf"], "NF (dB)", limits["nf"], "NF limit (max)",
                   "Noise figure after calibration, 50 ohm source at 290 K", note, output / "rf_nf.png",
                   ylim=(0, limits["nf"] + 1.5), band=False)


def stage_currents(axes, time, input_stage, cascode_stage, xlabel):
    axes.plot(time, input_stage * 1e3, color="#1f5fbf", linewidth=1.1, label="input stage")
    axes.plot(time, cascode_stage * 1e3, color="#c0392b", linewidth=1.1, label="cascode stage")
    axes.axhline(STAGE_TARGET_MA, color="#e00000", linestyle="--", linewidth=1.0, label="8 mA target")
    axes.set_ylabel("Stage current (mA)")
    axes.set_xlabel(xlabel)
    axes.set_ylim(0, 1.5 * STAGE_TARGET_MA)


def chip_plot(data, note, output):
    time = data["time"] * 1e6

    figure, (codes, levels, currents) = plt.subplots(3, 1, sharex=True, figsize=(5.2, 5.0), dpi=100,
                                                     gridspec_kw={"height_ratios": [1.2, 0.8, 1.2]})
    codes.set_title("Calibration at typ, 20 MHz clock", fontsize=10)
    figure.text(0.5, 0.01, note, ha="center", va="bottom", fontsize=6.5, color="#444444")

    codes.plot(time, data["code1"], color="#1f5fbf", linewidth=1.1, label="code1 (input stage)")
    codes.plot(time, data["code2"], color="#c0392b", linewidth=1.1, label="code2 (cascode stage)")
    codes.set_ylabel("Code")
    codes.set_ylim(-1, 32)
    codes.set_yticks([0, 8, 16, 24, 31])

    levels.plot(time, data["v(en)"], color="#777777", linewidth=1.0, linestyle="--", label="EN")
    levels.plot(time, data["v(ready)"], color="#000000", linewidth=1.1, label="READY")
    levels.set_ylabel("V")

    stage_currents(currents, time, data["ic1"], data["ic2"], "Time (us)")

    for axes, place in ((codes, "upper left"), (levels, "center left"), (currents, "lower right")):
        axes.grid(True, linewidth=0.4, color="#cccccc")
        axes.legend(fontsize=6.5, loc=place, framealpha=0.9)
    finish(figure, output / "cal_transient.png", rect=(0, 0.03, 1, 1))


def standby_plot(data, note, output):
    start, end = standby_edges(data, "calibration.dat")
    shown = (data["time"] >= start - 100e-9) & (data["time"] <= end + 200e-9)
    time = (data["time"][shown] - start) * 1e9

    figure, (levels, supplies, currents) = plt.subplots(3, 1, sharex=True, figsize=(5.2, 5.0), dpi=100,
                                                        gridspec_kw={"height_ratios": [0.8, 1.1, 1.2]})
    levels.set_title("One standby cycle after READY, typ", fontsize=10)
    figure.text(0.5, 0.01, note, ha="center", va="bottom", fontsize=6.5, color="#444444")

    levels.plot(time, data["v(stby)"][shown], color="#777777", linewidth=1.0, linestyle="--", label="STBY")
    levels.plot(time, data["v(ready)"][shown], color="#000000", linewidth=1.1, label="READY")
    levels.set_ylabel("V")

    supplies.semilogy(time, np.maximum(data["idd"][shown], 1e-6) * 1e3, color="#2e8b57", linewidth=1.1, label="VDD")
    supplies.semilogy(time, np.maximum(data["iddh"][shown], 1e-6) * 1e3, color="#8e44ad", linewidth=1.1,
                      label="VDDH")
    supplies.set_ylabel("Supply current (mA)")

    stage_currents(currents, time, data["ic1"][shown], data["ic2"][shown], "Time from STBY rising (ns)")

    for axes, place in ((levels, "center right"), (supplies, "center right"), (currents, "center right")):
        axes.grid(True, linewidth=0.4, color="#cccccc")
        axes.legend(fontsize=6.5, loc=place, framealpha=0.9)
    finish(figure, output / "standby_cycle.png", rect=(0, 0.03, 1, 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, metavar="FOLDER",
                        help="a folder that signoff sim or signoff run left (it holds spec/BENCH/CORNER)")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNGs")
    parser.add_argument("--source", choices=["sim", "run"], default="sim",
                        help="the command that made the folders, named under each plot")
    args = parser.parse_args(argv)

    # Every file is read and checked before the first plot is drawn
    corners, limits = corners_and_limits()
    curves, rf_note = rf_curves(args.folders, corners, args.source)
    chip_run = find_run(args.folders, "chip", "typ")
    chip_note = caption(args.source, "chip", "typ", [chip_run])
    chip_data = read_chip(chip_run / "calibration.dat")

    args.out.mkdir(parents=True, exist_ok=True)
    rf_plots(curves, rf_note, limits, args.out)
    chip_plot(chip_data, chip_note, args.out)
    standby_plot(chip_data, chip_note, args.out)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
