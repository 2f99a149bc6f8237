# Drawing procedures of the project's Magic scripts

# Start an empty top cell for the block; the GDS goes to LAYOUT_DIR
proc begin {name} {
    global env out block
    drc off
    units internal
    cellname rename (UNNAMED) $name
    set block $name
    set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
    puts "$name: drawing into $out"
}

# Report the third-metal clashes and the drawn size, then write the GDS and leave
proc finish {} {
    global out block unit
    set clashes [check_runs]
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s: %d third-metal clashes, %.2f x %.2f um" $block $clashes \
              [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}]]
    gds write $out/$block.gds
    puts "$block: wrote $out/$block.gds"
    quit -noprompt
}

# Draw a rectangle, in microns
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack vias from one metal to another at a point, with pads that are long along x
proc vias {x y from to} {
    for {set m $from} {$m < $to} {incr m} {
        switch $m {
            1 {
                hwire metal1 $y [expr {$x - 0.2}] [expr {$x + 0.2}] 0.26
                square via1 $x $y 0.26
                hwire metal2 $y [expr {$x - 0.2}] [expr {$x + 0.2}] 0.29
            }
            2 {
                hwire metal2 $y [expr {$x - 0.2}] [expr {$x + 0.2}] 0.29
                square via2 $x $y 0.28
                square metal3 $x $y 0.4
            }
            3 {
                square metal3 $x $y 0.4
                square via3 $x $y 0.32
                square metal4 $x $y 0.4
            }
        }
    }
}

# Place a kit device with its abutment box's lower left at x, y
set unit 0.005
proc device {name x y model args} {
    global D unit
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$model $name {*}$args
    select top cell
    edit
    set ab [instance list abutment $name]
    set def [instance list celldef $name]
    set fb [cellname property $def FIXED_BBOX]
    set D($name,ab) [lmap v $ab {expr {$v * $unit}}]
    set D($name,ox) [expr {([lindex $ab 0] - [lindex $fb 0]) * $unit}]
    set D($name,oy) [expr {([lindex $ab 1] - [lindex $fb 1]) * $unit}]
    return [lindex $D($name,ab) 2]
}

# Place a transistor; w is the finger width. A lone device ties its ring on the bottom side;
# abutted devices must not, since their contact rows clash at the shared corner.
proc fet {name x y model w l nf {ringvia 100}} {
    global D
    set right [device $name $x $y $model w $w l $l nf $nf guard 1 viagb $ringvia]
    set D($name,w) $w
    set D($name,l) $l
    set D($name,nf) $nf
    set D($name,p) [expr {$l + 0.29}]
    gatebars $name
    return $right
}
proc ab {name i} {global D; lindex $D($name,ab) $i}
proc cx {name} {global D; return $D($name,ox)}
proc cy {name} {global D; return $D($name,oy)}

# Diffusion column i and finger j of a transistor
proc col {name i} {
    global D
    expr {$D($name,ox) + ($i - $D($name,nf) / 2.0) * $D($name,p)}
}
proc finger {name j} {
    global D
    expr {$D($name,ox) + ($j - ($D($name,nf) - 1) / 2.0) * $D($name,p)}
}

# Join the gate contacts above and below the channel with first metal
proc gatebars {name} {
    global D
    set h [expr {max($D($name,l) / 2.0 - 0.02, 0.16)}]
    set x1 [expr {[finger $name 0] - $h}]
    set x2 [expr {[finger $name [expr {$D($name,nf) - 1}]] + $h}]
    set hw [expr {$D($name,w) / 2.0}]
    set y [cy $name]
    rect metal1 $x1 [expr {$y + $hw + 0.2}] $x2 [expr {$y + $hw + 0.46}]
    rect metal1 $x1 [expr {$y - $hw - 0.46}] $x2 [expr {$y - $hw - 0.2}]
}
proc gatey {name} {global D; expr {[cy $name] + $D($name,w) / 2.0 + 0.33}}

# Gate exit: vias from the upper gate bar to third metal at finger j
proc gate {name j} {
    set x [finger $name $j]
    vias $x [gatey $name] 1 3
    return $x
}

# Gate exit from the lower gate bar, for a control that must not run over the device
proc lowgate {name} {
    global D
    set x [finger $name 0]
    set y [expr {[cy $name] - $D($name,w) / 2.0 - 0.33}]
    vias $x $y 1 3
    return [list $x $y]
}

