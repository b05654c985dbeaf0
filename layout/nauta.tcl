# Nauta transconductor stage (drosq_nauta1, drosq_nauta2), drawn from the kit's
# device generators; every size (w, l, nf, m of each instance) is read from the
# stage's netlist spice/$cell.spice, so the drawing follows the schematic.
# layout/$cell.tcl sets 'cell' and sources this file; Magic runs in build/layout.
#
# Floor plan (x right, y up), inside one substrate tap ring:
#   strip (bottom)  the input dummies, each res_high_po snake under its MIM, XCR,
#                   XCX4, XCX5; fed from below (z, vcm, g4, g5), bottoms to the ring
#   under XCD       (the rail decoupling MIM covers all of it; wired in m1 and m2)
#     B0            m2 tracks of the dummy-switch nets, vss
#     S1            Y, Z switches: gates up to B1, strips down to B0
#     B1            sel12 sel12_b sel6 sel6_b fs fs_b vss
#     S2            S, H switches, XSG, XDG: gates down to B1, strips up to B2
#                   (both rows with p-tap columns among them, to vss in B0, B1)
#     B2            segment gates, inp, inn, then outn g5 vcm g4 outp: each output beside
#                   the gate that follows it (their coupling bootstrapped), vcm between
#                   the two gates, which move in opposite phase (so do the spines)
#     array         nfet_01v8_lvt row under pfet_01v8 row (well nw, n-tap line above):
#                     D R | 4 3 6 5 | Aa Ba Bb Ab Ac Bc Bd Ad | 5 6 3 4 | D
#                   each inverter its own column, P over N, one metal1 gate plate
#                   between; sources on the even strips (a column's ends), drains
#                   inside. The pairs Inv1/Inv2 (by segment), Inv3/Inv6 and Inv4/Inv5
#                   (by halves; an odd finger count splits one finger unevenly) sit
#                   mirrored about the array's centre (common centroid); the replica R
#                   beside them; dummies D, gates tied to their sources, at the ends.
#                   Columns whose gate leaves the array drop it in m1 through a wider
#                   gap; a p-tap line under the N row takes every N source.
#     XMS, B3       rail source (own n-well at vdd, n-tap line under it), tracks vdd rail nw vss
#     XRT, XRB      the n-well divider, snakes
#   channel         m1 spines joining the array's nets to the column's MIMs
#   column (right)  XC5 over XR5 and XRD1, XC4 over XR4 and XRD2, XCW
source [file join [file dirname [info script]] kit.tcl]
set D [spice_read [file join [file dirname [info script]] .. spice $cell.spice] $cell]
load $cell -force

proc P {n k} { dict get $::D $n $k }
proc net {n i} { lindex [P $n nets] $i }
proc pitch {n} { expr {[P $n l] + 0.29} }
set drawn {}
proc mark {n} { lappend ::drawn $n }

# --- the inverters: one finger width and length (the netlist's own rule)
set WP [expr {[P XP3 w] / double([P XP3 nf])}]
set WN [expr {[P XN3 w] / double([P XN3 nf])}]
set LI [P XP3 l]; set PI [expr {$LI + 0.29}]
foreach n [dict keys $D {X[PN][1-6R]*}] {
    set wf [expr {[P $n w] / double([P $n nf])}]
    if {abs($wf - ([string index $n 1] eq "P" ? $WP : $WN)) > 1e-6 || [P $n l] != $LI} {
        error "$n: finger [P $n w]/[P $n nf] or l [P $n l] differs from the array's"
    }
}
# array columns: {P N fingers}; halves of a pair split as ceil/floor, mirrored
proc half {n side} {
    set nf [P $n nf]; set a [expr {($nf + 1) / 2}]
    expr {$side eq "a" ? $a : $nf - $a}
}
set cols [list {dum dum 2} {XPR XNR}]
foreach {p s} {4 a 3 a 6 a 5 b} { lappend cols [list XP$p XN$p [half XP$p $s] $s] }
foreach s {Aa Ba Bb Ab Ac Bc Bd Ad} { lappend cols [list XP1$s XN1$s] }
foreach {p s} {5 a 6 b 3 b 4 b} { lappend cols [list XP$p XN$p [half XP$p $s] $s] }
lappend cols {dum dum 2}
proc cnf {c} { expr {[llength $c] > 2 ? [lindex $c 2] : [P [lindex $c 0] nf]} }
proc cwidth {c} { expr {0.65 + [cnf $c] * $::PI} }
proc exits {c} {   ;# a gate that leaves the array (not outp, outn; the replica's vcm too)
    lassign $c p
    expr {$p ne "dum" && [net $p 1] ni {outp outn}}
}
set AW 0
foreach c $cols { set AW [expr {$AW + [cwidth $c] + ([exits $c] ? 1.2 : 0.4)}] }

