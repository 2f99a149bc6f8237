# Channel tile layout

# Start the tile, then read the switch driver's own GDS and the points of its ports
source [file join [file dirname [info script]] draw.tcl]
set tile $env(TILE)
begin $tile
foreach name {CINT1 CINT2 K2 K3 K4 K5} {set count([string tolower $name]) $env($name)}
puts "$tile: unit counts [array get count]"
gds read $out/driver.gds
load driver
foreach port {in e_b e l l_b vdd vss} {
    box values -1 -1 -1 -1
    findlabel $port
    set bb [box values]
    if {[lindex $bb 0] == -1} {error "$tile: the driver has no port $port"}
    set P($port) [lmap v [lrange $bb 0 1] {expr {$v * $unit}}]
}
select top cell
lassign [lmap v [box values] {expr {$v * $unit}}] - - dw dh
puts "$tile: driver cell of [format %.2f $dw] x [format %.2f $dh] um"
load $tile

# Capacitor units: kinds, their top and bottom plate nets, and the frac sides
set unitside 4.95
array set plates {A {a1sn a1op} B {a1sp a1on} C {a2sn a2op} D {a2sp a2on}
                  K2p {r1n k2p} K2n {r1p k2n} K3p {r1p k3p} K3n {r1n k3n} K4p {r1n k4p} K4n {r1p k4n}
                  K5p {r2p k5p} K5n {r2n k5n} x {vss vss}}
foreach k {k3 k4} {
    set whole($k) [expr {int(floor($count($k)))}]
    set side($k) [expr {round($unitside * sqrt($count($k) - $whole($k)) * 100) / 100.0}]
    puts "$tile: [string toupper $k] is $whole($k) units and a cap of $side($k) um"
}

# Share each K's units out over the columns of its integrator as chunks, p and n alternating
# ABBA, so that both sides of every K keep one centroid across the columns. A K takes two chunks
# a side at most, because each chunk's exit adds about 1 fF between its plates.
proc chunks {W pairs} {
    set half [expr {$W / 2}]
    set total 0
    foreach {k n frac} $pairs {incr total $n}
    set entries {}
    foreach {k n frac} $pairs {
        set m [expr {max(1, min(int(round(double($n) / $total * $half)), $frac ? $n / 2 : $n, 2))}]
        for {set i 0} {$i < 2 * $m} {incr i} {
            set j [expr {$i / 2}]
            set size [expr {$n / $m + ($j < $n % $m ? 1 : 0)}]
            set s [lindex {p n n p} [expr {$i % 4}]]
            lappend entries [list [expr {($i + 0.5) / (2.0 * $m)}] $k$s $size [expr {$frac && $j == 0}]]
        }
    }
    return [lsort -real -index 0 $entries]
}

# Plan one integrator as W columns of H units: Cint kinds ABBA by column, K chunks at the top
# of even columns and the bottom of odd ones. Spare places become dummies at the Cint group's
# end, so that only the Cint exits pass them. Each column reads bottom up; a frac cap ends its
# chunk away from the chunk's exit.
proc plan {W H cint kp kn pairs} {
    set entries [chunks $W $pairs]
    set E [llength $entries]
    if {$E > $W} {return {}}
    for {set j 0} {$j < $W} {incr j} {set K($j) {}}
    set e 0
    foreach entry $entries {
        set K([expr {int(round(($e + 0.5) * $W / $E - 0.5))}]) [lrange $entry 1 end]
        incr e
    }
    foreach kind [list $kp $kn] {set room($kind) {}}
    for {set j 0} {$j < $W} {incr j} {
        set kind [expr {($j % 4) in {0 3} ? $kp : $kn}]
        set size [expr {$K($j) eq "" ? 0 : [lindex $K($j) 1]}]
        set n($j) [expr {$H - $size}]
        if {$n($j) < 0} {return {}}
        lappend room($kind) $j
    }
    foreach kind [list $kp $kn] {
        set spare [expr {-$cint}]
        foreach j $room($kind) {incr spare $n($j)}
        if {$spare < 0} {return {}}
        for {set i 0} {$spare > 0} {incr i} {
            set j [lindex $room($kind) [expr {$i % [llength $room($kind)]}]]
            if {$n($j) > 0} {incr n($j) -1; incr spare -1}
        }
    }
    set columns {}
    for {set j 0} {$j < $W} {incr j} {
        set kind [expr {($j % 4) in {0 3} ? $kp : $kn}]
        set cint [lrepeat $n($j) $kind]
        set k {}
        if {$K($j) ne ""} {
            lassign $K($j) kk size frac
            set k [lrepeat $size $kk]
            if {$frac} {lset k [expr {$j % 2 ? $size - 1 : 0}] $kk*}
        }
        set spare [lrepeat [expr {$H - [llength $k] - [llength $cint]}] x]
        if {$j % 2 || $k eq ""} {
            lappend columns [concat $k $cint $spare]
        } else {
            lappend columns [concat $spare $cint $k]
        }
    }
    return $columns
}

