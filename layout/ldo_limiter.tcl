source [file join [file dirname [info script]] draw.tcl]
start ldo_limiter

# a stub is m1 from a device terminal to the m2 track of its net in a channel
proc stub {channel x y net} {
    lappend ::stubs($channel) [list $x $y $net]
}

set wide {VIN VSS DSRC BANK_SWITCHED}
proc width {net} {expr {$net in $::wide ? 0.6 : 0.3}}

# logic rows of devices as name, finger width, length, fingers, drain, gate and source
set rows {
    P1 p {
        {XMA3 2 8 1 AMP_MIRROR AMP_MIRROR VIN} {XMA4 2 8 1 AMP_OUT AMP_MIRROR VIN}
        {XMR1 3 20 1 REF_TOP AMP_OUT VIN} {XMR2 3 20 1 BANK_GATE AMP_OUT VIN}
        {XMQ1 1 8 1 SHORT_SENSE PB VIN} {XMQ3 2 2 1 HEADROOM_SENSE VOUT VIN}
        {XMD1 10 1 1 VIN_SENSE VREF VIN} {XMD3 1 20 1 VREF_SENSE PB VIN}
        {XMT1 1 20 1 TIMER_SOURCE PB VIN} {XMT2 1 0.5 1 TIMER RESET_H TIMER_SOURCE}
        {XMW3 1 20 1 REARM_1 PB VIN} {XMW4 1 20 1 REARM_2 PB REARM_1}
        {XMW5 1 20 1 REARM_SOURCE PB REARM_2} {XMW1 1 0.5 1 REARM ARM_B REARM_SOURCE}
        {XMW8 1 0.5 1 REARM ARM_B REARM_LATCH} {XMW7 1 0.5 1 REARM_LATCH REARM_B VIN}
    }
    P2 p {
        {XMI1A 1 10 1 I1_P PB VIN} {XMI1B 1 1 1 SHORT_B SHORT_SENSE I1_P}
        {XMI2A 1 10 1 I2_P PB VIN} {XMI2B 1 1 1 RELEASE_PRE HEADROOM_SENSE I2_P}
        {XMI3A 1 10 1 I3_P PB VIN} {XMI3B 1 1 1 VIN_LOW_H VIN_SENSE I3_P}
        {XMI4A 1 10 1 I4_P PB VIN} {XMI4B 1 1 1 VREF_OK_H VREF_SENSE I4_P}
        {XMI5A 1 20 1 I5_P PB VIN} {XMI5B 1 1 1 COUNTING_H TIMER I5_P}
        {XMI6A 1 20 1 I6_P PB VIN} {XMI6B 1 1 1 REARM_B REARM I6_P}
        {XMG1P1 4 0.5 1 G1_1 POFF_H VIN} {XMG1P2 4 0.5 1 MODE_B SENSE_H G1_1}
        {XMG2P 2 0.5 1 VIN_OK_H VIN_LOW_H VIN}
        {XMG3P1 2 0.5 1 RESET_H VIN_OK_H VIN} {XMG3P2 2 0.5 1 RESET_H VREF_OK_H VIN}
        {XMG3P3 2 0.5 1 RESET_H MODE_B VIN} {XMG3P4 2 0.5 1 RESET_H REARM_B VIN}
        {XMG4P1 2 0.5 1 BLANK_B COUNTING_H VIN} {XMG4P2 2 0.5 1 BLANK_B MODE_B VIN}
        {XMG5P 2 0.5 1 SHORT_H SHORT_B VIN}
        {XMG6P1 2 0.5 1 ENABLE_H SHORT_H VIN} {XMG6P2 2 0.5 1 ENABLE_H BLANK_B VIN}
        {XMG8P 2 0.5 1 RELEASE_B RELEASE_PRE VIN} {XMG9P 2 0.5 1 RELEASE_H RELEASE_B VIN}
        {XMG10P 2 0.5 1 EXPIRED_H COUNTING_H VIN}
        {XMG11P1 2 0.5 1 ARM_B SHORT_H VIN} {XMG11P2 2 0.5 1 ARM_B EXPIRED_H VIN}
        {XMG11P3 2 0.5 1 ARM_B MODE_B VIN}
    }
    N1 n {
        {XMA5 2 2.5 1 AMP_TAIL NB VSS}
        {XMQ2 1 4 1 SHORT_SENSE VOUT VSS} {XMQ4 1.5 2.5 1 HEADROOM_SENSE NB VSS}
        {XMD2 1 5 1 VIN_SENSE NB VSS} {XMD4 2 2 1 VREF_SENSE VREF VSS}
        {XMI1C 1 1 1 SHORT_B SHORT_SENSE I1_N} {XMI1D 1.5 2.5 1 I1_N NB VSS}
        {XMI2C 1 1 1 RELEASE_PRE HEADROOM_SENSE I2_N} {XMI2D 1.5 2.5 1 I2_N NB VSS}
        {XMI3C 1 1 1 VIN_LOW_H VIN_SENSE I3_N} {XMI3D 1.5 2.5 1 I3_N NB VSS}
        {XMI4C 1 1 1 VREF_OK_H VREF_SENSE I4_N} {XMI4D 1.5 2.5 1 I4_N NB VSS}
        {XMI5C 1 1 1 COUNTING_H TIMER I5_N} {XMI5D 2 2.5 1 I5_N NB VSS}
        {XMI6C 1 1 1 REARM_B REARM I6_N} {XMI6D 2 2.5 1 I6_N NB VSS}
        {XMT3 1 0.5 1 TIMER RESET_H TIMER_SINK}
        {XMW2 1 0.5 1 REARM ARM_B REARM_SINK}
    }
    N2 n {
        {XMG1N1 1 0.5 1 MODE_B POFF_H VSS} {XMG1N2 1 0.5 1 MODE_B SENSE_H VSS}
        {XMG2N 1 0.5 1 VIN_OK_H VIN_LOW_H VSS}
        {XMG3N1 4 0.5 1 RESET_H VIN_OK_H G3_1} {XMG3N2 4 0.5 1 G3_1 VREF_OK_H G3_2}
        {XMG3N3 4 0.5 1 G3_2 MODE_B G3_3} {XMG3N4 4 0.5 1 G3_3 REARM_B VSS}
        {XMG4N1 2 0.5 1 BLANK_B COUNTING_H G4_1} {XMG4N2 2 0.5 1 G4_1 MODE_B VSS}
        {XMG5N 1 0.5 1 SHORT_H SHORT_B VSS}
        {XMG6N1 2 0.5 1 ENABLE_H SHORT_H G6_1} {XMG6N2 2 0.5 1 G6_1 BLANK_B VSS}
        {XMG8N 1 0.5 1 RELEASE_B RELEASE_PRE VSS} {XMG9N 1 0.5 1 RELEASE_H RELEASE_B VSS}
        {XMG10N 1 0.5 1 EXPIRED_H COUNTING_H VSS}
        {XMG11N1 3 0.5 1 ARM_B SHORT_H G11_1} {XMG11N2 3 0.5 1 G11_1 EXPIRED_H G11_2}
        {XMG11N3 3 0.5 1 G11_2 MODE_B VSS}
    }
    N3 n {
        {XMS1 10 0.5 2 DSRC ENABLE_H BANK_SWITCHED} {XMREL 8 0.5 2 DSRC RELEASE_H VSS}
        {XMA2 8 2 1 AMP_MIRROR REF_TOP AMP_TAIL} {XMA1 8 2 1 AMP_OUT VREF AMP_TAIL}
        {XMT4 20 2 4 TIMER_SINK NB VSS} {XMW6 20 2 4 REARM_SINK NB VSS}
    }
}