# --- the switches: S2 (series, hold, fast-settle) and S1 (dummy selects)
set S2 [dict keys $D {X[SH][AB]*}]; lappend S2 {*}[dict keys $D {X[SD]G*}]
set S1 [dict keys $D {X[YZ][AB]*}]
proc wmax {l} { set m 0; foreach n $l { set m [expr {max($m, [P $n w])}] }; return $m }
set SWP 1.3   ;# switch pitch

# --- the MIMs, their m3 outline: (w + 1.86) x (l + 0.4)
proc mw {n} { expr {[P $n w] + 1.86} }
proc mh {n} { expr {[P $n l] + 0.4} }
proc mim {n x y {flip 0}} {
    dev sky130_fd_pr__cap_mim_m3_1 $n $x $y w [P $n w] l [P $n l] wmax [P $n w] lmax [P $n l]
    if {$flip} { select cell $n; sideways; select clear }
    mark $n
}
# a res_high_po 0.35 snake of nx segments (even: both heads below; odd: the far head above).
# Magic extracts a snake as nx s - 4.16 + 0.13 (nx - 1) um (the heads' contacts less, the
# bends' corners more), so s is set for the netlist's l on the 0.01 um grid.
proc snake {n x y nx} {
    set s [expr {round(100.0 * ([P $n l] + 4.16 - 0.13 * ($nx - 1)) / $nx) / 100.0}]
    dev sky130_fd_pr__res_high_po_0p35 $n $x $y w 0.35 l $s nx $nx snake 1 guard 0
    mark $n
    return [list [expr {$x + 0.175}] [expr {$x + 0.175 + ($nx - 1) * 0.83}] $s]
}
proc head {x y} { stack $x $y li m1 }
proc btop {b} { tcl::mathfunc::max {*}[dict values [dict get $::slot $b]] }