# Switches in the order of the row: name, side a, side b, control, low threshold
set switchlist {xs3p o1p k3p ph2_l 1  xs3n o1n k3n ph2_l 1  xs3pr k3p vcm ph1_l 1  xs3nr k3n vcm ph1_l 1
                xs4p inp k4p ph2_l 1  xs4n inn k4n ph2_l 1  xs4s k4p k4n ph1_l 1
                xs2p o2p k2p ph1_l 1  xs2n o2n k2n ph1_l 1  xs2pr k2p vcm ph2_l 1  xs2nr k2n vcm ph2_l 1
                xr1p r1p s1p ph1_e 0  xr1n r1n s1n ph1_e 0  xr1pr r1p vcm ph2_e 0  xr1nr r1n vcm ph2_e 0
                xr2p r2p s2p ph2_e 0  xr2n r2n s2n ph2_e 0  xr2pr r2p vcm ph1_e 0  xr2nr r2n vcm ph1_e 0
                xs5p o1p k5p ph2_l 1  xs5n o1n k5n ph2_l 1  xs5pr k5p vcm ph1_l 1  xs5nr k5n vcm ph1_l 1}

# Control channel over the drivers: the drivers' outputs take its lower tracks, the supplies and
# the switches' controls its upper ones, so that no drop from below meets one from above; each
# control has a track on both sides, joined at the right end
set pinsC0 {vdd vss d.sel_e d.sel_e_b d.sel_l d.sel_l_b}
set controls {ph1_e ph1_e_b ph1_l ph1_l_b ph2_e ph2_e_b ph2_l ph2_l_b}
set y0 [expr {$dh + 0.4}]
set top0 [channel C0 $y0 [concat d.sel_e d.sel_e_b d.sel_l d.sel_l_b [lmap n $controls {set n d.$n}] \
                              vss vdd $controls] 0.7]

# Driver cells side by side on the pin edge, their supplies joined by abutment; each input is
# the tile's port of the same name, each output rises to its track in C0
set x0 [expr {1.0 + 0.8 * [llength $pinsC0] + 0.7}]
set x [expr {$x0 - 0.5}]
foreach in {sel ph1 ph2} {
    box values ${x}um 0um ${x}um 0um
    getcell driver
    identify D$in
    set xin [expr {$x + [lindex $P(in) 0]}]
    vwire metal3 $xin 0 0.6
    record $in $xin 0 0.6
    pin $in metal3 $xin 0.2
    foreach port {e_b e l l_b} {drop C0 d.${in}_$port [expr {$x + [lindex $P($port) 0]}] [expr {$dh - 0.3}] 3}
    set x [expr {$x + $dw}]
}

# Supplies of the drivers up to C0 past the right end of the last one, at the start of the gap
# that the ports take
set gapwidth 24.0
set gap0 [expr {$x + 0.4}]
set gap1 [expr {$gap0 + $gapwidth}]
foreach {net dx} {vdd 0.6 vss 1.4} {
    set y [lindex $P($net) 1]
    hwire metal4 $y [expr {$x - 0.3}] [expr {$gap0 + $dx + 0.2}]
    drop C0 $net [expr {$gap0 + $dx}] $y 4
}
set yrow [expr {$top0 + 0.6}]

