# ota_core layout

# Start an empty top cell
source [file join [file dirname [info script]] draw.tcl]
begin ota_core

# Channel controls under the select row
set y 0.0
foreach k {1 2 3 4} {channel C0 $y [list sel${k}_e sel${k}_e_b sel${k}_l sel${k}_l_b]}
set top0 [channel C0 $y {- - - - vss vdd rst_l rst_l_b}]

# Select switches in channel order, a reset switch before channels 2 and 4 under the OTA. The two
# see the same neighbours, so that rst_l couples alike into sn and sp: 0.1 fF more on one side
# gave a bus residue of 1e-3.
set yrow [expr {$top0 + 0.6}]
set x 3.0
foreach k {1 2 3 4} {
    if {$k in {2 4}} {
        set x [expr {[tgate [expr {$k == 2 ? "rstp" : "rstn"}] $x $yrow 0] + 1.8}]
    }
    foreach side {sn sp op on} {
        set lvt [expr {$side in {op on}}]
        set x [expr {[tgate s$k$side $x $yrow $lvt] + 1.2}]
    }
    set x [expr {$x + 0.6}]
}
set xright [expr {$x + 2.2}]
set top [expr {$yrow + 6.0}]

# Bus channel: each summing bus faces its output bus across a grounded wire
set ybus [expr {$top + 0.4}]
set top1 [channel C1 $ybus {vdd vss sn g1 op g2 on g3 sp g4}]
foreach k {1 2 3 4} {
    foreach side {sn sp op on} {
        set s s$k$side
        set e [expr {$side in {sn sp} ? "e" : "l"}]
        tdrop C1 $side $s a
        tdrop C0 sel${k}_$e $s on
        tdrop C0 sel${k}_${e}_b $s on_b
        tdrop C0 vss $s vss
        tdrop C0 vdd $s vdd
        lassign $T($s,b) xb yb
        vias $xb $yb 2 3
        vwire metal3 $xb 0 $yb
        record c$k$side $xb 0 $yb
        pin c$k$side metal3 $xb 0.2
    }
}
foreach {s a b} {rstp op sn rstn on sp} {
    tdrop C1 $a $s a
    tdrop C1 $b $s b
    tdrop C0 rst_l $s on
    tdrop C0 rst_l_b $s on_b
    tdrop C0 vss $s vss
    tdrop C0 vdd $s vdd
}

# Tie the grounded wires to vss at the left edge, and the supplies between the channels
set x 1.0
riser vss $x {C0 C1}
foreach g {g1 g2 g3 g4} {
    vias $x $TRK(C1,$g) 3 4
    lappend SPAN(C1,$g) $x
}
vwire metal3 $x $TRK(C1,vss) $TRK(C1,g4)
record vss $x $TRK(C1,vss) $TRK(C1,g4)
riser vdd 1.8 {C0 C1}

# Device on its own: drain out on the left, source to the ring, gate up from the last finger.
# With an even number of fingers the drain takes the inner columns, and every source column is
# tied to the ring.
proc single {name ch drain gate {source ""}} {
    global D
    set nf $D($name,nf)
    set inner [expr {$nf % 2 == 0}]
    set xd [expr {min([col $name $inner], [cx $name] - 0.8)}]
    set y [strap $name $inner upper $xd]
    drop $ch $drain $xd $y
    if {$source eq ""} {
        strap $name [expr {1 - $inner}] lower
        for {set i [expr {1 - $inner}]} {$i <= $nf} {incr i 2} {tiedown $name [col $name $i] lower}
    } else {
        set xs [expr {max([col $name 1], [cx $name] + 0.8)}]
        set y [strap $name 1 lower "" $xs]
        drop $ch $source $xs $y
    }
    drop $ch $gate [gate $name [expr {$nf - 1}]] [gatey $name] 3
}

# Output stage: M6p and M6n as 13-finger quarters, ABBA by row and by column, with the
# vref branch's copies M6rp and M6rn as 4-finger pieces in the middle column; fingers of w6 by l6
set w6 1.5
set l6 3
set ym [expr {$top1 + 0.8}]
set xc [expr {$xright / 2.0}]
set wq [fetwidth $l6 13]
set rows {{p rp n} {n rn p} {n rn p} {p rp n}}
set dcol {2 4 8 10}

