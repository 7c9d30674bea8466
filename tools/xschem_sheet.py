"""Writes label-connected xschem leaf schematics from a device list."""

from pathlib import Path

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# symbol, pin offsets in the order the instance lists its nets
SYMBOLS = {
    "npn": ("sg13g2_pr/npn13G2.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "rppd": ("sg13g2_pr/rppd.sym", [(0, -30), (0, 30)]),
    "cmim": ("sg13g2_pr/cap_cmim.sym", [(0, -30), (0, 30)]),
}

PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


class Sheet:
    """One schematic: ports, devices placed on a grid, each pin tied to a net label."""

    def __init__(self, title):
        self.lines = []
        self.labels = 0
        self.row = 0
        self.column = 0
        self.text(title, -400, -420)

    def label(self, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 "
                          f"{{name=p{self.labels} sig_type=std_logic lab={net}}}")

    def text(self, words, x, y):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.25 0.25 {{}}")

    def ports(self, pins):
        for index, (net, direction) in enumerate(pins):
            self.labels += 1
            self.lines.append(f"C {{{PIN_SYMBOLS[direction]}}} -400 {-300 + 40 * index} 0 0 "
                              f"{{name=p{self.labels} lab={net}}}")

    def place(self):
        x, y = 600 * self.column, 200 * self.row
        self.column += 1
        if self.column == 3:
            self.column, self.row = 0, self.row + 1
        return x, y

    def device(self, kind, name, nets, attributes, note=None):
        symbol, pins = SYMBOLS[kind]
        x, y = self.place()
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} {attributes}}}")
        for net, (dx, dy) in zip(nets, pins):
            self.label(net, x + dx, y + dy)
        if note:
            self.text(note, x + 60, y - 60)

    def npn(self, name, c, b, e, note=None):
        self.device("npn", name, [c, b, e, "VSS"],
                    "model=npn13G2 spiceprefix=X Nx=1", note)

    def mos(self, kind, name, d, g, s, b, w, l, m=1, note=None):
        self.device(kind, name, [d, g, s, b],
                    f"w={w} l={l} ng=1 m={m} model=sg13_{kind} spiceprefix=X", note)

    def rppd(self, name, p, n, w, l, m=1, note=None):
        self.device("rppd", name, [p, n],
                    f"w={w} l={l} model=rppd body=VSS spiceprefix=X b=0 m={m}", note)

    def cmim(self, name, top, bottom, w, l, m=1, note=None):
        self.device("cmim", name, [top, bottom],
                    f"model=cap_cmim w={w} l={l} m={m} spiceprefix=X", note)

    def write(self, path, source):
        text = HEADER + f"T {{Written by {source}; edit that file, not this one}} -400 -460 0 0 0.25 0.25 {{}}\n"
        Path(path).write_text(text + "\n".join(self.lines) + "\n")