# bank map with the unit (MB1 to MB6) of each two-finger drain stripe, rows top to bottom
# stripes point-symmetric about MB0 belong to one unit, except the two pairs beside MB0 that split MB3 to MB6
set bank {
    345612345612 345612345612
    345634561234 561234561234
    563456123456 123456123456
    123456345612 345612345612
    345613456234 561234561234
    561234563456 123456123456
    123456123456 345612345612
    345612345653 466543216543
    216543216543 654321654321
    654321654321 654365432165
    432165432165 432654316543
    216543216543 216543654321
    654321654321 654321654365
    432165432165 432165436543
    216543216543 216543216543
}
set unit {1 DSRC 2 DSRC 3 BANK_SWITCHED 4 BANK_SWITCHED 5 BANK_SWITCHED 6 BANK_SWITCHED}
set ports {VIN VSS VOUT VREF DSRC PB NB POFF_H SENSE_H}

# channel nets, top to bottom
proc join_channel {channel net} {
    global nets
    if {![info exists nets($channel)] || $net ni $nets($channel)} {lappend nets($channel) $net}
}
set channels {}
foreach {row kind devices} $rows {
    lappend channels ${row}_sd ${row}_g
    join_channel ${row}_sd [expr {$kind eq "p" ? "VIN" : "VSS"}]
    foreach dev $devices {
        lassign $dev name w l nf drain gate source
        join_channel ${row}_sd $source
        join_channel ${row}_sd $drain
        join_channel ${row}_g $gate
    }
}
lappend channels top
join_channel top BANK_GATE
for {set r 0} {$r < 15} {incr r} {
    lappend channels bank$r
    set nets(bank$r) {DSRC VSS BANK_SWITCHED}

    # wider spacing and VSS in the middle keep DSRC and BANK_SWITCHED apart along the bank
    set spacing(bank$r) 0.6
}