# ============================ vertical plan ============================
set Y0 0.0;  set X0 0.0; set XL 3.0
set strip {}   ;# bottom strip, right to left: XCX5 XCX4 XCR, then the dummies
foreach n {XCX5 XCX4 XCR} { if {[dict exists $D $n]} { lappend strip $n } }
foreach s {A B} { foreach g {b c d} { lappend strip XC$s$g } }
set SH 0; foreach n $strip { set SH [expr {max($SH, [mh $n])}] }
set yS [expr {$Y0 + 4.5}]                       ;# strip MIMs' bottom (1.2 um from other m3)
set fy {g5 1.0 vcm 1.8 g4 2.6}                  ;# feed lines under the strip, vcm between
set yD [expr {$yS + $SH + 1.5}]                 ;# XCD's bottom
bank B0 [expr {$yD + 0.8}] 0.6 {vss inp yab yac mzac yad mzad vcm mzbd ybd mzbc ybc ybb inn}
set yS1 [expr {[btop B0] + 0.6}]
bank B1 [expr {$yS1 + [wmax $S1] + 1.1}] 0.6 {sel12 sel12_b sel6 sel6_b fs fs_b vss}
set yS2 [expr {[btop B1] + 0.6}]
bank B2 [expr {$yS2 + [wmax $S2] + 1.05}] 0.6 {inp gab mac gac mad gad gbd mbd gbc mbc gbb inn outn g5 vcm g4 outp}
set yT [expr {[btop B2] + 0.8}]              ;# p-tap line under the N row
set yN [expr {$yT + 0.47}]
set yP [expr {$yN + 0.83 + $WN}]
bank P [expr {$yP + 0.5 + $WP / 6.0}] [expr {$WP / 3.0}] {outp rail outn}   ;# outp, outn apart
bank N [expr {$yN + 0.13 + $WN / 6.0}] [expr {$WN / 3.0}] {outp vss outn}
dict set slot P vcm [sy P outp]; dict set slot N vcm [sy N outn]
set yNT [expr {$yP + 0.5 + $WP + 0.6}]          ;# n-tap line (nw)
bank T $yNT 0 {nw}
set yX [expr {$yNT + 2.8}]                      ;# XMS, own well at vdd, its n-tap line below
bank B3 [expr {$yX + 2.5}] 0.7 {vdd rail nw vss}
set yR3 [expr {[sy B3 vss] + 1.2}]

# ============================ horizontal plan ===========================
set XDr [expr {$XL + [mw XCD]}]                 ;# XCD's right edge
set xA [expr {$XDr + 1.6}]                      ;# XCD's stacks (at B3 rail, B0 vss)
set ax0 [expr {$XL + 1.0}]                      ;# array
set xc [expr {$ax0 + $AW / 2.0}]
set nfs [expr {[P XMS nf] * [P XMS m]}]; set ps [pitch XMS]
set xms [expr {$xc - (0.65 + $nfs * $ps) / 2.0}]
set xme [expr {$xms + 0.65 + $nfs * $ps}]
set xK [expr {max($xA + 1.4, $ax0 + $AW + 1.0, $xme + 2.0)}]   ;# the channel, past all of them
set sp {}; set i 0
foreach n {nw rail outp g4 vcm g5 outn cmo} { dict set sp $n [expr {$xK + 0.8 * $i}]; incr i }
set xB [expr {[dict get $sp cmo] + 1.4}]          ;# the column's stacks
set xC [expr {$xB + 1.8}]                       ;# the column's MIMs

