# Nauta transconductor stage (drosq_nauta1, drosq_nauta2), drawn from the kit's
# device generators; every size (w, l, nf, m of each instance) is read from the
# stage's netlist spice/$cell.spice, so the drawing follows the schematic.
# layout/$cell.tcl sets 'cell' and sources this file; Magic runs in build/layout.
#
# Floor plan (x right, y up), inside one substrate tap ring. The stage output is
# capacitance-limited, so the plan is drawn around short outputs:
#   left, under XCD (the rail decoupling MIM; rail top plate, vss bottom plate)
#     B0, S1, B1, S2, B2   the segment and dummy switches between their banks:
#                          B0 dummy-switch nets, vss; S1 Y, Z switches; B1 sel12 sel12_b
#                          sel6 sel6_b fs fs_b vss; S2 S, H switches; B2 the segment
#                          gates, inp, inn, g4, g5, vcm, fs, fs_b (B2 runs on to the array)
#     XMS, B3              rail source (own n-well at vdd), tracks vdd rail nw vss
#     XRT, XRB             the n-well divider, snakes, heads down to B3
#   strip (bottom left)    the input dummies (each res_high_po snake under its MIM), XCR,
#                          XCX4, XCX5, XCW (these over the channel's foot); fed from below
#                          (g5 vcm g4 nw rail)
#   channel                m1 spines between XCD and the array: vss rail nw g5 vcm fs fs_b
#                          gac gbc gbd gad g4 (g4 and g5 apart), joining the banks
#   right column           XC5 / BS, XSG, XDG / B2 / array / B4 / RH / XC4 (the pair's
#                          resistors under it)
#   array                  two rows, mirrored about one shared n-well and n-tap line (nw):
#                            row 1 (top):     N over P:  D Ac Bc Bd Ad 5 6 3 4 D
#                            row 0 (bottom):  P over N:  D R 4 3 6 5 Aa Ba Bb Ab D
#                          the one-row common-centroid order cut at its centre and stacked,
#                          so the pairs Inv1/Inv2 (by segment; a and b in row 0, c and d in
#                          row 1, each row A B B A), Inv3/Inv6 and Inv4/Inv5 (by halves, one
#                          in each row; an odd finger count splits one finger unevenly)
#                          keep one centroid, and each output track is half as long. The
#                          replica R beside them; dummies D, gates tied to their sources,
#                          at each row's ends. Each inverter its own column, P and N, one
#                          metal1 gate plate between; sources on the even strips.
#                          A strip carries metal1 only where its track runs: P sources at
#                          the inner end (the rail tracks beside the n-tap line), N sources
#                          at the outer end (down to the p-tap line, vss); drains at the
#                          gate-plate end for the output whose track runs there (P: outp;
#                          N: outn) and mid-strip for the other (P: outn; N: outp), so each
#                          output track crosses the other's drains over local interconnect
#                          only, and no vss or switched track runs beside an output (the
#                          rail's, quiet on XCD, lies beside outn's in each P half-row).
#                          Gates leave the array through wider gaps, bridging the p-tap
#                          line in metal2, row 0's down to B2 and row 1's up to B4.
#   outputs                one metal3 spine each at the array's centre joins the output
#                          tracks of both rows and runs on to the cross-coupling MIMs, one
#                          above and one below the centre: outp up into XC4's top plate,
#                          outn down into XC5's top plate, and both up to RH, the short bank
#                          of the pair's resistors. Those on g5 (XR5) lie under XC5, turned,
#                          heads above on BS; the rest (XR4 and, where the netlist has them,
#                          XRD1, XRD2) side by side under XC4, heads below on RH: one on outn
#                          (XRD2) ends at the outn spine and runs left, the others start at
#                          the outp spine and run right (past the MIM while they are long).
#                          A net of their own (cmo: XR4, XR5, XRD1, XRD2 and nothing else, a
#                          virtual ground in DM) crosses from BS to RH on a metal3 spine
#                          midway between the two output spines. The MIMs' bottom plates
#                          (metal3) are on g4, g5 (the choice and its figures: the netlist).
#                          XSG, XDG sit between XC5 and B2 on a short bank BS.
#   outputs, measured      build/extracted/<cell>.spice (Magic, signoff extract; tools/netcap.py):
#                          NAUTA1 122-128 fF of wiring on each output besides its coupling MIM
#                          (251-263 fF in the one-row plan), NAUTA2 74-79 fF (154-164 fF); the
#                          most of it now to the rail (28-34 fF NAUTA1: its track beside outn
#                          in each P half-row), vss, the other output and the segment gates.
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
# array columns: {P N fingers half}; halves of a pair split as ceil/floor
proc half {n side} {
    set nf [P $n nf]; set a [expr {($nf + 1) / 2}]
    expr {$side eq "a" ? $a : $nf - $a}
}
set rows(0) [list {dum dum 2} {XPR XNR}]
foreach {p s} {4 a 3 a 6 a 5 b} { lappend rows(0) [list XP$p XN$p [half XP$p $s] $s] }
foreach s {Aa Ba Bb Ab} { lappend rows(0) [list XP1$s XN1$s] }
lappend rows(0) {dum dum 2}
set rows(1) [list {dum dum 2}]
foreach s {Ac Bc Bd Ad} { lappend rows(1) [list XP1$s XN1$s] }
foreach {p s} {5 a 6 b 3 b 4 b} { lappend rows(1) [list XP$p XN$p [half XP$p $s] $s] }
lappend rows(1) {dum dum 2}
proc cnf {c} { expr {[llength $c] > 2 ? [lindex $c 2] : [P [lindex $c 0] nf]} }
proc cwidth {c} { expr {0.65 + [cnf $c] * $::PI} }
proc exits {c} {   ;# a gate that leaves the array (not outp, outn; the replica's vcm too)
    lassign $c p
    expr {$p ne "dum" && [net $p 1] ni {outp outn}}
}
proc adv {c} { expr {[cwidth $c] + ([exits $c] ? 1.2 : 0.4)} }
foreach r {0 1} {
    set RW($r) 0
    foreach c $rows($r) { set RW($r) [expr {$RW($r) + [adv $c]}] }
}
# row 1 starts one replica to the right, so both rows' pair regions line up
set dR [adv [lindex $rows(0) 1]]
set dD [adv [lindex $rows(0) 0]]
set H0 [expr {$RW(0) - 2 * $dD - $dR}]          ;# row 0's pair region

