import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FMIN, FMAX = 81e9, 86e9

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def stability(*arguments):
    command = [sys.executable, "-m", "fogwend.stability", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(*files, fmin=FMIN, fmax=FMAX):
    result = stability(*[CASES / name for name in files], "--fmin", fmin, "--fmax", fmax)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        values[name] = float(number)
    return values


# Expected values from the circuit models

def model(name):
    abcd, z1, z2, _ = cases.TOUCHSTONE_CASES[name]
    return abcd, cases.s_parameters(abcd, z1, z2)


def rollett_from_z(abcd):
    # k taken on Z-parameters needs no reference impedance, so it checks the S-parameter path
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    z11, z12, z21, z22 = a / c, (a * d - b * c) / c, 1 / c, d / c
    return (2 * z11.real * z22.real - (z12 * z21).real) / np.abs(z12 * z21)


def expected(name, fmin=FMIN, fmax=FMAX):
    inside = (cases.FREQUENCIES >= fmin) & (cases.FREQUENCIES <= fmax)
    abcd, s = model(name)
    abcd, s = abcd[inside], s[inside]
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    return {
        "k": rollett_from_z(abcd),
        "delta": delta,
        "s11": np.abs(s[:, 0, 0]),
        "s22": np.abs(s[:, 1, 1]),
    }


def worst(*names):
    per_case = [expected(name) for name in names]
    return {
        "k_min": min(e["k"].min() for e in per_case),
        "delta_max": max(e["delta"].max() for e in per_case),
        "s11_max": max(e["s11"].max() for e in per_case),
        "s22_max": max(e["s22"].max() for e in per_case),
    }


def assert_figures(measured, wanted):
    assert set(measured) == set(wanted)
    for name, value in wanted.items():
        assert measured[name] == pytest.approx(value, rel=2e-5, abs=1e-9), name


# Cases and library

@pytest.mark.parametrize("name, z1, z2, loss_db", [("atten6", 50, 50, 6), ("pad10_50_100", 50, 100, 10)])
def test_model_pads_are_matched(name, z1, z2, loss_db):
    _, s = model(name)
    assert np.abs(s[:, 0, 0]).max() < 1e-12
    assert np.abs(s[:, 1, 1]).max() < 1e-12
    assert np.abs(s[:, 1, 0]) ** 2 == pytest.approx(10 ** (-loss_db / 10), rel=1e-12)


def test_case_files_match_generator():
    written = {f"{name}.s2p": cases.touchstone(name) for name in cases.TOUCHSTONE_CASES}
    written.update(cases.broken_touchstone())
    for file_name, lines in written.items():
        assert (CASES / file_name).read_text() == "\n".join(lines) + "\n", file_name


def test_scikit_rf_keeps_per_port_references():
    network = skrf.Network(str(CASES / "pad10_50_100.s2p"))
    assert np.all(network.z0 == [50, 100])
    _, s = model("pad10_50_100")
    assert np.allclose(network.s, s, atol=1e-12)


# Figures

def test_matched_attenuator():
    loss = 10 ** 0.6
    measured = figures("atten6.s2p")
    assert measured["k_min"] == pytest.approx((loss + 1 / loss) / 2, rel=2e-5)
    assert measured["delta_max"] == pytest.approx(1 / loss, rel=2e-5)
    assert measured["s11_max"] < 1e-9 and measured["s22_max"] < 1e-9


def test_mixed_references_are_not_renormalised():
    # Referred to 50 ohm on both ports this pad has |S11| = 1/30 and |S22| = 1/3
    measured = figures("pad10_50_100.s2p")
    assert measured["k_min"] == pytest.approx(5.05, rel=2e-5)
    assert measured["delta_max"] == pytest.approx(0.1, rel=2e-5)
    assert measured["s11_max"] < 1e-9 and measured["s22_max"] < 1e-9


def test_port_swap_is_caught():
    measured = figures("pad10_shunt_rc.s2p")
    assert_figures(measured, worst("pad10_shunt_rc"))
    assert measured["s22_max"] > 5 * measured["s11_max"]


@pytest.mark.parametrize("name, k_at, delta_at", [
    ("pad10_shunt_rc", 0, 0),
    ("pad10_shunt_rl", -1, -1),
])
def test_worst_point_first_and_last(name, k_at, delta_at):
    band = expected(name)
    assert np.argmin(band["k"]) == k_at % len(band["k"])
    assert np.argmax(band["delta"]) == delta_at % len(band["delta"])

    # Points outside the band are worse, so a script that ignores the band fails
    sweep = expected(name, 0, np.inf)
    assert sweep["k"].min() < band["k"].min()
    assert sweep["delta"].max() > band["delta"].max()

    assert_figures(figures(f"{name}.s2p"), worst(name))


@pytest.mark.parametrize("files", [
    ("atten6.s2p", "pad10_shunt_rc.s2p"),
    ("pad10_shunt_rc.s2p", "atten6.s2p"),
])
def test_worst_over_files_in_both_orders(files):
    assert_figures(figures(*files), worst("atten6", "pad10_shunt_rc"))


def test_prefix():
    result = stability(CASES / "atten6.s2p", "--fmin", FMIN, "--fmax", FMAX, "--prefix", "lna_hg")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["lna_hg_k_min", "lna_hg_delta_max", "lna_hg_s11_max", "lna_hg_s22_max"]


# Failures

@pytest.mark.parametrize("files, fmin, message", [
    (["no_such_file.s2p"], FMIN, "no such file"),
    (["garbled.s2p"], FMIN, "not a readable Touchstone file"),
    (["truncated.s2p"], FMIN, "not a readable Touchstone file"),
    (["missing_rows.s2p"], FMIN, "[Number of Frequencies] says 81, but 30 points were read"),
    (["nan.s2p"], FMIN, "not finite at 6.45e+10 Hz"),
    (["atten6.s2p"], 200e9, "no points between"),
    (["atten6.s2p", "garbled.s2p"], FMIN, "garbled.s2p"),
])
def test_bad_input_fails(files, fmin, message):
    result = stability(*[CASES / name for name in files], "--fmin", fmin, "--fmax", max(fmin, FMAX))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