# Shift the block until its drains drop into the bus channel clear of the switches' runs
set x0 [expr {$xc - $wq - [fetwidth $l6 4] / 2.0 - 1.0}]
while 1 {
    set xs {}
    foreach i $dcol {
        foreach base [list $x0 [expr {$x0 + $wq + [fetwidth $l6 4]}]] {lappend xs [expr {$base + 0.57 + $i * ($l6 + 0.29)}]}
    }
    set ok 1
    foreach x $xs {if {[freex $x 0.1 $TRK(C1,sn) $ym] != $x} {set ok 0}}
    if {$ok} break
    set x0 [expr {$x0 + 0.1}]
}
set gfin {3 5 7 9}
set rcol {1 3 0 4}
set y $ym
for {set r 0} {$r < 4} {incr r} {
    set x $x0
    foreach s [lindex $rows $r] side {l c r} {
        set m m6${s}_$r$side
        if {$s in {rp rn}} {
            set x [fet $m $x $y sky130_fd_pr__nfet_01v8 $w6 $l6 4 0]
            set yd [strap $m 1 upper [col $m 0] [col $m 4]]
            set G($m,d) [list [col $m [lindex $rcol $r]] $yd dr]
            strap $m 0 lower
            foreach i {0 2 4} {tiedown $m [col $m $i] lower}
            set G($m) [list [gate $m $r] [gatey $m] d1[string index $s 1]]
            continue
        }
        set x [fet $m $x $y sky130_fd_pr__nfet_01v8 $w6 $l6 13 0]
        set h [expr {[ab $m 3] - [ab $m 1]}]
        set yd [strap $m 0 upper]
        drop C1 o$s [col $m [lindex $dcol $r]] $yd
        strap $m 1 lower
        foreach i {1 7 13} {tiedown $m [col $m $i] lower}
        set G($m) [list [gate $m [lindex $gfin $r]] [gatey $m] d1$s]
    }
    ringline [expr {$x0 + 0.3}] [expr {$x - 0.3}] $y
    set y [expr {$y + $h}]
}
# The ring's vss drop, clear of the output buses' runs in the bus channel
set xv [freex [expr {$x0 + 1.0}] 0.1 $TRK(C1,vss) $ym]
vias $xv $ym 1 2
drop C1 vss $xv $ym
set top2 [channel C2 [expr {$y + 0.2}] {d1p d1n dr vss}]
foreach m [array names G] {
    lassign $G($m) x yg net
    drop C2 $net $x $yg [expr {[string match *,d $m] ? 2 : 3}]
}

# Place a row of transistors 0.6 um apart, bottoms aligned, rings joined on first metal;
# devices of unequal height cannot share a ring, since their tap contacts would overlap in part.
set gap 0.6
proc row {x y model list} {
    global gap
    set x1 $x
    foreach {name w l nf} $list {
        set right [fet $name $x $y $model $w $l $nf 0]
        ringline [expr {$x + 0.3}] [expr {$right - 0.3}] $y
        set x [expr {$right + $gap}]
    }
    rect metal1 $x1 [expr {$y - 0.115}] [expr {$x - $gap}] [expr {$y + 0.115}]
    return [expr {$x - $gap}]
}

# First stage, NMOS: loads about their mirror, sense pair outside them, pd clamps outermost,
# the servo amplifier's mirror at the left end
set yn [expr {$top2 + 0.6}]
set nrow {mv3 1 2 1  mv4 1 2 1  mx5 0.42 0.5 1  mx4 0.42 0.5 1  mx7 0.42 0.5 1  mx9 0.42 0.5 1
          ms1 1 2 2  m3 1.5 6 8  m3d 1.5 6 1  m4 1.5 6 8
          ms2 1 2 2  mx10 0.42 0.5 1  mx8 0.42 0.5 1  mx6 0.42 0.5 1}
set wn 0
foreach {name w l nf} $nrow {set wn [expr {$wn + [fetwidth $l $nf] + $gap}]}
set xn0 [expr {$xc - $wn / 2.0}]
set xn1 [row $xn0 $yn sky130_fd_pr__nfet_01v8 $nrow]
set hn 0
foreach {name w l nf} $nrow {set hn [expr {max($hn, [ab $name 3] - $yn)}]}

