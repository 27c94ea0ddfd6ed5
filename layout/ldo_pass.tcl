source [file join [file dirname [info script]] draw.tcl]
start ldo_pass

# one 20/0.5 finger, gate contact on top (up) or on bottom (down)
set finger(up) [lindex [generate pfet_g5v0d10v5 w 20 l 0.5 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1] 0]
set finger(down) [lindex [generate pfet_g5v0d10v5 w 20 l 0.5 nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1] 0]

# array grid
set pitch 1.40
set slots 61
set x0 2.5
set xl 1.9
set xr [expr {$x0 + ($slots - 1) * $pitch + 0.6}]

# rows in facing pairs, gate side toward the pair's PG line, VIN taps on both sides of every row
set gate_pitch 21.40
set tap_pitch 22.76
set rows [list [list 0.0 1] [list $gate_pitch -1] \
    [list [expr {$gate_pitch + $tap_pitch}] 1] [list [expr {2 * $gate_pitch + $tap_pitch}] -1]]
set mirror_row 1
set mirror_slot 30

# 240 pass fingers, the mirror and its two dummies fill all but one slot
set empty {3 60}

# straps in row coordinates, gate side positive
set straps {{-11.63 -6.55 VIN} {-6.15 -2.35 VOUT} {-1.95 1.85 VIN} {2.25 6.05 VOUT} {6.45 9.60 VIN}}

proc slot_x {slot} {
    global x0 pitch
    return [expr {$x0 + $slot * $pitch}]
}

# fingers
set r 0
foreach row $rows {
    lassign $row yc d
    for {set s 0} {$s < $slots} {incr s} {
        if {[list $r $s] eq $empty} continue
        place $finger([expr {$d > 0 ? "up" : "down"}]) [slot_x $s] $yc
    }
    incr r
}

# source and drain vias, gate vias, dummy ties
set r 0
foreach row $rows {
    lassign $row yc d
    for {set s 0} {$s < $slots} {incr s} {
        if {[list $r $s] eq $empty} continue
        set x [slot_x $s]
        set role pass
        if {$r == $mirror_row} {
            switch [expr {$s - $mirror_slot}] {
                -1 {set role dummy_out}
                0 {set role mirror}
                1 {set role dummy_gate}
            }
        }
        foreach strap $straps {
            lassign $strap y1 y2 net
            set y1 [expr {max($y1, -10.0)}]
            if {$net eq "VIN"} {
                set xs [expr {$x - 0.395}]
            } elseif {$role eq "mirror" || $role eq "dummy_gate"} {
                continue
            } else {
                set xs [expr {$x + 0.395}]
            }
            rect metal1 [expr {$xs - 0.13}] [expr {$yc + $d * ($y1 + 0.04)}] \
                [expr {$xs + 0.13}] [expr {$yc + $d * ($y2 - 0.04)}]
            rect via1 [expr {$xs - 0.13}] [expr {$yc + $d * ($y1 + 0.1)}] \
                [expr {$xs + 0.13}] [expr {$yc + $d * ($y2 - 0.1)}]
        }
        switch $role {
            pass {
                rect metal1 [expr {$x - 0.23}] [expr {$yc + $d * 10.01}] \
                    [expr {$x + 0.23}] [expr {$yc + $d * 10.27}]
                rect via1 [expr {$x - 0.13}] [expr {$yc + $d * 10.01}] \
                    [expr {$x + 0.13}] [expr {$yc + $d * 10.27}]
            }
            mirror {
                rect metal1 [expr {$x - 0.23}] [expr {$yc + $d * 10.01}] \
                    [expr {$x + 0.23}] [expr {$yc + $d * 10.27}]
                rect via1 [expr {$x - 0.13}] [expr {$yc + $d * 10.01}] \
                    [expr {$x + 0.13}] [expr {$yc + $d * 10.27}]
                rect metal1 $x [expr {$yc + $d * 9.82}] [expr {$x + 0.51}] [expr {$yc + $d * 10.255}]
            }
            default {
                rect metal1 [expr {$x - 0.51}] [expr {$yc + $d * 9.82}] \
                    [expr {$x - 0.28}] [expr {$yc + $d * 10.255}]
                rect metal1 [expr {$x - 0.51}] [expr {$yc + $d * 10.025}] \
                    [expr {$x - 0.2}] [expr {$yc + $d * 10.255}]
            }
        }
    }
    incr r
}

# the dummy beside the mirror has its drain on PG too, joined past the far end of the fingers
lassign [lindex $rows $mirror_row] yc d
set xm [slot_x $mirror_slot]
foreach s [list $mirror_slot [expr {$mirror_slot + 1}]] {
    set x [expr {[slot_x $s] + 0.28}]
    rect metal1 $x [expr {$yc - $d * 10.18}] [expr {$x + 0.23}] [expr {$yc - $d * 10.70}]
}
rect metal1 [expr {$xm + 0.28}] [expr {$yc - $d * 10.40}] [expr {$xm + $pitch + 0.51}] [expr {$yc - $d * 10.70}]

