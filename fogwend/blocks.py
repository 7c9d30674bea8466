"""Block decks for the model, cut from the amplifier netlist."""

import argparse
import re
import sys
from pathlib import Path

from fogwend import MeasurementError

AMPLIFIER = "spice/fogwend_lna.spice"
CODES = (0, 16, 31)

# Bias nets of a stage block: the reference pin, and the standby controls in their on state
STANDBY_OFF = {"PBIAS": "iref", "STBY": "0", "STBYB": "vdd", "SH": "0", "SHB": "vddh"}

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
        "renamed": STANDBY_OFF,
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
        "renamed": STANDBY_OFF,
        "dac": 2,
    },
    "output": {
        "instances": ["XOUT", "XRSHUNT"],
        "ports": [("C2P", "C2N", 100), ("RFOUTP", "RFOUTN", 100)],
        "grounded": ["VDDH", "VSS"],
    },
}
CHAIN = ["input", "stage1", "interstage", "stage2", "output"]
STAGES = ("stage1", "stage2")
SUPPLIES = {"VDD", "VDDH", "VSS", "PBIAS", "0"}

# 60 to 110 GHz in 0.5 GHz steps, so 83.5 GHz is a point
SWEEP = "sp lin 101 60e9 110e9 1"

# Stage tone runs at 83.5 GHz: each stage between its passive neighbours, driven from the
# neighbour ahead of it, at three levels that put about 30, 70 and 110 mV (peak) across
# its bases at typ. Every level settles, then one window of whole periods is measured.
# The step is at most 1/24 of a period.
F_TONE = 83.5e9
SLICES = 24
TONE_SETTLE = (10, 10, 10)
TONE_WINDOW = 10
TONE_EMF = {"stage1": (0.036, 0.085, 0.133), "stage2": (0.057, 0.13, 0.21)}
TONE_CHAIN = {"stage1": ["input", "stage1", "interstage"], "stage2": ["interstage", "stage2", "output"]}

# Relative area step of one HBT for the sensitivity of the stage current
AREA_STEP = 0.1

# Comparator offset runs: the offset bench's deck, nominal and at these seeds
OFFSET_SEEDS = tuple(range(1, 17))

# Codes at which the model's gain is compared with the whole chain on transistors
CHECK_CODES = (8, 24)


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


def instance_nets(line, count):
    return {net.upper() for net in line.split()[1:count + 1]}


def bus_owners(instances):
    """The block of every lumped bus element (XBUS..., fw_bus A B G).

    A bus sits between a coil terminal and a stage port, so it belongs to the stage block it
    touches. A bus that touches no stage joins the one block whose instances share its net."""
    owners = {}
    for name, line in instances.items():
        if not name.startswith("XBUS"):
            continue
        ends = instance_nets(line, 2) - SUPPLIES
        touching = [block for block, entry in BLOCKS.items()
                    if any(ends & instance_nets(instances[item], 20) for item in entry["instances"] if item in instances)]
        stages = [block for block in touching if block in STAGES]
        if len(stages) == 1:
            owners[name] = stages[0]
        elif not stages and len(touching) == 1:
            owners[name] = touching[0]
        else:
            raise MeasurementError(f"bus {name} touches {', '.join(touching) or 'no block'}; it needs one owner")
    return owners


def block_instances(name, instances):
    block = BLOCKS[name]
    missing = [item for item in block["instances"] if item not in instances]
    if missing:
        raise MeasurementError(f"block {name}: {', '.join(missing)} not in the amplifier netlist")
    owned = block["instances"] + sorted(bus for bus, owner in bus_owners(instances).items() if owner == name)

    # a port net that no instance of the block reaches would leave the sweep open there
    reached = set().union(*(instance_nets(instances[item], 20) for item in owned))
    for plus, minus, _ in block["ports"]:
        for net in (plus, minus):
            if net != "0" and net.upper() not in reached:
                raise MeasurementError(f"block {name}: port net {net} is on none of {', '.join(owned)}")
    return owned


def rename(line, nets):
    fields = line.split()
    return " ".join(nets.get(field.upper(), field) for field in fields)


def includes(name, header, netlist, root):
    return [
        f"* Fogwend model block {name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/spice/coils.spice"',
        f'.include "{root}/spice/buses.spice"',
    ]


def bias_lines(stage):
    return [
        "* supplies, reference and DAC inputs, active low",
        "vdd vdd 0 {vdd}",
        "vddh vddh 0 {vddh}",
        "iref iref 0 100u",
        "xref iref vref vdd 0 iref_dist",
        *(f"vd{stage}n{bit} d{stage}n{bit} 0 {{vdd}}" for bit in range(5)),
        f"vh{stage}n h{stage}n 0 {{vdd}}",
    ]


def code_lines(stage, code, half=False):
    lines = [f"alter vd{stage}n{bit} dc = {'0' if code >> bit & 1 else '$high'}" for bit in range(5)]
    lines.append(f"alter vh{stage}n dc = {'0' if half else '$high'}")
    return lines


