"""Runs outside CI: the range crossings, the supply-order and the IREF runs (make crossings)."""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "crossings"
RESULTS = ROOT / "runs" / "crossings.txt"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# crossings the ranges allow, beyond the five corners of the specification
CROSSINGS = {
    "slow_cold_high_supply": dict(mos="ss", hbt="wcs", res="wcs", cap="wcs", temp=-20, vdd=1.26, vddh=2.625),
    "fast_hot_low_supply": dict(mos="ff", hbt="bcs", res="bcs", cap="bcs", temp=85, vdd=1.14, vddh=2.375),
    "slow_devices_fast_passives": dict(mos="ss", hbt="wcs", res="bcs", cap="bcs", temp=85, vdd=1.14, vddh=2.375),
    "fast_devices_slow_passives": dict(mos="ff", hbt="bcs", res="wcs", cap="wcs", temp=-20, vdd=1.26, vddh=2.625),
}
SHORT_BENCHES = ["strongarm", "strongarm_offset", "idac5", "window", "rf", "stress", "cmstab"]

# chip bench variants: VDDH first with VDD and IREF 1 us later, IREF absent, IREF after EN
CHIP_RUNS = [
    ("supply_order", "typ", dict(tvdd="1u", tiref="1u", ten="1.5u", tvce="100n"), 2.625),
    ("supply_order", "slow_cold", dict(tvdd="1u", tiref="1u", ten="1.5u", tvce="100n"), 2.625),
    ("supply_order", "fast_hot", dict(tvdd="1u", tiref="1u", ten="1.5u", tvce="100n"), 2.625),
    ("iref_absent", "typ", dict(irefdc="0", tvce="100n"), 2.625),
    ("iref_absent", "fast_hot", dict(irefdc="0", tvce="100n"), 2.625),
    ("iref_late", "typ", dict(tiref="1u"), None),
]

# stage currents at the typical corner's trimmed codes, frozen, at both ends of the temperature range
DRIFT_CODES = dict(code1="16", code2="14")
DRIFT_TEMPS = (-20, 27, 85)

VECTOR_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|nan|inf))\b", re.I)


def corner_header(corner):
    dio = {"ss": "dio_ss", "ff": "dio_ff", "tt": "dio_tt"}[corner["mos"]]
    return "\n".join([
        f"* crossing: {corner}",
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{corner['mos']}",
        f".lib {MODELS}/models/cornerMOShv.lib mos_{corner['mos']}",
        f".lib {MODELS}/models/cornerRES.lib res_{corner['res']}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{corner['cap']}",
        f".lib {MODELS}/models/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {MODELS}/models/cornerDIO.lib {dio}",
        f".include {MODELS}/models/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vddh={corner['vddh']}",
        f'.include "{STDCELL}"',
        ".include cells.spice",
    ]) + "\n"


