import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fogwend import MeasurementError, netlist_source

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
PLOTS = ["rf_s21.png", "rf_s11.png", "rf_s22.png", "rf_nf.png", "cal_transient.png", "standby_cycle.png"]

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def run_folders(base):
    # one folder per run, as the make target leaves them
    folders = []
    for corner in CORNERS:
        run = base / f"rf_{corner}" / "spec" / "rf" / corner
        run.mkdir(parents=True)
        shutil.copy(CASES / "pad10_50_100.dat", run / "trimmed.dat")
        shutil.copy(CASES / "atten6_port_85c.noise", run / "trimmed.noise")
        shutil.copy(CASES / "cells_extracted.spice", run / "cells.spice")
        folders.append(base / f"rf_{corner}")
    run = base / "chip_typ" / "spec" / "chip" / "typ"
    run.mkdir(parents=True)
    shutil.copy(CASES / "chip_calibration.dat", run / "calibration.dat")
    shutil.copy(CASES / "cells_extracted.spice", run / "cells.spice")
    folders.append(base / "chip_typ")
    return folders


def no_standby():
    lines = cases.chip_calibration().splitlines(keepends=True)
    rows = [line.split() for line in lines[1:]]
    return lines[0] + "".join(" " + " ".join(row[:7] + ["0.00000000e+00"] + row[8:]) + "\n" for row in rows)


def plot(folders, output):
    command = [sys.executable, "tools/datasheet_plots.py", *map(str, folders), "--out", str(output)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_chip_cases_match_generator():
    good = cases.chip_calibration()
    assert (CASES / "chip_calibration.dat").read_text() == good
    assert (CASES / "cells_extracted.spice").read_text() == cases.CELLS_EXTRACTED
    for file_name, text in cases.broken_chip(good).items():
        assert text != good, file_name
        assert (CASES / file_name).read_text() == text, file_name


def test_plots_are_written(tmp_path):
    output = tmp_path / "img"
    result = plot(run_folders(tmp_path / "runs"), output)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        data = (output / name).read_bytes()
        assert data.startswith(b"\x89PNG"), name
        assert 10_000 < len(data) < 100_000, name


@pytest.mark.parametrize("damage, message", [
    (lambda base: (base / "rf_slow_hot/spec/rf/slow_hot/trimmed.noise").unlink(), "trimmed.noise: no such file"),
    (lambda base: shutil.rmtree(base / "rf_fast_hot"), "no rf run at fast_hot"),
    (lambda base: shutil.copy(CASES / "wrdata_garbled.dat", base / "rf_typ/spec/rf/typ/trimmed.dat"), "garbled number"),
    (lambda base: shutil.copy(CASES / "noise_truncated.noise", base / "rf_typ/spec/rf/typ/trimmed.noise"),
     "expected 2 columns"),
    (lambda base: shutil.copy(CASES / "chip_garbled.dat", base / "chip_typ/spec/chip/typ/calibration.dat"),
     "garbled number"),
    (lambda base: (base / "chip_typ/spec/chip/typ/calibration.dat").write_text(""), "header must name"),
    (lambda base: (base / "chip_typ/spec/chip/typ/calibration.dat").write_text(no_standby()),
     "expected one standby cycle, found 0 rises"),
    (lambda base: shutil.copytree(base / "rf_typ/spec", base / "chip_typ/spec", dirs_exist_ok=True),
     "rf at typ is in more than one folder"),
    (lambda base: (base / "rf_typ/spec/rf/typ/cells.spice").write_text("* lna_stage1, extracted by Magic\n"),
     "one stage extracted and the other not"),
])
def test_bad_run_fails_before_any_plot(tmp_path, damage, message):
    base = tmp_path / "runs"
    folders = run_folders(base)
    damage(base)
    output = tmp_path / "img"
    result = plot(folders, output)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("text, words", [
    ("* lna_stage1, extracted by Magic\n* lna_stage2, extracted by Magic\n* idac5\n", "extracted stages"),
    ("* lna_stage1, extracted by the project\n* lna_stage2, extracted by the project\n"
     "* idac5, extracted by the project\n* sg13g2_inv_1\n", "extracted cells"),
    ("* lna_stage1\n* lna_stage2\n* sg13g2_inv_1\n", "schematic"),
    ("* lna_stage1, extracted by Magic\n* lna_stage2, extracted by Magic\n* idac5, extracted by Magic\n"
     "* strongarm\n", "extracted idac5, lna_stage1, lna_stage2"),
])
def test_netlist_source_names_what_was_extracted(text, words):
    assert netlist_source(text) == words


def test_netlist_source_refuses_one_stage():
    with pytest.raises(MeasurementError, match="one stage extracted"):
        netlist_source("* lna_stage1, extracted by the project\n* lna_stage2\n")
