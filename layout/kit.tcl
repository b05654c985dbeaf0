# Small drawing helpers over Magic's sky130 device generators (sky130A.tcl).
# Coordinates are in um; every shape is painted in the cell being edited.
snap internal

proc at {x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um }
proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }

# A Manhattan wire of width w on layer through the points x1 y1 x2 y2 ...
proc wire {layer w pts} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
                    [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# A kit generator cell (gencell) with its lower-left corner at x y.
proc dev {type name x y args} {
    at $x $y $x $y
    magic::gencell sky130::$type $name {*}$args
}

# Stacked contacts at x y from layer 'from' up to layer 'to' (li m1 m2 m3 m4),
# drawn by the kit's own procs, with pads for the minimum metal areas.
proc stack {x y from to} {
    set levels {li m1 m2 m3 m4}
    set cut {li {mcon 0.17} m1 {via1 0.26} m2 {via2 0.28} m3 {via3 0.32}}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        set lay [lindex $levels $i]
        lassign [dict get $cut $lay] c s
        set h [expr {$s / 2.0}]
        if {$lay eq "li"} { rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}] }
        if {$lay in {m3 m4}} { rect $lay [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
        at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        sky130::${c}_draw
    }
    if {$to in {m3 m4}} { rect $to [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
}

# Substrate tap ring on the centre line x1 y1 x2 y2: the kit's p+ tap ring
# (psd, licon, li) with mcon and metal1 along it.
proc ptap_ring {x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
    wire m1 0.29 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
    wire mcon 0.17 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
}

# A port: a label on metal in the top cell.
proc pin {name layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