# Channels of the first stage: C3 takes the NMOS row from below, C4 the PMOS row from above
set top3 [channel C3 [expr {$yn + $hn + 0.4}] {vss sn g1 op d1p d1n cs vb3 vref vm pd on g2 sp}]
set top4 [channel C4 $top3 {vss vdd d1p d1n cs vb3 vref vm vt dr vcm tail ibias pd_b sp sn vc}]
foreach {name d g} {mv3 vm vm  mv4 vref vm  mx5 d1p pd  mx4 vb3 pd  mx7 sp pd  mx9 op pd  m3 d1p vb3  m3d vb3 vb3
                    m4 d1n vb3  mx10 on pd  mx8 sn pd  mx6 d1n pd} {
    single $name C3 $d $g
}
foreach {name g} {ms1 d1p ms2 d1n} {
    set y [strap $name 1 upper]
    drop C3 cs [col $name 1] $y
    strap $name 0 lower
    foreach i {0 2} {tiedown $name [col $name $i] lower}
    drop C3 $g [gate $name 0] [gatey $name] 3
}
rect metal1 $xn1 [expr {$yn - 0.115}] [expr {$xn1 + 0.6}] [expr {$yn + 0.115}]
vias [expr {$xn1 + 0.4}] $yn 1 2
drop C3 vss [expr {$xn1 + 0.4}] $yn

# First stage, PMOS: pd clamps, sense mirror, the tail's halves about the bias mirror with fingers
# as wide as its one, the lower row of the input pair's quad, then the servo amplifier's pair and tail
# Each of the input pair's eight pieces is one finger of w1 by l1, a quarter of M1 or M2
set w1 9.2
set l1 1.15
set yp [expr {$top4 + 0.6}]
set prow [list mx1 0.42 0.5 1  mx2 0.42 0.5 1  mx3 0.42 0.5 1  mxc 0.42 0.5 1  mx11 0.42 0.5 1 \
          mpd 4 1 1  mpm 4 1 1 \
          mta 8 1 4  mb 8 1 1  mtb 8 1 4 \
          m1a $w1 $l1 1  m2a $w1 $l1 1  m2b $w1 $l1 1  m1b $w1 $l1 1  mv1 2 1 1  mvt 1 1 1  mv2 2 1 1]
set wp 2.0
foreach {name w l nf} $prow {set wp [expr {$wp + [fetwidth $l $nf] + $gap}]}
set xp0 [expr {$xc - $wp / 2.0}]
set xp1 [row $xp0 $yp sky130_fd_pr__pfet_01v8 [lrange $prow 0 27]]
set xr1 $xp1
set xl0 [expr {$xp1 + 2.0}]
set xp1 [row $xl0 $yp sky130_fd_pr__pfet_01v8_lvt [lrange $prow 28 end]]
set hp 0
foreach {name w l nf} $prow {set hp [expr {max($hp, [ab $name 3] - $yp)}]}

# Merge the wells of the PMOS row across its gaps
rect nwell [expr {$xp0 - 0.265}] [expr {$yp - 0.265}] [expr {$xp1 + 0.265}] [expr {$yp + $hp + 0.265}]

# Pull every PMOS terminal down into the main channel; the pd clamp of vc goes to the CMFB channel
foreach {name d g s} {mx1 ibias pd_b ""  mx2 cs pd_b ""  mx3 vref pd_b ""  mxc vc pd_b ""  mx11 dr pd_b ""  mpd cs cs ""  mpm vb3 cs ""
                      mta tail ibias ""  mb ibias ibias ""  mtb tail ibias ""  mv1 vm dr vt  mvt vt ibias ""  mv2 vref vcm vt} {
    single $name C4 $d $g $s
}
# Drop each input-pair piece's drain, tail and gate into a channel
proc pair_row {chan pieces} {
    foreach {name d g} $pieces {
        set y [strap $name 1 upper]
        drop $chan $d [col $name 1] $y
        set y [strap $name 0 lower]
        drop $chan tail [col $name 0] $y
        drop $chan $g [gate $name 0] [gatey $name] 3
    }
}
pair_row C4 {m1a d1p sp  m2a d1n sn  m2b d1n sn  m1b d1p sp}
foreach x [list $xr1 $xp1] {
    rect metal1 $x [expr {$yp - 0.115}] [expr {$x + 0.6}] [expr {$yp + 0.115}]
    set x [expr {$x + 0.4}]
    vias $x $yp 1 2
    drop C4 vdd $x $yp
}