# Land a first via on a diffusion column, widening the column to cover it
proc colvia {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

# Strap every other diffusion column (parity 0 or 1) on second metal, upper or lower
proc strapy {name level} {
    global D
    set hw [expr {$D($name,w) / 2.0}]
    if {$D($name,nf) == 1} {return [cy $name]}
    if {$level eq "upper"} {return [expr {[cy $name] + $hw - 0.16}]}
    return [expr {[cy $name] - $hw + 0.16}]
}
proc strap {name parity level {x1 ""} {x2 ""}} {
    global D
    set y [strapy $name $level]
    set xs {}
    for {set i $parity} {$i <= $D($name,nf)} {incr i 2} {
        set x [col $name $i]
        colvia $x $y
        lappend xs $x
    }
    if {$x1 eq ""} {set x1 [lindex $xs 0]}
    if {$x2 eq ""} {set x2 [lindex $xs end]}
    set x1 [expr {min($x1, [lindex $xs 0]) - 0.16}]
    set x2 [expr {max($x2, [lindex $xs end]) + 0.16}]
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    return $y
}

# Contact the bottom ring of a row of abutted devices along its length
proc ringline {x1 x2 y} {
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

# Tie a strap to the ring's first metal on the bottom side at x
proc tiedown {name x level} {
    set y [strapy $name $level]
    set yr [expr {[ab $name 1]}]
    vwire metal2 $x $yr $y 0.26
    vias $x $yr 1 2
}

# Channels of fourth-metal tracks; each net has a track, drawn over the span of its drops.
# A pitch of 0.7 um still keeps a via's pad 0.3 um from the next track.
proc channel {ch y0 nets {pitch 0.8}} {
    global TRK
    set i 0
    foreach n $nets {
        if {$n ne "-"} {set TRK($ch,$n) [expr {$y0 + 0.5 + $pitch * $i}]}
        incr i
    }
    return [expr {$y0 + 0.5 + $pitch * $i + 0.2}]
}

# Drop from a second-metal point (or third, or fourth) to a net's track on third metal
proc drop {ch net x y {from 2}} {
    global TRK SPAN
    set yt $TRK($ch,$net)
    if {$from < 3} {vias $x $y $from 3}
    if {$from == 4} {vias $x $y 3 4}
    vwire metal3 $x $y $yt
    vias $x $yt 3 4
    lappend SPAN($ch,$net) $x
    record $net $x $y $yt
}
proc tracks {} {
    global TRK SPAN
    # Run each grounded wire along the whole of its channel
    foreach key [array names TRK] {
        lassign [split $key ,] ch net
        if {![string match g* $net]} continue
        set xs {}
        foreach k [array names SPAN $ch,*] {lappend xs {*}$SPAN($k)}
        lappend SPAN($key) {*}$xs
    }
    foreach key [array names SPAN] {
        set xs [lsort -real $SPAN($key)]
        hwire metal4 $TRK($key) [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}]
    }
}

# Label a port on a metal at a point
proc pin {net layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}

# Connect a net's tracks in several channels with a third-metal riser at x
proc riser {net x chs} {
    global TRK SPAN RX
    lappend RX($net) $x
    set ys {}
    foreach ch $chs {
        lappend ys $TRK($ch,$net)
        vias $x $TRK($ch,$net) 3 4
        lappend SPAN($ch,$net) $x
    }
    set ys [lsort -real $ys]
    vwire metal3 $x [lindex $ys 0] [lindex $ys end]
    record $net $x [lindex $ys 0] [lindex $ys end]
}

# Keep every third-metal run so that two nets that touch are reported
set RUNS {}
proc record {net x y1 y2} {
    global RUNS
    lappend RUNS [list $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
}
proc check_runs {} {
    global RUNS block
    set n [llength $RUNS]
    set bad 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $RUNS $i] na xa a1 a2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $RUNS $j] nb xb b1 b2
            if {$na eq $nb} continue
            if {abs($xa - $xb) < 0.75 && $a1 < $b2 + 0.5 && $b1 < $a2 + 0.5} {
                puts "$block: third-metal clash of $na and $nb at x $xa, $xb"
                incr bad
            }
        }
    }
    return $bad
}

# Find the next x, stepping from x by dx, where a third-metal run from y1 to y2 touches nothing
proc freex {x dx y1 y2} {
    global RUNS
    while 1 {
        set ok 1
        foreach r $RUNS {
            lassign $r net xr r1 r2
            if {abs($xr - $x) < 0.75 && $r1 < $y2 + 0.5 && $y1 < $r2 + 0.5} {set ok 0; break}
        }
        if {$ok} {return $x}
        set x [expr {$x + $dx}]
    }
}