# Switches above C0, either side of the gap
set x $x0
foreach {name a b ctl lvt} $switchlist {
    if {$x < $gap0 && $x + 6.0 > $gap0} {set x $gap1}
    set x [expr {[tgate $name $x $yrow $lvt] + 1.2}]
}
set xend [expr {max($x, $gap1) + 1.0}]
set ytop 0
foreach {name xy} [array get D *,ab] {set ytop [expr {max($ytop, [lindex $xy 3])}]}

# Main channel above the switches: outputs below its grounded wire, the summing side above.
# Each group holds one side's nets, then the other side's in mirror order, so that the two nets
# of a pair have mirrored neighbours and equal loads.
set summing {s1p s2p r1p r2p a1sp a2sp a2sn a1sn r2n r1n s2n s1n}
set outputs {vcm inp o1p o2p a1op a2op k2p k3p k4p k5p k5n k4n k3n k2n a2on a1on o2n o1n inn}
set top1 [channel C1 [expr {$ytop + 0.4}] [concat $outputs g1 $summing g2] 0.7]
foreach {name a b ctl lvt} $switchlist {
    tdrop C1 $a $name a
    tdrop C1 $b $name b
    tdrop C0 $ctl $name on
    tdrop C0 ${ctl}_b $name on_b
    tdrop C0 vss $name vss
    tdrop C0 vdd $name vdd
}
foreach net $controls {
    set x [freex $xend 0.1 $TRK(C0,d.$net) $TRK(C0,$net)]
    foreach n [list d.$net $net] {
        vias $x $TRK(C0,$n) 3 4
        lappend SPAN(C0,$n) $x
    }
    vwire metal3 $x $TRK(C0,d.$net) $TRK(C0,$net)
    record $net $x $TRK(C0,d.$net) $TRK(C0,$net)
    set xend [expr {$x + 0.8}]
}

# Integrators: Cint kinds and K pairs (count of places, frac cap or not)
set int1 [list $count(cint1) A B [list K2 $count(k2) 0 K3 [expr {$whole(k3) + 1}] 1 K4 [expr {$whole(k4) + 1}] 1]]
set int2 [list $count(cint2) C D [list K5 $count(k5) 0]]

# Choose the height in units for a tile about as wide as its row and as small as can be
set pitchx 8.0
set best ""
for {set H 20} {$H <= 80} {incr H} {
    set cols {}
    foreach int [list $int1 $int2] {
        lassign $int cint kp kn pairs
        set n [expr {2 * $cint}]
        foreach {k c f} $pairs {incr n [expr {2 * $c}]}
        set W [expr {2 * int(ceil($n / (2.0 * $H)))}]
        while {[set p [plan $W $H $cint $kp $kn $pairs]] eq "" && $W < 100} {incr W 2}
        lappend cols $p
    }
    if {"" in $cols} continue
    set ncol [expr {[llength [lindex $cols 0]] + [llength [lindex $cols 1]] + 2}]
    set width [expr {max($xend, 12.0 + $ncol * $pitchx + 17.0)}]
    set area [expr {$width * (($H + 2) * 5.8 + 100.0)}]
    if {$best eq "" || $area < [lindex $best 0]} {set best [list $area $H [concat {*}$cols]]}
}
lassign $best area H columns
puts "$tile: [llength $columns] columns of $H units"

# Whole columns, bottom up, with the dummy ring: a side column of dummies at each end
set dummies [lrepeat [expr {$H + 2}] x]
set columns [concat [list $dummies] [lmap c $columns {concat x $c x}] [list $dummies]]