def block_deck(name, instances, header, netlist, root, groups=()):
    block = BLOCKS[name]
    owned = block_instances(name, instances)
    nets = {net: "0" for net in block["grounded"]} | block.get("renamed", {})
    lines = [
        *includes(name, header, netlist, root),
        "",
        "* cut from fogwend_lna",
        *(rename(instances[item], nets) for item in owned),
        "",
        "* ports",
    ]
    for number, (plus, minus, z0) in enumerate(block["ports"], 1):
        drive = " ac 1" if number == 1 else ""
        lines.append(f"vp{number} {plus} {minus} dc 0{drive} portnum {number} z0 {z0}")

    # 1 uH feeds carry the DC that the coils of the next blocks carry in the amplifier
    feeds = block.get("feeds", {})
    if feeds:
        # the collector feeds read the stage current through a zero source each
        outputs = block["ports"][1][:2]
        lines += ["", "* bias tees"]
        for source, targets in feeds.items():
            for target in targets:
                lines.append(f"lfeed{target} {source} {target}_feed 1u" if target in outputs
                             else f"lfeed{target} {source} {target} 1u")
        lines += [f"vfeed{target} {target}_feed {target} dc 0" for target in outputs]

    stage = block.get("dac")
    if stage:
        lines += ["", *bias_lines(stage), "", stage_control(name, stage, block, groups)]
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


def stage_control(name, stage, block, groups):
    _, (plus_out, minus_out, _) = block["ports"]
    collector = f"i(vfeed{plus_out}) + i(vfeed{minus_out})"
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        "let vdd_read = v(vdd)",
        "set high = $&vdd_read",
    ]
    for code in CODES:
        lines += ["", f"* code {code}", *code_lines(stage, code)]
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
        ]

    # One HBT of each group of parallel devices is stepped up and down in area. The operating
    # points are solved tighter than the default, since the steps move the current by 0.1 to 0.4 %.
    # At 1e-6 the stage-2 points failed to converge at slow_hot.
    lines += ["", "* HBT area sensitivity at code 16 with the half unit", *code_lines(stage, 16, half=True),
              "option reltol=1e-5", "op", f"let collector = {collector}", f'echo "{name}_area_ic = $&collector"']
    for label, device, _ in groups:
        for sign, scale in (("plus", 1 + AREA_STEP), ("minus", 1 - AREA_STEP)):
            lines += [f"alter @{device}[area] = {scale:g}", "op", f"let collector = {collector}",
                      f'echo "{name}_area_{label}_{sign} = $&collector"']
        lines.append(f"alter @{device}[area] = 1")
    lines.append(".endc")
    return "\n".join(lines)


def hbt_groups(name, instances, netlist_text):
    """Groups of parallel npn13G2 in the stage's own cells: label, the ngspice name of one
    device of the group, and the group's size. Devices on the same collector, base and
    emitter nets are interchangeable, so one of each group is stepped."""
    groups = []
    for item in block_instances(name, instances):
        fields = instances[item].split()
        cell = next((field for field in reversed(fields) if "=" not in field), "")
        body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends", netlist_text)
        if body is None:
            continue
        found = {}
        for line in body.group(1).splitlines():
            parts = line.split()
            if len(parts) > 4 and parts[0].upper().startswith("X") and re.search(r"(?i)\bnpn13g2\b", line):
                found.setdefault(tuple(part.upper() for part in parts[1:4]), []).append(parts[0].lower())
        for index, (key, members) in enumerate(sorted(found.items())):
            device = f"q.{item.lower()}.{members[0]}.qnpn13g2"
            groups.append((f"{item.lower()}_{index}", device, len(members)))
    return groups


def sp_vectors():
    pairs = [f"{i}_{j}" for i in (1, 2) for j in (1, 2)]
    return " ".join([f"s_{pair}" for pair in pairs] + [f"cy_{pair}" for pair in pairs])


def tone_times():
    """Start of each level's measured window, in periods, and the run's length in periods."""
    starts, elapsed = [], 0
    for settle in TONE_SETTLE:
        elapsed += settle
        starts.append(elapsed)
        elapsed += TONE_WINDOW
    return starts, elapsed


def stepped_tone(element, plus, minus, amplitudes, settles, window, frequency=F_TONE):
    """Series sine sources that step one tone's amplitude at whole periods."""
    lines, node, start, previous = [], plus, 0, 0.0
    for index, (amplitude, settle) in enumerate(zip(amplitudes, settles)):
        last = index == len(amplitudes) - 1
        below = minus if last else f"{element}_{index + 1}"
        lines.append(f"{element}{index} {node} {below} sin(0 {amplitude - previous:.6g} {frequency:.6g} {start / frequency:.6e})")
        node, previous, start = below, amplitude, start + settle + window
    return lines


