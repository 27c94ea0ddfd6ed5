source [file join [file dirname [info script]] draw.tcl]
start ldo_core

# vias are painted last, as a single square at (x, y) or as an array over a rectangle
proc via {layer x y args} {
    if {[llength $args] == 0} {
        set args [list [expr {$x + 0.14}] [expr {$y + 0.14}]]
        set x [expr {$x - 0.14}]
        set y [expr {$y - 0.14}]
    }
    lappend ::vias [list $layer $x $y {*}$args]
}

proc middle {a b} {expr {($a + $b) / 2}}

# floorplan: limiter at the bottom, amplifier above it, driver on the amplifier output, pass array top right
set lim_x -2.0
set lim_y 277.0
set ota_x 22.5
set ota_y 286.1
set limiter [place ldo_limiter $lim_x $lim_y]
set ota [place ldo_ota $ota_x $ota_y]
lassign [extent $ota] - - right top
set lim_top [lindex [extent $limiter] 3]
set drv_y [expr {$top + 8.9}]
set pass_y [expr {$top + 5.6}]
set roof [expr {$top + 93.3}]

# turned so that its pins face down onto the amplifier output, GATE the last of them and right over OUT
lassign [child_pin $ota OUT] gate_x1 - gate_x2 gate_y2
set gate_x [middle $gate_x1 $gate_x2]
set driver [place ldo_driver $gate_x $drv_y 90v]
lassign [child_pin $driver GATE] x1 - x2
shift $driver [expr {$gate_x - [middle $x1 $x2]}] 0

# pass array flush with the amplifier's right edge
set pass [place ldo_pass $right $pass_y]
shift $pass [expr {$right - [lindex [extent $pass] 2]}] 0
set pass_x [lindex [extent $pass] 0]

# limiter pins on its top edge (centre, width, bottom) and their columns beside the amplifier, in its own x
set columns {VIN 3.0 VSS 5.5 VOUT 8.0 VREF 10.0 DSRC 13.0 PB 16.0 NB 18.0 POFF_H 20.0 SENSE_H 22.0}
foreach {net column} $columns {
    lassign [child_pin $limiter $net] x1 y1 x2
    dict set lim_pins $net [list [middle $x1 $x2] [expr {$x2 - $x1}] $y1]
}
proc column_x {net} {expr {$::lim_x + [dict get $::columns $net]}}

# The columns spread out on metal3 turns between limiter and amplifier, which keeps DSRC 1.8 um
# from its neighbours over the full height. A turn sits above every pin whose column it crosses.
set turns {SENSE_H POFF_H NB PB DSRC VREF VOUT}
proc column {net y_end} {
    global lim_top lim_pins turns
    lassign [dict get $lim_pins $net] x1 width y
    set half [expr {$width / 2}]
    set x2 [column_x $net]
    if {$net in $turns} {
        set turn [expr {$lim_top + 0.9 * ([lsearch $turns $net] + 1)}]
        set h [expr {$width > 1.0 ? 0.3 : 0.2}]
        rect metal2 [expr {$x1 - $half}] $y [expr {$x1 + $half}] [expr {$turn + $h}]
        rect metal3 [expr {$x1 - $half}] [expr {$turn - $h}] [expr {$x2 + $half}] [expr {$turn + $h}]
        foreach x [list $x1 $x2] {
            set a [expr {max($half - 0.1, 0.14)}]
            via via2 [expr {$x - $a}] [expr {$turn - 0.14}] [expr {$x + $a}] [expr {$turn + 0.14}]
        }
        set y [expr {$turn - $h}]
    }
    rect metal2 [expr {$x2 - $half}] $y [expr {$x2 + $half}] $y_end
}

# GATE, straight up from the amplifier output into the driver
lassign [child_pin $driver GATE] - - - y2
rect metal3 $gate_x1 [expr {$gate_y2 - 0.5}] $gate_x2 [expr {$y2 + 0.1}]