# Heights of the units: same-kind neighbours share their bottom plate 5.8 um apart, others keep
# 6.49 um so that a bottom plate stays 1.34 um from the next MIM layer (capm.11); the dummies at
# the top of each column align with the ring's top row
set ybase [expr {$top1 + 2.2}]
proc kind {slot} {string trimright $slot *}
set ymax 0
set c 0
foreach col $columns {
    set last [expr {[llength $col] - 1}]
    while {[lindex $col $last] eq "x" && $last > 0} {incr last -1}
    set first 0
    while {[lindex $col $first] eq "x" && $first < $last} {incr first}
    set y $ybase
    for {set i 0} {$i <= $last} {incr i} {
        if {$i > 0} {
            set a [lindex $col [expr {$i - 1}]]
            set b [lindex $col $i]
            set y [expr {$y + ($a eq $b ? 5.8 : 6.49)}]
        }
        set Y($c,$i) $y
    }
    set FIRST($c) $first
    set LAST($c) $last
    set nd [expr {[llength $col] - 1 - $last}]
    if {$last > 0} {set ymax [expr {max($ymax, $y + 6.49 + ($nd - 1) * 5.8)}]}
    incr c
}
set c 0
foreach col $columns {
    set n [llength $col]
    if {$LAST($c) == 0} {
        set step [expr {($ymax - $ybase) / ($n - 1)}]
        if {$step < 5.8} {error "$tile: side column too tight"}
        for {set i 0} {$i < $n} {incr i} {set Y($c,$i) [expr {round(($ybase + $i * $step) * 200) / 200.0}]}
    } else {
        for {set i [expr {$LAST($c) + 1}]} {$i < $n} {incr i} {set Y($c,$i) [expr {$ymax - ($n - 1 - $i) * 5.8}]}
    }
    incr c
}

# Place a unit, or a frac cap of the given side; the kit's generator draws the first of each size
# and the rest are copies of it
proc unit {x y s} {
    global TEMPLATE
    box values ${x}um ${y}um ${x}um ${y}um
    if {[info exists TEMPLATE($s)]} {
        getcell $TEMPLATE($s)
    } else {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cap$s w $s l $s
        set TEMPLATE($s) [instance list celldef cap$s]
    }
    select top cell
    edit
}
proc sideof {slot} {
    global side unitside
    if {[string match K3?\\* $slot]} {return $side(k3)}
    if {[string match K4?\\* $slot]} {return $side(k4)}
    return $unitside
}

# Draw the units; join neighbours of one kind: bottom plates on third metal (or fourth metal
# strips past a frac cap), top plates on fourth metal. Short each dummy's plates together.
set xa0 [expr {1.0 + 12 * 0.8 + 1.4}]
set c 0
foreach col $columns {
    set b [expr {$xa0 + $c * $pitchx}]
    set BX($c) $b
    for {set i 0} {$i < [llength $col]} {incr i} {
        set slot [lindex $col $i]
        set y $Y($c,$i)
        set s [sideof $slot]
        unit $b $y $s
        if {$slot eq "x"} {rect metal4 [expr {$b + 4.9}] [expr {$y + 2.3}] [expr {$b + 6.4}] [expr {$y + 3.0}]}
        if {$i == 0 || [kind $slot] ne [kind [lindex $col [expr {$i - 1}]]]} continue
        set below [lindex $col [expr {$i - 1}]]
        set yb $Y($c,[expr {$i - 1}])
        set sb [sideof $below]
        if {$s == $unitside && $sb == $unitside} {
            rect metal3 $b [expr {$yb + 5.35}] [expr {$b + 6.81}] $y
            rect metal4 [expr {$b + 0.395}] [expr {$yb + 4.9}] [expr {$b + 4.955}] [expr {$y + 0.45}]
            rect metal4 [expr {$b + 6.31}] [expr {$yb + 5.2}] [expr {$b + 6.79}] [expr {$y + 0.15}]
            continue
        }
        set f [expr {min($s, $sb)}]
        rect metal4 [expr {$b + 0.395}] [expr {$yb + $sb - 0.05}] [expr {$b + $f + 0.005}] [expr {$y + 0.45}]
        if {$s < $unitside} {
            rect metal4 [expr {$b + $s + 1.36}] [expr {$y + 0.06}] [expr {$b + 6.79}] [expr {$y + 0.36}]
            rect metal4 [expr {$b + 6.31}] [expr {$yb + 5.2}] [expr {$b + 6.79}] [expr {$y + 0.36}]
        } else {
            rect metal4 [expr {$b + $sb + 1.36}] [expr {$yb + $sb + 0.04}] [expr {$b + 6.79}] [expr {$yb + $sb + 0.34}]
            rect metal4 [expr {$b + 6.31}] [expr {$yb + $sb + 0.04}] [expr {$b + 6.79}] [expr {$y + 0.15}]
        }
    }
    incr c
}
set ncol $c
set bL $BX(0)
set bR $BX([expr {$ncol - 1}])

