import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FMIN, FMAX = 81e9, 86e9
T0 = 290.0
LOSS = 10 ** 0.6
TOLERANCE_DB = 0.005

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def noise_figure(file_name, temp, *extra, rs=cases.NOISE_RS, fmin=FMIN, fmax=FMAX):
    command = [
        sys.executable, "-m", "fogwend.noise_figure", str(CASES / file_name),
        "--rs", str(rs), "--temp", str(temp), "--fmin", str(fmin), "--fmax", str(fmax), *extra,
    ]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(file_name, temp, *extra, **options):
    result = noise_figure(file_name, temp, *extra, **options)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values[name] = float(number)
    return values


def matched_pad_db(temp):
    return 10 * math.log10(1 + (LOSS - 1) * (temp + 273.15) / T0)


def mismatched_pad_db(input_admittance, temp):
    """Passive network at one temperature: F = 1 + (1/Ga - 1) T/T0."""
    abcd = cases.cascade(cases.shunt(input_admittance), cases.pad_abcd(50, 50, 6))
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    rs = cases.NOISE_RS
    output_impedance = (d * rs + b) / (c * rs + a)
    available_gain = rs / (np.abs(a + c * rs) ** 2 * output_impedance.real)
    return 10 * np.log10(1 + (1 / available_gain - 1) * (temp + 273.15) / T0)


# Matched pad

@pytest.mark.parametrize("file_name, temp", [("atten6_27c.noise", 27), ("atten6_85c.noise", 85)])
def test_matched_attenuator(file_name, temp):
    measured = figures(file_name, temp, "--at", "83e9")
    assert measured["nf_max_db"] == pytest.approx(matched_pad_db(temp), abs=TOLERANCE_DB)
    assert measured["nf_at_db"] == pytest.approx(matched_pad_db(temp), abs=TOLERANCE_DB)


def test_source_is_referred_to_t0():
    # Referring the source to the simulation temperature makes both answers equal the 6.02 dB loss
    step = figures("atten6_85c.noise", 85)["nf_max_db"] - figures("atten6_27c.noise", 27)["nf_max_db"]
    assert step == pytest.approx(matched_pad_db(85) - matched_pad_db(27), abs=TOLERANCE_DB)
    assert step > 0.5


def test_noiseless_port_source():
    measured = figures("atten6_port_85c.noise", 85, "--noiseless-source")
    assert measured["nf_max_db"] == pytest.approx(matched_pad_db(85), abs=TOLERANCE_DB)
    # without the flag, source noise that is not in the data is taken out
    kelvin = 85 + 273.15
    short = 10 * math.log10(1 + (LOSS - 2) * kelvin / T0)
    assert figures("atten6_port_85c.noise", 85)["nf_max_db"] == pytest.approx(short, abs=TOLERANCE_DB)


def test_loss_equals_noise_figure_at_t0():
    measured = figures("atten6_t0.noise", T0 - 273.15)
    assert measured["nf_max_db"] == pytest.approx(10 * math.log10(LOSS), abs=TOLERANCE_DB)


# Worst point

@pytest.mark.parametrize("file_name, admittance, worst_at", [
    ("atten6_shunt_c_27c.noise", 1j * 2 * np.pi * cases.FREQUENCIES * cases.NOISE_C, -1),
    ("atten6_shunt_l_27c.noise", 1 / (1j * 2 * np.pi * cases.FREQUENCIES * cases.NOISE_L), 0),
])
def test_worst_point_first_and_last(file_name, admittance, worst_at):
    sweep = mismatched_pad_db(admittance, 27)
    inside = (cases.FREQUENCIES >= FMIN) & (cases.FREQUENCIES <= FMAX)
    band = sweep[inside]
    assert np.argmax(band) == worst_at % len(band)
    assert sweep.max() > band.max() + 0.05

    measured = figures(file_name, 27, "--at", "83e9")
    assert measured["nf_max_db"] == pytest.approx(band.max(), abs=TOLERANCE_DB)
    at = sweep[np.isclose(cases.FREQUENCIES, 83e9)][0]
    assert measured["nf_at_db"] == pytest.approx(at, abs=TOLERANCE_DB)
    assert abs(at - band.max()) > 0.02


def test_prefix():
    result = noise_figure("atten6_27c.noise", 27, "--prefix", "lna_hg", "--at", "83e9")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["lna_hg_nf_max_db", "lna_hg_nf_at_db"]


# Failures

@pytest.mark.parametrize("file_name, options, message", [
    ("no_such_file.noise", {}, "no such file"),
    ("noise_garbled.noise", {}, "noise_garbled.noise:6: not a number"),
    ("noise_truncated.noise", {}, "noise_truncated.noise:31: expected 2 columns, found 1"),
    ("noise_zero.noise", {}, "must be positive"),
    ("noise_empty.noise", {}, "no data"),
    ("atten6_27c.noise", {"fmin": 200e9, "fmax": 300e9}, "no points between"),
    ("atten6_27c.noise", {"rs": 200}, "below the thermal noise"),
])
def test_bad_input_fails(file_name, options, message):
    result = noise_figure(file_name, 27, **options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