# ============================ the array =================================
proc column {x c} {
    global yP yN WP WN LI PI
    lassign $c p n
    set nf [cnf $c]; set tag [expr {[llength $c] > 3 ? "_[lindex $c 3]" : ""}]
    set dum [expr {$p eq "dum"}]
    set pn [expr {$dum ? "DP[incr ::ndum]" : "$p$tag"}]
    set nn [expr {$dum ? "DN$::ndum" : "$n$tag"}]
    dev sky130_fd_pr__pfet_01v8 $pn $x $yP w $WP l $LI nf $nf guard 0 topc 0 botc 1
    dev sky130_fd_pr__nfet_01v8_lvt $nn [expr {$x + 0.18}] $yN w $WN l $LI nf $nf guard 0 topc 1 botc 0
    if {!$dum} { mark $p; mark $n }
    set pd [expr {$dum ? "rail" : [net $p 0]}]; set ps rail
    set nd [expr {$dum ? "vss" : [net $n 0]}];  set ns vss
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x + 0.325 + $i * $PI}]
        reach P [expr {$i % 2 ? $pd : $ps}] $xs [sy P [expr {$i % 2 ? $pd : $ps}]]
        reach N [expr {$i % 2 ? $nd : $ns}] $xs [sy N [expr {$i % 2 ? $nd : $ns}]]
        if {$i % 2 == 0} { rect m1 [expr {$xs - 0.115}] $::yT [expr {$xs + 0.115}] [expr {$yN + 0.3}] }   ;# to the p-tap line
    }
    set g0 [expr {$x + 0.47 + $LI / 2.0}]; set g1 [expr {$g0 + ($nf - 1) * $PI}]
    set w [cwidth $c]
    if {$dum} {   ;# P gates to rail, N gates to vss: each plate joined to its first strip
        rect m1 [expr {$x + 0.21}] [expr {$yP + 0.065}] [expr {$g1 + 0.23}] [expr {$yP + 0.295}]
        rect m1 [expr {$x + 0.21}] [expr {$yP + 0.065}] [expr {$x + 0.44}] [expr {$yP + 0.6}]
        rect m1 [expr {$x + 0.21}] [expr {$yP - 0.54}] [expr {$g1 + 0.23}] [expr {$yP - 0.31}]
        rect m1 [expr {$x + 0.21}] [expr {$yP - 0.8}] [expr {$x + 0.44}] [expr {$yP - 0.31}]
        return [expr {$w + 0.4}]
    }
    set g [net $p 1]; set yg [expr {$yP - 0.12}]
    rect m1 [expr {$g0 - 0.23}] [expr {$yP - 0.54}] [expr {$g1 + 0.23}] [expr {$yP + 0.295}]
    set xg [expr {$g0 + (($nf - 1) / 2) * $PI}]
    if {$g in {outp vcm}} { stack $xg $yg m1 m2; wire m2 0.3 [list $xg $yg $xg [sy P $g]]; span P $g $xg }
    if {$g in {outn vcm}} { stack $xg $yg m1 m2; wire m2 0.3 [list $xg $yg $xg [sy N $g]]; span N $g $xg }
    if {[exits $c]} {   ;# the plate runs into the gap; m1 down through the N row to B2
        set xe [expr {$x + $w + 0.6}]
        rect m1 $g1 [expr {$yP - 0.54}] [expr {$xe + 0.115}] [expr {$yP + 0.295}]
        reach B2 $g $xe $yg
        lappend ::exitx $xe
        return [expr {$w + 1.2}]
    }
    return [expr {$w + 0.4}]
}
set ndum 0; set exitx {}
set x $ax0
foreach c $cols { set x [expr {$x + [column $x $c]}] }
set ax1 $x
# p-tap line under the N row, broken where the gates leave; the N sources reach down to it
set xt $ax0
foreach xe [concat $exitx [expr {$ax1 + 0.6}]] {
    if {$xe - 0.6 - $xt > 1.0} {
        tapline psc psd $xt $yT [expr {$xe - 0.6}] $yT
    }
    set xt [expr {$xe + 0.6}]
}
# n-well of the inverter PMOS, its n-tap line (nw), on to the nw spine
rect nwell [expr {$ax0 - 0.2}] $yP [expr {$ax1}] [expr {$yNT + 0.45}]
tapline nsc nsd [expr {$ax0 + 0.3}] $yNT [expr {$ax1 - 0.6}] $yNT
wire m1 0.29 [list [expr {$ax1 - 0.6}] $yNT [dict get $sp nw] $yNT]

