# Switch driver layout

# Start an empty top cell
drc off
units internal
cellname rename (UNNAMED) driver
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
puts "driver: drawing into $out"

set block driver
source [file join [file dirname [info script]] draw.tcl]

# Width of a transistor's abutment box
proc fetwidth {l nf} {expr {$nf * ($l + 0.29) + 1.14}}

# Third-metal drops of a device centred at c, as column and net: drain left, gate in the middle,
# source right
proc dropxs {c d g s} {
    set xs [list [expr {$c - 0.8}] $d $c $g]
    if {$s ne ""} {lappend xs [expr {$c + 0.8}] $s}
    return $xs
}

# Step c right until no drop touches a third-metal run of another net; drops from the NMOS row
# run up from yn to their tracks, those from the PMOS row down from yp
proc freeplace {c pair} {
    global RUNS TRK yn yp
    while 1 {
        set ok 1
        foreach {y spec} [list $yn [lindex $pair 0] $yp [lindex $pair 1]] {
            lassign $spec name w l nf d g s
            foreach {xd net} [dropxs $c $d $g $s] {
                set y1 [expr {min($y, $TRK(C,$net))}]
                set y2 [expr {max($y, $TRK(C,$net))}]
                foreach r $RUNS {
                    lassign $r other xr r1 r2
                    if {$other eq $net} continue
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

# Strap one diffusion column at height y on second metal, out to x; returns y
proc hstrap {name i y x} {
    set xc [col $name $i]
    colvia $xc $y
    rect metal2 [expr {min($x, $xc) - 0.16}] [expr {$y - 0.13}] [expr {max($x, $xc) + 0.16}] [expr {$y + 0.13}]
    return $y
}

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

# Place the pairs in signal order
set c $x0
foreach {n p} $pairs {
    set wn [fetwidth [lindex $n 2] [lindex $n 3]]
    set wp [fetwidth [lindex $p 2] [lindex $p 3]]
    set c [freeplace [expr {$c + max($wn, $wp) / 2.0}] [list $n $p]]

    # NMOS: drain strap at the top of the diffusion, gate up, source to the ring or out on the
    # right from the bottom of the diffusion. The two straps of a short single finger sit at
    # different heights, since their ends come within 0.12 um.
    lassign $n name w l nf d g s
    set x [expr {$c - $wn / 2.0}]
    set right [fet $name $x $yn sky130_fd_pr__nfet_01v8 $w $l $nf 0]
    ringline [expr {$x + 0.3}] [expr {$right - 0.3}] $yn
    set hw [expr {$w / 2.0}]
    set yd [expr {$w < 0.6 ? [cy $name] : [cy $name] + $hw - 0.16}]
    drop C $d [expr {$c - 0.8}] [hstrap $name 0 $yd [expr {$c - 0.8}]]
    drop C $g [gate $name 0] [gatey $name] 3
    set xs [col $name 1]
    set ys [expr {$w < 0.6 ? [cy $name] : [cy $name] - $hw + 0.16}]
    if {$s eq ""} {
        colvia $xs $ys
        vwire metal2 $xs $yn [expr {$ys + 0.16}] 0.26
        vias $xs $yn 1 2
    } else {
        drop C $s [expr {$c + 0.8}] [hstrap $name 1 $ys [expr {$c + 0.8}]]
    }

    # PMOS: drain strap at the bottom, gate down from the middle of the lower gate bar, source
    # tied to the top of its ring or out on the right
    lassign $p name w l nf d g s
    set x [expr {$c - $wp / 2.0}]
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
    # Each finger of a two-finger device has its gate contact on one side only, so the gate
    # leaves from the upper bar through the lower one
    set yg [expr {[cy $name] - $hw - 0.33}]
    vias $c $yg 1 3
    if {$nf == 2} {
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
        foreach i {0 2} {
            vwire metal2 [col $name $i] $ys $yt 0.26
            vias [col $name $i] $yt 1 2
        }
    }
    set c [expr {$c + max($wn, $wp) / 2.0 + 0.6}]
}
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
set clashes [check_runs]
puts "driver: $clashes third-metal clashes, [format %.2f $xend] x [format %.2f $ytop] um"
select top cell
gds write $out/driver.gds
puts "driver: wrote $out/driver.gds"
quit -noprompt