# Input pair as a common-centroid quad: ABBA in the main row, BAAB in a row of its own above it,
# whose terminals go up into C5 and join C4 through short links mirrored beside the quad
set yq [expr {$yp + $hp + 0.6}]
set xq0 [ab m1a 0]
set xq1 [row $xq0 $yq sky130_fd_pr__pfet_01v8_lvt [list m2c $w1 $l1 1  m1c $w1 $l1 1  m1d $w1 $l1 1  m2d $w1 $l1 1]]
set hq [expr {[ab m2c 3] - $yq}]
rect nwell [expr {$xq0 - 0.265}] [expr {$yp + $hp - 0.5}] [expr {$xq1 + 0.265}] [expr {$yq + $hq + 0.265}]
set top5 [channel C5 [expr {$yq + $hq + 0.4}] {d1p sp tail sn d1n vss vdd vc vref dr op on}]
pair_row C5 {m2c d1n sn  m1c d1p sp  m1d d1p sp  m2d d1n sn}
rect metal1 $xq1 [expr {$yq - 0.115}] [expr {$xq1 + 0.6}] [expr {$yq + 0.115}]
vias [expr {$xq1 + 0.4}] $yq 1 2
drop C5 vdd [expr {$xq1 + 0.4}] $yq
foreach {net x dx} [list d1p [expr {$xq0 - 1.0}] -0.2  sp [expr {$xq0 - 1.0}] -0.2  tail [expr {$xq0 - 1.0}] -0.2 \
                         d1n [expr {$xq1 + 1.0}] 0.2  sn [expr {$xq1 + 1.0}] 0.2  tail [expr {$xq1 + 1.0}] 0.2] {
    set y1 [expr {min($TRK(C4,$net), $TRK(C5,$net))}]
    set y2 [expr {max($TRK(C4,$net), $TRK(C5,$net))}]
    riser $net [freex $x $dx $y1 $y2] {C4 C5}
}

# Give the quad's tracks in C5 one span, so that sp and sn couple alike to tail and to the drains
set xs [lsort -real [concat $RX(d1p) $RX(sp) $RX(tail) $RX(sn) $RX(d1n)]]
foreach net {d1p sp tail sn d1n} {lappend SPAN(C5,$net) [lindex $xs 0] [lindex $xs end]}

# Second-stage sources: M7p and M7n interdigitated in pieces of two and three fingers, the sides
# swapped in the mirror image about the vref branch's copy M7r, so that both have one centroid
set y7 [expr {$top5 + 0.6}]
set pieces {p 2  n 2  p 2  n 2  p 2  n 3  r 4  p 3  n 2  p 2  n 2  p 2  n 2}
set fw7 8
set l7 2
set w7 0
foreach {s nf} $pieces {set w7 [expr {$w7 + [fetwidth $l7 $nf]}]}
set x [expr {$xc - $w7 / 2.0}]
set i 0
set m7 {}
foreach {s nf} $pieces {
    set m m7${s}_$i
    set x [fet $m $x $y7 sky130_fd_pr__pfet_01v8 $fw7 $l7 $nf 0]
    lappend m7 $m $s
    incr i
}
ringline [expr {[ab m7p_0 0] + 0.3}] [expr {$x - 0.3}] $y7

# Strap the drains of each side at its own height over the whole row, the sources below
array set dy {p 1.84 n 1.2 r 0.56}
array set dnet {p op n on r dr}
foreach {m s} $m7 {
    for {set c 1} {$c <= $D($m,nf)} {incr c 2} {
        lappend DX($s) [col $m $c]
        colvia [col $m $c] [expr {[cy $m] + $dy($s)}]
    }
    strap $m 0 lower
    tiedown $m [col $m 0] lower
}
foreach s {p n r} {
    set xs [lsort -real $DX($s)]
    hwire metal2 [expr {[cy m7p_0] + $dy($s)}] [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] 0.26
}

