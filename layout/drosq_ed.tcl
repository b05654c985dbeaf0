# drosq_ed layout: the subthreshold active common-drain detector of
# spice/drosq_ed.spice, drawn from the kit's device generators.
# Run by layout/Makefile in build/layout; writes drosq_ed.gds there.
#
# Floor plan (um; x to the right, y up). All routing is metal1/metal2 under the
# MIMs; the caps' bottom plates (metal3) shield the devices below.
#   x -108..-38 coupling MIMs XCCP, XCCN (33 x 45.5, 3 pF): bottom plates inp, inn
#   x -35..11  bias-node MIM XCF (45x45, vb) over the resistors XDP, XDN, XBP, XBN
#   x 13..60   hold MIM XCP (45x45, edp) over the replica-tap resistors XKP, XKN
#   x 61..108  hold MIM XCN (45 x 42, edn; 0.27 pF under XCP, see the netlist);
#              the matched array sits under the seam
#   y -6..-2   metal2 lines of gp, gn, vb, inp, inn below the left part
# Matched array, inside one substrate tap ring (x 42.4..66.2, y 12..32.6):
#   follower row: D A B C E E C B A D  (A = XFP, B = XFN, C = XRP1, E = XRP2;
#                 units W = 5, L = 0.5, two a device, common centroid, mirrored
#                 halves, dummies D at the ends tied to vss)
#   tail row:     D P N N P D          (P = XTP, N = XTN; units W = 4, L = 2)
#   buses (m2):   gates gn, mid, gp above the followers; vss, edn, edp (tails),
#                 edn, edp (followers), vdd between the rows; vbn below the tails.
source [file join [file dirname [info script]] kit.tcl]
load drosq_ed -force

# --- MIMs: hold caps (top plate = edp, edn; bottom = vss), the coupling caps
# (bottom plate = inp, inn, the driven side; top = gp, gn, the gates) and the bias
# node's cap (top = vb; bottom = vss, joined to XCP's)
# (the generator stops at 30 um unless told; the kit's rules set no such bound)
dev sky130_fd_pr__cap_mim_m3_1 XCP 13.2 0 w 45 l 45 wmax 45 lmax 45
dev sky130_fd_pr__cap_mim_m3_1 XCN 61.3 0 w 45 l 42 wmax 45 lmax 45
dev sky130_fd_pr__cap_mim_m3_1 XCF -35.0 0 w 45 l 45 wmax 45 lmax 45
dev sky130_fd_pr__cap_mim_m3_1 XCCN -71.2 0 w 33 l 45.5 wmax 45.5 lmax 45.5
dev sky130_fd_pr__cap_mim_m3_1 XCCP -107.4 0 w 33 l 45.5 wmax 45.5 lmax 45.5

# --- Resistors. Replica tap under XCP: 14-segment snakes of res_high_po 0.35,
# l 19.375 a segment (~270 um), XKP gp|mid, XKN mid|gn. Under XCF: the
# bias node's DC feeds XDP inp|vb, XDN vb|inn (as the tap) and the gate resistors
# XBP gp|vb, XBN vb|gn (8 segments). Both ends of each at the bottom.
set res {XKP 15.0 gp mid XKN 27.0 mid gn}
set ry {gp 2.6 mid 1.8 gn 1.0}   ;# m2 lines below the tap, mid between
foreach {name x na nb} $res {
    dev sky130_fd_pr__res_high_po_0p35 $name $x 4.0 w 0.35 l 19.375 nx 14 snake 1 guard 0
    foreach xt [list [expr {$x + 0.175}] [expr {$x + 10.965}]] net [list $na $nb] {
        rect li [expr {$xt - 0.175}] 3.0 [expr {$xt + 0.175}] 4.0
        stack $xt 3.3 li m1
        wire m1 0.3 [list $xt 3.3 $xt [dict get $ry $net]]
        stack $xt [dict get $ry $net] m1 m2
    }
}
# lines below the caps for the left part: m2, one a net
set ly {gp -2.6 gn -3.4 vb -4.2 inp -5.0 inn -5.8}
set res2 {XDP -34.0 14 inp vb XDN -22.0 14 vb inn XBP -9.6 8 gp vb XBN -2.4 8 vb gn}
foreach {name x n na nb} $res2 {
    dev sky130_fd_pr__res_high_po_0p35 $name $x 4.0 w 0.35 l 38.75 nx $n snake 1 guard 0
    set xe [expr {$x + 0.175 + ($n - 1) * 0.83}]
    foreach xt [list [expr {$x + 0.175}] $xe] net [list $na $nb] {
        rect li [expr {$xt - 0.175}] 3.0 [expr {$xt + 0.175}] 4.0
        stack $xt 3.3 li m1
        wire m1 0.3 [list $xt 3.3 $xt [dict get $ly $net]]
        stack $xt [dict get $ly $net] m1 m2
    }
}