# Find the free x nearest to x within lo to hi for a third-metal run from y1 to y2
proc nearx {x lo hi y1 y2} {
    for {set k 0} {$k < 200} {incr k} {
        foreach t [list [expr {$x + 0.1 * $k}] [expr {$x - 0.1 * $k}]] {
            if {$t >= $lo && $t <= $hi && [freex $t 0.1 $y1 $y2] == $t} {return $t}
        }
    }
    error "no room for a run near x $x"
}

# Drop an exit wire at x0 on fourth metal to the main channel, moved along y to the free x
# nearest to xn
proc exitdrop {net x0 y xn lo hi} {
    global TRK
    set x [nearx $xn $lo $hi $TRK(C1,$net) $y]
    if {$x < $x0} {
        hwire metal4 $y [expr {$x - 0.2}] [expr {$x0 + 0.15}] 0.4
    } else {
        hwire metal4 $y [expr {$x0 - 0.15}] [expr {$x + 0.2}] 0.4
    }
    drop C1 $net $x $y 4
}

# Take each column's lower group out at the bottom and its upper group out at the top, past the
# dummies in the gap to the next column: the top plates on the inner wire, the bottom plates on
# the outer one
set yv [expr {$ybase - 1.6}]
set yvt [expr {$ymax + 6.85}]
set EXITS {}
for {set c 1} {$c < $ncol - 1} {incr c} {
    set col [lindex $columns $c]
    set runs {}
    for {set i $FIRST($c)} {$i <= $LAST($c)} {incr i} {
        if {$i == $FIRST($c) || [kind [lindex $col $i]] ne [kind [lindex $col [expr {$i - 1}]]]} {lappend runs $i}
    }
    if {[llength $runs] > 2} {error "$tile: column $c has [llength $runs] groups"}
    if {[sideof [lindex $col $FIRST($c)]] != $unitside} {error "$tile: column $c starts with a frac cap"}
    set b $BX($c)
    set yl $Y($c,$FIRST($c))
    lassign $plates([kind [lindex $col $FIRST($c)]]) top bottom
    rect metal4 [expr {$b + 6.5}] [expr {$yl + 0.06}] [expr {$b + 7.99}] [expr {$yl + 0.36}]
    vwire metal4 [expr {$b + 7.84}] [expr {$yv - 0.8}] [expr {$yl + 0.36}]
    rect metal4 [expr {$b + 3.8}] [expr {$yl - 0.6}] [expr {$b + 4.1}] [expr {$yl + 0.5}]
    rect metal4 [expr {$b + 3.8}] [expr {$yl - 0.6}] [expr {$b + 7.39}] [expr {$yl - 0.3}]
    vwire metal4 [expr {$b + 7.24}] $yv [expr {$yl - 0.3}]
    exitdrop $top [expr {$b + 7.24}] $yv [expr {$b + 4.0}] [expr {$b + 1.0}] [expr {$b + 6.8}]
    exitdrop $bottom [expr {$b + 7.84}] [expr {$yv - 0.8}] [expr {$b + 7.84}] [expr {$b + 1.0}] [expr {$b + 8.84}]
    set SHIELD($c) [list [expr {$yl + 0.66}] [expr {$Y($c,[expr {$LAST($c) + 1}]) + 2.8}]]
    set RUNS2($c) $runs
    if {[llength $runs] < 2} continue
    set yu $Y($c,$LAST($c))
    set SHIELD($c) [list [expr {$yl + 0.66}] [expr {$yu + 4.69}]]
    lassign $plates([kind [lindex $col $LAST($c)]]) top bottom
    rect metal4 [expr {$b + 6.5}] [expr {$yu + 4.99}] [expr {$b + 7.99}] [expr {$yu + 5.29}]
    vwire metal4 [expr {$b + 7.84}] [expr {$yu + 4.99}] [expr {$yvt + 0.8}]
    rect metal4 [expr {$b + 3.8}] [expr {$yu + 4.5}] [expr {$b + 4.1}] [expr {$yu + 5.95}]
    rect metal4 [expr {$b + 3.8}] [expr {$yu + 5.65}] [expr {$b + 7.39}] [expr {$yu + 5.95}]
    vwire metal4 [expr {$b + 7.24}] [expr {$yu + 5.65}] $yvt
    hwire metal4 $yvt [expr {$b + 4.0}] [expr {$b + 7.39}]
    lappend EXITS $top [expr {$b + 4.0}] $yvt $bottom [expr {$b + 7.84}] [expr {$yvt + 0.8}]
}

