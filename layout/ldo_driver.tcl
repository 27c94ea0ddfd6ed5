source [file join [file dirname [info script]] draw.tcl]
start ldo_driver

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut via1 $x $y
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    cut via2 $x $y
}

# a met2 drop from a via at (x, y) to the channel track of net
proc drop {net x y} {
    global drops
    via1 $x $y
    lappend drops [list $net $x $y]
}

# device row below the channel: kind, w, l, nf, nets of the stripes, nets of the gates
# Each pair (XM1_2, XM3_4, XM6_7, XM8_9, XM13_41, XM17_18, XM27_28) is one generated two-finger device, so the series
# or shared node is the middle diffusion ("-" where it has no other connection). XR2 gives its length in the
# w column. The PMOS stay together under one nwell, and the detector's devices meet at the gap.
set devices {
    XM14   nfet 2  1   1 {VSS GATE}         {DSRC}
    gap    1.5 0   0   0 {}                 {}
    XM1_2  pfet 10 2   2 {VIN - GATE}       {PB PB}
    XM12   pfet 4  0.5 1 {VIN PG}           {OFF_B}
    XM6_7  pfet 1  0.5 2 {VIN - OFF_B}      {POFF_H SENSE_H}
    XM15   pfet 2  2   1 {VIN AWREF}        {PB}
    XM16   pfet 2  2   1 {VIN AWTAIL}       {PB}
    XM17_18 pfet 4 1   2 {VSS AWTAIL AWMIR} {DSRC AWREF}
    XM22   pfet 1  10  1 {VIN HOLD_B}       {PB}
    XM24   pfet 1  10  1 {VIN HOLD_P}       {PB}
    XM25   pfet 1  1   1 {HOLD_P BOOST_H}   {HOLD_B}
    XM27_28 pfet 10 10 2 {DET_MIR VIN DET_OUT} {DET_MIR DET_MIR}
    XM34   pfet 2  0.5 1 {VIN DET_H}        {DET_OUT}
    XM37   pfet 2  2   1 {VIN DET_P}        {PB}
    XM38   pfet 1  1   1 {DET_P DET_B}      {DET_H}
    XM40   pfet 10 0.5 2 {VIN PG VIN}       {DET_B DET_B}
    gap    1.5 0   0   0 {}                 {}
    XM39   nfet 2  0.5 1 {VSS DET_B}        {DET_H}
    XM35   nfet 1  1   1 {DET_N DET_H}      {DET_OUT}
    XM36   nfet 2  2   1 {VSS DET_N}        {NB}
    XM30   nfet 20 8   1 {DET_TAIL DET_OUT} {FB}
    XM29   nfet 25 8   1 {DET_TAIL DET_MIR} {VREF}
    XM31   nfet 20 2   1 {VSS DET_TAIL}     {NB}
    XM32   nfet 2  0.5 1 {DET_BOOST DET_TAIL} {BOOST_H}
    XM33   nfet 20 2   4 {VSS DET_BOOST VSS DET_BOOST VSS} {NB NB NB NB}
    XM3_4  nfet 20 2   2 {DG - VSS}         {NB NB}
    XM5    nfet 15 1   4 {DS PG DS PG DS}   {DG DG DG DG}
    XR2    res  7.5 0  0 {DS DSRC}          {}
    XM13_41 nfet 1 0.5 2 {VSS DG VSS}      {SENSE_H POFF_H}
    XM8_9  nfet 0.5 0.5 2 {VSS OFF_B VSS}   {POFF_H SENSE_H}
    XM19   nfet 1  2   1 {VSS AWMIR}        {AWMIR}
    XM20   nfet 15 2   4 {VSS GATE VSS GATE VSS} {AWMIR AWMIR AWMIR AWMIR}
    XM21   nfet 4  2   1 {VSS HOLD_B}       {AWMIR}
    XM23   nfet 10 10  1 {VSS VSS}          {HOLD_B}
    XM26   nfet 1  1   1 {VSS BOOST_H}      {HOLD_B}
}
set ports {VIN VSS GATE PG DSRC PB NB POFF_H SENSE_H FB VREF}
set tracks {DET_MIR AWREF AWTAIL AWMIR HOLD_B HOLD_P BOOST_H DET_TAIL DET_OUT DET_BOOST DET_H DET_N DET_P DET_B
    GATE DG VSS VIN PG DS DSRC PB NB OFF_B POFF_H SENSE_H FB VREF}
set drops {}