# Join the gate bars of each group of vc pieces
foreach {a b} {m7p_0 m7n_5  m7p_7 m7n_12} {
    set y [expr {[cy $a] + $fw7 / 2.0}]
    rect metal1 [finger $a 0] [expr {$y + 0.2}] [finger $b [expr {$D($b,nf) - 1}]] [expr {$y + 0.46}]
}

# Take the drains, gates and ring down into C5 at mirrored places
foreach {m s} {m7p_0 p  m7n_1 n  m7p_11 p  m7n_12 n  m7r_6 r} {
    drop C5 $dnet($s) [col $m 1] [expr {[cy m7p_0] + $dy($s)}]
}
drop C5 vc [gate m7n_3 0] [gatey m7n_3] 3
drop C5 vc [gate m7p_9 1] [gatey m7p_9] 3
drop C5 vref [gate m7r_6 3] [gatey m7r_6] 3
foreach {m c} {m7p_0 0  m7n_12 2} {
    vias [col $m $c] [ab $m 1] 1 2
    drop C5 vdd [col $m $c] [ab $m 1]
}
rect nwell [expr {[ab m7p_0 0] - 0.265}] [expr {$y7 - 0.265}] [expr {[ab m7n_12 2] + 0.265}] [expr {[ab m7n_12 3] + 0.265}]

# Width of a capacitor's abutment box, n units of side w a row, each unit's bottom-plate contact
# reaching 1.46 um past its right side and the kit's 1.2 um after that
proc mimwidth {w n} {expr {$n * ($w + 0.4) + ($n - 1) * (1.46 + 1.2)}}

# Place a capacitor as the kit draws it, n units by n with lower left at x, y. The kit joins the
# units of each column on fourth metal, and the columns join in the channels. It gives the array
# the abutment box of its last unit, the upper right, so the array is placed from that unit.
# Returns the right side of the array's abutment box.
proc mim {name x y w {n 1}} {
    global D
    set side [expr {$w + 0.4}]
    set pitchx [expr {$side + 1.46 + 1.2}]
    set pitchy [expr {$side + 1.2}]
    set params [list w $w l $w nx $n ny $n]
    device $name [expr {$x + ($n - 1) * $pitchx}] [expr {$y + ($n - 1) * $pitchy}] sky130_fd_pr__cap_mim_m3_1 {*}$params

    # Keep the columns' centres and the array's box
    set D($name,w) $w
    set D($name,xs) {}
    for {set i 0} {$i < $n} {incr i} {lappend D($name,xs) [expr {$x + $i * $pitchx + $side / 2.0}]}
    set D($name,ab) [list $x $y [expr {$x + [mimwidth $w $n]}] [expr {$y + ($n - 1) * $pitchy + $side}]]
    return [ab $name 2]
}

# Take a capacitor's bottom plate into a channel from its lower or upper row, at two points under
# or over each column
proc capbottom {name ch net side} {
    global D
    set h [expr {$D($name,w) / 4.0}]
    set y [expr {$side eq "lower" ? [ab $name 1] : [ab $name 3]}]
    foreach x $D($name,xs) {
        drop $ch $net [expr {$x + $h}] $y 3
        drop $ch $net [expr {$x - $h}] $y 3
    }
}

# Take a capacitor's top plate up into a channel over each column of its upper row; the via off the
# plate keeps 1.34 um from the MIM layer (capm.11)
proc captop {name ch net} {
    global D
    set y [ab $name 3]
    set ye [expr {$y + 1.6}]
    foreach xt $D($name,xs) {
        rect metal4 [expr {$xt - 0.5}] [expr {$y - 1.0}] [expr {$xt + 0.5}] [expr {$ye + 0.2}]
        drop $ch $net $xt $ye 4
    }
}

# Output loads in a row of their own over the second stage, the same way round so that they match
set loadside 24
set yload [expr {[ab m7p_0 3] + 1.0}]
set x [expr {$xc - [mimwidth $loadside 2] - 1.75}]
foreach name {clp cln} {
    set x [expr {[mim $name $x $yload $loadside 2] + 3.5}]
}
set top6 [channel C6 [expr {[ab clp 3] + 2.2}] {vss op on dr d1p d1n}]

# Take both plates of each load up into C6
foreach {name top} {clp op  cln on} {
    capbottom $name C6 vss upper
    captop $name C6 $top
}

