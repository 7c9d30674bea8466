import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
from make_cases import SP_C, SP_GM, SP_R  # noqa: E402


def convert(data, output, *z0):
    command = [sys.executable, "-m", "fogwend.touchstone", str(data), str(output), "--z0", *map(str, z0)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def expected_s(frequency, references):
    # series R, shunt C and a VCCS from port 1 into port 2, as admittances
    s = []
    root = np.diag(np.sqrt(references))
    for f in frequency:
        y = np.array([[1 / SP_R, -1 / SP_R],
                      [-1 / SP_R - SP_GM, 1 / SP_R + 2j * np.pi * f * SP_C]])
        unit = np.eye(2)
        normal = root @ y @ root
        s.append((unit - normal) @ np.linalg.inv(unit + normal))
    return np.array(s)


def test_nonreciprocal_network_with_unequal_ports(tmp_path):
    output = tmp_path / "ports.s2p"
    result = convert(CASES / "ports_50_100.dat", output, 50, 100)
    assert result.returncode == 0, result.stderr
    network = skrf.Network(str(output))
    assert np.allclose(network.z0[0].real, [50, 100])
    reference = expected_s(network.f, np.array([50.0, 100.0]))
    assert np.allclose(network.s, reference, atol=1e-6)
    # S21 and S12 differ, so a swap of the two columns cannot pass
    assert np.min(np.abs(network.s[:, 1, 0] - network.s[:, 0, 1])) > 0.1


def test_missing_and_garbled_input_fail(tmp_path):
    result = convert(tmp_path / "absent.dat", tmp_path / "out.s2p", 50, 100)
    assert result.returncode != 0 and "no such file" in result.stderr
    garbled = tmp_path / "garbled.dat"
    text = (CASES / "ports_50_100.dat").read_text().replace("e-01", "e-O1", 1)
    garbled.write_text(text)
    result = convert(garbled, tmp_path / "out.s2p", 50, 100)
    assert result.returncode != 0 and "garbled" in result.stderr
    assert not (tmp_path / "out.s2p").exists()