# ============================ switches ==================================
proc sw {n x y up} {   ;# up: gate contact below, strips up to B2; else the reverse
    lassign [P $n nets] d g s
    set w [P $n w]; set p [pitch $n]
    if {$up} {
        dev sky130_fd_pr__nfet_01v8 $n $x $y w $w l [P $n l] nf 1 guard 0 topc 0 botc 1
        set ym [expr {$y + 0.44 + $w / 2.0}]; set yg [expr {$y + 0.165}]; set b B2
    } else {
        dev sky130_fd_pr__nfet_01v8 $n $x $y w $w l [P $n l] nf 1 guard 0 topc 1 botc 0
        set ym [expr {$y + 0.13 + $w / 2.0}]; set yg [expr {$y + $w + 0.405}]; set b B0
    }
    mark $n
    reach B1 $g [expr {$x + 0.145 + $p / 2.0}] $yg
    reach $b $d [expr {$x + 0.145}] $ym
    if {$d eq $s} {   ;# a shorted dummy: both strips joined beyond the gate contact
        set yb [expr {$up ? $y + 0.44 + $w - 0.2 : $y + 0.13}]
        rect m1 [expr {$x + 0.03}] $yb [expr {$x + 0.26 + $p}] [expr {$yb + 0.2}]
    } else { reach $b $s [expr {$x + 0.145 + $p}] $ym }
}
# both rows at the right, clear of the input dummies' heads under B0; S2 steps
# over the array's gate exits, which come down into B2 from above
proc ptap {x y0 y1 b} {   ;# a p-tap column among the switches, to vss in bank b
    tapline psc psd $x $y0 $x $y1
    reach $b vss $x [expr {($y0 + $y1) / 2.0}]
}
set x [expr {$XDr - 48.0}]
set i 0
foreach n $S2 {
    if {$i % 12 == 0} { ptap [expr {$x + 0.4}] [expr {$yS2 + 0.44}] [expr {$yS2 + 1.44}] B1; set x [expr {$x + $SWP}] }
    incr i
    while {[llength [lmap e $exitx { if {$e > $x - 0.6 && $e < $x + 1.4} { set e } else continue }]]} {
        set x [expr {$x + $SWP}]
    }
    sw $n $x $yS2 1; set x [expr {$x + $SWP}]
}
ptap [expr {$x + 0.4}] [expr {$yS2 + 0.44}] [expr {$yS2 + 1.44}] B1
set x [expr {$XDr - 48.0 + $SWP / 2.0}]
set i 0
foreach n $S1 {
    if {$i % 12 == 0} { ptap [expr {$x + 0.4}] [expr {$yS1 + 0.13}] [expr {$yS1 + 1.13}] B0; set x [expr {$x + $SWP}] }
    incr i
    sw $n $x $yS1 0; set x [expr {$x + $SWP}]
}
ptap [expr {$x + 0.4}] [expr {$yS1 + 0.13}] [expr {$yS1 + 1.13}] B0

# ============================ rail source, divider =======================
dev sky130_fd_pr__pfet_01v8 XMS $xms $yX w [expr {[P XMS w] / double([P XMS nf])}] l [P XMS l] nf $nfs guard 0 topc 0 botc 1
mark XMS
for {set i 0} {$i <= $nfs} {incr i} {
    reach B3 [expr {$i % 2 ? [net XMS 2] : [net XMS 0]}] [expr {$xms + 0.325 + $i * $ps}] [expr {$yX + 1.0}]
}
rect m1 [expr {$xms + 0.49}] [expr {$yX + 0.065}] [expr {$xme - 0.49}] [expr {$yX + 0.295}]   ;# gate bar, vbp
stack [expr {$xms + 0.7}] [expr {$yX + 0.18}] m1 m2
wire m2 0.3 [list [expr {$xms + 0.7}] [expr {$yX + 0.18}] 0.6 [expr {$yX + 0.18}]]
rect nwell [expr {$xms - 0.5}] [expr {$yX - 0.9}] [expr {$xme + 1.2}] [expr {$yX + 1.81}]   ;# its n-tap (vdd)
tapline nsc nsd $xms [expr {$yX - 0.45}] [expr {$xme + 0.6}] [expr {$yX - 0.45}]
reach B3 vdd [expr {$xme + 0.6}] [expr {$yX - 0.45}]
# divider: even snakes, both heads down to B3; XRT then XRB from the array's left
set x [expr {$ax0 + 2.0}]
foreach n {XRT XRB} {
    set nx [expr {2 * int(ceil([P $n l] / 80.0))}]
    lassign [snake $n $x $yR3 $nx] ha hb
    foreach h [list $ha $hb] k {0 1} { head $h [expr {$yR3 + 0.5}]; reach B3 [net $n $k] $h [expr {$yR3 + 0.5}] }
    set x [expr {$hb + 2.0}]
}

