"""Fogwend amplifier model: gain, noise, bias trim and IIP3 from block simulations."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.constants import Boltzmann

from fogwend import MeasurementError, read_wrdata, result_line, run
from fogwend.blocks import AREA_STEP, CHAIN, CHECK_CODES, CODES, OFFSET_SEEDS, STAGES, TONE_WINDOW, tone_times
from fogwend.touchstone import touchstone_text

T0 = 290.0
F_CENTRE = 83.5e9
BAND = (81e9, 86e9)
TARGET_CURRENT = 8e-3


def chain_correlation(network, cy):
    """Chain-form noise correlation (series voltage and shunt current at the input) from the
    short-circuit noise-current correlation Cy, in A^2/Hz."""
    abcd = network.a
    transform = np.zeros_like(abcd)
    transform[:, 0, 1] = abcd[:, 0, 1]
    transform[:, 1, 0] = 1
    transform[:, 1, 1] = abcd[:, 1, 1]
    return transform @ cy @ np.conj(transform.transpose(0, 2, 1))


def noisy(network, correlation):
    network.noise = correlation
    network.noise_freq = network.frequency
    return network


@dataclass
class StageRecord:
    """A stage block at one DAC code: its two-port, bias point and the intercept of its tone run
    (peak differential voltage across the bases)."""
    code: int
    block: skrf.Network
    collector: float
    tail: float
    reference: float
    intercept: float


# Reading the simulations

def read_columns(path, names):
    """Named vectors of a wrdata file: a complex vector has two columns, real and imaginary."""
    header, rows = read_wrdata(path)
    columns = {"scale": rows[:, 0]}
    for name in names:
        where = [index for index, field in enumerate(header) if field.lower() == name]
        if len(where) == 2:
            columns[name] = rows[:, where[0]] + 1j * rows[:, where[1]]
        elif len(where) == 1:
            columns[name] = rows[:, where[0]]
        else:
            raise MeasurementError(f"{path}: no column {name}")
    return columns


def read_block(path, name, z0):
    """A block's two-port and noise from the wrdata file of its S-parameter sweep."""
    pairs = [(i, j) for i in (1, 2) for j in (1, 2)]
    names = [f"s_{i}_{j}" for i, j in pairs] + [f"cy_{i}_{j}" for i, j in pairs]
    columns = read_columns(path, names)
    frequency = columns["scale"].real
    s = np.zeros((len(frequency), 2, 2), complex)
    cy = np.zeros_like(s)
    for i, j in pairs:
        s[:, i - 1, j - 1] = columns[f"s_{i}_{j}"]
        cy[:, i - 1, j - 1] = columns[f"cy_{i}_{j}"]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0, name=name)
    return noisy(network, chain_correlation(network, cy))


def write_touchstone(network, path):
    path = Path(path)
    path.write_text(touchstone_text(network, path.stem))


def block_touchstone(folder):
    """Touchstone files of every block sweep in the folder, beside their wrdata files."""
    folder = Path(folder)
    sweeps = [(name, [50, 100] if name == "input" else 100, folder / f"{name}.sp") for name in CHAIN if name not in STAGES]
    sweeps += [(name, 100, folder / f"{name}_code{code}.sp") for name in STAGES for code in CODES]
    for name, z0, path in sweeps:
        write_touchstone(read_block(path, name, z0), path.with_suffix(".ts"))


def read_touchstone(path, name):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path), name=name)
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({type(error).__name__}: {error})") from None
    if network.nports != 2 or not network.noisy:
        raise MeasurementError(f"{path}: expected a two-port with noise data")
    if len(network.noise_freq.f) != len(network.f) or not np.allclose(network.noise_freq.f, network.f):
        raise MeasurementError(f"{path}: noise data at other frequencies than the S-parameters")
    if not (np.all(np.isfinite(network.s)) and np.all(np.isfinite(network.noise))):
        raise MeasurementError(f"{path}: data not finite")
    return network