def inline(path):
    """The deck with every .include $ROOT/... read in place, since ngspice does not expand $ROOT."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.include\s+\$ROOT/(\S+)", line, re.I)
        if match:
            lines.append(inline(ROOT / match.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def with_params(deck, params):
    for name, value in params.items():
        deck, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", deck, flags=re.M)
        if count != 1:
            raise RuntimeError(f"deck has {count} .param {name} lines")
    return deck


def spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = MODELS / "osdi"
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        *(f"osdi {osdi / name}" for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]),
    ]) + "\n")


def run(name, corner, bench, params=None, vddh=None):
    folder = WORK / name / bench
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    corner = dict(corner)
    if vddh is not None:
        corner["vddh"] = vddh
    deck = inline(ROOT / "benches" / f"{bench}.sp")
    if params:
        deck = with_params(deck, params)
    (folder / "run.sp").write_text(corner_header(corner) + deck + "\n")
    shutil.copy(WORK / "cells.spice", folder / "cells.spice")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(WORK / "init"), PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = VECTOR_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if bench == "rf" and result.returncode == 0:
        post = subprocess.run(["sh", "benches/rf_post.sh"], cwd=ROOT, capture_output=True, text=True,
                              env=dict(env, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=str(corner["temp"])))
        for line in post.stdout.splitlines():
            match = VECTOR_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        if post.returncode:
            errors.append("post script: " + post.stderr.strip().splitlines()[-1])
    if result.returncode:
        errors.append(f"ngspice exit code {result.returncode}")
    return name, bench, corner, figures, errors


def rows():
    """Every bound row of the configuration and the locked limits, by bench and figure."""
    table = {}
    config = tomllib.loads((ROOT / "signoff" / "fogwend.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "fogwend.limits.toml").read_text())
    for spec in limits.get("spec", []) + config.get("spec", []):
        if spec.get("stretch") or "samples" in spec or "corners" in spec:
            continue
        if "min" in spec or "max" in spec:
            table.setdefault(spec["figure"], []).append(spec)
    return table


def verdicts(bench, figures, table):
    lines = []
    for figure, value in sorted(figures.items()):
        for spec in table.get(f"{bench}.{figure}", []):
            met = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
            bound = f"at least {spec['min']}" if "min" in spec else f"at most {spec['max']}"
            lines.append(f"    row {spec['name']}: {value:g} ({bound}) {'met' if met else 'MISSED'}")
    return lines


def drift_lines(results):
    """Each stage current's change from 27 C at both ends of the range, codes frozen."""
    currents = {corner["temp"]: figures for name, bench, corner, figures, _ in results if bench == "drift"}
    lines = ["", f"drift at codes {DRIFT_CODES['code1']} / {DRIFT_CODES['code2']} with the half units, typical process:"]
    for stage in ("ic1_ma", "ic2_ma"):
        if not all(stage in currents.get(temp, {}) for temp in DRIFT_TEMPS):
            lines.append(f"    {stage}: DID NOT RUN at every temperature")
            continue
        middle = currents[27][stage]
        steps = ", ".join(f"{100 * (currents[temp][stage] / middle - 1):+.2f} % at {temp} C" for temp in DRIFT_TEMPS if temp != 27)
        lines.append(f"    {stage}: {middle:.4f} mA at 27 C, {steps}")
    return lines


def main():
    limits = tomllib.loads((ROOT / "signoff" / "fogwend.limits.toml").read_text())
    corners = {corner["name"]: dict(mos=corner["process"], hbt=corner.get("hbt", "typ"), res=corner.get("res", "typ"),
                                    cap=corner.get("cap", "typ"), temp=corner["temp"], vdd=corner["vdd"],
                                    vddh=corner["params"]["vddh"]) for corner in limits["corner"]}
    WORK.mkdir(parents=True, exist_ok=True)
    spiceinit(WORK / "init")
    # every leaf as its merged extraction (make merged), as the whole design's benches take it
    netlists = [ROOT / "build" / "merged" / path.name for path in sorted((ROOT / "build" / "netlist").glob("*.spice"))]
    missing = [path for path in netlists if not path.is_file()]
    if not netlists or missing:
        sys.exit(f"crossings: netlists missing ({missing or 'build/netlist is empty'})")
    (WORK / "cells.spice").write_text("\n".join(path.read_text() for path in netlists))

    jobs = [(name, corner, bench, None, None) for name, corner in CROSSINGS.items() for bench in SHORT_BENCHES]
    jobs += [(f"{kind}_{corner}", corners[corner], "chip", params, vddh) for kind, corner, params, vddh in CHIP_RUNS]
    jobs += [(f"drift_{temp}c", dict(corners["typ"], temp=temp), "drift", DRIFT_CODES, None) for temp in DRIFT_TEMPS]
    workers = int(os.environ.get("CROSSING_JOBS", "3"))
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    table = rows()
    out = ["# Written by runs/crossings.py (make crossings); every leaf extracted, with its fingers merged (make merged).",
           "# Every figure the benches print, and the bound rows of signoff/fogwend.toml and the limits.",
           ""]
    failed = 0
    for name, bench, corner, figures, errors in results:
        out.append(f"{name} / {bench}: mos {corner['mos']}, hbt {corner['hbt']}, res {corner['res']}, "
                   f"cap {corner['cap']}, {corner['temp']} C, VDD {corner['vdd']} V, VDDH {corner['vddh']} V")
        if errors or not figures:
            failed += 1
            out.append("    DID NOT RUN: " + ("; ".join(errors[:3]) or "no figures printed"))
        out.append("    " + ", ".join(f"{key}={value:g}" for key, value in sorted(figures.items())))
        out.extend(verdicts(bench, figures, table))
    out += drift_lines(results)
    RESULTS.write_text("\n".join(out) + "\n")
    print(f"crossings: {len(results)} runs, {failed} did not run; results in {RESULTS.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