# channel between amplifier and driver: net, layer, height above the amplifier, width.
# Only the metal1 tracks cross GATE, the metal3 tracks stop at their driver pins.
set tracks {
    VSS     metal3 1.5 1.0
    VIN     metal1 2.8 1.0
    DSRC    metal3 2.8 0.6
    PB      metal3 3.7 0.4
    PG      metal1 4.0 0.6
    NB      metal3 4.5 0.4
    VOUT    metal1 4.9 0.4
    POFF_H  metal3 5.3 0.4
    SENSE_H metal3 6.1 0.4
    FB      metal3 6.9 0.4
    VREF    metal3 7.7 0.4
}
set ports {PG DSRC PB NB POFF_H SENSE_H}
set fb_x 5.1
set risers [dict create VOUT [expr {$pass_x - 6.5}] VIN [expr {$pass_x - 3.8}] PG [expr {$pass_x - 1.0}]]

foreach {net layer height width} $tracks {
    set y [expr {$top + $height}]
    set y1 [expr {$y - $width / 2}]
    set y2 [expr {$y + $width / 2}]
    set track($net) [list $layer $y1 $y2]
    set pin [child_pin $driver $net]
    set x1 0
    if {$net eq "FB"} {
        set x1 [expr {$fb_x - 0.2}]
    } elseif {$net ni $ports} {
        set x1 [expr {[column_x $net] - [lindex [dict get $lim_pins $net] 1] / 2}]
    }
    if {[dict exists $risers $net]} {
        set x2 [expr {[dict get $risers $net] + 0.4}]
    } else {
        set x2 [lindex $pin 2]
    }
    rect $layer $x1 $y1 $x2 $y2

    if {[llength $pin]} {
        lassign $pin px1 - px2 py2
        set x [middle $px1 $px2]
        rect metal3 $px1 [expr {$layer eq "metal3" ? $y1 : $y - 0.2}] $px2 [expr {$py2 + 0.1}]
        if {$layer eq "metal1"} {
            rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            via via2 $x $y
            via via1 $x $y
        }
    }

    if {[dict exists $lim_pins $net]} {
        column $net [expr {$y2 + 0.1}]
        set x [column_x $net]
        set cut [expr {$layer eq "metal3" ? "via2" : "via1"}]
        if {[lindex [dict get $lim_pins $net] 1] > 1.0} {
            via $cut [expr {$x - 0.9}] [expr {$y1 + 0.1}] [expr {$x + 0.9}] [expr {$y2 - 0.1}]
        } else {
            via $cut $x $y
        }
    }
}

# amplifier supply from the VIN track
lassign [child_pin $ota VIN] x1 - x2 y2
rect metal1 $x1 [expr {$y2 - 1.0}] $x2 [lindex $track(VIN) 1]

# amplifier inputs and bias on its left edge
foreach {net pin} {VREF INP FB INN NB NB} {
    lassign [child_pin $ota $pin] edge y1 - y2
    set y [middle $y1 $y2]
    set input_y($net) $y
    set x [expr {$edge - 0.7}]
    rect metal3 [expr {$net eq "NB" ? [column_x NB] - 0.2 : 0}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$edge + 0.6}] [expr {$y + 0.2}]
    via via2 $x $y
    if {$net eq "NB"} {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$edge + 0.6}] [expr {$y + 0.2}]
        via via1 $x $y
    }
    if {$net eq "VREF"} {
        column VREF [expr {$y + 0.3}]
    }
    if {[dict exists $lim_pins $net]} {
        via via2 [column_x $net] $y
    }
}

# FB up from the amplifier input to its driver track, between the VSS and VOUT columns
set y $input_y(FB)
lassign $track(FB) layer y1 y2
rect metal2 [expr {$fb_x - 0.2}] [expr {$y - 0.2}] [expr {$fb_x + 0.2}] $y2
via via2 $fb_x $y
via via2 $fb_x [expr {($y1 + $y2) / 2}]