# distances from the n-tap line (the rows' mirror line), the same in both rows
set dPi 0.6; set dPo [expr {0.6 + $WP}]         ;# P diffusion, inner and outer edge
set dG0 [expr {0.805 + $WP}]; set dG1 [expr {1.64 + $WP}]   ;# gate plate
set dGm [expr {1.22 + $WP}]
set dNi [expr {1.8 + $WP}]; set dNo [expr {1.8 + $WP + $WN}] ;# N diffusion
set dT  [expr {2.4 + $WP + $WN}]                ;# p-tap line
proc Y {r d} { expr {$r ? $::yNT + $d : $::yNT - $d} }
proc rrect {r layer x1 d1 x2 d2} {
    set a [Y $r $d1]; set b [Y $r $d2]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

# --- the switches: S2 (series, hold) and S1 (dummy selects); XSG, XDG by the outputs
set S2 [dict keys $D {X[SH][AB]*}]
set SG [dict keys $D {X[SD]G*}]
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
# a res_high_po 0.35 snake of nx segments (even: both heads below; odd: the far head above;
# flip: turned upside down, heads above). Magic extracts a snake as nx s - 4.16 + 0.13 (nx - 1)
# um (the heads' contacts less, the bends' corners more), so s is set for the netlist's l on
# the 0.01 um grid. Returns the heads' x and the segment length.
proc snake {n x y nx {flip 0}} {
    set s [expr {round(100.0 * ([P $n l] + 4.16 - 0.13 * ($nx - 1)) / $nx) / 100.0}]
    dev sky130_fd_pr__res_high_po_0p35 $n $x $y w 0.35 l $s nx $nx snake 1 guard 0
    if {$flip} { select cell $n; upsidedown; select clear }
    mark $n
    return [list [expr {$x + 0.175}] [expr {$x + 0.175 + ($nx - 1) * 0.83}] $s]
}
proc snlen {n nx} { expr {round(100.0 * ([P $n l] + 4.16 - 0.13 * ($nx - 1)) / $nx) / 100.0} }
proc head {x y} { stack $x $y li m1 }
proc btop {b} { tcl::mathfunc::max {*}[dict values [dict get $::slot $b]] }
proc bbot {b} { tcl::mathfunc::min {*}[dict values [dict get $::slot $b]] }
# an even snake count that keeps each segment within h
proc evennx {n h} { expr {2 * int(ceil([P $n l] / (2.0 * $h)))} }

# ============================ vertical plan ============================
set Y0 0.0;  set X0 0.0; set XL 3.0
set strip {}   ;# bottom strip, right to left: XCX5 XCX4 XCR XCW, then the dummies
foreach n {XCX5 XCX4 XCR XCW} { if {[dict exists $D $n]} { lappend strip $n } }
foreach s {A B} { foreach g {b c d} { lappend strip XC$s$g } }
set SH 0; foreach n $strip { set SH [expr {max($SH, [mh $n])}] }
set yS [expr {$Y0 + 4.5}]                       ;# strip MIMs' and XC5's bottom
set fy {g5 0.9 vcm 1.5 g4 2.1 nw 2.7 rail 3.3}  ;# feed lines under the strip
set yD [expr {$yS + $SH + 1.5}]                 ;# XCD's bottom
# right column, bottom up: XC5, BS and the gate switches XSG/XDG, B2, the rows, B4, XC4
set yC5 $yS
set yC5t [expr {$yC5 + [mh XC5]}]
# the pair's resistors (XR4, XR5; XRD* where the netlist has them): those on g5 under XC5,
# the rest under XC4; their heads on g4, g5, the outputs, or nets of their own (cmo) that
# nothing else touches, which cross between the two groups on a metal3 spine of their own
set PR [concat [dict keys $D {XR[45]}] [dict keys $D {XRD*}]]
set PRb {}; set PRt {}
foreach r $PR { if {"g5" in [lrange [P $r nets] 0 1]} { lappend PRb $r } else { lappend PRt $r } }
proc pnets {rs} {
    set ns {}
    foreach r $rs { foreach m [lrange [P $r nets] 0 1] { if {$m ni $ns} { lappend ns $m } } }
    return $ns
}
set own {}
foreach m [pnets $PR] {
    if {$m in {g4 g5 outp outn}} continue
    foreach {n d} $D {
        if {$n ni $PR && [dict get $d model] ne "" && $m in [dict get $d nets]} {
            error "$m, on the pair's resistors, is also on $n: not drawn for"
        }
    }
    lappend own $m
}

set bsl {}   ;# BS, bottom up: the bottom group's own nets, outp outn g5 vss g4
foreach m $own { if {$m in [pnets $PRb]} { lappend bsl $m } }
bank BS [expr {$yC5t + 2.0}] 0.6 [concat $bsl outp outn g5 vss g4]   ;# 1.34 um clear of XC5's plate
set ySG [expr {[btop BS] + 0.8}]
bank B2 [expr {$ySG + [wmax $SG] + 0.405 + 1.0}] 0.6 {fs fs_b inp gab mac gac mad gad gbd mbd gbc mbc gbb inn g5 vcm g4}
set yT0 [expr {[btop B2] + 1.3}]
set yNT [expr {$yT0 + $dT}]
set yT1 [expr {$yNT + $dT}]
bank B4 [expr {$yT1 + 1.3}] 0.6 {g5 gac gbc gbd gad g4}
# RH, bottom up: outn, the own nets, outp, g5, g4 (only those used): outn beside no gate;
# g4 on top, so a long resistor's g4 head may come down over the channel's spines
set rhl {}
foreach m [concat outn $own outp g5 g4] { if {$m in [pnets $PRt] || $m in {outn outp}} { lappend rhl $m } }
bank RH [expr {[btop B4] + 1.0}] 0.6 $rhl
set ytop [expr {[btop RH] + 0.8}]              ;# the outp spine's step up to m4
set yC4 [expr {$ytop + 1.9}]                   ;# 1.34 um clear of XC4's plate
# row tracks: rail beside the n-tap line; outputs beside the gate plate
foreach r {0 1} {
    dict set slot P$r rail [Y $r [expr {$dPi + 0.35}]]
    dict set slot P$r outp [Y $r [expr {$dPo - 0.35}]]
    dict set slot P$r outn [Y $r [expr {$dPi + $WP / 2.0}]]
    dict set slot N$r outn [Y $r [expr {$dNi + 0.3}]]
    dict set slot N$r outp [Y $r [expr {$dNi + max(1.2, $WN / 2.0 + 0.2)}]]
    dict set slot P$r vcm [sy P$r outp]; dict set slot N$r vcm [sy N$r outn]
    dict set slot V$r vss [Y $r $dT]
}
dict set slot T nw $yNT
# left, under XCD: the switch block down from B2, then XMS, B3, the divider above B2
set yS2 [expr {[bbot B2] - 1.05 - [wmax $S2]}]
bank B1 [expr {$yS2 - 0.6 - 6 * 0.6}] 0.6 {sel12 sel12_b sel6 sel6_b fs fs_b vss}
set yS1 [expr {[bbot B1] - 1.1 - [wmax $S1]}]
bank B0 [expr {$yS1 - 0.6 - 13 * 0.6}] 0.6 {vss inp yab yac mzac yad mzad vcm mzbd ybd mzbc ybc ybb inn}
if {[bbot B0] < $yS + $SH + 1.0} { error "the switch block runs into the strip" }
set yX [expr {[btop B2] + 2.5}]                 ;# XMS, its n-tap line below
bank B3 [expr {$yX + 2.5}] 0.7 {vdd rail nw vss}
set yR3 [expr {[sy B3 vss] + 1.2}]

# ============================ horizontal plan ===========================
set XDr [expr {$XL + [mw XCD]}]                 ;# XCD's right edge
set nfs [expr {[P XMS nf] * [P XMS m]}]; set ps [pitch XMS]
set xms [expr {$XL + 1.0}]
set xme [expr {$xms + 0.65 + $nfs * $ps}]
set xK [expr {max($XDr + 1.6, $xme + 2.0)}]     ;# the channel
set sp {}; set i 0
foreach n {vss rail nw g5 vcm fs fs_b gac gbc gbd gad g4} { dict set sp $n [expr {$xK + 0.8 * $i}]; incr i }
set xKe [expr {$xK + 0.8 * ($i - 1)}]
# the array: the pair region's centre carries the output spines; the MIMs centred on it
set MW [expr {max([mw XC4], [mw XC5])}]
set ax0 [expr {max($xKe + 1.6, $xKe + 2.0 + $MW / 2.0 - ($dD + $dR + $H0 / 2.0))}]
set xc [expr {$ax0 + $dD + $dR + $H0 / 2.0}]
set xsn [expr {$xc - 2.0}]; set xsp [expr {$xc + 2.0}]
set xC5 [expr {$xc - [mw XC5] / 2.0}]; set xC4 [expr {$xc - [mw XC4] / 2.0}]
set rx0(0) $ax0; set rx0(1) [expr {$ax0 + $dR}]

# ============================ the array =================================
proc column {r x c} {
    global WP WN LI PI dPi dPo dG0 dG1 dGm dNi dNo dT yNT
    lassign $c p n
    set nf [cnf $c]; set tag [expr {[llength $c] > 3 ? "_[lindex $c 3]" : ""}]
    set dum [expr {$p eq "dum"}]
    set pn [expr {$dum ? "DP[incr ::ndum]" : "$p$tag"}]
    set nn [expr {$dum ? "DN$::ndum" : "$n$tag"}]
    # metal1 on a strip only where its track runs (dummies: all along): sources at the
    # inner (P) or outer (N) end; drains at the gate-plate end for the track there (P: outp,
    # vcm; N: outn, vcm), else in the strip's middle, under the other output's track.
    # (The generator's viasrc sets the odd strips, here the drains, and viadrn the even
    # ones; a leading + holds the metal at the device's bottom end, - at its top.)
    if {$dum} { set pv {}; set nv {} } else {
        set lo [expr {$r == 0 ? "+" : "-"}]; set hi [expr {$r == 0 ? "-" : "+"}]
        set pv [list viadrn ${hi}20 viasrc 15]; set nv [list viadrn ${lo}20 viasrc 15]
        if {[net $p 0] in {outp vcm}} { lset pv 3 ${lo}15 }
        if {[net $n 0] in {outn vcm}} { lset nv 3 ${hi}15 }
    }
    if {$r == 0} {
        dev sky130_fd_pr__pfet_01v8 $pn $x [expr {$yNT - 1.1 - $WP}] w $WP l $LI nf $nf guard 0 topc 0 botc 1 {*}$pv
        dev sky130_fd_pr__nfet_01v8_lvt $nn [expr {$x + 0.18}] [expr {$yNT - 1.93 - $WP - $WN}] w $WN l $LI nf $nf guard 0 topc 1 botc 0 {*}$nv
    } else {
        dev sky130_fd_pr__pfet_01v8 $pn $x [expr {$yNT + 0.29}] w $WP l $LI nf $nf guard 0 topc 1 botc 0 {*}$pv
        dev sky130_fd_pr__nfet_01v8_lvt $nn [expr {$x + 0.18}] [expr {$yNT + 1.36 + $WP}] w $WN l $LI nf $nf guard 0 topc 0 botc 1 {*}$nv
    }
    if {!$dum} { mark $p; mark $n }
    set pd [expr {$dum ? "rail" : [net $p 0]}]
    set nd [expr {$dum ? "vss" : [net $n 0]}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x + 0.325 + $i * $PI}]
        if {$i % 2 && !$dum} {   ;# drains: from their metal1 to their tracks
            reach P$r $pd $xs [Y $r [expr {$pd in {outp vcm} ? $dPo - 0.2 : $dPi + $WP / 2.0}]]
            reach N$r $nd $xs [Y $r [expr {$nd in {outn vcm} ? $dNi + 0.2 : $dNi + $WN / 2.0}]]
        } else {                 ;# sources: P to the rail track, N down to the p-tap line
            reach P$r rail $xs [sy P$r rail]
            rrect $r m1 [expr {$xs - 0.115}] [expr {$dNo - 0.3}] [expr {$xs + 0.115}] $dT
        }
    }
    set g0 [expr {$x + 0.47 + $LI / 2.0}]; set g1 [expr {$g0 + ($nf - 1) * $PI}]
    if {$dum} {   ;# P gates to rail, N gates to vss: each plate joined to its first strip
        rrect $r m1 [expr {$x + 0.21}] $dG0 [expr {$g1 + 0.23}] [expr {$dG0 + 0.23}]
        rrect $r m1 [expr {$x + 0.21}] [expr {$dPo - 0.1}] [expr {$x + 0.44}] [expr {$dG0 + 0.23}]
        rrect $r m1 [expr {$x + 0.21}] [expr {$dG1 - 0.23}] [expr {$g1 + 0.23}] $dG1
        rrect $r m1 [expr {$x + 0.21}] [expr {$dG1 - 0.23}] [expr {$x + 0.44}] [expr {$dNi + 0.1}]
        return [adv $c]
    }
    set g [net $p 1]; set yg [Y $r $dGm]
    rrect $r m1 [expr {$g0 - 0.23}] $dG0 [expr {$g1 + 0.23}] $dG1
    set xg [expr {$x + 0.325 + (1 + 2 * (($nf - 1) / 4)) * $PI}]   ;# on a drain strip, mid-column
    # a self-loaded inverter's plate to the track beside it (P side: outp, vcm; N side: outn, vcm)
    if {$g in {outp vcm}} { stack $xg $yg m1 m2; wire m2 0.3 [list $xg $yg $xg [sy P$r $g]]; span P$r $g $xg }
    if {$g in {outn vcm}} { stack $xg $yg m1 m2; wire m2 0.3 [list $xg $yg $xg [sy N$r $g]]; span N$r $g $xg }
    if {[exits $c]} {   ;# the plate runs into the gap; m1 out through the N row, m2 over the p-tap line
        set xe [expr {$x + [cwidth $c] + 0.6}]
        rrect $r m1 $g1 $dG0 [expr {$xe + 0.115}] $dG1
        wire m1 0.23 [list $xe $yg $xe [Y $r $dNo]]
        stack $xe [Y $r $dNo] m1 m2
        wire m2 0.3 [list $xe [Y $r $dNo] $xe [Y $r [expr {$dT + 0.6}]]]
        stack $xe [Y $r [expr {$dT + 0.6}]] m1 m2
        reach [expr {$r ? "B4" : "B2"}] $g $xe [Y $r [expr {$dT + 0.6}]]
        if {$r == 0} { lappend ::exitx $xe }
    }
    return [adv $c]
}
set ndum 0; set exitx {}
foreach r {0 1} {
    set x $rx0($r)
    foreach c $rows($r) { set x [expr {$x + [column $r $x $c]}] }
    set rx1($r) $x
    # the p-tap line along the row's outer edge (vss), to the channel in m2
    tapline psc psd [expr {$rx0($r) + 0.3}] [Y $r $dT] [expr {$rx1($r) - 0.6}] [Y $r $dT]
    stack [expr {$rx0($r) + 0.3}] [Y $r $dT] m1 m2; span V$r vss [expr {$rx0($r) + 0.3}]
    span P$r rail [expr {$rx0($r) + 0.3}]
}
set ax1 [expr {max($rx1(0), $rx1(1))}]
# the shared n-well of the inverter PMOS, its n-tap line (nw), to the channel in m2
rect nwell [expr {$ax0 - 0.2}] [Y 0 [expr {$dPo + 0.5}]] $ax1 [Y 1 [expr {$dPo + 0.5}]]
tapline nsc nsd [expr {$ax0 + 0.3}] $yNT [expr {$ax1 - 0.6}] $yNT
stack [expr {$ax0 + 0.3}] $yNT m1 m2; span T nw [expr {$ax0 + 0.3}]