# capacitor plates and resistor ends, with the channel that each one joins
set plates {
    XCR 100 REARM N1_sd VSS N1_sd
    XCT 48 TIMER N3_sd VSS N3_sd
    XCC 22 AMP_OUT N3_sd REF_TOP N3_g
}
foreach {name size top_net top_channel bottom_net bottom_channel} $plates {
    join_channel $top_channel $top_net
    join_channel $bottom_channel $bottom_net
}

# the resistor ends join P2_g last, so that their tracks lie below every P2 gate track
join_channel P2_g REF_TOP
join_channel P2_g VSS

# m1 spines left of the rows, one for each net that spans channels
foreach channel $channels {
    foreach net $nets($channel) {incr count($net)}
}
set x 2.0
foreach net [concat $ports [lsort [array names count]]] {
    if {[info exists spine($net)] || ($net ni $ports && $count($net) < 2)} continue
    set w [expr {$net in $wide ? 2.0 : 0.3}]
    set spine($net) [expr {$x + $w / 2}]
    set x [expr {$x + $w + 0.5}]
}
set left [expr {$x + 2.0}]

# track positions
proc tracks {channel y direction} {
    global nets track spacing
    set space [expr {[info exists spacing($channel)] ? $spacing($channel) : 0.3}]
    set y [expr {$y + $direction * 0.6}]
    foreach net $nets($channel) {
        set w [width $net]
        set track($channel,$net) [expr {$y + $direction * $w / 2}]
        set y [expr {$y + $direction * ($w + $space)}]
    }
    return [expr {$y + $direction * (0.6 - $space)}]
}

