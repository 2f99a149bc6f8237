# Bias layout

# Start an empty top cell
source [file join [file dirname [info script]] draw.tcl]
begin bias

# Place a kit device with its bounding box's lower left at x, y; returns the box in um
proc place {name x y model args} {
    global unit
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select top cell
    edit
    select cell $name
    set bb [box values]
    move e [expr {round($x / $unit) - [lindex $bb 0]}]i
    move n [expr {round($y / $unit) - [lindex $bb 1]}]i
    select cell $name
    set bb [lmap v [box values] {expr {$v * $unit}}]
    select top cell
    edit
    return $bb
}

# Find the x nearest x0 where a third-metal run of net from y1 to y2 touches no other run, except
# one of its own net in the same column
proc freecol {x0 net y1 y2} {
    global RUNS
    for {set i 0} {$i < 400} {incr i} {
        set x [expr {$x0 + ($i % 2 ? -1 : 1) * (($i + 1) / 2) * 0.1}]
        set ok 1
        foreach r $RUNS {
            lassign $r other xr r1 r2
            if {$other eq $net && abs($xr - $x) < 0.01} continue
            if {abs($xr - $x) < 0.75 && $r1 < $y2 + 0.5 && $y1 < $r2 + 0.5} {set ok 0; break}
        }
        if {$ok} {return $x}
    }
    error "bias: no free column for $net near $x0"
}

# Bring a third-metal point down to its track. Above the channel it jogs on fourth metal at a
# height of its own (step k) to a column that the drops of the rows leave free.
proc lower {net x y k} {
    global TRK top
    set yj [expr {$top + 1.5 + 0.8 * $k}]
    set xf [freecol $x $net $TRK(C,$net) $yj]
    vwire metal3 $x $yj $y
    record $net $x $yj $y
    if {abs($xf - $x) > 0.01} {
        vias $x $yj 3 4
        hwire metal4 $yj [expr {min($x, $xf) - 0.35}] [expr {max($x, $xf) + 0.35}] 0.4
        vias $xf $yj 3 4
    }
    drop C $net $xf $yj 3
}

# Tracks of the channel between the rows. Where a pair's drops share a column, the NMOS net's
# track lies below the PMOS net's: xm under xb, ng under pg, pdi and x under pdbi, pg under z.
set nets {vss en pdi x ng pg xm ns ib1 ib2 pdbi xb z pd pd_b vt vcm vdd}

# Rows: NMOS from yn, channel, PMOS from yp
set x0 0.2
set yn 0.21
set top [channel C [expr {$yn + 3.6 + 0.6}] $nets]
set yp [expr {$top + 0.6}]

# Power-down logic and start-up latch as complementary pairs on shared columns; each device
# gives its name, the width and length of a finger, fingers, drain, gate and source ("" for
# the supply)
set pairs {
    {ma1 0.42 0.15 1 pdi en ""}     {ma2 0.84 0.15 1 pdi en ""}
    {mb1 0.42 0.15 1 pdbi pdi ""}   {mb2 0.84 0.5 1 pdbi pdi ""}
    {md1 1 0.15 1 pd_b pdi ""}      {md2 2 0.5 1 pd_b pdi ""}
    {mc1 1 0.15 1 pd pdbi ""}       {mc2 2 0.15 1 pd pdbi ""}
    {mq2 0.42 0.15 1 ng pdi ""}     {mq1 0.42 0.5 1 pg pdbi ""}
    {ms8 0.42 0.15 1 xm pdbi ""}    {ms6 0.42 0.15 1 xb pdbi ""}
    {ms7 0.42 0.15 1 xb z xm}       {ms5 0.42 0.15 1 xb z ""}
    {ms9 0.42 0.15 1 x xb ""}       {ms10 0.84 0.5 1 x xb ""}
    {ms1 0.42 1 1 pg x ""}          {ms4 0.42 0.5 1 z pdbi ""}
}
set xn [pairrow [expr {$x0 + 1.5}] $pairs column]
set xp $xn

# NMOS units of W 2 L 4 at one pitch, common centroid along the row with a dummy at each end:
# the outputs MO1 (a) and MO2 (b), the multiplier's MN2 (k), its diode MN1 (n) and the start-up
# sense MS2 (s), which copies MN1
set order {d a b k a b k n s k b a k b a d}
array set unitnets {a {ib1 ng ""} b {ib2 ng ""} k {pg ng ns} n {ng ng ""} s {z ng ""} d {vss vss ""}}
set pitch [expr {[fetwidth 4 1] + 1.0}]
set c [expr {$xn + [fetwidth 4 1] / 2.0 + 0.4}]
set i 0
foreach u $order {
    set right [nmos $c [list mu$i$u 2 4 1 {*}$unitnets($u)]]
    set c [expr {$c + $pitch}]
    incr i
}
set xn $right

