"""Driver schematic"""
from sheet import Sheet

s = Sheet("driver", "Switch driver",
          ["Early pair off at the input fall; both pairs on after the 3 ns tap"])
s.ports([("ipin", "in"), ("opin", "e"), ("opin", "e_b"), ("opin", "l"), ("opin", "l_b"),
         ("iopin", "vdd"), ("iopin", "vss")])

# input buffer
s.nfet("M1", "inb", "in", "vss", "vss", 0.42, 0.15, "small load on the sequencer output")
s.pfet("M2", "inb", "in", "vdd", "vdd", 1.26, 0.25, "L 0.25 on every off-state pfet: 44 nA/um leak at L 0.15, ff_hot")

# delay chain of weak stages loaded by MIM
s.next_row()
previous = "inb"
for k, width in enumerate((0.9, 0.9, 0.42, 0.42), 1):
    node = "w%d" % k
    purpose = "l falls 1.52 ns after in at tt" if k < 3 else "both pairs rise 2.91 ns after in at tt"
    s.nfet("MW%dn" % k, node, previous, "vss", "vss", width, 0.25, "W %s with its MIM: %s" % (width, purpose))
    s.pfet("MW%dp" % k, node, previous, "vdd", "vdd", round(3 * width, 2), 0.25, "three times the nfet for equal edges")
    s.mim("CW%d" % k, node, "vss", 1, "one 49 fF unit per stage")
    previous = node

# buffered taps at 1.5 and 3 ns
s.next_row()
s.nfet("MT1n", "d1", "w2", "vss", "vss", 0.42, 0.15, "restores the 1.5 ns tap")
s.pfet("MT1p", "d1", "w2", "vdd", "vdd", 1.26, 0.25, "three times MT1n at L 0.25")
s.nfet("MT3n", "d3", "w4", "vss", "vss", 0.42, 0.15, "restores the 3 ns tap")
s.pfet("MT3p", "d3", "w4", "vdd", "vdd", 1.26, 0.25, "three times MT3n at L 0.25")


# add one output pair: NAND, then two matched two-stage paths
def pair(tag, a, b, out, out_b):
    x = "%sx" % tag
    s.next_row()
    s.nfet("M%sa" % tag, x, a, "%sm" % tag, "vss", 0.84, 0.15, "series pair twice the inverter nfet")
    s.nfet("M%sb" % tag, "%sm" % tag, b, "vss", "vss", 0.84, 0.15, "series pair twice the inverter nfet")
    s.pfet("M%sc" % tag, x, a, "vdd", "vdd", 2, 0.25, "parallel pullups")
    s.pfet("M%sd" % tag, x, b, "vdd", "vdd", 2, 0.25, "parallel pullups")
    s.next_row()
    s.nfet("M%se" % tag, "%sq" % tag, x, "vss", "vss", 0.7, 0.15, "predriver, a third of the output stage")
    s.pfet("M%sf" % tag, "%sq" % tag, x, "vdd", "vdd", 2.1, 0.25, "predriver, a third of the output stage")
    s.nfet("M%sg" % tag, x, "vdd", "%sr" % tag, "vss", 0.7, 0.15, "always-on gate matches the predriver delay")
    s.pfet("M%sh" % tag, "%sr" % tag, "vss", x, "vdd", 1.4, 0.15, "always-on gate matches the predriver delay")
    s.next_row()
    s.nfet("M%si" % tag, out_b, "%sq" % tag, "vss", "vss", 2, 0.15, "0.47 ns edges into 10 gates and 50 fF at ss_cold")
    s.pfet("M%sj" % tag, out_b, "%sq" % tag, "vdd", "vdd", 6, 0.25, "0.47 ns edges into 10 gates and 50 fF at ss_cold")
    s.nfet("M%sk" % tag, out, "%sr" % tag, "vss", "vss", 2, 0.15, "same as the complement output")
    s.pfet("M%sl" % tag, out, "%sr" % tag, "vdd", "vdd", 6, 0.25, "same as the complement output")


pair("E", "in", "d3", "e", "e_b")
pair("L", "d1", "d3", "l", "l_b")

s.write()