# Miller capacitors and nulling resistors mirrored about the vref branch's capacitor
set yc [expr {$top6 + 0.8}]
set rzlength 3.0
set caps {rzp res 0 0  ccp cap 30 2  ccr cap 16 1  ccn cap 30 2  rzn res 0 0}
set wc 0
foreach {name kind w n} $caps {set wc [expr {$wc + ($kind eq "res" ? 1.82 : [mimwidth $w $n]) + 3.5}]}
set x [expr {$xc - $wc / 2.0}]
foreach {name kind w n} $caps {
    if {$kind eq "res"} {
        set x [expr {[device $name $x $yc sky130_fd_pr__res_high_po_0p69 l $rzlength viagb 100] + 3.5}]
    } else {
        set x [expr {[mim $name $x $yc $w $n] + 3.5}]
    }
}
set ytop 0
foreach {name kind w n} $caps {set ytop [expr {max($ytop, [ab $name 3])}]}
set top7 [channel C7 [expr {$ytop + 2.2}] {zp zn vref vss vdd vcm vc op on rtp rbp rtn rbn
                                           cma_e cma_e_b cma_l cma_l_b cmb_e cmb_e_b cmb_l cmb_l_b}]

# Take each capacitor's bottom plate down into C6 and its top plate up into C7
foreach {name bottom top} {ccp op zp  ccn on zn  ccr dr vref} {
    capbottom $name C6 $bottom lower
    captop $name C7 $top
}

# Resistor ends, whose contacts sit 1 um past the body: d1p or d1n down, zp or zn up, guard ring
# to vss
set reach [expr {$rzlength / 2.0 + 1.0}]
foreach {name low high} {rzp d1p zp  rzn d1n zn} {
    set x [cx $name]
    set y [cy $name]
    vias $x [expr {$y - $reach}] 1 3
    drop C6 $low $x [expr {$y - $reach}] 3
    vias $x [expr {$y + $reach}] 1 3
    drop C7 $high $x [expr {$y + $reach}] 3
    set xr [expr {$x + 0.8}]
    vias $xr [ab $name 1] 1 2
    drop C6 vss $xr [ab $name 1]
}

# CMFB switches, mirrored about the two dummies on vc. The controls of the switches on vc leave
# from the lower gate bars into C7 and vc goes up into C8, so that no control runs over vc: a
# control edge coupled onto vc shifts the output common mode (2.7 fF from cmb_e_b gave -4 mV).
set ys [expr {$top7 + 0.6}]
set cmsw {bpb rbp op cmb_l  apb rbp vcm cma_l  bpt rtp vc cmb_e  apt rtp vref cma_e  dummies - - -
          ant rtn vref cma_e  bnt rtn vc cmb_e  anb rbn vcm cma_l  bnb rbn on cmb_l}
set wsw [expr {8 * 5.6 + 2 * 3.6}]
set x [expr {$xc - $wsw / 2.0}]
set up {}
foreach {name a b ctl} $cmsw {
    if {$name eq "dummies"} {
        foreach m {mdp mdn} {
            set x [expr {[fet $m $x $ys sky130_fd_pr__nfet_01v8 2 0.18 1] + 2.0}]
            set y [strap $m 0 upper [expr {[cx $m] - 0.8}] [col $m 1]]
            colvia [col $m 1] $y
            vias [expr {[cx $m] - 0.8}] $y 2 3
            lappend up [expr {[cx $m] - 0.8}] $y
            drop C7 cmb_e_b {*}[lowgate $m] 3
            vias [expr {[cx $m] + 0.8}] [ab $m 1] 1 2
            drop C7 vss [expr {[cx $m] + 0.8}] [ab $m 1]
        }
        continue
    }
    set x [expr {[tgate $name $x $ys 0 [expr {$b eq "vc" ? "low" : "top"}]] + 1.2}]
    tdrop C7 $a $name a
    if {$b eq "vc"} {
        lassign $T($name,b) xb yb
        vias $xb $yb 2 3
        lappend up $xb $yb
    } else {
        tdrop C7 $b $name b
    }
    tdrop C7 $ctl $name on
    tdrop C7 ${ctl}_b $name on_b
    tdrop C7 vss $name vss
    tdrop C7 vdd $name vdd
}
set ytg 0
foreach name {bpb apb bpt apt ant bnt anb bnb} {set ytg [expr {max($ytg, [ab ${name}_p 3])}]}
set top8 [channel C8 [expr {$ytg + 0.4}] {vss vc op on rtp rbp rtn rbn}]
foreach {x y} $up {drop C8 vc $x $y 3}