# --- Matched array
set X0 42.4; set Y0 12.0; set X1 66.2; set Y1 32.6   ;# tap ring centre line
set FX 44.0; set TX 43.5                              ;# row origins
proc Y {dy} { return [expr {$::Y0 + $dy}] }
set bus {vbn 1.0 vss 7.0 ednt 7.8 edpt 8.6 edn 9.4 edp 10.2 vdd 11.0 gn 18.0 mid 18.8 gp 19.6}
proc by {net} { return [Y [dict get $::bus $net]] }
ptap_ring $X0 $Y0 $X1 $Y1

# followers: {gate source drain-side} a unit; drain (vdd) stripe on the outer side
set fol {D - - A gp edp B gn edp C mid edn E mid edn E mid edn C mid edn B gn edp A gp edp D - -}
set i 0
foreach {u g s} $fol {
    set x [expr {$FX + 2.0 * $i}]
    dev sky130_fd_pr__nfet_01v8_lvt XF$i $x [Y 11.6] w 5 l 0.5 nf 1 guard 0 topc 1 botc 0
    set xl [expr {$x + 0.145}]; set xr [expr {$x + 0.935}]; set xg [expr {$x + 0.54}]
    if {$u eq "D"} {
        rect m1 [expr {$x + 0.03}] [Y 16.43] [expr {$x + 1.05}] [Y 17.12]   ;# gate, source, drain shorted
        if {$i == 0} { rect m1 $X0 [Y 11.73] [expr {$x + 0.26}] [Y 16.73] } \
        else         { rect m1 [expr {$x + 0.82}] [Y 11.73] $X1 [Y 16.73] }
    } else {
        if {$i < 5} { set xd $xl; set xs $xr } else { set xd $xr; set xs $xl }
        foreach xt [list $xd $xs] net [list vdd $s] {
            wire m1 0.23 [list $xt [Y 11.73] $xt [by $net]]
            stack $xt [by $net] m1 m2
        }
        wire m1 0.26 [list $xg [Y 17.0] $xg [by $g]]
        stack $xg [by $g] m1 m2
    }
    incr i
}

# tails: {drain net} a unit; source (vss) stripe on the outer side
set tail {D - P edpt N ednt N ednt P edpt D -}
set j 0
foreach {u d} $tail {
    set x [expr {$TX + 3.5 * $j}]
    dev sky130_fd_pr__nfet_01v8 XT$j $x [Y 1.6] w 4 l 2 nf 1 guard 0 topc 0 botc 1
    set xl [expr {$x + 0.145}]; set xr [expr {$x + 2.435}]; set xg [expr {$x + 1.29}]
    if {$u eq "D"} {
        rect m1 [expr {$x + 0.03}] [Y 1.65] [expr {$x + 2.55}] [Y 2.34]
        if {$j == 0} { rect m1 $X0 [Y 2.04] [expr {$x + 0.26}] [Y 6.04] } \
        else         { rect m1 [expr {$x + 2.32}] [Y 2.04] $X1 [Y 6.04] }
    } else {
        if {$j < 3} { set xs $xl; set xd $xr } else { set xs $xr; set xd $xl }
        foreach xt [list $xs $xd] net [list vss $d] {
            wire m1 0.23 [list $xt [Y 6.04] $xt [by $net]]
            stack $xt [by $net] m1 m2
        }
        wire m1 0.26 [list $xg [Y 1.76] $xg [by vbn]]
        stack $xg [by vbn] m1 m2
    }
    incr j
}

