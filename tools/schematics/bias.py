"""Bias schematic"""
from sheet import Sheet

s = Sheet("bias", "Bias: beta multiplier, vcm divider, power-down",
          ["The start-up latch holds no current once z is low; pd sets it again"])
s.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("iopin", "ib1"), ("iopin", "ib2"),
         ("opin", "vcm"), ("opin", "pd"), ("opin", "pd_b")])

# enable logic and the pd buffers
s.nfet("MA1", "pdi", "en", "vss", "vss", 0.42, 0.15, "local pd")
s.pfet("MA2", "pdi", "en", "vdd", "vdd", 0.84, 0.15, "twice MA1")
s.nfet("MB1", "pdbi", "pdi", "vss", "vss", 0.42, 0.15, "local pd_b")
s.pfet("MB2", "pdbi", "pdi", "vdd", "vdd", 0.84, 0.5, "L 0.5: off in pd, where a short pfet leaks 37 nA/um at ff_hot")
s.next_row()
s.nfet("MC1", "pd", "pdbi", "vss", "vss", 1, 0.15, "pd buffer for the OTA switch gates")
s.pfet("MC2", "pd", "pdbi", "vdd", "vdd", 2, 0.15, "twice MC1")
s.nfet("MD1", "pd_b", "pdi", "vss", "vss", 1, 0.15, "pd_b buffer for the OTA switch gates")
s.pfet("MD2", "pd_b", "pdi", "vdd", "vdd", 2, 0.5, "L 0.5: off in pd, where a short pfet leaks")

# beta multiplier core
s.next_row()
s.pfet("MP1", "ng", "pg", "vdd", "vdd", 2, 2, "long mirror, 2.5 uA per branch")
s.pfet("MP2", "pg", "pg", "vdd", "vdd", 2, 2, "diode matched to MP1")
s.nfet("MN1", "ng", "ng", "vss", "vss", 2, 4, "unit device, L 4 for square law and output match")
s.nfet("MN2", "pg", "ng", "ns", "vss", 8, 4, "four units of MN1 (K = 4)", nf=4)
s.res("RS", "ns", "vss", "vss", 108, "L 108, 35 kOhm: 2.49 uA per branch at tt", w=1)

# power-down clamps on the core
s.next_row()
s.pfet("MQ1", "pg", "pdbi", "vdd", "vdd", 0.42, 0.5, "holds the mirror off in pd; L 0.5 keeps its run-mode leak off pg")
s.nfet("MQ2", "ng", "pdi", "vss", "vss", 0.42, 0.15, "holds the sinks off in pd")

# start-up latch
s.next_row()
s.nfet("MS1", "pg", "x", "vss", "vss", 0.42, 1, "kick current into the mirror while x is high")
s.nfet("MS2", "z", "ng", "vss", "vss", 2, 4, "copy of MN1: z falls only once the core carries current")
s.pfet("MS3", "z", "xb", "vdd", "vdd", 0.42, 20, "weak keeper, releases at about a fifth of the core current")
s.pfet("MS4", "z", "pdbi", "vdd", "vdd", 0.42, 0.5, "sets z high in pd; L 0.5 against leakage")
s.mim("CS", "z", "vdd", 1, "z follows a supply ramp up, so power-up starts in the kick state; bottom plate on vdd")
s.next_row()
s.pfet("MS5", "xb", "z", "vdd", "vdd", 0.42, 0.15, "NAND of z and pd_b")
s.pfet("MS6", "xb", "pdbi", "vdd", "vdd", 0.42, 0.15, "NAND of z and pd_b")
s.nfet("MS7", "xb", "z", "xm", "vss", 0.42, 0.15, "NAND of z and pd_b")
s.nfet("MS8", "xm", "pdbi", "vss", "vss", 0.42, 0.15, "NAND of z and pd_b")
s.nfet("MS9", "x", "xb", "vss", "vss", 0.42, 0.15, "kick gate")
s.pfet("MS10", "x", "xb", "vdd", "vdd", 0.84, 0.5, "kick gate, L 0.5 against leakage in pd")

# output sinks
s.next_row()
s.nfet("MO1", "ib1", "ng", "vss", "vss", 8, 4, "four units of MN1: 9.94 uA at tt", nf=4)
s.nfet("MO2", "ib2", "ng", "vss", "vss", 8, 4, "four units of MN1: 9.94 uA at tt", nf=4)

# vcm divider, 7 units over 3, switched at the top
s.next_row()
s.pfet("MV", "vt", "pdi", "vdd", "vdd", 16, 0.5, "L 0.5 for pA leakage in pd, W 16 for a small drop")
nodes = ["vt"] + ["v%d" % k for k in range(1, 7)] + ["vcm", "v8", "v9", "vss"]
for k in range(10):
    if k == 5:
        s.next_row()
    s.res("RV%d" % k, nodes[k], nodes[k + 1], "vss", 45, "15 kOhm unit of the 3/10 ratio, 12 uA in all", w=1)
s.next_row()
s.mim("CV", "vcm", "vss", 102, "102 units, 5 pF: 1.90 us to 1 mV at tt with 5 pF outside")

s.write()