# device row, tops at y = 0
set x 0.5
set nwell_group {}
foreach {name kind w l nf stripes gates} $devices {
    if {$name eq "gap"} {
        set x [expr {$x + $kind - 0.4}]
        continue
    }
    switch $kind {
        res {
            lassign [generate res_high_po_1p41 l $w guard 1 hv_guard 1 viagt 100] cell x1 y1 x2 y2
            set inset 0.39
        }
        pfet {
            lassign [generate pfet_g5v0d10v5 w $w l $l nf $nf guard 1 viagt 100] cell x1 y1 x2 y2
            set inset 0.39
            set gate_space 0.32
        }
        nfet {
            lassign [generate nfet_g5v0d10v5 w $w l $l nf $nf guard 1 viagt 100] cell x1 y1 x2 y2
            set inset 0.24
            set gate_space 0.275
        }
    }
    set xc [expr {$x - $x1}]
    set yc [expr {-$y2}]
    place $cell $xc $yc

    # guard ring tie, inset is the well edge to the outer edge of the ring
    set ring_y [expr {$yc + $y2 - $inset - 0.085}]
    drop [expr {$kind eq "pfet" ? "VIN" : "VSS"}] [expr {$xc + $x1 + $inset + 0.3}] $ring_y

    if {$kind eq "res"} {
        drop [lindex $stripes 0] [expr {$xc - 0.35}] [expr {$yc + 4.75}]
        drop [lindex $stripes 1] [expr {$xc + 0.35}] [expr {$yc - 4.75}]
    } else {
        set pitch [expr {$l + 0.29}]
        set k 0
        foreach net $stripes {
            if {$net ne "-"} {
                drop $net [expr {$xc + ($k - $nf / 2.0) * $pitch}] $yc
            }
            incr k
        }
        set pad_y [expr {$yc + $w / 2.0 + $gate_space}]
        if {[llength [lsort -unique $gates]] == 1} {
            set half [expr {$nf * $pitch / 2.0 - 0.145}]
            rect metal1 [expr {$xc - $half}] [expr {$pad_y - 0.115}] [expr {$xc + $half}] [expr {$pad_y + 0.115}]
            drop [lindex $gates 0] [expr {$xc + (0.5 - $nf / 2.0) * $pitch}] $pad_y
        } else {
            set j 0
            foreach net $gates {
                drop $net [expr {$xc + ($j + 0.5 - $nf / 2.0) * $pitch}] $pad_y
                incr j
            }
        }
    }
    if {$kind eq "pfet"} {
        lappend nwell_group [expr {$xc + $x1}] [expr {$xc + $x2}] [expr {$yc + $y1}]
    }
    set x [expr {$xc + $x2 + 0.4}]
}

# one nwell over the PMOS group
rect nwell [lindex $nwell_group 0] [tcl::mathfunc::min {*}[lmap {a b c} $nwell_group {set c}]] \
    [lindex $nwell_group end-1] 0

# channel
set pitch 0.7
set track_top [expr {1.2 + ([llength $tracks] - 1) * $pitch}]
set i 0
foreach net $tracks {
    set track_y($net) [expr {$track_top - $i * $pitch}]
    incr i
}

# poly meander of nx segments of 50 um joined end to end, first and last net on the bottom ends
proc meander {nx left first last} {
    global track_top drops
    lassign [generate res_high_po_0p35 l 50 nx $nx guard 1 hv_guard 1 viagb 100] cell x1 y1 right y2
    set rx [expr {$left - $x1}]
    set ry [expr {$track_top + 1.4 - $y1}]
    place $cell $rx $ry
    set bar_pitch 0.83
    set half [expr {($nx - 1) / 2.0}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set xa [expr {$rx + ($k - $half) * $bar_pitch - 0.125}]
        set xb [expr {$xa + $bar_pitch + 0.25}]
        if {$k % 2 == 0} {
            rect metal1 $xa [expr {$ry + 25.2}] $xb [expr {$ry + 26.8}]
        } else {
            rect metal1 $xa [expr {$ry - 26.8}] $xb [expr {$ry - 25.2}]
        }
    }
    drop $first [expr {$rx - $half * $bar_pitch}] [expr {$ry - 26.3}]
    drop $last [expr {$rx + $half * $bar_pitch}] [expr {$ry - 26.3}]
    drop VSS [expr {$rx + $x1 + 0.54}] [expr {$ry + $y1 + 0.39 + 0.085}]
    return [list $rx $right]
}

# R1 1400 um, GATE on the first segment and DG on the last
lassign [meander 28 0.5 GATE DG] rx r1_right

# C1: 2 x 2 units of 24 x 24 um, top plates (GATE) joined by met4 below, bottom plates (DG) by met3 between
set c1 [generate cap_mim_m3_1 w 24 l 24 nx 2 ny 2]
lassign $c1 c1_cell x1 y1 x2 y2
set cx [expr {$rx + $r1_right + 1.5 - $x1}]
set cy [expr {$track_top + 2.6 - $y1}]
place $c1_cell $cx $cy
rect metal3 [expr {$cx - 0.6}] [expr {$cy - 25.0}] [expr {$cx + 0.6}] [expr {$cy + 25.0}]
foreach tab {-14.52 12.54} {
    rect metal4 [expr {$cx + $tab}] [expr {$cy - 26.9}] [expr {$cx + $tab + 0.52}] [expr {$cy - 25.6}]
}
rect metal4 [expr {$cx - 14.52}] [expr {$cy - 26.9}] [expr {$cx + 13.06}] [expr {$cy - 26.3}]
set gx [expr {$cx - 14.26}]
set gy [expr {$cy - 26.6}]
rect metal3 [expr {$gx - 0.3}] [expr {$gy - 0.3}] [expr {$gx + 0.3}] [expr {$gy + 0.3}]
cut via3 $gx $gy
via2 $gx $gy
lappend drops [list GATE $gx $gy]
set dx [expr {$cx - 24.0}]
set dy [expr {$cy - 25.8}]
rect metal3 [expr {$dx - 0.3}] [expr {$cy - 25.0}] [expr {$dx + 0.3}] [expr {$dy - 0.3}]
via2 $dx $dy
lappend drops [list DG $dx $dy]

# R3 1100 um, the anti-windup reference, right of C1
meander 22 [expr {$cx + $x2 + 1.5}] AWREF VSS

# drops down or up to the tracks, tracks across
foreach drop $drops {
    lassign $drop net x y
    set yt $track_y($net)
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    via2 $x $yt
    lappend track_x($net) $x
}
foreach net $tracks {
    set xs [lsort -real $track_x($net)]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    if {$net in $ports} {set x1 0}
    rect metal3 $x1 [expr {$track_y($net) - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$track_y($net) + 0.2}]
}

# pins on met3 at the left edge
foreach net $ports {
    pin $net metal3 0 [expr {$track_y($net) - 0.2}] 0.4 [expr {$track_y($net) + 0.2}]
}

finish ldo_driver