# Width of a transistor's abutment box
proc fetwidth {l nf} {expr {$nf * ($l + 0.29) + 1.14}}

# Third-metal drops of a device centred at c, as column and net: drain left, gate in the middle,
# source right
proc dropxs {c d g s} {
    set xs [list [expr {$c - 0.8}] $d $c $g]
    if {$s ne ""} {lappend xs [expr {$c + 0.8}] $s}
    return $xs
}

# Step c right until no drop of an NMOS (from yn up to its track in channel C) or a PMOS (from
# yp down) touches a third-metal run of another net. A run of the drop's own net is passed over
# in the drop's column only, or anywhere with own "anywhere".
proc freeplace {c nspec pspec {own column}} {
    global RUNS TRK yn yp
    while 1 {
        set ok 1
        foreach {y spec} [list $yn $nspec $yp $pspec] {
            if {$spec eq ""} continue
            lassign $spec name w l nf d g s
            foreach {xd net} [dropxs $c $d $g $s] {
                set y1 [expr {min($y, $TRK(C,$net))}]
                set y2 [expr {max($y, $TRK(C,$net))}]
                foreach r $RUNS {
                    lassign $r other xr r1 r2
                    if {$other eq $net && ($own eq "anywhere" || abs($xr - $xd) < 0.01)} continue
                    if {abs($xr - $xd) < 0.75 && $r1 < $y2 + 0.5 && $y1 < $r2 + 0.5} {set ok 0; break}
                }
                if {!$ok} break
            }
            if {!$ok} break
        }
        if {$ok} {return $c}
        set c [expr {$c + 0.05}]
    }
}

