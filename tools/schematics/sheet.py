"""xschem leaf schematic writer"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

FET_ATTRIBUTES = """nf={nf}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X"""

# pin offsets of each symbol, label on the right (1) or left (0)
PINS = {
    "nfet": {"D": (20, -30, 1), "G": (-20, 0, 0), "S": (20, 30, 1), "B": (20, 0, 1)},
    "pfet": {"S": (20, -30, 1), "G": (-20, 0, 0), "D": (20, 30, 1), "B": (20, 0, 1)},
    "mim": {"c0": (0, -30, 1), "c1": (0, 30, 1)},
    "res": {"P": (0, -30, 1), "M": (0, 30, 1), "B": (-20, 0, 0)},
    "capa": {"p": (0, -30, 1), "m": (0, 30, 1)},
    "tgate": {"a": (-60, -30, 0), "on": (-60, -10, 0), "on_b": (-60, 10, 0),
              "vdd": (-60, 30, 0), "b": (60, -30, 1), "vss": (60, 30, 1)},
}

COLUMNS = 6


class Sheet:
    def __init__(self, cell, title, notes=()):
        self.cell = cell
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}",
                      "S {}", "E {}", "T {%s} 0 -260 0 0 0.4 0.4 {}" % title]
        notes = ["Written by tools/schematics/%s.py; change it there, not here" % cell] + list(notes)
        for k, note in enumerate(notes):
            self.lines.append("T {%s} 0 %d 0 0 0.25 0.25 {}" % (note, -220 + 25 * k))
        self.pin_count = 0
        self.label_count = 0
        self.column = 0
        self.row = 0

    # ports, in the order of the subcircuit line
    def ports(self, ports):
        for kind, name in ports:
            self.pin_count += 1
            y = -160 + 30 * (self.pin_count - 1)
            self.lines.append("C {devices/%s.sym} -200 %d 0 0 {name=p%d lab=%s}"
                              % (kind, y, self.pin_count, name))

    # start a new row for the next group of devices
    def next_row(self):
        if self.column:
            self.row += 1
            self.column = 0

    def _slot(self):
        if self.column == COLUMNS:
            self.next_row()
        x = 100 + 520 * self.column
        y = 200 + 300 * self.row
        self.column += 1
        return x, y

    # place one symbol with a label on each pin and its size reason below
    def _place(self, kind, symbol, attributes, nets, name, reason):
        x, y = self._slot()
        self.lines.append("C {%s} %d %d 0 0 {%s}" % (symbol, x, y, attributes))
        for pin, net in nets.items():
            dx, dy, right = PINS[kind][pin]
            self.label_count += 1
            self.lines.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}"
                              % (x + dx, y + dy, right, self.label_count, net))
        self.lines.append("T {%s: %s} %d %d 0 0 0.2 0.2 {}" % (name, reason, x - 40, y + 50))

    def _fet(self, kind, name, nets, w, l, reason, nf, model):
        attributes = "name=%s\nW=%s\nL=%s\n%s\n" % (name, w, l, FET_ATTRIBUTES.format(nf=nf, model=model))
        self._place(kind, "sky130_fd_pr/%s.sym" % model, attributes, nets, name, reason)

    def nfet(self, name, d, g, s, b, w, l, reason, nf=1, model="nfet_01v8"):
        self._fet("nfet", name, dict(D=d, G=g, S=s, B=b), w, l, reason, nf, model)

    def pfet(self, name, d, g, s, b, w, l, reason, nf=1, model="pfet_01v8"):
        self._fet("pfet", name, dict(S=s, G=g, D=d, B=b), w, l, reason, nf, model)

    def mim(self, name, top, bottom, units, reason, size=4.95):
        attributes = "name=%s model=cap_mim_m3_1 W=%s L=%s MF=%d spiceprefix=X" % (name, size, size, units)
        self._place("mim", "sky130_fd_pr/cap_mim_m3_1.sym", attributes, dict(c0=top, c1=bottom),
                    name, reason)

    # leave w out for a kit resistor of fixed width
    def res(self, name, p, m, b, l, reason, w=None, model="res_high_po"):
        width = "" if w is None else "W=%s\n" % w
        attributes = "name=%s\n%sL=%s\nmodel=%s\nspiceprefix=X\nmult=1\n" % (name, width, l, model)
        self._place("res", "sky130_fd_pr/%s.sym" % model, attributes, dict(P=p, M=m, B=b), name, reason)

    def capa(self, name, p, m, value, reason):
        attributes = 'name=%s\nm=1\nvalue=%s\nfootprint=1206\ndevice="ceramic capacitor"' % (name, value)
        self._place("capa", "devices/capa.sym", attributes, dict(p=p, m=m), name, reason)

    def tgate(self, name, a, b, on, on_b, vdd, vss, reason):
        nets = dict(a=a, b=b, on=on, on_b=on_b, vdd=vdd, vss=vss)
        self._place("tgate", "tgate.sym", "name=%s" % name, nets, name, reason)

    def write(self):
        path = ROOT / "cells" / ("%s.sch" % self.cell)
        path.write_text("\n".join(self.lines) + "\n")
        print("wrote cells/%s.sch" % self.cell)
