source [file join [file dirname [info script]] draw.tcl]
start ldo_ota

proc pad {layer x y hw hh} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# metal pads and vias from metal$first up to metal$last
proc stack {x y first last} {
    set size {1 {0.15 0.3} 2 {0.15 0.3} 3 {0.2 0.35} 4 {0.2 0.35}}
    for {set level $first} {$level <= $last} {incr level} {
        pad metal$level $x $y {*}[dict get $size $level]
    }
    for {set level $first} {$level < $last} {incr level} {
        cut via$level $x $y
    }
}

# floorplan
set xc 64.0
set ypair 401.5
set ytail [expr {$ypair - 21.925}]
set yres [expr {$ypair - 30.7}]
set yload [expr {$ypair + 17.1}]
set ytop [expr {$yload + 6.5}]
set xres [expr {$xc + 27.3}]
set pitch_pair 6.29
set pitch_tail 2.29
set pitch_load 12.29
set pitch_res 0.83
set pair_half 3.75
set res_length 30
proc pair_x {j} {expr {$::xc + ($j - 9) * $::pitch_pair}}
proc tail_x {j} {expr {$::xc + ($j - 4) * $::pitch_tail}}
proc load_x {j} {expr {$::xc + ($j - 5) * $::pitch_load}}
proc res_x {k} {expr {$::xres + ($k - 17) * $::pitch_res}}

# devices
# Drain metal covers only the middle of each drain strip, which keeps OUT and MIR
# off the gates. A narrow top-plate contact keeps metal4 off most of each MIM plate,
# where Magic would extract it as capacitance to the bottom plate.
device pair nfet_g5v0d10v5 $xc $ypair w [expr {2 * $pair_half}] l 6 nf 18 topc 1 botc 1 guard 1 viadrn 25
device tail nfet_g5v0d10v5 $xc $ytail w 20 l 2 nf 8 topc 0 botc 1 guard 1
device load pfet_g5v0d10v5 $xc $yload w 8 l 12 nf 10 topc 0 botc 1 guard 1 viadrn 40
device zero res_high_po_0p35 $xres $yres l $res_length nx 35
# the array centred on the bottom plate sheet
device comp cap_mim_m3_1 247.35 173.2 w 30 l 30 nx 15 ny 11 bconnect 0 ccov 10

# input pair, A B B A in four-finger units
foreach j {2 4 14 16} {stack [pair_x $j] [expr {$ypair + 1.2}] 1 2}
foreach j {6 8 10 12} {stack [pair_x $j] $ypair 1 3}
foreach j {0 1 3 5 7 9 11 13 15 17 18} {stack [pair_x $j] [expr {$ypair - 1.2}] 1 2}
rect metal2 [expr {[pair_x 2] - 0.15}] [expr {$ypair + 0.95}] [expr {[pair_x 16] + 0.15}] [expr {$ypair + 1.45}]
rect metal3 [expr {[pair_x 6] - 0.2}] [expr {$ypair - 0.2}] [expr {[pair_x 12] + 0.2}] [expr {$ypair + 0.2}]
rect metal2 [expr {[pair_x 0] - 0.15}] [expr {$ypair - 1.45}] [expr {[pair_x 18] + 0.15}] [expr {$ypair - 0.95}]

foreach j {1 2 3 4 13 14 15 16} {stack [expr {[pair_x $j] + 3.145}] [expr {$ypair + $pair_half + 0.275}] 1 2}
foreach j {5 6 7 8 9 10 11 12} {stack [expr {[pair_x $j] + 3.145}] [expr {$ypair - $pair_half - 0.275}] 1 2}
rect metal2 0 [expr {$ypair + $pair_half + 0.075}] [expr {[pair_x 16] + 3.45}] [expr {$ypair + $pair_half + 0.475}]
rect metal2 0 [expr {$ypair - $pair_half - 0.475}] [expr {[pair_x 12] + 3.45}] [expr {$ypair - $pair_half - 0.075}]

# Dummy gates sit on TAIL with their own source and drain, so LVS drops them as shorted.
foreach {j side} {0 1 18 -1} {
    set x [pair_x $j]
    rect metal1 [expr {$x - 0.115}] $ypair [expr {$x + 0.115}] [expr {$ypair + $pair_half + 0.39}]
    rect metal1 [expr {min($x, $x + $side * 0.65)}] [expr {$ypair + $pair_half - 0.1}] [expr {max($x, $x + $side * 0.65)}] [expr {$ypair + $pair_half + 0.39}]
}

# tail, eight units
foreach j {1 3 5 7} {stack [tail_x $j] [expr {$ytail + 0.155}] 1 3}
rect metal3 [expr {[tail_x 1] - 0.25}] [expr {$ytail - 0.095}] [expr {[tail_x 7] + 0.25}] [expr {$ytail + 0.405}]
stack $xc [expr {$ypair - 1.2}] 2 3
rect metal3 [expr {$xc - 0.25}] [expr {$ytail - 0.095}] [expr {$xc + 0.25}] [expr {$ypair - 0.95}]
foreach j {0 2 4 6 8} {
    set x [tail_x $j]
    rect metal1 [expr {$x - 0.15}] [expr {$ytail + 10.0}] [expr {$x + 0.15}] [expr {$ytail + 10.95}]
    rect mcon [expr {$x - 0.085}] [expr {$ytail + 10.725}] [expr {$x + 0.085}] [expr {$ytail + 10.895}]
}
rect metal1 0 [expr {$ytail - 10.235}] [expr {[tail_x 8] - 0.165}] [expr {$ytail - 10.005}]

