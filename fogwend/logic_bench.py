"""Calibration logic in Icarus: the self-checking bench and the reset test."""

import argparse
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from fogwend import MeasurementError, result_line, run

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "fogwend_cal.sv"
BENCH = ROOT / "benches" / "cal_tb.sv"
RESET_BENCH = ROOT / "benches" / "cal_reset_tb.sv"

BENCH_SUMMARY = re.compile(
    r"^cal_tb: (PASS|FAIL) runs=(\d+) drops=(\d+) standbys=(\d+) checks=(\d+) errors=(\d+)$")
RESET_SUMMARY = re.compile(r"^cal_reset_tb: (PASS|FAIL) samples=(\d+) unknowns=(\d+)$")


def summary(text, pattern, name):
    """The groups of the one line of text that starts with 'name:', which must match pattern."""
    lines = [line.strip() for line in text.splitlines() if line.startswith(f"{name}:")]
    if len(lines) != 1:
        raise MeasurementError(f"{name}: {len(lines)} summary lines, expected one")
    match = pattern.match(lines[0])
    if match is None:
        raise MeasurementError(f"{name}: garbled summary line {lines[0]!r}")
    return match.groups()


def bench_failures(text, count):
    """Failed checks of the self-checking bench, from its output with +count=count."""
    verdict, runs, drops, standbys, checks, errors = summary(text, BENCH_SUMMARY, "cal_tb")
    runs, drops, standbys, checks, errors = int(runs), int(drops), int(standbys), int(checks), int(errors)
    if (verdict == "PASS") != (errors == 0):
        raise MeasurementError(f"cal_tb: verdict {verdict} with {errors} errors")
    reported = sum(1 for line in text.splitlines() if line.startswith("ERROR"))
    if (reported == 0) != (errors == 0):
        raise MeasurementError(f"cal_tb: {reported} ERROR lines with {errors} errors")
    if runs < count or drops == 0 or standbys == 0 or checks == 0:
        raise MeasurementError(
            f"cal_tb: {runs} runs, {drops} drops, {standbys} standbys and {checks} checks,"
            f" expected at least {count} runs and at least one of each other")
    return errors


def reset_unknowns(text):
    """Samples with an unknown output in the reset test, from its output."""
    verdict, samples, unknowns = summary(text, RESET_SUMMARY, "cal_reset_tb")
    samples, unknowns = int(samples), int(unknowns)
    if (verdict == "PASS") != (unknowns == 0):
        raise MeasurementError(f"cal_reset_tb: verdict {verdict} with {unknowns} unknowns")
    if samples == 0:
        raise MeasurementError("cal_reset_tb: no output was sampled")
    return unknowns


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasurementError(f"{name} is not on PATH")
    return path


def simulate(top, sources, workdir, plusargs):
    """Compiles and runs one bench; returns vvp's standard output."""
    for source in sources:
        if not Path(source).is_file():
            raise MeasurementError(f"{source}: no such file")
    image = workdir / f"{top}.vvp"
    log = workdir / f"{top}.log"
    steps = [
        ("compile", [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)]),
        ("run", [tool("vvp"), "-n", str(image), *plusargs]),
    ]
    with log.open("w") as out:
        for step, command in steps:
            out.write(f"$ {' '.join(command)}\n")
            result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
            out.write(result.stdout + result.stderr)
            if result.returncode != 0:
                tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
                raise MeasurementError(f"{top}: {step} failed with status {result.returncode} (log {log})\n{tail}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fogwend.logic_bench", description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="controller RTL (default rtl/fogwend_cal.sv)")
    parser.add_argument("--count", type=int, default=400, help="random runs of the self-checking bench")
    parser.add_argument("--seed", type=int, default=1, help="seed of the random thresholds and offsets")
    parser.add_argument("--watchdog", type=int, help="clock cycles before the self-checking bench stops itself")
    parser.add_argument("--workdir", type=Path, help="folder for the images and logs (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.count < 1:
        raise MeasurementError("--count must be at least 1")

    with tempfile.TemporaryDirectory(prefix="logic_bench_") as scratch:
        workdir = args.workdir or Path(os.environ.get("SIGNOFF_DIR") or scratch)
        workdir = workdir.resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        rtl = args.rtl.resolve()

        plusargs = [f"+count={args.count}", f"+seed={args.seed}"]
        if args.watchdog is not None:
            plusargs.append(f"+watchdog={args.watchdog}")
        failures = bench_failures(simulate("cal_tb", [BENCH, rtl], workdir, plusargs), args.count)
        unknowns = reset_unknowns(simulate("cal_reset_tb", [RESET_BENCH, rtl], workdir, []))

    return [result_line("failures", failures), result_line("reset_unknowns", unknowns)]


if __name__ == "__main__":
    raise SystemExit(run(main))