# PMOS: the multiplier's mirror as halves in ABBA with a dummy at each end, at one pitch that
# the whole group shifts to keep clear of the units' drops; then the keeper MS3 and the divider
# switch MV
set mirror {mpd0 vdd vdd  mp1a ng pg  mp2a pg pg  mp2b pg pg  mp1b ng pg  mpd1 vdd vdd}
set pitch [expr {[fetwidth 2 1] + 0.6}]
set c [expr {$xp + 0.4 + [fetwidth 2 1] / 2.0}]
while 1 {
    set i 0
    set ok 1
    foreach {name d g} $mirror {
        set ci [expr {$c + $i * $pitch}]
        if {[freeplace $ci "" [list $name 1 2 1 $d $g ""]] != $ci} {set ok 0; break}
        incr i
    }
    if {$ok} break
    set c [expr {$c + 0.05}]
}
foreach {name d g} $mirror {
    set right [pmos $c [list $name 1 2 1 $d $g ""]]
    set c [expr {$c + $pitch}]
}
set c [expr {$right + 0.6}]
foreach {name w l nf d g s} {ms3 0.42 20 1 z xb ""  mv 4 0.5 8 vt pdi ""} {
    set wp [fetwidth $l $nf]
    set c [freeplace [expr {$c + $wp / 2.0}] "" [list $name $w $l $nf $d $g $s]]
    set right [pmos $c [list $name $w $l $nf $d $g $s]]
    set c [expr {$c + $wp / 2.0 + 0.6}]
}
set xp $right

# Join the rings of each row, take them to their tracks, and merge the PMOS wells
set hp 0
foreach name {ma2 mb2 md2 mc2 mq1 ms6 ms5 ms10 ms4 mpd0 mp1a ms3 mv} {set hp [expr {max($hp, [ab $name 3] - $yp)}]}
foreach {y net x1 x2} [list $yn vss [ab ma1 0] $xn $yp vdd [ab ma2 0] $xp] {
    set x [freecol [expr {$x2 + 0.6}] $net [expr {min($y, $TRK(C,$net))}] [expr {max($y, $TRK(C,$net))}]]
    rect metal1 $x1 [expr {$y - 0.115}] [expr {max($x, $x2) + 0.4}] [expr {$y + 0.115}]
    vias $x $y 1 2
    drop C $net $x $y
}
rect nwell [expr {[ab ma2 0] - 0.265}] [expr {$yp - 0.265}] [expr {$xp + 0.265}] [expr {$yp + $hp + 0.265}]

# Start-up capacitor CS beside the PMOS row: bottom plate down on vdd, top plate out to the left
# on fourth metal and down on z, clear of its own bottom plate
set xcs [expr {$xp + 3.5}]
while {[freecol [expr {$xcs + 3.4}] vdd $TRK(C,vdd) $yp] != $xcs + 3.4 ||
       [freecol [expr {$xcs - 1.6}] z $TRK(C,z) $yp] != $xcs - 1.6} {
    set xcs [expr {$xcs + 0.1}]
}
device cs $xcs $yp sky130_fd_pr__cap_mim_m3_1 w 4.95 l 4.95
set ycs [cy cs]
drop C vdd [expr {$xcs + 3.4}] [expr {$ycs - 2.4}] 3
set xz [expr {$xcs - 1.6}]
hwire metal4 $ycs [expr {$xz - 0.2}] [expr {[cx cs] - 1.0}] 1.0
vias $xz $ycs 3 4
drop C z $xz $ycs 3

# Decoupling array CV above the rows: 12 columns of 17 units, each column with a fourth-metal
# strip on its top plates and a narrow one on its bottom plates. The top-plate strips join in a
# bar above the array; the bottom-plate strips come down through vias to a third-metal bar under it.
set ymim [expr {max($yp + $hp, [ab cs 3]) + 3.0}]
lassign [place cv $x0 $ymim sky130_fd_pr__cap_mim_m3_1 w 4.95 l 4.95 nx 12 ny 17] mx0 my0 mx1 my1
set ybar [expr {$my0 - 1.0}]
set ytopbar [expr {$my1 + 1.0}]
for {set k 0} {$k < 12} {incr k} {
    set xb [expr {$mx0 + 6.29 + 8.01 * $k + 0.26}]
    vwire metal4 $xb $ybar [expr {$my0 + 0.2}] 0.52
    vias $xb $ybar 3 4
    set xt [expr {$mx0 + 0.395 + 8.01 * $k}]
    rect metal4 $xt [expr {$my1 - 0.2}] [expr {$xt + 4.56}] [expr {$ytopbar + 0.4}]
}
set xvss [expr {$mx1 + 1.5}]
hwire metal3 $ybar [expr {$mx0 + 6.0}] [expr {$xvss + 0.2}] 0.5
lower vss $xvss $ybar 0

