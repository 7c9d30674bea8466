"""Calibration controller: the logic bench script (Icarus) and the ngspice d_cosim smoke run."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fogwend import MeasurementError
from fogwend.logic_bench import bench_failures, reset_unknowns

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "fogwend_cal.sv"
COSIM_VVP = ROOT / "build" / "rtl" / "fogwend_cal_cosim.vvp"

READY_CYCLES = 24

# Thresholds in cosim_smoke.sp: stage 2's is beyond the range in the second search
SMOKE_CODE1 = 9
SMOKE_CODE2 = 20
SMOKE_CODE2_HIGH = 31
IDLE_CODE = 16

# STBY in the second search of cosim_smoke.sp falls after edge 6, so ready comes at edge 6 + 1 + 24
SMOKE_STBY_READY_CYCLES = 6 + 1 + READY_CYCLES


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


# Summary lines of the two benches

BENCH_PASS = "cal_tb: PASS runs=1079 drops=187 standbys=550 checks=192608 errors=0\n"
RESET_PASS = "cal_reset_tb: PASS samples=216 unknowns=0\n"


def test_bench_summary_known_answers():
    assert bench_failures("run 1: ...\n" + BENCH_PASS + "done\n", 400) == 0
    failing = "ERROR 10 ns: a\nERROR 20 ns: b\ncal_tb: FAIL runs=1079 drops=187 standbys=550 checks=192608 errors=4\n"
    assert bench_failures(failing, 400) == 4
    assert reset_unknowns(RESET_PASS) == 0
    assert reset_unknowns("UNKNOWN 5 ns: x\ncal_reset_tb: FAIL samples=216 unknowns=7\n") == 7


@pytest.mark.parametrize("text, message", [
    ("", "0 summary lines"),
    (BENCH_PASS + BENCH_PASS, "2 summary lines"),
    ("cal_tb: PASS runs=1079 standbys=550 checks=192608 errors=0\n", "garbled summary"),
    ("cal_tb: PASS runs=1079 drops=187 checks=192608 errors=0\n", "garbled summary"),
    ("cal_tb: PASS runs=1079 drops=187 standbys=550 checks=192608 errors=x\n", "garbled summary"),
    ("cal_tb: PASS runs=1079 drops=187 standbys=550 checks=192608 errors=3\n", "verdict PASS with 3 errors"),
    ("cal_tb: FAIL runs=1079 drops=187 standbys=550 checks=192608 errors=0\n", "verdict FAIL with 0 errors"),
    ("cal_tb: FAIL runs=1079 drops=187 standbys=550 checks=192608 errors=3\n", "0 ERROR lines with 3 errors"),
    ("ERROR 1 ns: a\n" + BENCH_PASS, "1 ERROR lines with 0 errors"),
    ("cal_tb: PASS runs=399 drops=187 standbys=550 checks=192608 errors=0\n", "expected at least 400 runs"),
    ("cal_tb: PASS runs=1079 drops=0 standbys=550 checks=192608 errors=0\n", "expected at least 400 runs"),
    ("cal_tb: PASS runs=1079 drops=187 standbys=0 checks=192608 errors=0\n", "0 standbys"),
    ("cal_tb: PASS runs=1079 drops=187 standbys=550 checks=0 errors=0\n", "0 checks"),
])
def test_bench_summary_garbled(text, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        bench_failures(text, 400)


@pytest.mark.parametrize("text, message", [
    ("", "0 summary lines"),
    ("cal_reset_tb: PASS samples=216\n", "garbled summary"),
    ("cal_reset_tb: PASS samples=216 unknowns=2\n", "verdict PASS with 2 unknowns"),
    ("cal_reset_tb: PASS samples=0 unknowns=0\n", "no output was sampled"),
])
def test_reset_summary_garbled(text, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        reset_unknowns(text)


# The script on controllers with a known slip, in a copy of the RTL

def logic_bench(*arguments):
    command = [sys.executable, "-m", "fogwend.logic_bench", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def slipped(tmp_path, old, new):
    source = RTL.read_text()
    assert source.count(old) == 1, old
    path = tmp_path / "fogwend_cal.sv"
    path.write_text(source.replace(old, new))
    return path


def figures(result):
    assert result.returncode == 0, result.stderr
    return value(result.stdout, "failures"), value(result.stdout, "reset_unknowns")


# Each slip: the text replaced, its replacement, and whether the reset test sees unknowns too
SLIPS = {
    "wrong comparator sense": ("(cmp ? trial & ~mask : trial)", "(cmp ? trial : trial & ~mask)", False),
    "code left out of the clear": ("      code1     <= MIDSCALE;\n", "", True),
    "standby ignored": ("if (!run || stby_sync) begin", "if (!run) begin", False),
    "standby pulse between edges missed": ("always_ff @(posedge clk or posedge stby)", "always_ff @(posedge clk)",
                                           False),
    "fault from code2 missed": ("fault <= at_rail(code1) || at_rail(code2);", "fault <= at_rail(code1);", False),
    "fault left out of the clear": ("      fault     <= 1'b0;\n", "", True),
}


@pytest.mark.parametrize("slip", SLIPS)
def test_slip_counts_failures(tmp_path, slip):
    require("iverilog")
    old, new, unknown = SLIPS[slip]
    rtl = slipped(tmp_path, old, new)
    failures, unknowns = figures(logic_bench("--rtl", rtl, "--count", 50, "--workdir", tmp_path))
    assert failures > 0
    assert (unknowns > 0) == unknown


@pytest.mark.parametrize("arguments, message", [
    (["--watchdog", 100], "cal_tb: run failed with status 1"),
    (["--rtl", "no_such_file.sv"], "no_such_file.sv: no such file"),
    (["--count", 0], "--count must be at least 1"),
])
def test_bench_that_cannot_finish_fails(tmp_path, arguments, message):
    require("iverilog")
    result = logic_bench(*arguments, "--workdir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_compile_error_fails(tmp_path):
    require("iverilog")
    rtl = slipped(tmp_path, "endmodule", "endmodul")
    result = logic_bench("--rtl", rtl, "--workdir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cal_tb: compile failed" in result.stderr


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
    assert value(output, "fault") == 0

    # STBY after ready changes nothing
    assert value(output, "code1_after_stby") == SMOKE_CODE1
    assert value(output, "code2_after_stby") == SMOKE_CODE2
    assert value(output, "ready_after_stby") == 1

    # STBY in the second search starts it again; code2 at the rail raises FAULT
    assert value(output, "ready_cycles_stby") == SMOKE_STBY_READY_CYCLES
    assert value(output, "code1_stby") == SMOKE_CODE1
    assert value(output, "code2_stby") == SMOKE_CODE2_HIGH
    assert value(output, "fault_stby") == 1
