* drosq_ed: subthreshold active common-drain detector (squarer) with replica.
*
* Two lvt followers (gates gp, gn, coupled from inp, inn as below; drains vdd)
* share the hold node edp with an NMOS tail (2 uA) and 4 pF of MIM. In weak
* inversion the two source currents add as exp(vp/nUt) + exp(vn/nUt), so odd
* orders cancel and
*   edp = vc - nUt ln(It/2I0) + nUt ln cosh(vd / 2nUt),
* even in the differential input vd; for large vd it is ~ |vd|/2: an envelope
* detector of the 100%-modulated carrier, whose 250 kHz tone is the product.
* A replica pair with its own equal tail and hold cap has both gates at the
* inputs' own common mode vc: edn = vc - nUt ln(It/2I0). So edp - edn carries
* only the even part of vd; common mode, DC level, drift and supply ripple cancel.
* Common-mode tap (review R4): the replica's gates sit at the midpoint 'mid' of
* two equal res_high_po (~250 kOhm) between the followers' gates gp and gn, so
* mid = (gp + gn)/2, the gates' own common mode. mid's ~80 fF (two replica gates
* as they load it in weak inversion, and wiring) against the tap's 125 kOhm lags
* the gates' common mode by ~10 ns; the replica's hold cap is 0.27 pF under the
* main one, so edn follows its gates sooner by about as much (size set on the
* chain bench), and both hold nodes follow a common-mode ramp together. Such a
* ramp comes at every power-up: the gates' common mode creeps by tens of mV for
* ~15 us while vb settles (below), and with the former ~500 kOhm tap and equal
* caps each 10 mV/us of it put ~0.15 mV into edp - edn, as much as the tone of
* the smallest inputs of codes 01 and 00 (design notes, band-pass chain). The hold lag
* scales with nUt and the tap's with the resistor, so the match is split between
* ss_cold (under) and ff_hot (over).
* Input coupling (mend of the crossings ss_cold_rclow and ss_cold_rclow_hv, where
* the rejection fell to 11.5 dB): a 250 kHz common-mode tone of 0.3 V on the
* inputs (the review's clipped NAUTA2 output) swings every hold node by ~0.23 V
* (0.3 V/n) about its DC of 0.15-0.2 V (vcm_ed less a follower's Vgs; drosq_bias
* sets it with ~90 kOhm of res_high_po, so it falls with res low). In the troughs
* the gates reach ~0.37 V, every tail runs out of Vds, both hold nodes sit near
* 0 V, and edp - edn falls from ~70 mV to ~12 mV for a quarter of each period:
* that dip was the output's common-mode tone. No tail works with its gate there,
* and the hold level cannot rise (the output is at its 1.2 V ceiling at ss_cold),
* so less common mode reaches the gates: each input drives its follower's gate
* through 3 pF of MIM (bottom plate on the input, the driven side), and each gate
* is held through ~280 kOhm at vb, a quiet copy of the inputs' DC (fed from inp
* and inn through ~500 kOhm each, bypassed by 4.1 pF). The gates take ~70% of
* the 250 kHz common mode (extracted, ss_cold_rclow); the troughs stay clear of
* the tails' floor and the rejection reads 22-26 dB over the corners and the
* crossings. Main and replica see the same common mode, so what reaches the gates
* still cancels in edp - edn. No current flows in the gate resistors, so the DC
* is the inputs' own and the hold and output levels are unchanged. The envelope
* tone is made at the hold node, after the coupling; the carrier loses ~2% to
* the gate's ~50 fF and the resistors' load, the tone 2-4%.
* vb settles in 3-4.5 us (its 4.1 pF and the couplings' 6 pF through XDP, XDN);
* it moves the common mode of both hold nodes, alike as far as the tap's lag is
* matched (above).
* Hold pole: gm = It/nUt ~ 60 uS at rest against 4 pF: ~2.3 MHz. The hold node
* falls at most It/C = 0.5 V/us, above the fastest fall of a 250 kHz envelope of
* 0.3 V at edp (0.24 V/us).
* Input load: 3 pF a side into ~280 kOhm (resistive at 7 MHz), and 500 kOhm to vb.
* Layout: layout/drosq_ed.tcl draws this cell from the kit's generators; its
* wiring capacitance comes from the extraction, so no estimated wire loads stand
* here (they stood at 10 fF on edp and edn and 5 fF on mid before the layout).
* Ports unchanged; the tail current is unchanged (2 uA a side).
.subckt drosq_ed vdd vss inp inn edp edn vbn
XFP vdd gp edp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ follower p: 1 uA, weak inversion (Vgs ~0.47 V tt)
XFN vdd gn edp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ follower n
XTP edp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail: 2 uA (2x the vbn diode), ~0.1 V Vdsat
XCP edp vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ hold: ~4.1 pF, pole ~2.3 MHz at rest
XRP1 vdd mid edn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ replica follower 1, gate at the gates' CM
XRP2 vdd mid edn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ replica follower 2
XTN edn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ replica tail: equal to XTP
XCN edn vss sky130_fd_pr__cap_mim_m3_1 w=45 l=42  $ replica hold: ~3.8 pF, 0.27 pF under XCP to match the tap's lag
XCCP gp inp sky130_fd_pr__cap_mim_m3_1 w=33 l=45.5  $ coupling: 3 pF, bottom plate on the input, >> the gate's ~50 fF
XCCN gn inn sky130_fd_pr__cap_mim_m3_1 w=33 l=45.5  $ equal
XBP gp vb vss sky130_fd_pr__res_high_po w=0.35 l=306.75  $ gate to vb, ~280 kOhm: corner ~0.19 MHz with XCCP
XBN gn vb vss sky130_fd_pr__res_high_po w=0.35 l=306.75  $ equal
XKP gp mid vss sky130_fd_pr__res_high_po w=0.35 l=270  $ replica tap, ~250 kOhm: lag ~10 ns, carrier load 3-5% of the tone
XKN gn mid vss sky130_fd_pr__res_high_po w=0.35 l=270  $ equal
XDP inp vb vss sky130_fd_pr__res_high_po w=0.35 l=540  $ vb's DC from the inputs, ~500 kOhm
XDN inn vb vss sky130_fd_pr__res_high_po w=0.35 l=540  $ equal
XCF vb vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4.1 pF: vb quiet at 250 kHz (3-4.5 us with XDP, XDN and the couplings)
.ends drosq_ed