# the strip, right to left from beside XC5: XCX5, XCX4, XCR, XCW (no snakes) may sit over
# the channel's spines; the input dummies (snakes, heads) stay left of them
set x [expr {$xC5 - 1.5}]; set headx {}
foreach n $strip {
    set x [expr {$x - [mw $n]}]
    if {[string match {XC[AB]*} $n] && $x + [mw $n] > $xK - 1.0} { set x [expr {$xK - 1.0 - [mw $n]}] }
    if {$x < $X0 + 1.5} { error "the strip does not fit under XCD and the channel" }
    mim $n $x $yS
    lassign [P $n nets] top bot
    set xb [expr {$x + [P $n w] + 0.9}]
    if {$bot eq "vss"} {   ;# bottom plate down to the ring
        rect m3 [expr {$xb - 0.4}] $Y0 [expr {$xb + 0.4}] [expr {$yS + 1.0}]
        stack $xb $Y0 m1 m3
    } else {               ;# or to its feed line
        set yb [expr {$Y0 + [dict get $fy $bot]}]
        rect m3 [expr {$xb - 0.4}] [expr {$yb - 0.3}] [expr {$xb + 0.4}] [expr {$yS + 1.0}]
        stack $xb $yb m2 m3
        bank F$bot $yb 0 [list $bot]; span F$bot $bot $xb; span F$bot $bot [dict get $sp $bot]
    }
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
        lappend headx $hb
    } else {
        set yz [expr {$Y0 + [dict get $fy $top]}]
        stack $xz $yz m2 m4
        bank F$top $yz 0 [list $top]; span F$top $top $xz; span F$top $top [dict get $sp $top]
    }
    wire m4 0.6 [list $xz $yz $xz [expr {$yS + 1.5}]]
    set x [expr {$x - 2.5}]
}

