"""Block decks for the model, cut from the amplifier netlist."""

import argparse
import re
import sys
from pathlib import Path

from fogwend import MeasurementError

AMPLIFIER = "spice/fogwend_lna.spice"
CODES = (0, 16, 31)

# Every RF block sits between 100 ohm differential ports, except the 50 ohm input.
# The bias nets of a passive block are grounded, as the supplies and the decoupled
# centre taps are for the differential signal.
BLOCKS = {
    "input": {
        "instances": ["XCIN", "XBALUN", "XCSEC", "XLBP", "XLBN"],
        "ports": [("RFIN", "0", 50), ("B1P", "B1N", 100)],
        "grounded": ["BCT1", "VSS"],
    },
    "stage1": {
        "instances": ["XSTAGE1", "XLE1P", "XLE1N", "XLT1", "XDAC1", "XREP1"],
        "ports": [("B1P", "B1N", 100), ("C1P", "C1N", 100)],
        "grounded": ["VSS"],
        "feeds": {"BCT1": ["B1P", "B1N"], "VDD": ["C1P", "C1N"]},
        "renamed": {"PBIAS": "iref"},
        "dac": 1,
    },
    "interstage": {
        "instances": ["XINTER"],
        "ports": [("C1P", "C1N", 100), ("B2P", "B2N", 100)],
        "grounded": ["VDD", "BCT2", "VSS"],
    },
    "stage2": {
        "instances": ["XSTAGE2", "XLE2P", "XLE2N", "XDAC2", "XREP2", "XCAS"],
        "ports": [("B2P", "B2N", 100), ("C2P", "C2N", 100)],
        "grounded": ["VSS"],
        "feeds": {"BCT2": ["B2P", "B2N"], "VDDH": ["C2P", "C2N"]},
        "renamed": {"PBIAS": "iref"},
        "dac": 2,
    },
    "output": {
        "instances": ["XOUT", "XRSHUNT"],
        "ports": [("C2P", "C2N", 100), ("RFOUTP", "RFOUTN", 100)],
        "grounded": ["VDDH", "VSS"],
    },
}
CHAIN = ["input", "stage1", "interstage", "stage2", "output"]

# 60 to 110 GHz in 0.5 GHz steps, so 83.5 GHz is a point
SWEEP = "sp lin 101 60e9 110e9 1"

# Differential base drive for the third-order coefficient, volts
CUBIC_SPAN = 0.04
CUBIC_STEP = 0.001


def amplifier_lines(path):
    """Instance lines of the fogwend_lna subcircuit, continuation lines joined, keyed by name."""
    text = Path(path).read_text()
    match = re.search(r"(?ims)^\.subckt\s+fogwend_lna\b.*?$(.*?)^\.ends", text)
    if match is None:
        raise MeasurementError(f"{path}: no fogwend_lna subcircuit")
    lines = []
    for line in match.group(1).splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return {line.split()[0].upper(): line for line in lines}


def rename(line, nets):
    fields = line.split()
    return " ".join(nets.get(field.upper(), field) for field in fields)


def block_deck(name, instances, header, netlist, root):
    block = BLOCKS[name]
    missing = [item for item in block["instances"] if item not in instances]
    if missing:
        raise MeasurementError(f"block {name}: {', '.join(missing)} not in the amplifier netlist")

    nets = {net: "0" for net in block["grounded"]} | block.get("renamed", {})
    lines = [
        f"* Fogwend model block {name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/spice/coils.spice"',
        "",
        "* cut from fogwend_lna",
        *(rename(instances[item], nets) for item in block["instances"]),
        "",
        "* ports",
    ]
    for number, (plus, minus, z0) in enumerate(block["ports"], 1):
        drive = " ac 1" if number == 1 else ""
        lines.append(f"vp{number} {plus} {minus} dc 0{drive} portnum {number} z0 {z0}")


    # 1 uH feeds carry the DC that the coils of the next blocks carry in the amplifier
    feeds = block.get("feeds", {})
    if feeds:
        lines += ["", "* bias tees"]
        for source, targets in feeds.items():
            for target in targets:
                lines.append(f"lfeed{target} {source} {target}_feed 1u")

        # The base feeds short the input at DC, so the third-order sweep drives each base
        # by a source in its feed, the negative one copying the positive
        plus, minus, _ = block["ports"][0]
        lines += [
            f"vdrive {plus} {plus}_feed dc 0",
            f"edrive {minus}_feed {minus} {plus} {plus}_feed 1",
            *(f"vfeed{target} {target}_feed {target} dc 0" for target in block["ports"][1][:2]),
        ]

    stage = block.get("dac")
    if stage:
        lines += [
            "",
            "* supplies, reference and DAC inputs, active low",
            "vdd vdd 0 {vdd}",
            "vddh vddh 0 {vddh}",
            "iref iref 0 100u",
            "xref iref vref vdd 0 iref_dist",
            *(f"vd{stage}n{bit} d{stage}n{bit} 0 {{vdd}}" for bit in range(5)),
            f"vh{stage}n h{stage}n 0 {{vdd}}",
        ]
        lines += ["", stage_control(name, stage, block)]
    else:
        lines += ["", passive_control(name)]
    return "\n".join(lines) + "\n.end\n"


def passive_control(name):
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        SWEEP,
        f"wrdata {name}.sp {sp_vectors()}",
        ".endc",
    ])


def stage_control(name, stage, block):
    (plus_in, minus_in, _), (plus_out, minus_out, _) = block["ports"]
    collector = f"i(vfeed{plus_out}) + i(vfeed{minus_out})"
    lines = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        "let vdd_read = v(vdd)",
        "set high = $&vdd_read",
    ]
    for code in CODES:
        lines.append("")
        lines.append(f"* code {code}")
        for bit in range(5):
            level = "0" if code >> bit & 1 else "$high"
            lines.append(f"alter vd{stage}n{bit} dc = {level}")
        lines += [
            "op",
            f"let collector = {collector}",
            f"let tail = v(rt{stage})",
            "let reference = v(vref)",
            f'echo "{name}_code{code}_ic = $&collector"',
            f'echo "{name}_code{code}_vrt = $&tail"',
            f'echo "{name}_code{code}_vref = $&reference"',
            SWEEP,
            f"wrdata {name}_code{code}.sp {sp_vectors()}",
            f"dc vdrive {-CUBIC_SPAN} {CUBIC_SPAN} {CUBIC_STEP}",
            f"let drive = v({plus_in}) - v({minus_in})",
            f"let output = i(vfeed{plus_out}) - i(vfeed{minus_out})",
            f"wrdata {name}_code{code}.dc drive output",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def sp_vectors():
    pairs = [f"{i}_{j}" for i in (1, 2) for j in (1, 2)]
    return " ".join([f"s_{pair}" for pair in pairs] + [f"cy_{pair}" for pair in pairs])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fogwend.blocks", description=__doc__)
    parser.add_argument("folder", help="where the decks go")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)

    root = Path(args.root).resolve()
    instances = amplifier_lines(root / AMPLIFIER)
    folder = Path(args.folder)
    for name in CHAIN:
        deck = block_deck(name, instances, args.header, args.netlist, root)
        (folder / f"{name}.cir").write_text(deck)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
