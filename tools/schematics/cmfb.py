"""CMFB schematic"""
from sheet import Sheet

s = Sheet("cmfb", "Switched-capacitor CMFB",
          ["Refresh caps take vcm and vref on cmfb_a and join the sense caps on cmfb_b",
           "The vc-side switches take the early pair, so each charge is fixed before "
           "the output-side switch opens"])
s.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "outp"), ("ipin", "outn"), ("opin", "vc"),
         ("ipin", "vcm"), ("ipin", "vref"), ("ipin", "pd"), ("ipin", "pd_b"),
         ("ipin", "cma_e"), ("ipin", "cma_e_b"), ("ipin", "cma_l"), ("ipin", "cma_l_b"),
         ("ipin", "cmb_e"), ("ipin", "cmb_e_b"), ("ipin", "cmb_l"), ("ipin", "cmb_l_b")])

# sense and refresh branch of each output
for side in ("p", "n"):
    out = "out" + side
    top, bottom = "rt" + side, "rb" + side
    s.next_row()
    s.mim("Cs" + side, "vc", out, 8, "8 units: sense, vc feedback factor near 0.6")
    s.mim("Cr" + side, top, bottom, 8, "8 units: refresh, equal to the sense caps for a small injection offset")
    s.capa("Cq" + side, bottom, "vss", "8f", "refresh bottom plate")
    s.next_row()
    s.tgate("Xa%st" % side, top, "vref", "cma_e", "cma_e_b", "vdd", "vss", "vref onto the vc-side plate")
    s.tgate("Xa%sb" % side, bottom, "vcm", "cma_l", "cma_l_b", "vdd", "vss", "vcm onto the output-side plate")
    s.tgate("Xb%st" % side, top, "vc", "cmb_e", "cmb_e_b", "vdd", "vss", "refresh cap onto vc")
    s.tgate("Xb%sb" % side, bottom, out, "cmb_l", "cmb_l_b", "vdd", "vss", "refresh cap onto the output")

# vc load and power-down clamp
s.next_row()
s.capa("Cv", "vc", "vss", "10f", "vc wiring")
for side in ("p", "n"):
    s.nfet("Md" + side, "vc", "cmb_e_b", "vc", "vss", 2, 0.18,
           "W 2 L 0.18: dummy, takes the channel charge that the vc-side switch leaves on vc")
s.pfet("Mx1", "vc", "pd_b", "vdd", "vdd", 0.42, 0.5, "W 0.42 L 0.5: pd holds vc at vdd, second stage off")

s.write()
