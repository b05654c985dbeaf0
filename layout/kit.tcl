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

# A tap line on the centre line x1 y1 x2 y2 (horizontal or vertical), drawn as
# the kit's guard rings are: contact ctype (psc, nsc) over diffusion dtype
# (psd, nsd), li, with mcon and metal1 along it.
proc tapline {ctype dtype x1 y1 x2 y2} {
    if {$y1 == $y2} { set dx 0.3; set dy 0 } else { set dx 0; set dy 0.3 }
    at $x1 $y1 $x2 $y2
    box grow c 0.085um
    paint li
    paint $dtype
    at [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    box grow c 0.085um
    paint $ctype
    wire m1 0.29 [list $x1 $y1 $x2 $y2]
    wire mcon 0.17 [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]]
}

# The devices of one subcircuit of a SPICE file, for scripts that take their sizes
# from the schematic: a dict instance -> {nets {..} model M w .. l .. nf .. m ..}.
proc spice_read {file cell} {
    set f [open $file]; set text [string map {"\n+" " "} [read $f]]; close $f
    set devs [dict create]; set in 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {[string match -nocase ".subckt $cell *" $line]} { set in 1; continue }
        if {!$in || $line eq "" || [string index $line 0] eq "*"} continue
        if {[string match -nocase ".ends*" $line]} break
        set d [dict create m 1 nf 1 model "" nets {}]
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> k v]} { dict set d $k $v
            } elseif {[string match sky130_* $word]} { dict set d model $word
            } elseif {[dict get $d model] eq ""} { dict lappend d nets $word }
        }
        dict set devs [lindex $line 0] $d
    }
    return $devs
}

# Banks of metal2 tracks, one a net, at fixed heights; devices reach them with
# metal1 stubs (reach) or metal3 drops (drop), and each track is drawn at the end
# (tracks) over the span of what reached it. A net may have tracks in several banks.
set ::slot [dict create]; set ::spans [dict create]
proc bank {name y0 pitch nets} {
    set i 0
    foreach n $nets { dict set ::slot $name $n [expr {$y0 + $i * $pitch}]; incr i }
}
proc sy {bank net} { dict get $::slot $bank $net }
proc span {bank net x} {
    set k [list $bank $net]
    if {[dict exists $::spans $k]} {
        lassign [dict get $::spans $k] a b
        dict set ::spans $k [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else { dict set ::spans $k [list $x $x] }
}
proc reach {bank net x y} {
    set t [sy $bank $net]
    wire m1 0.23 [list $x $y $x $t]
    stack $x $t m1 m2
    span $bank $net $x
}
proc drop {bank net x y} {
    set t [sy $bank $net]
    stack $x $y m1 m3
    wire m3 0.3 [list $x $y $x $t]
    stack $x $t m2 m3
    span $bank $net $x
}
# A metal1 spine at x joining a net's tracks in the banks listed.
proc spine {net x banks} {
    set ys {}
    foreach b $banks {
        if {![dict exists $::slot $b $net]} continue
        lappend ys [sy $b $net]; span $b $net $x; stack $x [sy $b $net] m1 m2
    }
    wire m1 0.3 [list $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]]
}
proc tracks {widths} {
    dict for {k ab} $::spans {
        lassign $k bank net; lassign $ab a b
        set w 0.4
        if {[dict exists $widths $net]} { set w [dict get $widths $net] }
        wire m2 $w [list $a [sy $bank $net] $b [sy $bank $net]]
    }
}