# ============================ switches ==================================
# gbank: the gate's bank; sbank: the strips'; up: gate contact below, strips up; else the reverse
proc sw {n x y up gbank sbank} {
    lassign [P $n nets] d g s
    set w [P $n w]; set p [pitch $n]
    if {$up} {
        dev sky130_fd_pr__nfet_01v8 $n $x $y w $w l [P $n l] nf 1 guard 0 topc 0 botc 1
        set ym [expr {$y + 0.44 + $w / 2.0}]; set yg [expr {$y + 0.165}]
    } else {
        dev sky130_fd_pr__nfet_01v8 $n $x $y w $w l [P $n l] nf 1 guard 0 topc 1 botc 0
        set ym [expr {$y + 0.13 + $w / 2.0}]; set yg [expr {$y + $w + 0.405}]
    }
    mark $n
    reach $gbank $g [expr {$x + 0.145 + $p / 2.0}] $yg
    reach $sbank $d [expr {$x + 0.145}] $ym
    if {$d eq $s} {   ;# a shorted dummy: both strips joined beyond the gate contact
        set yb [expr {$up ? $y + 0.44 + $w - 0.2 : $y + 0.13}]
        rect m1 [expr {$x + 0.03}] $yb [expr {$x + 0.26 + $p}] [expr {$yb + 0.2}]
    } else { reach $sbank $s [expr {$x + 0.145 + $p}] $ym }
}
proc ptap {x y0 y1 b} {   ;# a p-tap column among the switches, to vss in bank b
    tapline psc psd $x $y0 $x $y1
    reach $b vss $x [expr {($y0 + $y1) / 2.0}]
}
# S2 (gates down to B1, strips up to B2) and S1 (gates up to B1, strips down to B0),
# at the right under XCD, clear of the input dummies' heads under B0
set x [expr {$XDr - 48.0}]
set i 0
foreach n $S2 {
    if {$i % 12 == 0} { ptap [expr {$x + 0.4}] [expr {$yS2 + 0.44}] [expr {$yS2 + 1.44}] B1; set x [expr {$x + $SWP}] }
    incr i
    sw $n $x $yS2 1 B1 B2; set x [expr {$x + $SWP}]
}
ptap [expr {$x + 0.4}] [expr {$yS2 + 0.44}] [expr {$yS2 + 1.44}] B1
# S1's strips and p-tap columns reach down into B0, where the input dummies' heads come up:
# each steps past the heads
proc clear {x w} {
    while {[llength [lmap h $::headx { if {$h > $x - 0.6 && $h < $x + $w + 0.6} { set h } else continue }]]} {
        set x [expr {$x + $::SWP}]   ;# whole steps: S1 stays half a step off S2 (their gate reaches)
    }
    return $x
}
set x [expr {$XDr - 48.0 + $SWP / 2.0}]
set i 0
foreach n $S1 {
    if {$i % 12 == 0} {
        set x [clear $x 0.8]; ptap [expr {$x + 0.4}] [expr {$yS1 + 0.13}] [expr {$yS1 + 1.13}] B0; set x [expr {$x + $SWP}]
    }
    incr i
    set x [clear $x [expr {0.3 + [pitch $n]}]]
    sw $n $x $yS1 0 B1 B0; set x [expr {$x + $SWP}]
}
set x [clear $x 0.8]
ptap [expr {$x + 0.4}] [expr {$yS1 + 0.13}] [expr {$yS1 + 1.13}] B0
# XSG, XDG beside the output spines, above XC5: gates up to fs, fs_b in B2, strips down to
# BS, whose g4 and g5 join B2's, and vss the p-tap line of row 0, by m1 just left of them
# (clear of row 0's gate exits, which come down into B2)
set x [expr {$xsn - 2.0 - [llength $SG] * $SWP - 1.3}]
ptap [expr {$x + 0.4}] [expr {$ySG + 0.13}] [expr {$ySG + 1.13}] BS
set xl [expr {$x - 0.4}]
foreach n {vss g5 g4} {
    while {[llength [lmap e $exitx { if {abs($e - $xl) < 0.7} { set e } else continue }]]} { set xl [expr {$xl - 0.4}] }
    if {$n eq "vss"} {
        wire m1 0.3 [list $xl [sy BS vss] $xl [expr {$yT0 - 0.1}]]   ;# ends inside the p-tap line's m1
        stack $xl [sy BS vss] m1 m2; span BS vss $xl
    } else { spine $n $xl {BS B2} }
    set xl [expr {$xl - 0.8}]
}
set x [expr {$x + $SWP}]
foreach n $SG { sw $n $x $ySG 0 B2 BS; set x [expr {$x + $SWP}] }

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
# divider: even snakes, both heads down to B3; XRT then XRB from the left
set x [expr {$XL + 2.0}]; set yRt 0
foreach n {XRT XRB} {
    set nx [expr {2 * int(ceil([P $n l] / 80.0))}]
    lassign [snake $n $x $yR3 $nx] ha hb s
    foreach h [list $ha $hb] k {0 1} { head $h [expr {$yR3 + 0.5}]; reach B3 [net $n $k] $h [expr {$yR3 + 0.5}] }
    set x [expr {$hb + 2.0}]
    set yRt [expr {max($yRt, $yR3 + $s)}]
}