# Divider: one array of twelve 1.41 um segments whose outer two are dummies tied to the guard
# ring, the ten others chained at alternate ends from vt down to vss with vcm at the seventh joint
set lrv 31.38
set xrv [expr {$xvss + 1.5}]
set yrv [expr {$my1 - $lrv - 5.71}]
lassign [place rv $xrv $yrv sky130_fd_pr__res_high_po_1p41 l $lrv nx 12 guard 1 viagb 100 viagt 100] rx0 ry0 rx1 ry1
set rcx [expr {($rx0 + $rx1) / 2.0}]
set rcy [expr {($ry0 + $ry1) / 2.0}]
set yhead [expr {$lrv / 2.0 + 1.0}]
proc seg {i} {global rcx; expr {$rcx - 11.1 + 0.705 + 1.89 * $i}}
foreach {i side} {1 1 3 1 5 1 7 1 9 1 2 -1 4 -1 6 -1 8 -1 10 -1} {
    set y [expr {$rcy + $side * $yhead}]
    rect metal1 [seg $i] [expr {$y - 0.4}] [seg [expr {$i + 1}]] [expr {$y + 0.4}]
}
foreach i {0 11} {
    rect metal1 [expr {[seg $i] - 0.3}] [expr {$rcy + $yhead}] [expr {[seg $i] + 0.3}] [expr {$ry1 - 0.2}]
    rect metal1 [expr {[seg $i] - 0.3}] [expr {$ry0 + 0.2}] [expr {[seg $i] + 0.3}] [expr {$rcy - $yhead}]
}
set yvt [expr {$rcy - $yhead}]
vias [seg 1] $yvt 1 3
lower vt [seg 1] $yvt 1
set xvcm [expr {([seg 7] + [seg 8]) / 2.0}]
set yvcm [expr {$rcy + $yhead}]
vias $xvcm $yvcm 1 4
vwire metal4 $xvcm $yvcm [expr {$ytopbar + 0.4}] 0.8
hwire metal4 $ytopbar [expr {$mx0 + 0.395}] [expr {$xvcm + 0.4}] 0.8
lower vcm $xvcm $yvcm 2
set xring [expr {[seg 11] + 1.2}]
vias $xring [expr {$ry0 + 0.21}] 1 3
lower vss $xring [expr {$ry0 + 0.21}] 3

# Multiplier resistor RS beside the divider: top end and guard ring on vss, bottom end on ns
set lrs 74.18
set xrs [expr {$rx1 + 1.5}]
lassign [place rs $xrs [expr {$ry1 - $lrs - 5.71}] sky130_fd_pr__res_high_po_0p69 l $lrs guard 1 viagb 100 viagt 100] sx0 sy0 sx1 sy1
set scx [expr {($sx0 + $sx1) / 2.0}]
set scy [expr {($sy0 + $sy1) / 2.0}]
set yhead [expr {$lrs / 2.0 + 1.0}]
rect metal1 [expr {$scx - 0.29}] [expr {$scy + $yhead - 0.05}] [expr {$scx + 0.29}] [expr {$sy1 - 0.2}]
vias $scx [expr {$scy - $yhead}] 1 3
lower ns $scx [expr {$scy - $yhead}] 4
set xsr [expr {$sx1 + 1.0}]
hwire metal1 [expr {$sy0 + 0.21}] [expr {$sx1 - 0.3}] [expr {$xsr + 0.2}] 0.23
vias $xsr [expr {$sy0 + 0.21}] 1 3
lower vss $xsr [expr {$sy0 + 0.21}] 5

# Ports on their tracks at the left edge
foreach net {vdd vss en ib1 ib2 vcm pd pd_b} {lappend SPAN(C,$net) [expr {$x0 + 0.3}]}
tracks
foreach net {vdd vss en ib1 ib2 vcm pd pd_b} {pin $net metal4 [expr {$x0 - 0.1}] $TRK(C,$net)}

# Check the third-metal runs, then write the GDS
finish