# Grounded wire in the gap right of every column, between the column's bottom plates and the
# next column's top plates, where the exits leave it free. The wires are grounded at the side
# columns, through the dummies above columns of one group, and through links across each
# column's boundary between its groups.
set SHIELD(0) [list [expr {$ybase + 0.5}] [expr {$ymax + 4.8}]]
set grounded {0}
set n [llength [lindex $columns 0]]
for {set i 0} {$i < $n} {incr i} {
    set y [expr {$Y(0,$i) + 2.5}]
    rect metal4 [expr {$bL + 6.5}] $y [expr {$bL + 7.39}] [expr {$y + 0.3}]
}
for {set c 1} {$c < $ncol - 1} {incr c} {
    if {[llength $RUNS2($c)] < 2} {
        set y [expr {$Y($c,[expr {$LAST($c) + 1}]) + 2.5}]
        rect metal4 [expr {$BX($c) + 6.5}] $y [expr {$BX($c) + 7.39}] [expr {$y + 0.3}]
        lappend grounded $c
    }
}
set c [expr {$ncol - 2}]
lassign $SHIELD($c) y1 y2
set i [expr {[llength [lindex $columns end]] / 2}]
set y [expr {$Y([expr {$ncol - 1}],$i) + 2.5}]
if {$y < $y1 || $y + 0.3 > $y2} {error "$tile: the last gap's wire misses the side column"}
rect metal4 [expr {$BX($c) + 7.09}] $y [expr {$bR + 1.0}] [expr {$y + 0.3}]
lappend grounded $c
for {set c 0} {$c < $ncol - 1} {incr c} {
    lassign $SHIELD($c) y1 y2
    vwire metal4 [expr {$BX($c) + 7.24}] $y1 $y2
    set group($c) $c
}
proc root {c} {
    global group
    while {$group($c) != $c} {set c $group($c)}
    return $c
}
for {set c 1} {$c < $ncol - 1} {incr c} {
    if {[llength $RUNS2($c)] < 2} continue
    set y [expr {$Y($c,[expr {[lindex $RUNS2($c) 1] - 1}]) + 5.62}]
    set ok 1
    foreach g [list [expr {$c - 1}] $c] {
        lassign $SHIELD($g) y1 y2
        if {$y < $y1 + 0.3 || $y + 0.3 > $y2 - 0.3} {set ok 0}
    }
    if {!$ok} continue
    rect metal4 [expr {$BX($c) - 0.91}] $y [expr {$BX($c) + 7.39}] [expr {$y + 0.3}]
    set group([root $c]) [root [expr {$c - 1}]]
}
set roots [lsort -unique [lmap c $grounded {root $c}]]
for {set c 0} {$c < $ncol - 1} {incr c} {
    if {[root $c] ni $roots} {error "$tile: the wire in the gap of column $c is not grounded"}
}

# Dummy ring: join the bottom plates along its top and bottom rows, and take its side columns'
# plates down to the main channel's grounded wire and up to the top channel's
for {set c 0} {$c < $ncol - 1} {incr c} {
    foreach y [list $ybase $ymax] {rect metal3 [expr {$BX($c) + 6.81}] $y $BX([expr {$c + 1}]) [expr {$y + 5.35}]}
}
foreach b [list $bL $bR] {
    vwire metal4 [expr {$b + 6.55}] $yv [expr {$ybase + 1.0}] 0.48
    exitdrop g1 [expr {$b + 6.55}] $yv [expr {$b + 6.55}] [expr {$b + 1.0}] [expr {$b + 6.55}]
}

