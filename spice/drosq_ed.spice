* drosq_ed: subthreshold active common-drain detector (squarer) with replica.
*
* Two lvt followers (gates inp, inn; drains vdd) share the hold node edp with an
* NMOS tail (2 uA) and 4 pF of MIM. In weak inversion the two source currents add
* as exp(vp/nUt) + exp(vn/nUt), so odd orders cancel and
*   edp = vc - nUt ln(It/2I0) + nUt ln cosh(vd / 2nUt),
* even in the differential input vd; for large vd it is ~ |vd|/2: an envelope
* detector of the 100%-modulated carrier, whose 250 kHz tone is the product.
* A replica pair with its own equal tail and hold cap has both gates at the
* inputs' own common mode vc: edn = vc - nUt ln(It/2I0). So edp - edn carries
* only the even part of vd; common mode, DC level, drift and supply ripple cancel.
* Common-mode tap (review R4): each input reaches the midpoint 'mid' through an
* equal res_high_po (~500 kOhm) shunted by an equal 0.2 pF MIM (a compensated
* divider), so mid = (inp + inn)/2 from DC to far above the carrier, and its DC
* is the inputs' own (vcm_ed, set by ACC2's bias resistors). A capacitive tap held
* at vcm through a resistor would lose the 250 kHz common mode below its corner;
* with any resistor that fits (a few MOhm) the corner lands near 100 kHz and the
* rejection would be ~10 dB. So the cell needs no vcm port: its inputs' DC comes
* from ACC2's bias resistors.
* Hold pole: gm = It/nUt ~ 60 uS at rest against 4 pF: ~2.3 MHz. The hold node
* falls at most It/C = 0.5 V/us, above the fastest fall of a 250 kHz envelope of
* 0.3 V at edp (0.24 V/us).
* Input load: the follower gates are bootstrapped (~10 fF each); the tap is
* 0.2 pF per side to the differential ground and 1 MOhm differential.
* Layout: layout/drosq_ed.tcl draws this cell from the kit's generators; its
* wiring capacitance comes from the extraction, so no estimated wire loads stand
* here (they stood at 10 fF on edp and edn and 5 fF on mid before the layout).
.subckt drosq_ed vdd vss inp inn edp edn vbn
XFP vdd inp edp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ follower p: 1 uA, weak inversion (Vgs ~0.47 V tt)
XFN vdd inn edp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ follower n
XTP edp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail: 2 uA (2x the vbn diode), ~0.1 V Vdsat
XCP edp vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ hold: ~4.1 pF, pole ~2.3 MHz at rest
XRP1 vdd mid edn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ replica follower 1, gate at the inputs' CM
XRP2 vdd mid edn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ replica follower 2
XTN edn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ replica tail: equal to XTP
XCN edn vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ replica hold: equal to XCP
XKP inp mid vss sky130_fd_pr__res_high_po w=0.35 l=540  $ CM tap, ~500 kOhm
XKN inn mid vss sky130_fd_pr__res_high_po w=0.35 l=540  $ CM tap, equal
XQP inp mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF: keeps the tap flat above the R-C corner
XQN inn mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ equal
.ends drosq_ed