# logic rows, with source, drain and body stubs up and gate stubs down
set y 0.0
set right 0
foreach {row kind devices} $rows {
    set gate_space [expr {$kind eq "p" ? 0.32 : 0.275}]
    set gap [expr {$kind eq "p" ? 3.0 : 1.5}]
    set height 0
    foreach dev $devices {
        set height [expr {max($height, [lindex $dev 1] + $gate_space + 1.345)}]
    }
    set base [expr {$y - [tracks ${row}_sd 0 1] - 0.5 - $height}]
    tracks ${row}_sd [expr {$base + $height + 0.5}] 1
    set y [tracks ${row}_g [expr {$base - 0.5}] -1]
    set ceiling($row) [expr {$base + $height}]
    set below($row) $y
    set x $left
    foreach dev $devices {
        lassign $dev name w l nf drain gate source
        set pitch [expr {$l + 0.29}]
        set gx [expr {$nf * $pitch + 1.34}]
        set gy [expr {$w + $gate_space + 1.345}]
        set ox [expr {$x + $gx / 2}]
        set oy [expr {$base + $gy / 2}]
        set dc [expr {($gate_space + 0.035) / 2}]
        device $name ${kind}fet_g5v0d10v5 $ox $oy w $w l $l nf $nf topc 0 botc 1 viagl 100
        for {set k 0} {$k <= $nf} {incr k} {
            stub ${row}_sd [expr {$ox + ($k - $nf / 2.0) * $pitch}] [expr {$oy + $dc}] [expr {$k % 2 ? $drain : $source}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            stub ${row}_g [expr {$ox + ($k + 0.5 - $nf / 2.0) * $pitch}] [expr {$oy + $dc - $w / 2.0 - $gate_space}] $gate
        }
        stub ${row}_sd [expr {$ox - $gx / 2}] $oy [expr {$kind eq "p" ? "VIN" : "VSS"}]
        set x [expr {$x + $gx + $gap}]
    }
    if {$row ne "P1" && $row ne "P2"} {set right [expr {max($right, $x)}]}
}
set y [tracks top $y -1]

# sink bank of fifteen rows, each two halves of 25 fingers with a dummy at the outer end, and MB0 between the halves of row 7
set pitch 8.29
set half [expr {25 * $pitch + 1.34}]
set middle [expr {$left + $half + 1.5 + ($pitch + 1.34) / 2}]
set xl [expr {$middle - ($half + $pitch + 1.34) / 2 - 1.5}]
set xr [expr {2 * $middle - $xl}]
for {set r 0} {$r < 15} {incr r} {
    set oy [expr {$y - 2.0}]
    set line [join [lrange $bank [expr {2 * $r}] [expr {2 * $r + 1}]] ""]
    device B${r}L nfet_g5v0d10v5 $xl $oy w 1.5 l 8 nf 25 topc 1 botc 0
    device B${r}R nfet_g5v0d10v5 $xr $oy w 1.5 l 8 nf 25 topc 1 botc 0
    set stripes {}
    for {set k 0} {$k <= 25} {incr k} {
        set left_net [expr {$k % 2 == 0 && $k > 0 ? [dict get $unit [string index $line [expr {$k / 2 - 1}]]] : "VSS"}]
        set right_net [expr {$k % 2 == 1 && $k < 25 ? [dict get $unit [string index $line [expr {12 + $k / 2}]]] : "VSS"}]
        lappend stripes [expr {$xl + ($k - 12.5) * $pitch}] $left_net [expr {$xr + ($k - 12.5) * $pitch}] $right_net
    }
    if {$r == 7} {
        device XMB0 nfet_g5v0d10v5 $middle $oy w 1.5 l 8 nf 1 topc 1 botc 0
        lappend stripes [expr {$middle - $pitch / 2}] VSS
    }
    # the source stubs also tie the guard rings to VSS
    foreach {x net} $stripes {
        stub bank$r $x [expr {$oy - 0.155}] $net
        if {$net eq "VSS"} {cut mcon $x [expr {$oy - 1.56}]}
    }

    # gate line over the active fingers, dummy gates tied to the outer stripes
    rect m1 [expr {$xl - 11.5 * $pitch + 0.165}] [expr {$oy + 0.755}] [expr {$xr + 11.5 * $pitch - 0.165}] [expr {$oy + 0.985}]
    rect m1 [expr {$xl - 12.5 * $pitch - 0.115}] [expr {$oy + 0.4}] [expr {$xl - 12.5 * $pitch + 0.4}] [expr {$oy + 0.985}]
    rect m1 [expr {$xr + 12.5 * $pitch - 0.4}] [expr {$oy + 0.4}] [expr {$xr + 12.5 * $pitch + 0.115}] [expr {$oy + 0.985}]
    set y [tracks bank$r [expr {$oy - 1.9}] -1]
}
stub top [expr {$middle + $pitch / 2}] [expr {$oy + 0.87}] BANK_GATE
set edge [expr {$xr + $half / 2 + 0.145}]

# capacitors right of the logic rows, each plate strapped left to a via stack on its track
# wmax and lmax lift the generator's 30 um limit, so that XCT and XCR stay single plates as in the schematic
set low(XCR) [expr {-1.0 - 100}]
set low(XCT) [expr {$low(XCR) - 3.4 - 48}]
set low(XCC) [expr {$ceiling(N3) - 0.5 - 22}]
set inner(XCR) [expr {$edge - 101.66}]
set inner(XCT) [expr {$edge - 49.66}]
set inner(XCC) [expr {$inner(XCT) - 3.8 - 23.66}]
foreach {name size top_net top_channel bottom_net bottom_channel} $plates {
    set xm $inner($name)
    device $name cap_mim_m3_1 [expr {$xm + $size / 2.0 + 0.73}] [expr {$low($name) + $size / 2.0}] w $size l $size wmax 100 lmax 100
    foreach {net channel plate} [list $top_net $top_channel top $bottom_net $bottom_channel bottom] {
        set yt $track($channel,$net)
        set yin [expr {min(max($yt, $low($name) + 1), $low($name) + $size - 1)}]
        if {$plate eq "top"} {
            set xs [expr {$xm - 2.0}]
            rect m4 [expr {$xm + 0.7}] $yin [expr {$xm + 1.3}] $yt
            rect m4 [expr {$xs - 0.3}] [expr {$yt - 0.3}] [expr {$xm + 1.3}] [expr {$yt + 0.3}]
            cut via3 $xs $yt
            rect m3 [expr {$xs - 0.3}] [expr {$yt - 0.3}] [expr {$xs + 0.3}] [expr {$yt + 0.3}]
        } else {
            set xs [expr {$xm - 0.9}]
            rect m3 [expr {$xm - 0.2}] $yin [expr {$xm + 0.4}] $yt
            rect m3 [expr {$xs - 0.25}] [expr {$yt - 0.25}] [expr {$xm + 0.4}] [expr {$yt + 0.25}]
        }
        cut via2 $xs $yt
        lappend ends($channel,$net) $xs
    }
}

# reference resistor of 100 strips of 48.2 um in series, with REF_TOP and VSS both at the top
set rx [expr {$right + 6.0 + 41.97}]
set ry [expr {$below(P2) - 1.0 - 26.89}]
set head [expr {48.2 / 2 + 0.9975}]
device XRR res_high_po_0p35 $rx $ry l 48.2 nx 100 viagr 100
for {set i 0} {$i < 99} {incr i} {
    set x [expr {$rx + ($i - 49.5) * 0.83}]
    set yh [expr {$i % 2 ? $ry + $head : $ry - $head}]
    rect m1 [expr {$x - 0.125}] [expr {$yh - 0.3}] [expr {$x + 0.955}] [expr {$yh + 0.3}]
}
stub P2_g [expr {$rx - 49.5 * 0.83}] [expr {$ry + $head}] REF_TOP
set x [expr {$rx + 49.5 * 0.83}]
rect m1 [expr {$x - 0.125}] [expr {$ry + $head - 0.3}] [expr {$rx + 41.94}] [expr {$ry + $head + 0.3}]
stub P2_g $x [expr {$ry + $head}] VSS

# tracks, stubs and spines
foreach channel $channels {
    foreach net $nets($channel) {
        set y $track($channel,$net)
        set xs {}
        foreach s $stubs($channel) {
            if {[lindex $s 2] eq $net} {lappend xs [lindex $s 0]}
        }
        if {[info exists ends($channel,$net)]} {lappend xs {*}$ends($channel,$net)}
        if {[info exists spine($net)]} {
            lappend xs $spine($net)
            lappend reach($net) $y
            cut via1 $spine($net) $y
        }
        set w [width $net]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - $w / 2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $w / 2}]
    }
    foreach s $stubs($channel) {
        lassign $s x y0 net
        set y $track($channel,$net)
        rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y > $y0 ? $y + 0.16 : $y - 0.16}]
        cut via1 $x $y
    }
}

# pins on m2 at the top edge
foreach net $ports {
    lappend reach($net) 0.6
    cut via1 $spine($net) 0.6
    set w [expr {$net in $wide ? 2.0 : 0.4}]
    pin $net m2 [expr {$spine($net) - $w / 2}] 0.35 [expr {$spine($net) + $w / 2}] 1.0 n
}
foreach net [array names spine] {
    set w [expr {$net in $wide ? 2.0 : 0.3}]
    rect m1 [expr {$spine($net) - $w / 2}] [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.16}] [expr {$spine($net) + $w / 2}] [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.16}]
}

finish ldo_limiter