# Top channel: the nets of the upper groups, summing side first. Both nets of a pair go up when
# either does, so that p and n carry the same riser and track.
set used {}
foreach {net x y} $EXITS {
    set partner [string map {p n n p} [string index $net end]]
    foreach n [list $net [string range $net 0 end-1]$partner] {if {$n ni $used} {lappend used $n}}
}
set listT {}
foreach net [concat $summing g3 $outputs] {if {$net in $used || $net eq "g3"} {lappend listT $net}}
set topT [channel CT [expr {$yvt + 1.2}] $listT 0.7]
foreach {net x y} $EXITS {drop CT $net $x $y 4}
foreach b [list $bL $bR] {
    vwire metal4 [expr {$b + 6.55}] [expr {$ymax + 4.0}] $yvt 0.48
    drop CT g3 [expr {$b + 6.55}] $yvt 4
}

# Risers from the top channel at the array's sides: summing nets on the left, outputs on the right
set x 1.0
foreach net $summing {
    if {$net ni $used} continue
    riser $net $x {C1 CT}
    set x [expr {$x + 0.8}]
}
set x [expr {$bR + 8.0}]
foreach net $outputs {
    if {$net ni $used} continue
    riser $net $x {C1 CT}
    set x [expr {$x + 0.8}]
}

# Port on third metal from its track down to the pin edge, at the first free x from x
proc portpin {net ch x {name ""}} {
    global TRK SPAN
    set yt $TRK($ch,$net)
    set x [freex $x 0.1 0 $yt]
    vias $x $yt 3 4
    vwire metal3 $x 0 $yt
    record $net $x 0 $yt
    lappend SPAN($ch,$net) $x
    pin [expr {$name eq "" ? $net : $name}] metal3 $x 0.2
    return [expr {$x + 0.8}]
}

# Grounded wire from the pin edge up through the main channel, tied to every grounded track
proc shield {x} {
    global TRK SPAN
    set yt $TRK(C1,g2)
    set x [freex $x 0.1 0 $yt]
    vwire metal3 $x 0 $yt
    record vss $x 0 $yt
    foreach {ch net} {C0 vss C1 g1 C1 g2} {
        vias $x $TRK($ch,$net) 3 4
        lappend SPAN($ch,$net) $x
    }
    return [expr {$x + 0.8}]
}

# Ports: controls and supplies at the left end; in the gap the summing buses and Cint plates
# between grounded wires, then the output plates, the outputs, the input and vcm, each group in
# mirror order
set x 1.0
foreach net $pinsC0 {set x [portpin $net C0 $x [string map {d. ""} $net]]}
set x [expr {$gap0 + 0.4}]
foreach net {- s1p s2p a1sp a2sp a2sn a1sn s2n s1n - a1op a2op o1p o2p inp inn o2n o1n a2on a1on vcm} {
    set x [expr {$net eq "-" ? [shield $x] : [portpin $net C1 $x]}]
}
if {$x > $gap1} {error "$tile: the ports overrun the gap"}

# Tracks
tracks

# Name the inner nets that the ratio bench reads, on their tracks
foreach {ch net} {C1 r1p C1 r1n C1 r2p C1 r2n C1 k2p C1 k2n C1 k3p C1 k3n C1 k4p C1 k4n C1 k5p C1 k5n
                  C0 ph1_e C0 ph1_e_b C0 ph1_l C0 ph1_l_b C0 ph2_e C0 ph2_e_b C0 ph2_l C0 ph2_l_b} {
    set x [expr {[lindex [lsort -real $SPAN($ch,$net)] 0] - 0.3}]
    box values ${x}um $TRK($ch,$net)um ${x}um $TRK($ch,$net)um
    label $net c metal4
}

# Check the third-metal runs, then write the GDS
finish