# ============================ MIMs ======================================
# XCD (top rail, bottom vss) over the left part, flipped: its bottom-plate strip to the left
mim XCD $XL $yD 1
set xr [dict get $sp rail]; set xv [dict get $sp vss]
stack $xr [sy B3 rail] m2 m4; wire m4 0.6 [list $xr [sy B3 rail] [expr {$XDr - 2.0}] [sy B3 rail]]
span B3 rail $xr
rect m3 [expr {$XDr - 0.6}] [expr {[sy B0 vss] - 0.3}] [expr {$xv + 0.3}] [expr {[sy B0 vss] + 0.3}]
stack $xv [sy B0 vss] m2 m3; span B0 vss $xv

if {[lrange [P XC4 nets] 0 1] ne {outp g4} || [lrange [P XC5 nets] 0 1] ne {outn g5}} {
    error "XC4, XC5: drawn with the top plate (first) on the output, the bottom plate on the gate"
}
# XC5 below the array, centred on it: top plate outn from the outn spine (m4), bottom
# plate g5 by an m3 tab up to BS
mim XC5 $xC5 $yC5
set xt [expr {$xC5 + [mw XC5] - 1.5}]
rect m3 [expr {$xt - 0.3}] [expr {$yC5t - 1.0}] [expr {$xt + 0.3}] [sy BS g5]
stack $xt [sy BS g5] m2 m3; span BS g5 $xt
stack $xsn [sy BS outn] m3 m4
wire m4 0.6 [list $xsn [sy BS outn] $xsn [expr {$yC5t - 3.0}]]

