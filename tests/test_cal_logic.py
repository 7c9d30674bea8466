"""Calibration controller: Icarus testbench and ngspice d_cosim smoke run."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COSIM_VVP = ROOT / "build" / "rtl" / "fogwend_cal_cosim.vvp"

READY_CYCLES = 23
CYCLE_LIMIT = 40
MIN_RUNS = 30

# Thresholds in cosim_smoke.sp
SMOKE_CODE1 = 9
SMOKE_CODE2 = 20
IDLE_CODE = 16

SUMMARY = re.compile(r"^cal_tb: (PASS|FAIL) runs=(\d+) checks=(\d+) errors=(\d+)$")
RUN_LINE = re.compile(
    r"^run (\d+): target1=\S+ target2=\S+ code1=(\d+) code2=(\d+) "
    r"ready_cycles=(\d+) sel_cycle=(\d+)$"
)


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH")
    return path


def run(command, cwd, timeout):
    try:
        result = subprocess.run(
            command, cwd=cwd, capture_output=True, text=True, timeout=timeout
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"timed out after {timeout} s: {' '.join(map(str, command))}")
    if result.returncode != 0:
        pytest.fail(
            f"exit code {result.returncode}: {' '.join(map(str, command))}\n"
            f"{result.stdout[-4000:]}\n{result.stderr[-4000:]}"
        )
    return result


def value(text, name):
    matches = re.findall(rf"^{name} = (\d+)$", text, flags=re.MULTILINE)
    if len(matches) != 1:
        pytest.fail(f"expected one line '{name} = N', found {len(matches)}\n{text[-4000:]}")
    return int(matches[0])


def test_cal_testbench(tmp_path):
    iverilog = require("iverilog")
    vvp = require("vvp")

    bench = tmp_path / "cal_tb.vvp"
    run(
        [iverilog, "-g2012", "-Wall", "-o", bench,
         CASES / "cal_tb.sv", ROOT / "rtl" / "fogwend_cal.sv"],
        tmp_path, 120,
    )
    result = run([vvp, "-n", bench], tmp_path, 300)
    lines = result.stdout.splitlines()

    errors = [line for line in lines if line.startswith("ERROR")]
    assert not errors, "\n".join(errors[:20])

    # Per-run results
    runs = [line for line in lines if line.startswith("run ")]
    assert len(runs) >= MIN_RUNS, result.stdout[-4000:]
    for line in runs:
        match = RUN_LINE.match(line)
        if match is None:
            pytest.fail(f"cannot parse testbench line: {line}")
        cycles = int(match.group(4))
        assert cycles == READY_CYCLES, line
        assert cycles <= CYCLE_LIMIT, line

    # Summary
    summaries = [SUMMARY.match(line) for line in lines if line.startswith("cal_tb:")]
    if len(summaries) != 1 or summaries[0] is None:
        pytest.fail(f"no single parsable summary line\n{result.stdout[-4000:]}")
    verdict, run_count, checks, error_count = summaries[0].groups()
    assert verdict == "PASS"
    assert int(error_count) == 0
    assert int(run_count) == len(runs)
    assert int(checks) > 0


def test_cosim_smoke(tmp_path):
    make = require("make")
    require("iverilog")
    ngspice = require("ngspice")

    run([make, "-s", "-C", ROOT, "rtl"], ROOT, 120)
    assert COSIM_VVP.is_file(), f"{COSIM_VVP} was not built"

    # Deck copy with the repository path filled in
    source = (CASES / "cosim_smoke.sp").read_text()
    assert "$ROOT" in source
    deck = tmp_path / "cosim_smoke.sp"
    deck.write_text(source.replace("$ROOT", str(ROOT)))

    # ngspice hangs rather than exits when the .vvp cannot be loaded, so the
    # file is checked above and the run is given a short timeout.
    result = run([ngspice, "-b", deck.name], tmp_path, 120)
    output = result.stdout + result.stderr
    assert "Icarus shim failed" not in output, output[-4000:]
    assert not re.search(r"^\s*error", output, flags=re.IGNORECASE | re.MULTILINE), output[-4000:]

    assert value(output, "ready_cycles") == READY_CYCLES
    assert value(output, "idle_code") == IDLE_CODE
    assert value(output, "code1") == SMOKE_CODE1
    assert value(output, "code2") == SMOKE_CODE2