def tone_deck(name, code, instances, header, netlist, root):
    """A stage between its passive neighbours, with its bias, at one code, driven by a stepped
    tone. The base and output voltages are written out."""
    stage = BLOCKS[name]["dac"]
    neighbours = TONE_CHAIN[name]
    owned = [item for block in neighbours for item in block_instances(block, instances)]
    nets = {"VSS": "0"} | STANDBY_OFF
    if name == "stage1":
        nets["BCT2"] = "0"
    source_block, load_block = BLOCKS[neighbours[0]], BLOCKS[neighbours[-1]]
    (plus_in, minus_in, z0_in), _ = source_block["ports"]
    _, (plus_out, minus_out, _) = load_block["ports"]
    plus_base, minus_base, _ = BLOCKS[name]["ports"][0]

    _, periods = tone_times()
    step = 1 / (SLICES * F_TONE)
    lines = [
        *includes(f"{name} tone", header, netlist, root),
        ".options method=gear reltol=1e-4",
        "",
        "* cut from fogwend_lna",
        *(rename(instances[item], nets) for item in owned),
        "",
        "* stepped tone through the source resistance, load at the far port",
        *stepped_tone("vtone", "tone", minus_in, TONE_EMF[name], TONE_SETTLE, TONE_WINDOW),
        f"rsource tone {plus_in} {z0_in}",
        f"rload {plus_out} {minus_out} 100",
        "",
        *bias_lines(stage),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        "let vdd_read = v(vdd)",
        "set high = $&vdd_read",
        *code_lines(stage, code),
        f"tran {step:.6e} {(periods * SLICES + 1) * step:.6e} 0 {step:.6e}",
        f"let base = v({plus_base}) - v({minus_base})",
        f"let output = v({plus_out}) - v({minus_out})",
        f"wrdata {name}_code{code}.tone base output",
    ]
    lines.append(".endc")
    return "\n".join(lines) + "\n.end\n"


def mismatch_header(text, seed, models):
    """The corner's model header with every library section that has a mismatch form taken in
    that form, and the seed set. A header that is already a mismatch one keeps its sections."""
    lines, seeded = [], False
    for line in text.splitlines():
        match = re.fullmatch(r"\.lib\s+(\S+)\s+(\S+)\s*", line)
        if match and not match.group(2).endswith("_mismatch"):
            path = Path(match.group(1))
            library = path if path.is_absolute() else Path(models) / path
            if not library.is_file():
                raise MeasurementError(f"model library {library} not found")
            section = f"{match.group(2)}_mismatch"
            if re.search(rf"(?im)^\.lib\s+{re.escape(section)}\s*$", library.read_text(encoding="latin-1")):
                line = f".lib {match.group(1)} {section}"
        elif re.match(r"(?i)\.option\s+seed=", line):
            line, seeded = re.sub(r"(?i)seed=\S+", f"seed={seed}", line), True
        lines.append(line)
    if not seeded:
        raise MeasurementError("the model header has no .option seed line")
    return "\n".join(lines) + "\n"


def offset_deck(header, netlist, root):
    deck = Path(root) / "benches" / "strongarm_offset.sp"
    body = deck.read_text().splitlines()[1:]
    return "\n".join(["* Fogwend model bench, comparator offset", f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def codes_deck(header, netlist, root):
    """The whole chain on transistors at the check codes, both stages alike, half units on."""
    lines = [
        "* Fogwend model bench, whole chain at fixed codes",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/benches/lna_fixture.spice"',
        ".options method=gear reltol=1e-4",
        "vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
        "vp2 rfoutp rfoutn dc 0 portnum 2 z0 100",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        "let vdd_read = v(vdd)",
        "set high = $&vdd_read",
    ]
    for code in CHECK_CODES:
        lines += ["", f"* code {code}", *code_lines(1, code, half=True), *code_lines(2, code, half=True),
                  "sp lin 21 81e9 86e9", f"wrdata chain_code{code}.dat s_2_1"]
    lines.append(".endc")
    return "\n".join(lines) + "\n.end\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fogwend.blocks", description=__doc__)
    parser.add_argument("folder", help="where the decks go")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--models", help="the kit's ngspice model folder, for the comparator's mismatch runs")
    args = parser.parse_args(argv)

    root = Path(args.root).resolve()
    instances = amplifier_lines(root / AMPLIFIER)
    netlist_text = Path(args.netlist).read_text()
    folder = Path(args.folder)
    for name in CHAIN:
        groups = hbt_groups(name, instances, netlist_text) if name in STAGES else ()
        if name in STAGES and not groups:
            raise MeasurementError(f"block {name}: no npn13G2 found in its cells")
        (folder / f"{name}.cir").write_text(block_deck(name, instances, args.header, args.netlist, root, groups))
        if name in STAGES:
            for code in CODES:
                deck = tone_deck(name, code, instances, args.header, args.netlist, root)
                (folder / f"{name}_tone_code{code}.cir").write_text(deck)
            (folder / f"{name}_groups.txt").write_text("".join(f"{label} {device} {count}\n" for label, device, count in groups))

    if args.models:
        header_text = Path(args.header).read_text()
        (folder / "offset_nominal.cir").write_text(offset_deck(args.header, args.netlist, root))
        for seed in OFFSET_SEEDS:
            header = folder / f"header_seed{seed}.spice"
            header.write_text(mismatch_header(header_text, seed, args.models))
            (folder / f"offset_seed{seed}.cir").write_text(offset_deck(header.resolve(), args.netlist, root))
        (folder / "codes.cir").write_text(codes_deck(args.header, args.netlist, root))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
