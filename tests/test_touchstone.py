import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def convert(data, output, *z0):
    command = [sys.executable, "-m", "fogwend.touchstone", str(data), str(output), "--z0", *map(str, z0)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def stability(*files, fmin=81e9, fmax=86e9):
    # the script prints six significant digits
    command = [sys.executable, "-m", "fogwend.stability", *map(str, files), "--fmin", str(fmin), "--fmax", str(fmax)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values[name] = float(number)
    return values


def expected_s(frequency, references):
    # series R, shunt C and a VCCS from port 1 into port 2, as admittances
    s = []
    root = np.diag(np.sqrt(references))
    for f in frequency:
        y = np.array([[1 / cases.SP_R, -1 / cases.SP_R],
                      [-1 / cases.SP_R - cases.SP_GM, 1 / cases.SP_R + 2j * np.pi * f * cases.SP_C]])
        unit = np.eye(2)
        normal = root @ y @ root
        s.append((unit - normal) @ np.linalg.inv(unit + normal))
    return np.array(s)


# Cases

def test_broken_cases_match_generator():
    good = (CASES / "pad10_50_100.dat").read_text()
    for file_name, text in cases.broken_wrdata(good).items():
        assert text != good, file_name
        assert (CASES / file_name).read_text() == text, file_name


# Known answers

@pytest.mark.parametrize("name", list(cases.WRDATA_PADS))
def test_matched_pads(tmp_path, name):
    z1, z2, loss_db = cases.WRDATA_PADS[name]
    output = tmp_path / f"{name}.s2p"
    result = convert(CASES / f"{name}.dat", output, z1, z2)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""

    network = skrf.Network(str(output))
    assert np.allclose(network.f, cases.FREQUENCIES, rtol=1e-12)
    assert np.all(network.z0 == [z1, z2])
    assert np.allclose(network.s_db[:, 1, 0], -loss_db, atol=1e-9)
    assert np.allclose(network.s[:, 0, 1], network.s[:, 1, 0], atol=1e-12)
    assert np.abs(network.s[:, 0, 0]).max() < 1e-9
    assert np.abs(network.s[:, 1, 1]).max() < 1e-9


def test_pad_between_50_and_100_ohm_through_stability(tmp_path):
    # Referred to 50 ohm on both ports this pad shows |S22| = 1/3, so a lost reference fails here
    output = tmp_path / "pad.s2p"
    assert convert(CASES / "pad10_50_100.dat", output, 50, 100).returncode == 0
    assert "[Reference] 50.0 100.0" in output.read_text().splitlines()
    measured = stability(output)
    assert measured["k_min"] == pytest.approx(5.05, rel=1e-5)
    assert measured["delta_max"] == pytest.approx(0.1, rel=1e-5)
    assert measured["s22_max"] < 1e-9


def test_attenuator_through_stability(tmp_path):
    loss = 10 ** 0.6
    output = tmp_path / "atten6.s2p"
    assert convert(CASES / "atten6.dat", output, 50, 50).returncode == 0
    measured = stability(output)
    assert measured["k_min"] == pytest.approx((loss + 1 / loss) / 2, rel=1e-5)
    assert measured["delta_max"] == pytest.approx(1 / loss, rel=1e-5)


def test_nonreciprocal_network_with_unequal_ports(tmp_path):
    output = tmp_path / "ports.s2p"
    result = convert(CASES / "ports_50_100.dat", output, 50, 100)
    assert result.returncode == 0, result.stderr
    network = skrf.Network(str(output))
    assert np.all(network.z0 == [50, 100])
    reference = expected_s(network.f, np.array([50.0, 100.0]))
    assert np.allclose(network.s, reference, atol=1e-6)
    # S21 and S12 differ, so a swap of the two columns cannot pass
    assert np.min(np.abs(network.s[:, 1, 0] - network.s[:, 0, 1])) > 0.1


def test_write_read_is_exact(tmp_path):
    output = tmp_path / "ports.s2p"
    assert convert(CASES / "ports_50_100.dat", output, 50, 100).returncode == 0
    rows = np.loadtxt(CASES / "ports_50_100.dat", skiprows=1)
    network = skrf.Network(str(output))
    assert np.array_equal(network.f, rows[:, 0])
    assert np.array_equal(network.s[:, 1, 0], rows[:, 3] + 1j * rows[:, 4])
    assert np.array_equal(network.s[:, 0, 1], rows[:, 5] + 1j * rows[:, 6])


# Failures

@pytest.mark.parametrize("file_name, message", [
    ("absent.dat", "no such file"),
    ("wrdata_header.dat", "header must name"),
    ("wrdata_garbled.dat", "garbled number"),
    ("wrdata_nan.dat", "not finite"),
    ("wrdata_unordered.dat", "not increasing"),
    ("wrdata_truncated.dat", "expected 9 numbers, found 3"),
    ("pad10_50_100.s2p", "header must name"),
])
def test_bad_input_fails(tmp_path, file_name, message):
    output = tmp_path / "out.s2p"
    result = convert(CASES / file_name, output, 50, 100)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("z0", [(50, 0), (-50, 100), (50, float("nan"))])
def test_bad_reference_fails(tmp_path, z0):
    output = tmp_path / "out.s2p"
    result = convert(CASES / "pad10_50_100.dat", output, *z0)
    assert result.returncode == 1
    assert "--z0 must be positive" in result.stderr
    assert not output.exists()
