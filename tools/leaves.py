"""Writes the RF and bias leaf schematics: python3 tools/leaves.py (from the project's root)."""

import math

from xschem_sheet import Sheet

SOURCE = "tools/leaves.py"

# cap_cmim: 1.5 fF/um2 plus 0.04 fF/um of edge
def mim_side(femtofarads):
    return round((-0.16 + math.sqrt(0.16 ** 2 + 6.0 * femtofarads)) / 3.0, 2)


def cap(sheet, name, top, bottom, femtofarads, note=None):
    side = mim_side(femtofarads)
    sheet.cmim(name, top, bottom, f"{side}e-6", f"{side}e-6", note=note)


# neutralization and wire loads, fF
NEUTRAL_1 = 6.0
NEUTRAL_2 = 2.8
WIRE_BASE = 3.0
WIRE_COLLECTOR = 4.0


def pair(sheet, prefix, collector, base, emitter, count=4):
    for index in range(1, count + 1):
        note = None
        if index == 1:
            note = ("Four Nx=1 instances at 1 mA each, the peak of fT. Repeated "
                    "instances keep their own area draws")
        sheet.npn(f"{prefix}{index}", collector, base, emitter, note)


def tail(sheet, name, node, units, note):
    sheet.rppd(name, node, "VSS", "2e-6", "4.4e-6", m=units, note=note)


def tail_base_and_loads(sheet, inner_loads=()):
    tail(sheet, "RTAIL", "TAIL", 16,
         "Tail: 16 units of 606 ohm, 300 mV at 8 mA. Same unit as the replica tail")
    sheet.rppd("RBASE", "VB", "BCT", "4e-6", "1.2e-6",
               note="About 95 ohm. Base current drops under 2 mV and it damps the common mode")

    cap(sheet, "CWBP", "BP", "VSS", WIRE_BASE, "Wire loads, estimated from the floor plan")
    cap(sheet, "CWBN", "BN", "VSS", WIRE_BASE)
    for node in inner_loads:
        cap(sheet, f"CW{node}", node, "VSS", 2.0)
    cap(sheet, "CWCP", "CP", "VSS", WIRE_COLLECTOR)
    cap(sheet, "CWCN", "CN", "VSS", WIRE_COLLECTOR)


def lna_stage1():
    sheet = Sheet("Input stage: neutralized common-emitter pair")
    sheet.ports([("BP", "in"), ("BN", "in"), ("CP", "inout"), ("CN", "inout"),
                 ("EP", "inout"), ("EN", "inout"), ("TAIL", "inout"), ("BCT", "inout"),
                 ("VB", "in"), ("VSS", "inout")])

    pair(sheet, "QP", "CP", "BP", "EP")
    pair(sheet, "QN", "CN", "BN", "EN")

    cap(sheet, "CNEUTP", "CP", "BN", NEUTRAL_1,
        "Cross-coupled neutralization, about C_bc of four instances plus the base routing")
    cap(sheet, "CNEUTN", "CN", "BP", NEUTRAL_1)

    tail_base_and_loads(sheet)
    return sheet


def lna_stage2():
    sheet = Sheet("Cascode stage: neutralized common-emitter pair under a common-base pair")
    sheet.ports([("BP", "in"), ("BN", "in"), ("CP", "inout"), ("CN", "inout"),
                 ("EP", "inout"), ("EN", "inout"), ("TAIL", "inout"), ("BCT", "inout"),
                 ("VB", "in"), ("VCAS", "in"), ("VSS", "inout")])

    pair(sheet, "QAP", "XP", "BP", "EP")
    pair(sheet, "QAN", "XN", "BN", "EN")
    pair(sheet, "QCP", "CP", "VCAS", "XP")
    pair(sheet, "QCN", "CN", "VCAS", "XN")

    cap(sheet, "CNEUTP", "XP", "BN", NEUTRAL_2,
        "Smaller than stage 1: the cascode holds the lower collector nearly still")
    cap(sheet, "CNEUTN", "XN", "BP", NEUTRAL_2)

    for index in (1, 2):
        cap(sheet, f"CCAS{index}", "VCAS", "VSS", 1000.0,
            "Cascode base decoupling, 2 pF in two plates next to each side" if index == 1 else None)

    tail_base_and_loads(sheet, ("XP", "XN"))
    return sheet


def bias_replica():
    sheet = Sheet("Replica bias: DAC current turned around on VDDH into four diode instances")
    sheet.ports([("VDDH", "inout"), ("VSS", "inout"), ("IDAC", "in"), ("VB", "out"),
                 ("RTAIL", "out")])

    sheet.mos("hv_nmos", "MNDIODE", "IDAC", "IDAC", "VSS", "VSS", "40e-6", "1e-6",
              note="Takes the DAC current near 0.55 V, so the DAC keeps 0.5 V of headroom")
    sheet.mos("hv_nmos", "MNMIRROR", "PG", "IDAC", "VSS", "VSS", "40e-6", "1e-6", m=4,
              note="Gain 4: 400 uA in the PMOS diode keeps its pole under 2 ns")
    sheet.mos("hv_pmos", "MPDIODE", "PG", "PG", "VDDH", "VDDH", "40e-6", "0.5e-6", m=4,
              note="100 uA per unit, about 0.35 V of overdrive")
    sheet.mos("hv_pmos", "MPOUT", "VB", "PG", "VDDH", "VDDH", "40e-6", "0.5e-6", m=40,
              note="4 mA into the replica. Keeps more than 1 V across it at VDDH 2.375 V")

    for index in range(1, 5):
        sheet.npn(f"QREP{index}", "VB", "VB", "RTAIL",
                  "Half of the pair: four Nx=1 instances at 1 mA" if index == 1 else None)
    tail(sheet, "RREP", "RTAIL", 8, "8 units, twice the pair's tail: 300 mV at 4 mA")

    sheet.rppd("RHOLD", "VB", "VSS", "1e-6", "38e-6",
               note="About 10 kohm. Holds the stage bases low with no bias, so no device sees an "
                    "open base. Its 2 % of the replica current is inside the trim")

    for index in (1, 2):
        cap(sheet, f"CVB{index}", "VB", "VSS", 1500.0,
            "Base node decoupling, 3 pF in two plates" if index == 1 else None)
    return sheet


def cascode_bias():
    sheet = Sheet("Cascode base: tap of VDDH above two diodes, present whenever VDDH is")
    sheet.ports([("VDDH", "inout"), ("VSS", "inout"), ("VCAS", "out")])

    sheet.rppd("RTOP", "VDDH", "VCAS", "1e-6", "4.0e-6",
               note="RTOP and RBOTTOM put VCAS at 2 VBE plus 0.7 of the rest of VDDH. No switch, "
                    "so VCAS rises with VDDH and the cascode never waits for the bias")
    sheet.rppd("RBOTTOM", "VCAS", "D2", "1e-6", "9.4e-6")
    sheet.npn("QD2", "D2", "D2", "D1", "Two VBE at the bottom track the cascode's own VBE")
    sheet.npn("QD1", "D1", "D1", "VSS")
    return sheet


if __name__ == "__main__":
    for cell in (lna_stage1, lna_stage2, bias_replica, cascode_bias):
        cell().write(f"xschem/{cell.__name__}.sch", SOURCE)