# CMFB capacitor array: rows AB and CD of 4.95 um units, common centroid, a ring of dummies.
# Each gap between columns carries four wires on fourth metal: the bottom plates of the column on
# its left (Cs, then Cr) and the top plates of the column on its right (vc, then Cr).
# A is Csp (vc over op), B Csn (vc over on), C Crp (rtp over rbp), D Crn (rtn over rbn),
# x a dummy with its plates shorted and tied to vss; the table reads as the array does, top row first.
set pattern {
    {x x x x x x x x x x}
    {x A B B A A B B A x}
    {x C D D C C D D C x}
    {x C D D C C D D C x}
    {x A B B A A B B A x}
    {x x x x x x x x x x}
}
array set unitnets {A {vc op} B {vc on} C {rtp rbp} D {rtn rbn}}
set pitchx [expr {6.81 + 5.2}]
set pitchy 6.55
set xa0 [expr {$xc - 5 * $pitchx}]
set ya0 [expr {$top8 + 2.0}]
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        set u u${r}_$c
        device $u [expr {$xa0 + $c * $pitchx}] [expr {$ya0 + $r * $pitchy}] sky130_fd_pr__cap_mim_m3_1 w 4.95 l 4.95
        set type [lindex $pattern [expr {5 - $r}] $c]
        set x [cx $u]
        set y [cy $u]

        # Short a dummy's plates together
        if {$type eq "x"} {
            rect metal4 [expr {$x + 1.0}] [expr {$y - 0.5}] [expr {$x + 3.0}] [expr {$y + 0.5}]
            continue
        }
        lassign $unitnets($type) top bottom
        set xe [expr {$x + 3.405}]

        # Bottom plate right on third metal to its wire in the gap: v1 for Cs, v2 for Cr
        set v [expr {$xe + ($type in {A B} ? 0.6 : 1.4)}]
        hwire metal3 [expr {$y + 1.2}] [expr {$xe - 0.2}] $v 0.4
        vias $v [expr {$y + 1.2}] 3 4
        lappend WIRE($v) $bottom $y

        # Top plate left on fourth metal, then under the gap's wires on third: v3 for vc, v4 for Cr.
        # Third metal keeps 1.2 um from other plates and 1.34 um from the MIM layer (capm.2b, capm.11).
        set xl [expr {$x - 3.405 - 1.4}]
        set v [expr {$x - 3.405 - 5.2 + ($type in {A B} ? 2.2 : 3.0)}]
        hwire metal4 [expr {$y - 1.2}] [expr {$x - 2.6}] [expr {$xl - 0.2}] 0.4
        vias $xl [expr {$y - 1.2}] 3 4
        hwire metal3 [expr {$y - 1.2}] [expr {$xl + 0.2}] [expr {$v - 0.2}] 0.4
        vias $v [expr {$y - 1.2}] 3 4
        lappend WIRE($v) $top $y
    }
}

# Tie the dummy ring to vss: the top row on fourth metal, the bottom row on third metal across
# the gaps under the gap wires, the side columns to a fourth-metal strap outside the array.
# A floating dummy is a node with only capacitors, which leaves a bench's operating point singular.
set xl [expr {[cx u0_0] - 3.405 - 1.5}]
set xr [expr {[cx u0_9] + 3.405 + 1.2}]
set yd0 [cy u0_0]
set yd5 [cy u5_0]
hwire metal4 $yd5 $xl $xr 1.0
hwire metal3 $yd0 $xl $xr 1.0
foreach x [list $xl $xr] {
    vwire metal4 $x $yd0 $yd5 1.0
    vias $x $yd0 3 4
}
for {set r 1} {$r < 5} {incr r} {
    hwire metal4 [cy u${r}_0] $xl [expr {[cx u${r}_0] - 2.6}] 1.0
    hwire metal4 [cy u${r}_9] [expr {[cx u${r}_9] + 3.0}] $xr 1.0
}
drop C8 vss $xl $yd0 3
drop C8 vss $xr $yd0 3