# nwell tap ring with a strip on both sides of every row
set xd1 [expr {$x0 - 0.54}]
set xd2 [expr {[slot_x [expr {$slots - 1}]] + 0.54}]
set xt1 [expr {$xd1 - 1.2}]
set xt2 [expr {$xd2 + 1.2}]
set tap_lines {}
foreach row $rows {
    lassign $row yc d
    lappend tap_lines [list [expr {$yc - $d * 11.38}] 0.4 1]
    if {$d > 0} {
        lappend tap_lines [list [expr {$yc + 10.70}] 0.205 0]
    }
}
foreach line $tap_lines {
    lassign $line yt half strapped
    rect mvnsd $xt1 [expr {$yt - $half}] $xt2 [expr {$yt + $half}]
    rect mvnsc $xd1 [expr {$yt - 0.085}] $xd2 [expr {$yt + 0.085}]
    rect viali $xd1 [expr {$yt - 0.085}] $xd2 [expr {$yt + 0.085}]
    rect locali [expr {$xt1 + 0.16}] [expr {$yt - 0.165}] [expr {$xt2 - 0.16}] [expr {$yt + 0.165}]
    rect metal1 [expr {$xt1 + 0.16}] [expr {$yt - 0.165}] [expr {$xt2 - 0.16}] [expr {$yt + 0.165}]
    if {$strapped} {
        rect via1 [expr {$xd1 + 0.24}] [expr {$yt - 0.13}] [expr {$xd2 - 0.24}] [expr {$yt + 0.13}]
    }
}
set ybot [expr {[lindex $rows 0 0] - 12.2}]
set ytop [expr {[lindex $rows end 0] + 12.2}]
foreach xt [list $xt1 [expr {$xt2 - 0.8}]] {
    set xc [expr {$xt + 0.4}]
    rect mvnsd $xt [expr {$ybot + 0.42}] [expr {$xt + 0.8}] [expr {$ytop - 0.42}]
    rect mvnsc [expr {$xc - 0.085}] [expr {$ybot + 0.66}] [expr {$xc + 0.085}] [expr {$ytop - 0.66}]
    rect viali [expr {$xc - 0.085}] [expr {$ybot + 0.66}] [expr {$xc + 0.085}] [expr {$ytop - 0.66}]
    rect locali [expr {$xc - 0.165}] [expr {$ybot + 0.58}] [expr {$xc + 0.165}] [expr {$ytop - 0.58}]
    rect metal1 [expr {$xc - 0.165}] [expr {$ybot + 0.58}] [expr {$xc + 0.165}] [expr {$ytop - 0.58}]
}
rect nwell [expr {$xt1 - 0.4}] $ybot [expr {$xt2 + 0.4}] $ytop

# straps
foreach row $rows {
    lassign $row yc d
    foreach strap $straps {
        lassign $strap y1 y2
        rect metal2 $xl [expr {$yc + $d * $y1}] $xr [expr {$yc + $d * $y2}]
    }
}

# PG lines between facing gates, spine on the left edge
foreach {lower upper} $rows {
    set y1 [expr {[lindex $lower 0] + 9.90}]
    set y2 [expr {[lindex $upper 0] - 9.90}]
    rect metal2 0 $y1 $xr $y2
    lappend pg_lines $y1 $y2
}
rect metal2 0 [lindex $pg_lines 0] 1.2 [lindex $pg_lines end]

# VIN and VOUT combs on met3, met4 and met5
set width 3.2
set gap 1.6
set spine 4.0
set vout_top [expr {$ybot - 1.4}]
set vin_bottom [expr {$ytop + 1.4}]
set stripes {}
for {set j 0} {$j < 18} {incr j} {
    set x1 [expr {$xl + 0.1 + $j * ($width + $gap)}]
    set x2 [expr {$x1 + $width}]
    if {$j % 2 == 0} {
        lappend stripes [list $x1 $x2 VIN [expr {$vout_top + $gap}] [expr {$vin_bottom + $spine}]]
    } else {
        lappend stripes [list $x1 $x2 VOUT [expr {$vout_top - $spine}] [expr {$vin_bottom - $gap}]]
    }
}
foreach layer {metal3 metal4 metal5} {
    rect $layer $xl $vin_bottom $xr [expr {$vin_bottom + $spine}]
    rect $layer $xl [expr {$vout_top - $spine}] $xr $vout_top
}
foreach stripe $stripes {
    lassign $stripe x1 x2 net y1 y2
    foreach layer {metal3 metal4 metal5} {
        rect $layer $x1 $y1 $x2 $y2
    }
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via4 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# straps to combs
foreach row $rows {
    lassign $row yc d
    foreach strap $straps {
        lassign $strap y1 y2 net
        foreach stripe $stripes {
            lassign $stripe x1 x2 stripe_net
            if {$net ne $stripe_net} continue
            rect via2 [expr {$x1 + 0.1}] [expr {$yc + $d * ($y1 + 0.1)}] \
                [expr {$x2 - 0.1}] [expr {$yc + $d * ($y2 - 0.1)}]
        }
    }
}

# pins
pin VIN metal5 $xl $vin_bottom $xr [expr {$vin_bottom + $spine}]
pin PG metal2 0 [lindex $pg_lines 0] 1.2 [lindex $pg_lines end]
pin VOUT metal5 $xl [expr {$vout_top - $spine}] $xr $vout_top

finish ldo_pass