# XC4 above the array, centred on it: top plate outp from the outp spine (m4), bottom
# plate g4 by an m3 tab down to B4. The pair's resistors (XR4, XR5 and any XRD*) side by
# side under it, those on an output first, heads below, each reaching its track in RH
mim XC4 $xC4 $yC4
set xt [expr {$xC4 + [mw XC4] - 1.5}]
rect m3 [expr {$xt - 0.3}] [sy B4 g4] [expr {$xt + 0.3}] [expr {$yC4 + 1.0}]
stack $xt [sy B4 g4] m2 m3; span B4 g4 $xt
# those on outn to the left of the outn spine, ending at it; the rest to the right of the
# outp spine, those on outp first, starting at it: each output's head on its own spine.
# Under XC4 the heads are below (yr the snakes' bottom); under XC5 the snakes are turned
# and the heads above.
proc resgroup {rs bank yr flip} {
    global xsn xsp xKe
    set l {}; set rr {}
    foreach r $rs {
        set m [lrange [P $r nets] 0 1]
        if {"outn" in $m && "outp" ni $m} { lappend l $r } elseif {"outp" in $m} { set rr [linsert $rr 0 $r] } else { lappend rr $r }
    }
    set xl [expr {$xsn + 0.175}]; set x [expr {$xsp - 0.175}]; set xe $x
    foreach r [concat $l $rr] {
        set n [expr {$flip ? "XC5" : "XC4"}]
        set nx [evennx $r [expr {[P $n l] - 2.0}]]
        set s [snlen $r $nx]
        set y [expr {$flip ? $yr - $s : $yr}]; set yh [expr {$flip ? $yr - 0.5 : $yr + 0.5}]
        lassign [lrange [P $r nets] 0 1] m0 m1
        if {$r in $l} {
            set xl [expr {$xl - 0.35 - ($nx - 1) * 0.83}]
            lassign [snake $r $xl $y $nx $flip] ha hb
            set hm [expr {$m1 eq "outn" ? [list $m0 $m1] : [list $m1 $m0]}]   ;# outn at hb
            set xl [expr {$xl - 2.0}]
        } else {
            lassign [snake $r $x $y $nx $flip] ha hb
            set hm [expr {$m1 eq "outp" ? [list $m1 $m0] : [list $m0 $m1]}]   ;# outp at ha
            set x [expr {$hb + 0.175 + 2.0}]; set xe $x
        }
        foreach h [list $ha $hb] m $hm {
            if {$h < $xKe + 1.0 && ($flip || $m ne [lindex [dict keys [dict get $::slot $bank]] end])} {
                error "$r: a head on $m over the channel"
            }
            head $h $yh; reach $bank $m $h $yh
        }
    }
    return $xe
}
set xR4e [resgroup $PRt RH [expr {$yC4 + 0.5}] 0]
set xR5e [resgroup $PRb BS [expr {$yC5t - 1.0}] 1]
# the own nets on both groups (cmo): a metal3 spine each between the output spines
set i 0
foreach m $own {
    if {$m ni [pnets $PRt] || $m ni [pnets $PRb]} continue
    set x [expr {$xc + 0.8 * $i}]; incr i
    wire m3 0.3 [list $x [sy BS $m] $x [sy RH $m]]
    foreach b {BS RH} { stack $x [sy $b $m] m2 m3; span $b $m $x }
}
stack $xsp $ytop m3 m4
wire m4 0.6 [list $xsp $ytop $xsp [expr {$yC4 + 3.0}]]