# buses in the array; tail and follower halves of edp and edn joined at the right
foreach net {vss ednt edpt edn edp vdd} { wire m2 0.4 [list 43.2 [by $net] 65.1 [by $net]] }
wire m2 0.4 [list 65.1 [by vbn] 43.2 [by vbn]]
foreach {a b x} {edpt edp 64.3 ednt edn 65.1} {
    wire m1 0.3 [list $x [by $a] $x [by $b]]
    stack $x [by $a] m1 m2; stack $x [by $b] m1 m2
}

# --- gates: gp, mid, gn from the tap (below) up the left side to the array,
# mid between gp and gn all the way, so that both gates load it alike
foreach {net xv} {gp 39.6 mid 40.4 gn 41.2} {
    wire m2 0.4 [list 63.0 [by $net] $xv [by $net] $xv [dict get $ry $net]]
}
wire m2 0.4 {12.0 2.6 39.6 2.6}
wire m2 0.4 {25.8 1.8 40.4 1.8}
wire m2 0.4 {12.8 1.0 41.2 1.0}
# gp, gn up from the lines below the caps (metal1 between XCF and XCP)
foreach {net x} {gp 12.0 gn 12.8} {
    wire m1 0.3 [list $x [dict get $ly $net] $x [dict get $ry $net]]
    stack $x [dict get $ly $net] m1 m2
    stack $x [dict get $ry $net] m1 m2
}
# lines below the caps
wire m2 0.4 {-91.0 -2.6 12.0 -2.6}
wire m2 0.4 {-55.0 -3.4 12.8 -3.4}
wire m2 0.4 {-23.035 -4.2 -2.225 -4.2}
wire m2 0.4 {-108.0 -5.0 -33.825 -5.0}
wire m2 0.4 {-72.0 -5.8 -11.035 -5.8}
# coupling caps: top plates (gp, gn) down on metal4 to their lines; bottom plates
# (inp, inn) down on metal3 from their contact strips
foreach {net xc} {gp -91.0 gn -55.0} {
    wire m4 0.8 [list $xc 1.0 $xc [dict get $ly $net]]
    stack $xc [dict get $ly $net] m2 m4
}
foreach {net xs} {inp -73.55 inn -37.35} {
    wire m3 0.6 [list $xs 2.0 $xs [dict get $ly $net]]
    stack $xs [dict get $ly $net] m2 m3
}
# bias node's cap: top plate (vb) down on metal4; bottom plate joined to XCP's (vss)
wire m4 0.8 {-12.5 1.0 -12.5 -4.2}
stack -12.5 -4.2 m2 m4
rect m3 10.0 20.0 14.5 22.0

# --- hold caps: top plates out below the caps, down the right of the ring on metal1
foreach {net xc xv} {edp 50.0 67.8 edn 70.0 68.6} {
    wire m4 0.8 [list $xc 1.0 $xc -1.8]
    stack $xc -1.8 m2 m4
    wire m2 0.4 [list $xc -1.8 $xv -1.8]
    stack $xv -1.8 m1 m2
    wire m1 0.3 [list $xv -1.8 $xv [by $net]]
    stack $xv [by $net] m1 m2
    wire m2 0.4 [list 65.1 [by $net] $xv [by $net]]
}
# vss: the ring, both bottom plates; vdd, vss, vbn out to the right
stack $X1 [by vss] m1 m2
stack 59.05 [by vss] m2 m3
stack 107.15 [by vss] m2 m3
wire m2 0.4 [list 65.1 [by vss] 107.15 [by vss]]
foreach net {vdd vbn} { wire m2 0.4 [list 65.1 [by $net] 75.0 [by $net]] }

# --- ports
foreach net {vdd vss vbn} { pin $net m2 74.4 [expr {[by $net] - 0.2}] 75.0 [expr {[by $net] + 0.2}] }
pin inp m2 -108.0 -5.2 -107.0 -4.8
pin inn m2 -72.0 -6.0 -71.0 -5.6
pin edp m2 55.0 -2.0 56.0 -1.6
pin edn m2 69.0 -2.0 69.6 -1.6

select top cell
gds write drosq_ed.gds
quit -noprompt