def read_values(path, prefix):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(rf"\s*{prefix}(\w+) = (\S+)\s*", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{path}: garbled value in {line.strip()!r}") from None
    return values


def read_stage(folder, name):
    folder = Path(folder)
    values = read_values(folder / f"{name}.log", f"{name}_")
    records = []
    for code in CODES:
        try:
            collector, tail, reference = (values[f"code{code}_{part}"] for part in ("ic", "vrt", "vref"))
        except KeyError as missing:
            raise MeasurementError(f"{folder / name}.log: no {name}_{missing.args[0]} line") from None
        block = read_touchstone(folder / f"{name}_code{code}.ts", name)
        intercept = tone_intercept(folder / f"{name}_code{code}.tone")
        records.append(StageRecord(code, block, collector, tail, reference, intercept))
    return records


def area_sensitivity(folder, name):
    """Root sum square over the stage's HBTs of the relative change of its current for a relative
    change of one device's area, from the area steps of the block run."""
    folder = Path(folder)
    values = read_values(folder / f"{name}.log", f"{name}_area_")
    groups_path = folder / f"{name}_groups.txt"
    if not groups_path.is_file():
        raise MeasurementError(f"{groups_path}: no such file")
    if "ic" not in values:
        raise MeasurementError(f"{folder / name}.log: no {name}_area_ic line")
    nominal = values["ic"]
    total = 0.0
    for line in groups_path.read_text().splitlines():
        try:
            label, _, count = line.split()
            count = int(count)
        except ValueError:
            raise MeasurementError(f"{groups_path}: garbled line {line!r}") from None
        try:
            plus, minus = values[f"{label}_plus"], values[f"{label}_minus"]
        except KeyError as missing:
            raise MeasurementError(f"{folder / name}.log: no {name}_area_{missing.args[0]} line") from None
        slope = (plus - minus) / (2 * AREA_STEP * nominal)
        total += count * slope ** 2
    if total == 0:
        raise MeasurementError(f"{groups_path}: no HBT groups")
    return math.sqrt(total)


# Tone runs

def phasor(time, values, frequency, start, stop):
    """Complex amplitude of one frequency over [start, stop], from the simulator's points by the
    trapezoid rule. Every other component must have whole cycles of difference over the window."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-6):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s is outside the record")
    inside = (time > start) & (time < stop)
    if inside.sum() < 8:
        raise MeasurementError(f"only {inside.sum()} points in the window from {start:.4g} s")
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    span = stop - start
    return 2 / span * np.trapezoid(v * np.exp(-2j * np.pi * frequency * t), t)


def compression_fit(amplitudes, transfers):
    """c1 and c3 of a transfer H(A) = c1 + c3 A^2 + c5 A^4 through the levels of a tone run.
    For a memoryless y = g1 x + g3 x^3, c1 = g1 and c3 = 3 g3 / 4."""
    amplitudes = np.asarray(amplitudes, float)
    transfers = np.asarray(transfers, complex)
    if len(amplitudes) < 3 or len(amplitudes) != len(transfers):
        raise MeasurementError("a compression fit needs three levels or more")
    if len(set(np.round(amplitudes, 12))) != len(amplitudes):
        raise MeasurementError("two levels of the tone run have the same amplitude")
    design = np.stack([np.ones_like(amplitudes), amplitudes ** 2, amplitudes ** 4], axis=1).astype(complex)
    coefficients, *_ = np.linalg.lstsq(design, transfers, rcond=None)
    return coefficients[0], coefficients[1]


def intercept_amplitude(c1, c3):
    """Input amplitude (peak) where the extrapolated third-order product meets the fundamental."""
    if c3 == 0 or not math.isfinite(abs(c1 / c3)):
        raise MeasurementError("third-order coefficient is zero")
    return math.sqrt(abs(c1 / c3))


def tone_intercept(path, frequency=F_CENTRE):
    """Intercept of a stage from its stepped-tone record: base and output voltage against time."""
    columns = read_columns(path, ["base", "output"])
    time = columns["scale"].real
    amplitudes, transfers = [], []
    for start in tone_times()[0]:
        window = (start / frequency, (start + TONE_WINDOW) / frequency)
        base = phasor(time, columns["base"].real, frequency, *window)
        output = phasor(time, columns["output"].real, frequency, *window)
        amplitudes.append(abs(base))
        transfers.append(output / base)
    return intercept_amplitude(*compression_fit(amplitudes, transfers))


# Two-port noise and gain

def source_admittance(gamma, z0):
    return (1 - gamma) / (1 + gamma) / z0


def noise_factor(ca, admittance):
    """F = 1 + <|i_n + Ys v_n|^2> / (4 k T0 Gs)."""
    excess = (ca[..., 1, 1] + abs(admittance) ** 2 * ca[..., 0, 0]
              + 2 * np.real(admittance * ca[..., 0, 1]))
    return 1 + excess.real / (4 * Boltzmann * T0 * admittance.real)


def output_reflection(s, gamma):
    return s[..., 1, 1] + s[..., 0, 1] * s[..., 1, 0] * gamma / (1 - s[..., 0, 0] * gamma)


def available_gain(s, gamma):
    return (abs(s[..., 1, 0]) ** 2 * (1 - abs(gamma) ** 2)
            / (abs(1 - s[..., 0, 0] * gamma) ** 2 * (1 - abs(output_reflection(s, gamma)) ** 2)))


def friis(blocks):
    """Cascaded noise factor. Each block is judged at the source that the blocks ahead of it present."""
    gamma = np.zeros(len(blocks[0].f), complex)
    factor = np.ones(len(gamma))
    gain = np.ones(len(gamma))
    for block in blocks:
        z0 = block.z0[:, 0].real
        factor = factor + (noise_factor(block.noise, source_admittance(gamma, z0)) - 1) / gain
        gain = gain * available_gain(block.s, gamma)
        gamma = output_reflection(block.s, gamma)
    return factor


def cascade(blocks):
    network = blocks[0]
    for block in blocks[1:]:
        network = network ** block
    return network


def at(network, values, frequency):
    index = np.flatnonzero(np.isclose(network.f, frequency, rtol=1e-9))
    if len(index) != 1:
        raise MeasurementError(f"{frequency:.6g} Hz is not a point of the block sweep")
    return values[index[0]]


# Third-order intercept of the chain

def interface_voltage(front, back, frequency):
    """Voltage across the interface between two cascades for 1 V of source EMF at port 1.
    The source and the far load are the ports' own references."""
    s = at(front, front.s, frequency)
    gamma_load = at(back, back.s, frequency)[0, 0]
    source_z0 = front.z0[0, 0].real
    interface_z0 = front.z0[0, 1].real
    incident = 1 / (2 * math.sqrt(source_z0))
    wave = s[1, 0] * incident / (1 - s[1, 1] * gamma_load)
    return math.sqrt(interface_z0) * wave * (1 + gamma_load)


def cascaded_iip3(amplitudes, transfers, source_z0=50.0):
    """Input IP3 (available source power, W) of stages whose intercepts add in phase."""
    inverse = 0.0
    for amplitude, transfer in zip(amplitudes, transfers):
        emf = amplitude / abs(transfer)
        inverse += 1 / (emf ** 2 / (8 * source_z0))
    return 1 / inverse


# Bias trim

def lagrange(codes, values, code):
    """Quadratic through the three simulated codes, elementwise for arrays."""
    total = 0
    for index, (anchor, value) in enumerate(zip(codes, values)):
        weight = 1.0
        for other_index, other in enumerate(codes):
            if other_index != index:
                weight *= (code - other) / (anchor - other)
        total = total + weight * value
    return total


def search(tail, reference):
    """The logic's bit search: keep a bit unless the replica tail is then above the reference."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if tail(code + bit) <= reference:
            code += bit
    return code


def interpolate_stage(records, code):
    codes = [record.code for record in records]
    first = records[0].block
    s = lagrange(codes, [record.block.s for record in records], code)
    correlation = lagrange(codes, [record.block.noise for record in records], code)
    network = noisy(skrf.Network(frequency=first.frequency, s=s, z0=first.z0, name=first.name), correlation)
    intercept = lagrange(codes, [record.intercept for record in records], code)
    return network, intercept


@dataclass
class Matching:
    """What sets the random part of the trim error: the comparator's offset as measured, the kit's
    HBT area sigma and the rppd ratio from the kit's figures and the cells' units."""
    comparator_offset: float      # V, nominal run
    comparator_sigma: float       # V, over the seeds
    area_sigma: float             # relative, one HBT instance
    resistor_sigma: float         # relative, one rppd unit
    stage_tail_units: int
    reference_units: int


def trimmed_code(records, offset=0.0):
    """The logic's code for a stage whose comparator reads the tail against VREF plus offset."""
    codes = [record.code for record in records]
    reference = np.mean([record.reference for record in records])
    return search(lambda code: lagrange(codes, [record.tail for record in records], code), reference + offset)


def bias_error(records, matching, sensitivity):
    """Trim error of a stage's summed current, percent: systematic plus three sigma of the random
    parts. The sensitivity is the stage's root sum square from area_sensitivity."""
    codes = [record.code for record in records]
    if codes != list(CODES):
        raise MeasurementError(f"stage records at codes {codes}, expected {list(CODES)}")
    reference = np.mean([record.reference for record in records])

    def tail(code):
        return lagrange(codes, [record.tail for record in records], code)

    def collector(code):
        return lagrange(codes, [record.collector for record in records], code)

    code = trimmed_code(records, matching.comparator_offset)
    trimmed = code + 0.5

    # balance point: the stage's current that a perfect trim would leave behind this comparator
    grid = np.linspace(0, 31, 3101)
    balance = grid[np.argmin(abs(tail(grid) - reference - matching.comparator_offset))]
    systematic = collector(balance) / TARGET_CURRENT - 1

    # With the half unit on, the trim lands within half a step of the balance. The largest step
    # is the mean one or the carry into the MSB, which the three codes give exactly:
    # I(16) - I(15) = (I(16) - I(0)) - (I(31) - I(16)) for a binary DAC.
    first, middle, last = (record.collector for record in records)
    step = max((last - first) / 31, (middle - first) - (last - middle))
    quantization = step / 2 / collector(trimmed)

    # random parts, as a share of the stage current
    comparator = matching.comparator_sigma / reference
    area = matching.area_sigma * sensitivity
    resistors = resistor_spread(matching)
    random = 3 * math.sqrt(comparator ** 2 + area ** 2 + resistors ** 2)

    return {
        "code": code,
        "current": collector(trimmed),
        "systematic_pct": 100 * systematic,
        "quantization_pct": 100 * quantization,
        "comparator_pct": 300 * comparator,
        "area_pct": 300 * area,
        "resistors_pct": 300 * resistors,
        "residual_pct": 100 * (abs(systematic) + quantization + random),
    }


# Kit and netlist facts

def subcircuit(netlist_text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends", netlist_text)
    if match is None:
        raise MeasurementError(f"the netlist has no subcircuit {name}")
    return match.group(0)


def parameter(line, name):
    match = re.search(rf"\b{name}=([0-9.eE+-]+)(\w*)", line)
    if match is None:
        raise MeasurementError(f"no {name}= in {line.strip()!r}")
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12}.get(match.group(2).lower())
    if scale is None:
        raise MeasurementError(f"unit {match.group(2)!r} in {line.strip()!r}")
    return float(match.group(1)) * scale


def kit_parameter(path, pattern):
    # the kit's files carry a few Latin-1 unit signs
    text = Path(path).read_text(encoding="latin-1")
    match = re.search(pattern, text)
    if match is None:
        raise MeasurementError(f"{path}: no match for {pattern}")
    return float(match.group(1))


def resistor_spread(matching):
    return matching.resistor_sigma * math.sqrt(1 / matching.stage_tail_units + 1 / matching.reference_units)


def comparator_offsets(folder):
    """Offset of the nominal comparator and the offsets at the fixed seeds, volts."""
    folder = Path(folder)

    def offset(path):
        errors = path.with_suffix(".err")
        if errors.is_file() and re.search(r"(?im)^\s*error\b|timestep too small|aborted", errors.read_text()):
            raise MeasurementError(f"{path}: the offset run failed ({errors})")
        values = read_values(path, "")
        if "offset_mv" not in values:
            raise MeasurementError(f"{path}: no offset_mv line")
        return values["offset_mv"] * 1e-3

    return offset(folder / "offset_nominal.log"), np.array([offset(folder / f"offset_seed{seed}.log") for seed in OFFSET_SEEDS])


def matching_from(netlist_path, models_folder, folder):
    text = Path(netlist_path).read_text()
    models = Path(models_folder)
    nominal, seeded = comparator_offsets(folder)

    # HBT area sigma and rppd sheet-resistance sigma, the latter per square micrometre
    area_sigma = kit_parameter(models / "sg13g2_hbt_mod_mismatch.lib", r"qarea='agauss\(1,\s*([0-9.]+)")
    sheet_sigma = kit_parameter(models / "resistors_mod_mismatch.lib", r"(?s)\.subckt rppd.*?smm_rsh=([0-9.]+)") / 100

    stage = subcircuit(text, "lna_stage1")
    reference = subcircuit(text, "iref_dist")
    tail_units = [line for line in stage.splitlines() if re.match(r"(?i)^x\S*\s+tail\s+vss\s+vss\s+rppd", line.strip())]
    # every rppd of iref_dist but a shorted dummy is a VREF unit, XRREF in the schematic and
    # renumbered once drawn
    reference_units = [line for line in reference.splitlines()
                       if re.search(r"(?i)^x\S*\s+(\S+)\s+(?!\1\s)\S+\s+\S+\s+rppd\b", line.strip())]
    if not tail_units or not reference_units:
        raise MeasurementError("no tail or reference rppd units found in the netlist")
    unit = reference_units[0]
    resistor_sigma = sheet_sigma / math.sqrt(parameter(unit, "w") * 1e6 * parameter(unit, "l") * 1e6)

    return Matching(
        comparator_offset=nominal,
        comparator_sigma=float(np.std(seeded, ddof=1)),
        area_sigma=area_sigma,
        resistor_sigma=resistor_sigma,
        stage_tail_units=len(tail_units),
        reference_units=len(reference_units),
    )


# The whole model

def amplifier(folder, codes=None, offset=0.0):
    """Blocks of the chain, with each stage interpolated to its trimmed code plus the half unit
    (the search's comparator reads with the offset given). Returns the blocks, the stage records,
    the codes used and the stages' intercepts."""
    folder = Path(folder)
    passive = {name: read_touchstone(folder / f"{name}.ts", name) for name in CHAIN if name not in STAGES}
    records = {name: read_stage(folder, name) for name in STAGES}
    if codes is None:
        codes = {name: trimmed_code(records[name], offset) + 0.5 for name in STAGES}
    blocks, intercepts = [], {}
    for name in CHAIN:
        if name in STAGES:
            block, intercepts[name] = interpolate_stage(records[name], codes[name])
            blocks.append(block)
        else:
            blocks.append(passive[name])
    return blocks, records, codes, intercepts


def chain_iip3(blocks, intercepts, frequency=F_CENTRE):
    """IIP3 of the chain, dBm of available power, with the stages' intercepts at their bases."""
    transfers = []
    for name in STAGES:
        index = CHAIN.index(name)
        transfers.append(interface_voltage(cascade(blocks[:index]), cascade(blocks[index:]), frequency))
    iip3 = cascaded_iip3([intercepts[name] for name in STAGES], transfers)
    return 10 * math.log10(iip3 / 1e-3)


def figures(blocks, intercepts):
    chain = cascade(blocks)
    gain = 20 * np.log10(abs(chain.s[:, 1, 0]))
    noise = 10 * np.log10(friis(blocks))
    inside = (chain.f >= BAND[0] * (1 - 1e-9)) & (chain.f <= BAND[1] * (1 + 1e-9))
    return {
        "gain_db": at(chain, gain, F_CENTRE),
        "gain_min_db": gain[inside].min(),
        "nf_max_db": noise[inside].max(),
        "nf_db": at(chain, noise, F_CENTRE),
        "iip3_dbm": chain_iip3(blocks, intercepts),
    }


def transistor_gain(path):
    """S21 of the whole chain in dB at 83.5 GHz, from its wrdata file, linear in dB between points."""
    columns = read_columns(path, ["s_2_1"])
    frequency = columns["scale"].real
    gain = 20 * np.log10(abs(columns["s_2_1"]))
    if not frequency[0] <= F_CENTRE <= frequency[-1]:
        raise MeasurementError(f"{path}: 83.5 GHz is outside the sweep")
    return float(np.interp(F_CENTRE, frequency, gain))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fogwend.model", description=__doc__)
    parser.add_argument("folder", help="the model bench's run folder")
    parser.add_argument("--netlist", required=True, help="the cells that the blocks were simulated with")
    parser.add_argument("--models", required=True, help="the kit's ngspice model folder")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    block_touchstone(folder)
    blocks, records, codes, intercepts = amplifier(folder)
    results = figures(blocks, intercepts)
    chain_gain = transistor_gain(folder / "trimmed.dat")
    chain_codes = read_values(folder / "chain.log", "")

    lines = [result_line(name, value) for name, value in results.items()]
    lines.append(result_line("transistor_gain_db", chain_gain))
    lines.append(result_line("gain_error_db", abs(results["gain_db"] - chain_gain)))

    # gain between the simulated codes, both stages alike
    for code in CHECK_CODES:
        model_gain = figures(amplifier(folder, {name: code + 0.5 for name in STAGES})[0], intercepts)["gain_db"]
        measured = transistor_gain(folder / f"chain_code{code}.dat")
        lines.append(result_line(f"model_gain_code{code}_db", model_gain))
        lines.append(result_line(f"transistor_gain_code{code}_db", measured))
        lines.append(result_line(f"gain_error_code{code}_db", abs(model_gain - measured)))

    for number, name in enumerate(STAGES, 1):
        lines.append(result_line(f"model_code{number}", int(codes[name])))
        if f"code{number}" in chain_codes:
            lines.append(result_line(f"transistor_code{number}", chain_codes[f"code{number}"]))

    # Trim error, with the comparator's offset in the search. Without the offset runs its figures
    # are left out, so the bias rows fail as not measured while the gain rows are still judged.
    try:
        matching = matching_from(args.netlist, args.models, folder)
    except MeasurementError as error:
        print(f"no trim error figures: {error}", file=sys.stderr)
        return lines
    lines.append(result_line("comparator_offset_mv", 1e3 * matching.comparator_offset))
    lines.append(result_line("comparator_sigma_mv", 1e3 * matching.comparator_sigma))
    lines.append(result_line("rppd_unit_sigma_pct", 100 * matching.resistor_sigma))
    lines.append(result_line("rppd_ratio_sigma_pct", 100 * resistor_spread(matching)))
    lines.append(result_line("stage_tail_units", matching.stage_tail_units))
    lines.append(result_line("vref_units", matching.reference_units))
    for number, name in enumerate(STAGES, 1):
        lines.append(result_line(f"trim_code{number}", trimmed_code(records[name], matching.comparator_offset)))
        sensitivity = area_sensitivity(folder, name)
        lines.append(result_line(f"bias{number}_area_sensitivity", sensitivity))
        error = bias_error(records[name], matching, sensitivity)
        for part in ("systematic_pct", "quantization_pct", "comparator_pct", "area_pct", "resistors_pct", "residual_pct"):
            lines.append(result_line(f"bias{number}_{part}", error[part]))
    return lines


if __name__ == "__main__":
    raise SystemExit(run(main))
