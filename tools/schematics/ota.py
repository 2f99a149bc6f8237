"""OTA schematic"""
from sheet import Sheet

LVT = "pfet_01v8_lvt"

s = Sheet("ota", "Two-stage fully differential OTA",
          ["Second-stage sources take the CMFB control vc; the first stage keeps its own "
           "common mode through the sense pair Ms1, Ms2",
           "vref is the gate voltage that M7 needs with its drain at vcm, from the servoed copy M6rp, M6rn, M7r"])
s.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "outp"),
         ("opin", "outn"), ("iopin", "ibias"), ("ipin", "pd"), ("ipin", "pd_b"), ("ipin", "vc"),
         ("opin", "vref"), ("ipin", "vcm")])

# bias diode, tail and input pair
s.pfet("Mb", "ibias", "ibias", "vdd", "vdd", 8, 1,
       "W 8 L 1, LVT: 10 uA diode, pin 1.1 V at tt for the bias sink", model=LVT)
s.pfet("Mt", "tail", "ibias", "vdd", "vdd", 16, 1,
       "W 16 L 1, LVT: tail 20 uA, twice the diode", nf=2, model=LVT)
s.pfet("M1", "d1p", "inp", "tail", "vdd", 32, 2,
       "W 32 L 2: gm 0.12 mS for 10 MHz; L 2 and body on vdd for gain at ff_hot", nf=4, model=LVT)
s.pfet("M2", "d1n", "inn", "tail", "vdd", 32, 2, "W 32 L 2: matched to M1", nf=4, model=LVT)

# first-stage loads and their common-mode loop
s.next_row()
s.nfet("M3", "d1p", "vb3", "vss", "vss", 2, 4, "W 2 L 4: long load, gds 0.4 of M1")
s.nfet("M4", "d1n", "vb3", "vss", "vss", 2, 4, "W 2 L 4: matched to M3")
s.nfet("Ms1", "cs", "d1p", "vss", "vss", 2, 2,
       "W 2 L 2: M6 at 1/26 in 1 um fingers, senses the first-stage common mode", nf=2)
s.nfet("Ms2", "cs", "d1n", "vss", "vss", 2, 2, "W 2 L 2: matched to Ms1", nf=2)
s.pfet("Mpd", "cs", "cs", "vdd", "vdd", 4, 1, "W 4 L 1: sense diode")
s.pfet("Mpm", "vb3", "cs", "vdd", "vdd", 4, 1, "W 4 L 1: mirrors the sense current into M3d")
s.nfet("M3d", "vb3", "vb3", "vss", "vss", 1, 4, "W 1 L 4: half of M3, load gate bias")

# vref branch: a copy of the output branch with its drain servoed to vcm
s.next_row()
s.nfet("M6rp", "dr", "d1p", "vss", "vss", 8, 2, "W 8 L 2: half of M6 at 4/13 in 1 um fingers, gate on d1p", nf=8)
s.nfet("M6rn", "dr", "d1n", "vss", "vss", 8, 2, "W 8 L 2: other half, gate on d1n", nf=8)
s.pfet("M7r", "dr", "vref", "vdd", "vdd", 16, 1, "W 16 L 1: M7 at 4/13 in 4 um fingers, 18 uA; its gate is vref", nf=4)
s.pfet("Mvt", "vt", "ibias", "vdd", "vdd", 1, 1, "W 1 L 1, LVT: servo tail 1.25 uA", model=LVT)
s.pfet("Mv1", "vm", "dr", "vt", "vdd", 2, 1, "W 2 L 1, LVT: servo pair, LVT for headroom at ss_cold", model=LVT)
s.pfet("Mv2", "vref", "vcm", "vt", "vdd", 2, 1, "W 2 L 1, LVT: matched to Mv1", model=LVT)
s.nfet("Mv3", "vm", "vm", "vss", "vss", 1, 2, "W 1 L 2: servo mirror")
s.nfet("Mv4", "vref", "vm", "vss", "vss", 1, 2, "W 1 L 2: matched to Mv3")
s.mim("Ccr", "vref", "dr", 1, "W=L 16: 0.5 pF Miller across M7r, servo loop 3 MHz and 80 deg", size=16)

# second stage
s.next_row()
s.nfet("M6p", "outp", "d1p", "vss", "vss", 52, 2,
       "W 52 L 2: 58 uA, gm 0.74 mS for the 7 pF clear load; L 2 for gain", nf=52)
s.nfet("M6n", "outn", "d1n", "vss", "vss", 52, 2, "W 52 L 2: matched to M6p", nf=52)
s.pfet("M7p", "outp", "vc", "vdd", "vdd", 52, 1,
       "W 52 L 1: 58 uA source in 4 um fingers, vc from the CMFB", nf=13)
s.pfet("M7n", "outn", "vc", "vdd", "vdd", 52, 1, "W 52 L 1: matched to M7p", nf=13)

# compensation and output loads
s.next_row()
s.res("Rzp", "d1p", "zp", "vss", 18.0, "L 18.0: about 9.5 kOhm, LHP zero near the second pole",
      model="res_high_po_0p69")
s.res("Rzn", "d1n", "zn", "vss", 18.0, "L 18.0: matched to Rzp", model="res_high_po_0p69")
s.mim("Ccp", "zp", "outp", 1, "W=L 27: Cc about 1.5 pF for 10 MHz; bottom plate on the output", size=27)
s.mim("Ccn", "zn", "outn", 1, "W=L 27: matched to Ccp", size=27)
s.capa("Cbp", "outp", "vss", "30f", "Cc bottom plate and output wiring")
s.capa("Cbn", "outn", "vss", "30f", "Cc bottom plate and output wiring")

# power-down switches
s.next_row()
for name, net in (("Mx1", "ibias"), ("Mx2", "cs"), ("Mx3", "vref")):
    s.pfet(name, net, "pd_b", "vdd", "vdd", 0.42, 0.5, "W 0.42 L 0.5: pd pulls %s to vdd" % net)
s.next_row()
for name, net in (("Mx4", "vb3"), ("Mx5", "d1p"), ("Mx6", "d1n"), ("Mx7", "inp"),
                  ("Mx8", "inn"), ("Mx9", "outp"), ("Mx10", "outn")):
    s.nfet(name, net, "pd", "vss", "vss", 0.42, 0.5, "W 0.42 L 0.5: pd pulls %s low, small for leakage" % net)

s.write()
