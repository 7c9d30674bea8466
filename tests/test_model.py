"""Amplifier model: known answers for the cascade, Friis noise and IIP3, and broken block results."""

import math
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.constants import Boltzmann

from fogwend import MeasurementError
from fogwend.blocks import amplifier_lines, block_deck
from fogwend.model import (
    T0, cascade, cascaded_iip3, chain_correlation, friis, intercept_amplitude, lagrange, noisy, read_block,
    read_stage, read_touchstone, search, third_order, write_touchstone,
)

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = skrf.Frequency.from_f([81e9, 83.5e9, 86e9], unit="Hz")


def attenuator(loss_db, temperature, z0=50.0):
    """Matched pad with the thermal noise of a passive network at its temperature."""
    through = 10 ** (-loss_db / 20)
    s = np.tile(np.array([[0, through], [through, 0]], complex), (len(FREQUENCY), 1, 1))
    network = skrf.Network(frequency=FREQUENCY, s=s, z0=z0, name=f"pad{loss_db:g}")
    admittance = network.y
    cy = 2 * Boltzmann * temperature * (admittance + np.conj(admittance.transpose(0, 2, 1)))
    return noisy(network, chain_correlation(network, cy))


def test_two_attenuators_at_t0():
    blocks = [attenuator(3, T0), attenuator(6, T0)]
    gain = 20 * np.log10(abs(cascade(blocks).s[:, 1, 0]))
    noise = 10 * np.log10(friis(blocks))
    assert gain == pytest.approx(-9, abs=1e-9)
    assert noise == pytest.approx(9, abs=1e-6)


def test_attenuator_away_from_t0():
    # F = 1 + (L - 1) T / T0
    loss = 10 ** (6 / 10)
    for temperature in (253.15, 358.15):
        factor = friis([attenuator(6, temperature)])
        assert factor == pytest.approx(1 + (loss - 1) * temperature / T0, rel=1e-6)


def test_friis_with_a_noisy_second_stage():
    # F = F1 + (F2 - 1) / G1, with F2 = 1 + (L2 - 1) 2 for the pad at 2 T0
    first, second = attenuator(3, T0), attenuator(6, 2 * T0)
    loss1, loss2 = 10 ** 0.3, 10 ** 0.6
    expected = loss1 + (loss2 - 1) * 2 * loss1
    assert friis([first, second]) == pytest.approx(expected, rel=1e-6)


def test_known_cubic_gives_its_intercept():
    g1, g3 = 0.07, -0.8
    drive = np.linspace(-0.08, 0.08, 161)
    output = g1 * drive + g3 * drive ** 3
    fitted = third_order(drive, output)
    assert fitted[0] == pytest.approx(g1, rel=1e-9)
    assert fitted[1] == pytest.approx(g3, rel=1e-9)

    # one stage behind a unity transfer from the source EMF
    amplitude = math.sqrt(4 / 3 * abs(g1 / g3))
    power = cascaded_iip3([intercept_amplitude(*fitted)], [1.0])
    expected_dbm = 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)
    assert 10 * math.log10(power / 1e-3) == pytest.approx(expected_dbm, abs=0.1)


def test_two_equal_stages_lose_3_db():
    amplitude = intercept_amplitude(0.07, -0.8)
    one = cascaded_iip3([amplitude], [1.0])
    two = cascaded_iip3([amplitude, amplitude], [1.0, 1.0])
    assert 10 * math.log10(one / two) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_search_matches_the_logic():
    # largest code whose tail is not above the reference
    for reference in (-1.0, 0.0, 7.2, 15.5, 16.0, 30.9, 40.0):
        expected = max([code for code in range(32) if code <= reference], default=0)
        assert search(lambda code: float(code), reference) == expected


def test_quadratic_through_three_codes():
    values = [2 + 0.1 * code + 0.003 * code ** 2 for code in (0, 16, 31)]
    assert lagrange([0, 16, 31], values, 7.5) == pytest.approx(2 + 0.75 + 0.003 * 56.25)


def test_touchstone_keeps_noise_and_references(tmp_path):
    pad = attenuator(6, T0)
    pad.z0 = np.array([50.0, 100.0])
    write_touchstone(pad, tmp_path / "pad.ts")
    read = read_touchstone(tmp_path / "pad.ts", "pad")
    assert np.allclose(read.z0[0], [50, 100])
    assert np.allclose(read.s, pad.s)
    assert np.allclose(friis([read]), friis([pad]), rtol=1e-9)


def test_missing_block_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_block(tmp_path / "stage1_code0.sp", "stage1", 100)


@pytest.mark.parametrize("name, message", [
    ("model_block_garbled.sp", "garbled"),
    ("model_block_nan.sp", "not finite"),
    ("model_block_no_noise.sp", "no column"),
])
def test_broken_block_fails(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_block(CASES / name, "broken", 100)


def test_touchstone_without_noise_fails(tmp_path):
    plain = skrf.Network(frequency=FREQUENCY, s=np.full((3, 2, 2), 0.1 + 0j), z0=100.0)
    write_touchstone(plain, tmp_path / "plain.ts")
    with pytest.raises(MeasurementError, match="noise"):
        read_touchstone(tmp_path / "plain.ts", "plain")


def test_stage_without_its_bias_lines_fails(tmp_path):
    (tmp_path / "stage1.log").write_text("stage1_code0_ic = 0.0058\nstage1_code0_vrt = 0.22\n")
    with pytest.raises(MeasurementError, match="stage1_code0_vref"):
        read_stage(tmp_path, "stage1")


def test_block_decks_follow_the_amplifier_netlist(tmp_path):
    instances = amplifier_lines(Path(__file__).resolve().parents[1] / "spice" / "fogwend_lna.spice")
    deck = block_deck("interstage", instances, "header.spice", "cells.spice", tmp_path)
    assert "XINTER C1P 0 C1N B2P 0 B2N 0 fw_xfmr" in deck
    assert "vp1 C1P C1N dc 0 ac 1 portnum 1 z0 100" in deck

    del instances["XLE1P"]
    with pytest.raises(MeasurementError, match="XLE1P"):
        block_deck("stage1", instances, "header.spice", "cells.spice", tmp_path)