# Run each gap wire down on fourth metal past the dummy row, then drop into C8
foreach v [lsort -real [array names WIRE]] {
    set ys [lsort -real [lmap {net y} $WIRE($v) {set y}]]
    set net [lindex $WIRE($v) 0]
    set yb [expr {$ya0 - 1.0}]
    vwire metal4 $v $yb [expr {[lindex $ys end] + 1.2}] 0.4
    drop C8 $net $v $yb 4
}

# Join the channels at both sides, outside the rows, in mirror order: each summing riser beside a
# vss riser and each output riser between a vss and a vdd riser, so that the two sides of a bus see
# the same neighbours. With vdd beside sp instead, sn had 8 fF more to the supplies than sp, and the
# reset's common-mode kick left a bus residue of 3.2e-4 at ff_hot.
select top cell
lassign [box values] x1 y1 x2 y2
set ylo $TRK(C1,vdd)
set yhi $TRK(C8,rbn)
set x [expr {min($x1 * $unit, 0.0) - 8.0}]
foreach {net chs} {sn {C1 C3 C4}  vss {C1 C2 C3 C4 C5 C6 C7 C8}  op {C1 C3 C5 C6 C7 C8}  vdd {C1 C4 C5 C7}
                   d1p {C2 C3 C4 C6}  cs {C3 C4}  vb3 {C3 C4}  vm {C3 C4}  vref {C3 C4 C5 C7}
                   dr {C2 C4 C5 C6}  vcm {C4 C7}  rtp {C7 C8}  rbp {C7 C8}} {
    set x [freex $x 0.2 $ylo $yhi]
    riser $net $x $chs
}
set x [expr {max($x2 * $unit, $xright) + 22.0}]
foreach {net chs} {sp {C1 C3 C4}  vss {C1 C2 C3 C4 C5 C6 C7 C8}  on {C1 C3 C5 C6 C7 C8}  vdd {C1 C4 C5 C7}
                   d1n {C2 C3 C4 C6}  vc {C4 C5 C7 C8}  rtn {C7 C8}  rbn {C7 C8}} {
    set x [freex $x -0.2 $ylo $yhi]
    riser $net $x $chs
}

# Tie the grounded wires of the first-stage channel to the vss risers at both sides
foreach x [lrange $RX(vss) 1 end] {
    foreach g {g1 g2} {
        vias $x $TRK(C3,$g) 3 4
        lappend SPAN(C3,$g) $x
    }
}

# The early reset pair has no device here; its ports stand on pads of their own
foreach {net ref} {rst_e sel1_l rst_e_b sel1_l_b} {
    hwire metal4 $TRK(C0,$ref) -16.0 -14.5
    pin $net metal4 -15.2 $TRK(C0,$ref)
}

# Tracks, then ports on their tracks
tracks
foreach {ch net} {C1 vdd C1 vss C1 sp C1 sn C1 op C1 on C3 pd C4 ibias C4 pd_b C0 rst_l C0 rst_l_b
                  C7 vcm C7 cma_e C7 cma_e_b C7 cma_l C7 cma_l_b C7 cmb_e C7 cmb_e_b C7 cmb_l C7 cmb_l_b
                  C0 sel1_e C0 sel1_e_b C0 sel1_l C0 sel1_l_b C0 sel2_e C0 sel2_e_b C0 sel2_l C0 sel2_l_b
                  C0 sel3_e C0 sel3_e_b C0 sel3_l C0 sel3_l_b C0 sel4_e C0 sel4_e_b C0 sel4_l C0 sel4_l_b} {
    pin $net metal4 [expr {[lindex [lsort -real $SPAN($ch,$net)] 0] - 0.4}] $TRK($ch,$net)
}

# Name the inner nets that benches probe, on their tracks; a bench of a planted layout fault
# finds only the nets named here
foreach {ch net name} {C8 vc vc  C7 vref vref  C3 cs xota_cs  C3 vb3 xota_vb3  C3 vm xota_vm
                       C2 dr xota_dr  C2 d1p xota_d1p  C2 d1n xota_d1n} {
    set x [expr {[lindex [lsort -real $SPAN($ch,$net)] 0] - 0.3}]
    box values ${x}um $TRK($ch,$net)um ${x}um $TRK($ch,$net)um
    label $name c metal4
}

# Check the third-metal runs, then write the GDS
finish
