* drosq_bias: reference, bias lines, power-down, bias_ok and por_ok of DROSQ.
*
* Reference: ibias (1 uA from outside) into a self-cascoded NMOS diode (bottom
* MRB long, in triode; top MRT eight times its W/L, in saturation, acts as the
* cascode). Each mirror output is the same composite: equal gate, equal bottom
* Vds, so it copies ibias at its multiplicity with the top device's gain in its
* output resistance, and needs only ~0.2 V of drain headroom (the PMOS diodes it
* feeds sit at 0.43 V at ss_cold, 1.62 V).
* Lines (density: one unit pfet W=1 L=1 with source and bulk at vdd carries 1 uA):
*   vbp1   NAUTA1 rail source gate, diode 5 units at 5 uA  (source 138 units: 138 uA),
*          and ACC0's reference replica (16 units: 16 uA)
*   vbp2   NAUTA2 rail source gate, diode 3 units at 4 uA  (source 66 units: 88 uA; 4/3 uA
*          a unit, for gain: NAUTA2's output is capacitance-limited, design notes G3)
*   vb_sf  follower sources and the two ED branches, diode 2 units at 2 uA
*   vbn_ed ED tail gate: NMOS diode W=4 L=2 at 1 uA (tail W=8 L=2 carries 2 uA)
*   vcm_ed ED input level: an lvt diode at the ED followers' density (1 uA per
*          W=10 L=0.5) above ~90 kOhm of res_high_po at 2 uA, so the ED hold
*          nodes sit ~0.18-0.2 V above vss at every corner (tail headroom) and
*          the PMOS follower outputs at that + |Vgs_p| (1.02 V at ss_cold, with
*          the followers' forward-biased wells, drosq_sf): vcm_ed ~0.65 V tt,
*          0.72 V ss_cold, 0.56 V ff_hot.
*          The level is buffered: a second lvt diode at the same density stacks
*          one Vgs on it, and an lvt follower at that density and the same Vsb
*          takes it back off into the line (2 uA sink), so the line sits at the
*          diode's level (-9 mV at ss_cold, +6 mV at ff_hot) but sources what it
*          takes: it charges ACC2's two 15 pF and the detector's bias network
*          through the fast-settle switches within fast-settle, and holds them
*          at ~17 kOhm (1/gm) instead of the diode's ~110 kOhm (1/gm + 90 kOhm).
*          Unbuffered, the line and ACC2's outputs were ~0.2 V short at the end
*          of fast-settle (ss_cold) and still 12 mV short 20 us after pon (design
*          notes, band-pass chain). The stack leaves XP5 0.3 V (Vdsat 0.16 V) at
*          ss_cold, 1.62 V.
* Power-down (pon low): the mirror outputs are cut by switches in their drains,
* PMOS lines go to vdd, vbn_ed and vcm_ed to vss. The reference diode stays, so
* the outside source always has a path.
* bias_ok (powered only while en is high): a composite copy of the reference
* (1.5 units) against a pfet current source (3 x W=0.42 L=8 in series); a second
* source (6 in series) is added while bias_ok is low, so ibias must rise above
* ~0.43 uA (0.24 ss_cold, 0.68 ff_hot) to set bias_ok and fall below ~0.28 uA
* (0.15, 0.46) to clear it: hysteresis, and a clean snap from the feedback.
* por_ok: res_high_po (~500 kOhm) from vdd into 5 pF of MIM, read by a Schmitt
* trigger; an nfet diode dumps the cap into vdd when vdd falls. While en is high a
* supply detector (an nfet diode from vdd over a weak sink drives a second nfet:
* on once vdd > 2 Vgs: ~1.3 V tt, 1.4 V ss_cold, 1.2 V ff_hot) holds the cap
* discharged until vdd is high
* enough for the logic. With en low every static path is cut; the
* RC then charges freely, so por_ok is already high when en rises on a steady
* supply.
.subckt drosq_bias vdd vss ibias en pon pon_b vbp1 vbp2 vb_sf vbn_ed vcm_ed bias_ok por_ok

* --- reference: self-cascoded NMOS diode, 1 uA --------------------------------
XMRB xr ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ bottom, long: sets the current, triode
XMRT ibias ibias xr vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ top, 8x W/L: self-cascode, ibias pin ~0.7 V

* --- vbp1: 5 uA composite sink, pon switch, 5-unit PMOS diode -----------------
XM1B x1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5  $ 5 copies of the reference bottom
XM1T y1 ibias x1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5  $ 5 copies of the top (cascode)
XS1 vbp1 pon y1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ power-down cut, ~15 mV at 5 uA
XD1 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5  $ 5 unit diodes at 1 uA each
XU1 vbp1 pon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ line to vdd while pon low
XC1 vbp1 vdd sky130_fd_pr__cap_mim_m3_1 w=33 l=33  $ 2.2 pF to vdd: ripple moves gate with source

* --- vbp2: 4 uA into a 3-unit diode (NAUTA2's 66 units carry 88 uA) ----------
XM2B x2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4  $ 4 copies: 4 uA
XM2T y2 ibias x2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4  $ 4 copies
XS2 vbp2 pon y2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ power-down cut
XD2 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3  $ 3 unit diodes at 4/3 uA each
XU2 vbp2 pon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ line to vdd while pon low
XC2 vbp2 vdd sky130_fd_pr__cap_mim_m3_1 w=33 l=33  $ 2.2 pF to vdd

* --- vb_sf: 2 uA, 2-unit diode --------------------------------------------------
XM3B x3 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2  $ 2 copies
XM3T y3 ibias x3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2  $ 2 copies
XS3 vb_sf pon y3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ power-down cut
XD3 vb_sf vb_sf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2  $ 2 unit diodes
XU3 vb_sf pon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ line to vdd while pon low
XC3 vb_sf vdd sky130_fd_pr__cap_mim_m3_1 w=33 l=33  $ 2.2 pF to vdd

* --- vbn_ed: 1 uA from vb_sf into the tail's half-size diode ---------------------
XP4 vbn_ed vb_sf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 unit: 1 uA
XN4 vbn_ed vbn_ed vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of an ED tail (W=8 L=2)
XZ4 vbn_ed pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ line to vss while pon low
XC4 vbn_ed vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF: tails' gate stays put under kick

* --- vcm_ed: 2 uA from vb_sf into an lvt follower replica over ~90 kOhm, buffered --
XP5 g5 vb_sf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2  $ 2 units: 2 uA
XG5 g5 g5 vcr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2  $ level shift: one Vgs up, at XF5's density and Vsb
XN5 vcr vcr xcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2  $ two ED followers at 1 uA each
XR5 xcm vss vss sky130_fd_pr__res_high_po w=0.35 l=90  $ ~90 kOhm: 0.18 V, the ED tail's headroom
XF5 vdd g5 vcm_ed vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2  $ follower: vcm_ed = vcr; sources far more than 2 uA while the line is low
XK5 vcm_ed vbn_ed vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ follower's sink: 2 uA (an ED tail)
XZ5 vcm_ed pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ level to vss while pon low
XZ6 g5 pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ follower's gate to vss while pon low
XC5 vcm_ed vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33  $ 2.2 pF: absorbs ACC2's fast-settle charge

* --- en inverter --------------------------------------------------------------------
XPE en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum inverter
XNE en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum inverter

* --- bias_ok: current comparator on the reference gate, with hysteresis -----------
XKB xk ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1.5 units of the reference bottom
XKT yk ibias xk vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 1.5 units of the top
XKS cmp en yk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ cut while en low
XKA1 ka1 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pull-up I1: 3 x L=8 in series,
XKA2 ka2 en_b ka1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ ~0.46 uA tt (0.25 ss, 0.72 ff)
XKA3 cmp en_b ka2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off while en low
XKH1 kh1 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ hysteresis I2: 6 x L=8,
XKH2 kh2 en_b kh1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ ~0.23 uA tt, added
XKH3 kh3 en_b kh2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ while bias_ok is low
XKH4 kh4 en_b kh3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKH5 kh5 en_b kh4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKH6 kh6 en_b kh5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKHS cmp bias_ok kh6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ I2 switch: on while bias_ok low
XKR cmp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ cmp high while en low (no path to vss)
* bias_ok = NOR(cmp, en_b)
XBP1 bo1 cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ NOR pull-up, series
XBP2 bias_ok en_b bo1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ NOR pull-up, series
XBN1 bias_ok cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ NOR pull-down
XBN2 bias_ok en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ NOR pull-down

* --- supply detector (en high only) ------------------------------------------------------
* dt = vdd - Vgs(XQD) drives the inverter XQP/XQM. Below vdd ~ 2 Vgs dt sits
* under the inverter's trip and y follows vdd, holding the RC discharged through
* XHD; above it the pfet sees only Vsg = Vgs(XQD) (~0.7 V, weak) while the nfet's
* gate keeps rising with vdd, so y falls: vdd > Vgs(XQD) + Vgs(XQM) at a few nA,
* ~1.3 V tt. Static current while en is high: the sink (~0.3 uA) and nA.
XQD vdd vdd dt vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ diode from vdd: ~0.7 V at the sink current
XQS1 dt en q1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sink: 6 x L=15 in series (L=20 fails the op at ss_cold),
XQS2 q1 en q2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ ~0.15-0.3 uA at 1.8 V, off while en low
XQS3 q2 en q3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQS4 q3 en q4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQS5 q4 en q5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQS6 q5 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQM y dt qm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ detector: pulls y low once vdd is up
XQE qm en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ cut while en low
XQP y dt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverter with XQM: its Vsg is only Vgs(XQD), so y falls once dt > ~0.4 V
XQU dt en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ dt to vdd while en low: XQD then has no bias, no current
XQR y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ y high while en low (no path: XQE off)
XHD c y h1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds the RC discharged: beats R at 3.6 uA, and at low vdd in weak inversion
XHE h1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ only while en high

* --- power-on RC, Schmitt trigger, output -----------------------------------------------
XRP vdd c vss sky130_fd_pr__res_high_po w=0.35 l=540  $ ~500 kOhm
XCP c vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ ~5 pF: ~2.5 us to the Schmitt's upper threshold
XDIS c c vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ dumps c into vdd when vdd falls
XT1 sb c t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ Schmitt: input pair n
XT2 t1 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3 vdd sb t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ feedback n: raises V+
XT4 sb c t4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ Schmitt: input pair p
XT5 t4 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XT6 vss sb t4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ feedback p: lowers V-
XOP por_ok sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ output inverter
XON por_ok sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --- estimated wire loads on the lines that leave the block ------------------------------
cw_vbp1 vbp1 vss 20f
cw_vbp2 vbp2 vss 20f
cw_vbsf vb_sf vss 15f
cw_vbned vbn_ed vss 10f
cw_vcmed vcm_ed vss 10f
.ends drosq_bias