# Strap one diffusion column at height y on second metal, out to x; the strap ends at the
# column's edge, so that two straps of a short finger keep their spacing
proc hstrap {name i y x} {
    set xc [col $name $i]
    colvia $xc $y
    if {$x < $xc} {
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$xc + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal2 [expr {$xc - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    return $y
}

# NMOS centred at c below channel C, bottom at yn: drain up from the top of the diffusion, gate
# up, source to the ring or up from the bottom of the diffusion. Spec is the name, the width and
# length of a finger, fingers, drain, gate and source ("" for the supply).
proc nmos {c spec} {
    global yn
    lassign $spec name w l nf d g s
    set x [expr {$c - [fetwidth $l $nf] / 2.0}]
    set right [fet $name $x $yn sky130_fd_pr__nfet_01v8 $w $l $nf 0]
    ringline [expr {$x + 0.3}] [expr {$right - 0.3}] $yn
    set hw [expr {$w / 2.0}]
    set yd [expr {$w < 0.6 ? [cy $name] : [cy $name] + $hw - 0.16}]
    drop C $d [expr {$c - 0.8}] [hstrap $name 0 $yd [expr {$c - 0.8}]]
    drop C $g $c [gatey $name] 3
    vias $c [gatey $name] 1 3
    set xs [col $name 1]
    set ys [expr {$w < 0.6 ? [cy $name] : [cy $name] - $hw + 0.16}]
    if {$s eq ""} {
        colvia $xs $ys
        vwire metal2 $xs $yn [expr {$ys + 0.16}] 0.26
        vias $xs $yn 1 2
    } else {
        drop C $s [expr {$c + 0.8}] [hstrap $name 1 $ys [expr {$c + 0.8}]]
    }
    return $right
}

# PMOS centred at c above channel C, bottom at yp: drain down from the bottom of the diffusion,
# gate down from both gate bars, since each finger of a multi-finger device has its gate contact
# on one side only; sources tied to the top of the ring at the outer columns
proc pmos {c spec} {
    global yp D
    lassign $spec name w l nf d g s
    set x [expr {$c - [fetwidth $l $nf] / 2.0}]
    set right [device $name $x $yp sky130_fd_pr__pfet_01v8 w $w l $l nf $nf guard 1 viagt 100]
    set D($name,w) $w
    set D($name,l) $l
    set D($name,nf) $nf
    set D($name,p) [expr {$l + 0.29}]
    gatebars $name
    ringline [expr {$x + 0.3}] [expr {$right - 0.3}] $yp
    set hw [expr {$w / 2.0}]
    if {$nf == 1} {
        drop C $d [expr {$c - 0.8}] [hstrap $name 0 [expr {[cy $name] - $hw + 0.16}] [expr {$c - 0.8}]]
    } else {
        drop C $d [expr {$c - 0.8}] [strap $name 1 lower [expr {$c - 0.8}]]
    }
    set yg [expr {[cy $name] - $hw - 0.33}]
    vias $c $yg 1 3
    if {$nf > 1} {
        vias $c [gatey $name] 1 3
        set yg [gatey $name]
    }
    drop C $g $c $yg 3
    set yt [ab $name 3]
    set ys [expr {[cy $name] + $hw - 0.16}]
    if {$s ne ""} {
        drop C $s [expr {$c + 0.8}] [hstrap $name 1 $ys [expr {$c + 0.8}]]
    } elseif {$nf == 1} {
        colvia [col $name 1] $ys
        vwire metal2 [col $name 1] [expr {$ys - 0.16}] $yt 0.26
        vias [col $name 1] $yt 1 2
    } else {
        set ys [strap $name 0 upper]
        foreach i [list 0 $nf] {
            vwire metal2 [col $name $i] $ys $yt 0.26
            vias [col $name $i] $yt 1 2
        }
    }
    return $right
}

# Complementary pairs from c, each pair centred on one column so that drops of the same net
# coincide, 0.6 um apart; returns the right end
proc pairrow {c pairs own} {
    foreach {n p} $pairs {
        set wn [fetwidth [lindex $n 2] [lindex $n 3]]
        set wp [fetwidth [lindex $p 2] [lindex $p 3]]
        set c [freeplace [expr {$c + max($wn, $wp) / 2.0}] $n $p $own]
        nmos $c $n
        pmos $c $p
        set c [expr {$c + max($wn, $wp) / 2.0 + 0.6}]
    }
    return $c
}

# Transmission gate: nfet, then pfet 1 um to its right; returns the points of its terminals
proc tgate {name x y lvt {exit top}} {
    global D T
    if {$lvt} {
        set right [fet ${name}_n $x $y sky130_fd_pr__nfet_01v8_lvt 4 0.15 1]
        fet ${name}_p [expr {$right + 1.0}] $y sky130_fd_pr__pfet_01v8_lvt 4 0.35 1
        set w 4
    } else {
        set right [fet ${name}_n $x $y sky130_fd_pr__nfet_01v8 3 0.18 1]
        fet ${name}_p [expr {$right + 1.0}] $y sky130_fd_pr__pfet_01v8 3 0.18 1
        set w 3
    }
    set n ${name}_n
    set p ${name}_p
    set xn [cx $n]
    set xp [cx $p]
    set ya [expr {[cy $n] + $w / 2.0 - 0.2}]
    set yb [expr {[cy $n] - $w / 2.0 + 0.2}]

    # Join side a over both devices, out to the left
    foreach d [list $n $p] {colvia [col $d 0] $ya}
    rect metal2 [expr {$xn - 0.8 - 0.2}] [expr {$ya - 0.13}] [expr {[col $p 0] + 0.16}] [expr {$ya + 0.13}]
    set T($name,a) [list [expr {$xn - 0.8}] $ya]

    # Join side b, out to the right
    foreach d [list $n $p] {colvia [col $d 1] $yb}
    rect metal2 [expr {[col $n 1] - 0.16}] [expr {$yb - 0.13}] [expr {$xp + 0.8 + 0.2}] [expr {$yb + 0.13}]
    set T($name,b) [list [expr {$xp + 0.8}] $yb]

    if {$exit eq "low"} {
        set T($name,on) [lowgate $n]
        set T($name,on_b) [lowgate $p]
    } else {
        set T($name,on) [list [gate $n 0] [gatey $n]]
        set T($name,on_b) [list [gate $p 0] [gatey $p]]
    }

    # Tie the rings
    set yr [ab $n 1]
    vias [expr {$xn + 0.8}] $yr 1 2
    set T($name,vss) [list [expr {$xn + 0.8}] $yr]
    set yr [ab $p 1]
    vias [expr {$xp - 0.8}] $yr 1 2
    set T($name,vdd) [list [expr {$xp - 0.8}] $yr]
    return [expr {[ab $p 2]}]
}

# Drop a tgate terminal to a channel
proc tdrop {ch net name term} {
    global T
    lassign $T($name,$term) x y
    drop $ch $net $x $y [expr {$term in {on on_b} ? 3 : 2}]
}