# the output spines (m3): every output track of both rows, BS, and on to the MIMs
foreach {n x y0 y1} [list outp $xsp [sy BS outp] $ytop outn $xsn [sy BS outn] [sy RH outn]] {
    wire m3 0.3 [list $x $y0 $x $y1]
    foreach b {BS P0 N0 P1 N1 RH} {
        if {[dict exists $slot $b $n]} { stack $x [sy $b $n] m2 m3; span $b $n $x }
    }
}

# spines in the channel
foreach {n banks} {
    vss  {V0 V1 B3 B0}
    rail {P0 P1 B3 Frail}
    nw   {T B3 Fnw}
    vcm  {Fvcm B0 B2}
    fs   {B1 B2}
    fs_b {B1 B2}
    gac  {B2 B4}
    gbc  {B2 B4}
    gbd  {B2 B4}
    gad  {B2 B4}
    g5   {Fg5 B2 B4 RH}
    g4   {Fg4 B2 B4 RH}
} { spine $n [dict get $sp $n] $banks }
# the left spines: inp, inn
spine inp 1.3 {B0 B2}
spine inn 2.0 {B0 B2}
# vss: the tracks of B3, B1 and B0 to the ring on the left
foreach b {B3 B1 B0} { span $b vss $X0; stack $X0 [sy $b vss] m1 m2 }
# ports on the left edge: tracks run out to x = 0.6
foreach {b n} {B3 vdd B2 inp B2 inn B1 sel12 B1 sel12_b B1 sel6 B1 sel6_b B1 fs B1 fs_b} { span $b $n 0.6 }