# ============================ MIMs and their spines ======================
# XCD (top rail, bottom vss) over all of it, flipped: its bottom-plate strip to the left
mim XCD $XL $yD 1
stack $xA [sy B3 rail] m2 m4; wire m4 0.6 [list $xA [sy B3 rail] [expr {$XDr - 2.0}] [sy B3 rail]]
span B3 rail $xA
rect m3 [expr {$XDr - 0.6}] [expr {[sy B0 vss] - 0.3}] [expr {$xA + 0.3}] [expr {[sy B0 vss] + 0.3}]
stack $xA [sy B0 vss] m2 m3; span B0 vss $xA
# the column: XC5 over XR5 and XRD1, XC4 over XR4 and XRD2, XCW; heads to banks R5
# (below XC5) and R4 (between), one track for each net of the two resistors
set yC5 $yD
set yC4 [expr {$yC5 + [mh XC5] + 3.0}]
set yCW [expr {$yC4 + [mh XC4] + 2.0}]
foreach {b rs} {R5 {XR5 XRD1} R4 {XR4 XRD2}} {
    set ns {}
    foreach r $rs { foreach k {1 0} { if {[net $r $k] ni $ns} { lappend ns [net $r $k] } } }
    bank $b [expr {[set ::yC[string index $b 1]] - 2.2}] [expr {[llength $ns] > 2 ? 0.8 : 1.2}] $ns
}
proc colmim {n y top bot} {   ;# top plate from a stack at xB (m4), bottom by an m3 tab
    global xB xC
    mim $n $xC $y
    set yt [expr {$y + 6.0}]; set yb [expr {$y + 3.0}]
    bank K$n $yb 3.0 [list $bot $top]
    stack $xB $yt m2 m4; wire m4 0.6 [list $xB $yt [expr {$xC + 2.0}] $yt]
    rect m3 [expr {$xB - 0.3}] [expr {$yb - 0.3}] [expr {$xC + 0.6}] [expr {$yb + 0.3}]
    stack $xB $yb m2 m3
    span K$n $top $xB; span K$n $bot $xB
}
foreach {n y rs rb} [list XC5 $yC5 {XR5 XRD1} R5 XC4 $yC4 {XR4 XRD2} R4] {
    colmim $n $y [net $n 0] [net $n 1]
    set xr [expr {$xC + 0.25}]
    foreach r $rs {   ;# side by side under the MIM, 2 um apart
        set nx [expr {2 * int(ceil([P $r l] / (2.0 * ([P $n l] - 2.0))))}]
        set yr [expr {$y + 0.5}]
        lassign [snake $r $xr $yr $nx] ha hb
        foreach h [list $ha $hb] k {0 1} { head $h [expr {$yr + 0.5}]; reach $rb [net $r $k] $h [expr {$yr + 0.5}] }
        set xr [expr {$hb + 0.175 + 2.0}]
    }
}
colmim XCW $yCW [net XCW 0] [net XCW 1]
# the strip, right to left from under XCD's right edge
set x [expr {$XDr - 0.5}]
foreach n $strip {
    set x [expr {$x - [mw $n]}]
    mim $n $x $yS
    lassign [P $n nets] top bot
    # bottom plate (vss) down to the ring
    rect m3 [expr {$x + [P $n w] + 0.5}] $Y0 [expr {$x + [P $n w] + 1.3}] [expr {$yS + 1.0}]
    stack [expr {$x + [P $n w] + 0.9}] $Y0 m1 m3
    # top plate from a stack below the MIM
    set xz [expr {$x + 1.0}]
    if {[string match {XC[AB]*} $n]} {   ;# input dummy: its snake under it, odd, far head above
        set r XR[string range $n 2 end]
        set nx [expr {int(ceil([P $r l] / ([P $n l] - 1.5)))}]
        if {$nx % 2 == 0} { incr nx }
        set yr [expr {$yS + 0.4}]
        lassign [snake $r [expr {$x + 0.825}] $yr $nx] ha hb s
        head $ha [expr {$yr + 0.5}]
        wire m1 0.23 [list $ha [expr {$yr + 0.5}] $ha [expr {$Y0 + 2.6}]]
        set yz [expr {$Y0 + 2.6}]; set xz $ha
        stack $xz $yz m1 m4
        head $hb [expr {$yr + $s - 0.5}]
        reach B0 [net $r 0] $hb [expr {$yr + $s - 0.5}]
    } else {
        set yz [expr {$Y0 + [dict get $fy $top]}]
        stack $xz $yz m2 m4
        bank F$top $yz 0 [list $top]; span F$top $top $xz; span F$top $top [dict get $sp $top]
    }
    wire m4 0.6 [list $xz $yz $xz [expr {$yS + 1.5}]]
    set x [expr {$x - 2.5}]
}

