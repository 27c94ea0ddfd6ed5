# A stale CELL.mag in the build folder would be loaded in place of a new cell,
# so it is deleted before the cell is opened.
proc start {cell} {
    drc off
    units internal
    snap internal
    file delete -force $cell.mag $cell.gds
    load $cell
    cellname delete (UNNAMED)
}

proc finish {cell} {
    writeall modified
    gds write $cell
    quit -noprompt
}

# coordinates in um, on the 5 nm grid
proc area {x1 y1 x2 y2} {
    box values {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {expr {round($v * 200)}}]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# one square cut centred at (x, y)
proc cut {layer x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $layer]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2 {side c}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name $side $layer
    port make
}

# a cell with its own origin at (x, y); returns the instance
proc place {cell x y {orient 0}} {
    area $x $y $x $y
    getcell $cell $orient child 0 0
}

proc shift {instance dx dy} {
    select clear
    select cell $instance
    move e [expr {round($dx * 200)}]i
    move n [expr {round($dy * 200)}]i
    select clear
}

# a kit device with its own origin at (x, y)
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    lassign [instance list abutment $name] x1 y1
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x0 y0
    shift $name [expr {$x - ($x1 - $x0) / 200.0}] [expr {$y - ($y1 - $y0) / 200.0}]
}

# a kit device as a new cell, not placed; returns the cell and its bounding box
proc generate {type args} {
    set parent [cellname list window]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    load $cell
    select top cell
    set size [lmap v [box values] {expr {$v / 200.0}}]
    load $parent
    return [list $cell {*}$size]
}

# The box of a placed child's port in this cell, or an empty list where the child has no such
# port. findlabel leaves the box where it was when it finds nothing, hence the box far outside.
proc child_pin {instance name} {
    box values -1000000 -1000000 -1000000 -1000000
    findlabel $instance/$name
    set found [box values]
    if {[lindex $found 0] == -1000000} {return {}}
    lmap v $found {expr {$v / 200.0}}
}

# the bounding box of a placed child
proc extent {instance} {
    select clear
    select cell $instance
    set found [lmap v [select bbox] {expr {$v / 200.0}}]
    select clear
    return $found
}