# load, A B B A in two-finger units
foreach j {2 8} {stack [load_x $j] [expr {$yload + 1.2}] 1 2}
foreach j {4 6} {stack [load_x $j] [expr {$yload - 0.8}] 1 3}
rect metal2 [load_x 2] [expr {$yload + 0.95}] [load_x 8] [expr {$yload + 1.45}]
rect metal3 [expr {[load_x 4] - 0.2}] [expr {$yload - 1.0}] [expr {[load_x 6] + 0.2}] [expr {$yload - 0.6}]

rect metal1 [expr {[load_x 1] + 0.165}] [expr {$yload - 4.255}] [expr {[load_x 9] - 0.165}] [expr {$yload - 4.025}]
stack [expr {$xc - 20}] [expr {$yload - 4.14}] 1 3
stack [expr {$xc - 20}] [expr {$ypair + 1.2}] 2 3
stack [expr {$xc - 20}] [expr {$yload + 1.2}] 2 3
rect metal3 [expr {$xc - 20.25}] [expr {$ypair + 0.95}] [expr {$xc - 19.75}] [expr {$yload + 1.45}]

foreach x [list [expr {[load_x 0] + 6.145}] [expr {[load_x 9] + 6.145}]] {
    rect metal1 [expr {$x - 0.3}] [expr {$yload - 4.97}] [expr {$x + 0.3}] [expr {$yload - 4.1}]
    rect mcon [expr {$x - 0.085}] [expr {$yload - 4.92}] [expr {$x + 0.085}] [expr {$yload - 4.75}]
}
foreach j {0 1 3 5 7 9 10} {
    set x [load_x $j]
    rect metal1 [expr {$x - 0.115}] $yload [expr {$x + 0.115}] [expr {$yload + 4.7}]
}
rect metal1 [expr {$xc - 61.8}] [expr {$yload + 4.6}] [expr {$xc + 61.8}] [expr {$yload + 5.1}]
rect mcon [expr {$xc - 61.6}] [expr {$yload + 4.75}] [expr {$xc + 61.6}] [expr {$yload + 4.92}]

# output node
rect metal3 [expr {$xc - 0.2}] [expr {$ypair - 0.2}] [expr {$xc + 0.2}] $ytop

# zero resistor, 35 segments of 34 um in series
for {set k 0} {$k < 34} {incr k} {
    set y [expr {$k % 2 ? $yres + $res_length / 2.0 + 0.5 : $yres - $res_length / 2.0 - 1.5}]
    rect metal1 [expr {[res_x $k] - 0.125}] $y [expr {[res_x [expr {$k + 1}]] + 0.125}] [expr {$y + 1.0}]
}
stack [res_x 0] [expr {$yres + $res_length / 2.0 + 1}] 1 3
rect metal3 [expr {[res_x 0] - 0.2}] [expr {$yres + $res_length / 2.0 + 0.65}] [expr {[res_x 0] + 0.2}] $ypair
stack [res_x 34] [expr {$yres - $res_length / 2.0 - 1}] 1 4
rect metal4 [expr {[res_x 34] - 0.5}] 348.0 [expr {[res_x 34] + 0.5}] [expr {$yres - $res_length / 2.0 - 0.65}]

# capacitor plates, bottom joined on metal3 and top on metal4
rect metal3 0 0 494.7 346.4
rect metal4 14.9 346.8 478.35 348.8

# ground
rect metal3 1.5 330.0 2.5 [expr {$ypair + 0.5}]
foreach {y xring} [list $ytail [expr {$xc - 9.83}] $ypair [expr {$xc - 57.28}]] {
    rect metal1 1.0 [expr {$y - 0.5}] [expr {$xring + 0.22}] [expr {$y + 0.5}]
    rect mcon [expr {$xring - 0.085}] [expr {$y - 0.4}] [expr {$xring + 0.085}] [expr {$y + 0.4}]
    stack 2.0 $y 1 3
}

# ports
pin VIN metal1 10.0 [expr {$yload + 5.0}] 12.0 $ytop
pin VSS metal3 0 170.0 1.5 172.0
pin INP metal2 0 [expr {$ypair + $pair_half + 0.075}] 1.0 [expr {$ypair + $pair_half + 0.475}]
pin INN metal2 0 [expr {$ypair - $pair_half - 0.475}] 1.0 [expr {$ypair - $pair_half - 0.075}]
pin OUT metal3 [expr {$xc - 0.2}] [expr {$ytop - 1.0}] [expr {$xc + 0.2}] $ytop
pin NB metal1 0 [expr {$ytail - 10.235}] 1.0 [expr {$ytail - 10.005}]

finish ldo_ota