# VSS: the amplifier's bottom plate sheet, the limiter column and the left edge
set vss_y1 [expr {$ota_y + 10.0}]
set vss_y2 [expr {$ota_y + 50.0}]
rect metal3 0 $vss_y1 [expr {$ota_x + 0.5}] $vss_y2
set x [column_x VSS]
via via2 [expr {$x - 0.9}] [expr {$vss_y1 + 0.1}] [expr {$x + 0.9}] [expr {$vss_y2 - 0.1}]

# VIN and VOUT buses on metal3 to metal5, each over the full length of its pass strap.
# The straps carry their own via3 and via4 grid, so the bus vias stay outside the pass.
# At 20 mA, with the three layers in parallel at 0.013 ohm/sq, the VIN bus (93.6 um wide, at most
# 8.5 um long) drops 0.02 mV and the VOUT bus (26.7 um wide, fed along 88.6 of its 95.8 um) about
# 0.5 mV, beside the 0.9 mV of the pass cell's own combs.
lassign [child_pin $pass VIN] - vin_y1 - vin_y2
lassign [child_pin $pass VOUT] - vout_strap - vout_y2
set vout_y1 [expr {$top - 34.7}]
set buses [list [list [expr {$pass_x - 5.0}] $vin_y1 $right $roof $vin_y2 $roof] \
    [list [expr {$pass_x - 7.2}] $vout_y1 $right $vout_y2 $vout_y1 $vout_strap]]
foreach bus $buses {
    lassign $bus x1 y1 x2 y2 v1 v2
    foreach layer {metal3 metal4 metal5} {
        rect $layer $x1 $y1 $x2 $y2
    }
    via via3 [expr {$x1 + 0.2}] [expr {$v1 + 0.2}] [expr {$x2 - 0.2}] [expr {$v2 - 0.2}]
    via via4 [expr {$x1 + 0.4}] [expr {$v1 + 0.4}] [expr {$x2 - 0.4}] [expr {$v2 - 0.4}]
}

# risers from the channel: VOUT down to its bus, VIN up to its bus, PG up into the pass gate strip
lassign $track(VOUT) layer y1 y2
set x [dict get $risers VOUT]
rect metal2 [expr {$x - 0.4}] [expr {$vout_y2 - 3.0}] [expr {$x + 0.4}] $y2
via via1 $x [expr {($y1 + $y2) / 2}]
via via2 [expr {$x - 0.3}] [expr {$vout_y2 - 2.9}] [expr {$x + 0.3}] [expr {$vout_y2 - 0.1}]

lassign $track(VIN) layer y1 y2
set x [dict get $risers VIN]
rect metal2 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] [expr {$roof - 0.5}]
via via1 [expr {$x - 0.3}] [expr {$y1 + 0.1}] [expr {$x + 0.3}] [expr {$y2 - 0.1}]
via via2 [expr {$x - 0.3}] [expr {$vin_y1 + 0.2}] [expr {$x + 0.3}] [expr {$roof - 0.6}]

lassign $track(PG) layer y1 y2
set x [dict get $risers PG]
lassign [child_pin $pass PG] px1 py1 px2
rect metal2 [expr {$x - 0.3}] $y1 [middle $px1 $px2] [expr {$py1 + 2.8}]
via via1 $x [expr {($y1 + $y2) / 2}]

foreach v $vias {
    rect {*}$v
}

# ports: signals on the left edge, VIN on the top edge, VOUT on the right edge
foreach net {VIN VSS VREF FB VOUT PB NB POFF_H SENSE_H PG DSRC} {
    switch $net {
        VIN {pin VIN metal5 [expr {$pass_x - 5.0}] [expr {$roof - 0.4}] $right $roof}
        VOUT {pin VOUT metal5 [expr {$right - 0.4}] $vout_y1 $right $vout_y2}
        VSS {pin VSS metal3 0 $vss_y1 1.0 $vss_y2}
        VREF - FB {
            set y $input_y($net)
            pin $net metal3 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
        }
        default {
            lassign $track($net) layer y1 y2
            pin $net $layer 0 $y1 1.0 $y2
        }
    }
}

finish ldo_core