# spines in the channel; each pair resistor's bank joins the spines of its two nets
# (the netlist's: g4 and vcm for XR4)
set spb {
    nw   {T B3 KXCW}
    rail {P B3 KXCW}
    vcm  {Fvcm B0 B2}
    outp {P N B2 KXC4}
    outn {P N B2 KXC5}
    g4   {Fg4 B2 KXC4}
    g5   {Fg5 B2 KXC5}
}
foreach {r b} {XR4 R4 XR5 R5 XRD1 R5 XRD2 R4} {
    foreach k {0 1} {
        set m [net $r $k]
        if {![dict exists $spb $m] || $b ni [dict get $spb $m]} { dict lappend spb $m $b }
    }
}
dict for {n banks} $spb { spine $n [dict get $sp $n] $banks }
# the replica's vcm leaves by its exit into B2; the left spines: inp, inn
spine inp 1.3 {B0 B2}
spine inn 2.0 {B0 B2}
# vss: the tracks of N, B3, B1 and B0 to the ring on the left
foreach b {N B3 B1 B0} { span $b vss $X0; stack $X0 [sy $b vss] m1 m2 }
# ports on the left edge: tracks run out to x = 0.6
foreach {b n} {B3 vdd B2 inp B2 inn B1 sel12 B1 sel12_b B1 sel6 B1 sel6_b B1 fs B1 fs_b} { span $b $n 0.6 }

tracks {rail 0.5 vss 0.5 vdd 0.5}

# ============================ ring, ports ================================
set XR [expr {$xC + [mw XC4] + 1.5}]
set YT [expr {max($yD + [mh XCD], $yCW + [mh XCW]) + 1.2}]
ptap_ring $X0 $Y0 $XR $YT
foreach {n b} {vdd B3 vss N inp B2 inn B2 sel12 B1 sel12_b B1 sel6 B1 sel6_b B1 fs B1 fs_b B1} {
    set y [sy $b $n]; pin $n m2 0.6 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
}
pin vbp m2 0.6 [expr {$yX + 0.03}] 1.0 [expr {$yX + 0.33}]
foreach n {outp outn vcm} {
    set xs [dict get $sp $n]; set y [sy B2 $n]
    pin $n m2 [expr {$xs - 0.6}] [expr {$y - 0.15}] [expr {$xs - 0.2}] [expr {$y + 0.15}]
}

# every device of the netlist drawn (the cw_ lines are estimates, not devices)
set missing {}
foreach n [dict keys $D] {
    if {[P $n model] ne "" && $n ni $drawn} { lappend missing $n }
}
if {$missing ne ""} { puts stderr "NOT DRAWN: $missing"; quit -noprompt }
puts "AREA [expr {$XR - $X0}] x [expr {$YT - $Y0}]"
select top cell
gds write $cell.gds
quit -noprompt