tracks {rail 0.5 vss 0.5 vdd 0.5}   ;# the rest 0.4: over every via pad, so no notches

# ============================ ring, ports ================================
set XR [expr {max($ax1, $xC4 + [mw XC4], $xC5 + [mw XC5], $xR4e, $xR5e) + 1.5}]
set YT [expr {max($yD + [mh XCD], $yC4 + [mh XC4], $yRt) + 1.2}]
ptap_ring $X0 $Y0 $XR $YT
foreach {n b} {vdd B3 vss B0 inp B2 inn B2 sel12 B1 sel12_b B1 sel6 B1 sel6_b B1 fs B1 fs_b B1} {
    set y [sy $b $n]; pin $n m2 0.6 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
}
pin vbp m2 0.6 [expr {$yX + 0.03}] 1.0 [expr {$yX + 0.33}]
foreach {n x} [list outp $xsp outn $xsn] {
    pin $n m3 [expr {$x - 0.15}] [expr {$yNT - 0.3}] [expr {$x + 0.15}] [expr {$yNT + 0.3}]
}
set xs [dict get $sp vcm]; set y [sy B2 vcm]
pin vcm m2 [expr {$xs + 0.2}] [expr {$y - 0.15}] [expr {$xs + 0.6}] [expr {$y + 0.15}]

# every device of the netlist drawn (the cw_ lines are estimates, not devices)
set missing {}
foreach n [dict keys $D] {
    if {[P $n model] ne "" && $n ni $drawn} { lappend missing $n }
}
if {$missing ne ""} { puts stderr "NOT DRAWN: $missing"; quit -noprompt }
puts "AREA [expr {$XR - $X0}] x [expr {$YT - $Y0}]"
puts "PLAN xc $xc xsn $xsn xsp $xsp yNT $yNT B2 [bbot B2]-[btop B2] BS [bbot BS]-[btop BS] B4 [bbot B4]-[btop B4] exits $exitx"
select top cell
gds write $cell.gds
quit -noprompt
