# Switch driver layout

# Start an empty top cell
source [file join [file dirname [info script]] draw.tcl]
begin driver

# Complementary pairs, NMOS below the channel and PMOS above it, each centred on one column so
# that drops of the same net coincide. Each device gives its name, the width and length of a
# finger, fingers, drain, gate and source ("" for the supply).
set pairs {
    {mdn 0.42 1 1 ramp in ""}      {mdp 3 0.5 1 ramp in ""}
    {mrn 2 0.15 1 tap ramp ""}     {mrp 3 0.25 2 tap ramp ""}
    {meb 1.2 0.15 1 em in ""}      {med 1.5 0.25 1 ex in ""}
    {mea 1.2 0.15 1 ex tap em}     {mec 1.5 0.25 1 ex tap ""}
    {mee 0.7 0.15 1 eq ex ""}      {mef 2.1 0.25 1 eq ex ""}
    {mei 2 0.15 1 e_b eq ""}       {mej 3 0.25 2 e_b eq ""}
    {meg 0.7 0.15 1 ex vdd er}     {meh 1.4 0.15 1 ex vss er}
    {mek 2 0.15 1 e er ""}         {mel 3 0.25 2 e er ""}
    {mle 1.4 0.15 1 lq tap ""}     {mlf 2.1 0.25 2 lq tap ""}
    {mli 2 0.15 1 l lq ""}         {mlj 3 0.25 2 l lq ""}
    {mlg 0.7 0.15 1 tap vdd lr}    {mlh 1.4 0.15 1 tap vss lr}
    {mlk 2 0.15 1 l_b lr ""}       {mll 3 0.25 2 l_b lr ""}
}

# Tracks: ramp lowest, so that the capacitor's top plate reaches it on fourth metal from below;
# em under ex and vdd under vss, where a pair's drops of those nets share a column
set nets {ramp em in vdd vss tap ex eq er lq lr e_b e l l_b}

# Delay capacitor at the lower left under the NMOS row
set xcap 1.8
set ycap 0.5
device cd $xcap $ycap sky130_fd_pr__cap_mim_m3_1 w 6.5 l 6.5
set x0 1.2

# NMOS row above the capacitor, the channel, then the PMOS row, bottoms of each row aligned
set hn 0
foreach {n p} $pairs {set hn [expr {max($hn, [lindex $n 1] + 1.6)}]}
set yn [expr {$ycap + 6.9 + 1.5}]
set top [channel C [expr {$yn + $hn + 0.4}] $nets]
set yp [expr {$top + 0.6}]

# Capacitor: top plate up to ramp on fourth metal, the bottom plate's strip up to the NMOS ring
set xt [expr {[cx cd] - 0.73}]
vwire metal4 $xt [expr {$ycap + 5.5}] $TRK(C,ramp) 1.0
lappend SPAN(C,ramp) $xt
set xb [expr {$xcap + 7.75}]
vwire metal3 $xb [expr {$ycap + 6.5}] $yn 0.4
vias $xb $yn 1 3
record vss $xb [expr {$ycap + 6.5}] $yn

# Place the pairs in signal order. A drop may pass a run of its own net anywhere.
set c [pairrow $x0 $pairs anywhere]
set xright [expr {$c - 0.6}]
set hp 0
foreach {n p} $pairs {set hp [expr {max($hp, [ab [lindex $p 0] 3] - $yp)}]}

# Join the rings of each row and take them to their tracks past the right end, the PMOS row's
# wells into one
set xfirst [expr {min([ab mdn 0], [ab mdp 0])}]
foreach {y net dx} [list $yn vss 0.5 $yp vdd 1.3] {
    rect metal1 $xfirst [expr {$y - 0.115}] [expr {$xright + $dx + 0.2}] [expr {$y + 0.115}]
    vias [expr {$xright + $dx}] $y 1 2
    drop C $net [expr {$xright + $dx}] $y
}
rect nwell [expr {[ab mdp 0] - 0.265}] [expr {$yp - 0.265}] [expr {[ab mll 2] + 0.265}] [expr {$yp + $hp + 0.265}]

# Input down to the lower edge left of the capacitor, outputs up to the upper edge past the right
# end of the rows
set ybot 0.0
set ytop [expr {$yp + $hp + 0.5}]
set xin 0.5
vias $xin $TRK(C,in) 3 4
lappend SPAN(C,in) $xin
vwire metal3 $xin $ybot $TRK(C,in)
record in $xin $ybot $TRK(C,in)
pin in metal3 $xin [expr {$ybot + 0.2}]
set x [expr {$xright + 2.1}]
foreach net {e_b e l l_b} {
    vias $x $TRK(C,$net) 3 4
    lappend SPAN(C,$net) $x
    vwire metal3 $x $TRK(C,$net) $ytop
    record $net $x $TRK(C,$net) $ytop
    pin $net metal3 $x [expr {$ytop - 0.2}]
    set x [expr {$x + 0.8}]
}
set xend [expr {$x + 0.2}]

# Run the supplies over the whole width, so that drivers placed side by side join them
foreach net {vdd vss} {lappend SPAN(C,$net) 0.5 [expr {$xend - 0.5}]}
tracks
foreach net {vdd vss} {pin $net metal4 0.3 $TRK(C,$net)}

# Check the third-metal runs, then write the GDS
finish
