* drosq_nauta1: first IF stage, sized for noise (Inv1 ~31 uA a side, gm1 ~1.2 mS at tt), 138 uA rail
* Nauta's transconductor: six CMOS inverters (pfet_01v8 over nfet_01v8_lvt) on one
* supply rail 'rail', fed by one pfet_01v8 current source from vdd (gate vbp). The rail
* settles where the inverters draw that current, so bias is set by current, and the
* source's noise and vdd ripple arrive as common mode, which the stage rejects.
*   Inv1 (inp -> outn), Inv2 (inn -> outp): input transconductors, four equal segments
*   Inv3 (outp), Inv6 (outn): self-loaded; Inv4 (outp -> outn), Inv5 (outn -> outp):
*   cross-coupled through coupling caps (below). L = k gm5/(gm3+go) with k the gate divider
*   (~0.95) and go ~0.1-0.14 gm3 (ss_cold to ff_hot); DM gain gm1/((gm3+go)(1-L)), CM gain
*   gm1/(gm3+k gm5+go): W3+W5 = 1.19 W1 puts it at -1.8 dB.
* Measured in the chain at the stage's own operating point (stage bench, extracted stages
* of the two-row floor plan, nominal, NAUTA2 at 88 uA after it): loop gain, the largest over
* 0.1-30 MHz, 0.862 tt (at 15 MHz; 0.848 at 6 MHz), 0.876 ss_cold; gain at 6 MHz 21.1 dB tt;
* DC differential gain +4.3 dB; common-mode gain -1.8 dB; 1 dB swing 104-108 mV
* differential (ss_cold, tt).
* On the one-row plan: 0.861 tt, 0.874 ss_cold, worst of 20 mismatch samples 0.898
* (ss_cold, CI run), 20.9 dB.
* The regeneration is AC-coupled (below): at DC each cross-coupled inverter's gate sits at
* the outputs' common mode, so the pair cannot latch at DC and the devices' offset (tens of
* mV at the outputs with a DC-coupled pair, whose DC gain was ~28 dB) reaches the outputs
* at the stage's DC gain of +4.3 dB, a few mV.
* Common-mode gain and the rail: the rail is a common-mode node. Undecoupled, it removes
* the PMOS share of every inverter's transconductance from the CM response, so the CM gain
* follows each inverter's PMOS/NMOS balance, which in weak inversion moves ~1.5 % per mV
* of trip-point offset: mismatch spread the CM gain over +-1.2 dB. XCD (60 pF) holds the
* rail at 6 MHz and narrows the spread to about +-0.4 dB.
* Every inverter device is L = 0.5 um at one current density and one finger width (ratios
* are finger counts, free of narrow-width shifts), so all sit at one trip point, and the
* replica (XPR/XNR) reads it out as vcm. Current divides by width: I ~ rail x W/W_total.
* Headroom: pfet_01v8 |Vth| ~ 1 V at ss -20 C. The inverters run in weak inversion, and
* all inverter PMOS share one n-well 'nw' held at 0.65 x rail by a res_high_po divider:
* ~0.5 V forward body bias at ss_cold lowers |Vgs| and keeps >= 0.2 V across the rail
* source (0.20-0.21 V at ss_cold, 1.62 V); the sources pass ~0.2 uA into the well at ff_hot.
* Gain select: sel6 low switches segments C, D from the signal to vcm (-6 dB), sel12 low
* switches B, C, D (-12 dB). A deselected segment keeps its bias, so the current and
* operating point stay put and each step is a width ratio.
* Constant input admittance at every code: a selected segment loads the input with its
* gate capacitance and its Miller part Cgd (1 + A), with A's phase as a conductance; a
* deselected one hands neither to the input, and the stage's lower gain shrinks the
* Miller part of the segments left on. The driver's load would then change with the
* code (NAUTA1's output is capacitance-limited, so its gain rose ~1.7 dB when NAUTA2 went
* to -12 dB). So each switchable segment has a dummy: a res_high_po in series with a MIM
* to vss (a series R-C matches both the capacitance and the Miller conductance at 6 MHz),
* switched onto the input by the segment's complement selects while the segment is out,
* and held at vcm while it is in (no DC step at a code change, no noise at top code).
* Moving steps between the stages was the other way out; it would only have moved the
* code-dependent load, so the load is made constant instead.
*   Sizes from the input admittance measured in the chain at 6 MHz (tt), first version:
*   all in 1.15 pF + 15.4 uS a side, sel6 low 0.51 pF + 3.8 uS, sel12 low 0.23 pF +
*   1.1 uS. Dummy b is the sel6-to-sel12 difference (300 fF, 23 kOhm), c and d each half
*   the top-to-sel6 difference (391 fF, 33 kOhm). With them, now (tt, a side): 1.25 pF +
*   18.5 uS at the top code, 1.18 pF + 16.7 uS sel6 low, 1.16 pF + 16.1 uS sel12 low;
*   the steps read 5.9-6.25 dB at the three corners (ac bench).
* fs, fs_b: the sequencer's fast-settle pulse (as in ACC), which resets the pair's gates.
* Layout: layout/drosq_nauta1.tcl (over layout/nauta.tcl) draws this cell from the kit's
* generators; its wiring capacitance comes from the extraction, so no estimated wire
* loads stand here (they stood at 70 fF on g4 and g5, 20 fF on the rail and 10 fF on
* each output before the layout; the drawn outputs carry 122-128 fF of wiring each besides
* their coupling MIM, Magic extraction of the two-row floor plan; 251-263 fF in the one-row
* plan before it).
.subckt drosq_nauta1 vdd vss inp inn outp outn vbp vcm sel6 sel6_b sel12 sel12_b fs fs_b
* rail source: unit pfet W=1 L=1 carries 1 uA at vbp
XMS rail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=138  $ 138 units: 138 uA rail
* n-well forward body bias: nw = 0.65 x rail; < 1 uA; MIM keeps nw riding on the rail
XRT rail nw vss sky130_fd_pr__res_high_po w=0.35 l=530  $ ~480 kOhm
XRB nw vss vss sky130_fd_pr__res_high_po w=0.35 l=984  $ ~890 kOhm: 0.65 x rail
XCW nw rail sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, nw follows the rail at 6 MHz
* Inv1: inp -> outn, four segments p 60/0.5 n 30/0.5 (total p 240, n 120); gm/I ~ 40/V, gate ~2 fF/um
XP1Aa outn inp rail nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06  $ segment a: weak inversion
XN1Aa outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=12 ad=5.08 as=5.08 pd=39.06 ps=39.06  $ lvt: low vcm for headroom
XSAb inp sel12 gab vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series switch, on at sel12
XHAb vcm sel12_b gab vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to vcm when deselected
XP1Ab outn gab rail nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06  $ segment b: weak inversion
XN1Ab outn gab vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=12 ad=5.08 as=5.08 pd=39.06 ps=39.06  $ lvt: low vcm for headroom
XSAc1 inp sel12 mac vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series switch pair:
XSAc2 mac sel6 gac vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ on at sel6 and sel12
XHAc1 vcm sel12_b gac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to vcm at sel12 low
XHAc2 vcm sel6_b gac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ or sel6 low
XP1Ac outn gac rail nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06  $ segment c: weak inversion
XN1Ac outn gac vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=12 ad=5.08 as=5.08 pd=39.06 ps=39.06  $ lvt: low vcm for headroom
XSAd1 inp sel12 mad vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series switch pair:
XSAd2 mad sel6 gad vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ on at sel6 and sel12
XHAd1 vcm sel12_b gad vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to vcm at sel12 low
XHAd2 vcm sel6_b gad vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ or sel6 low
XP1Ad outn gad rail nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06  $ segment d: weak inversion
XN1Ad outn gad vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=12 ad=5.08 as=5.08 pd=39.06 ps=39.06  $ lvt: low vcm for headroom
* Inv1 input dummies: a series R-C to vss per switchable segment, switched onto inp while the
* segment is out (held at vcm while it is in), so inp sees the same admittance at every code
XYAb inp sel12_b yab vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy b in while b is out (~1 kOhm, in R)
XZAb yab sel12 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held at vcm while b is in
XRAb yab zab vss sky130_fd_pr__res_high_po w=0.35 l=23  $ ~23 kOhm with the switch
XCAb zab vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ 300 fF
XYAc1 inp sel12_b yac vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy c in while c is out:
XYAc2 inp sel6_b yac vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ at sel12 low or sel6 low
XZAc1 yac sel12 mzac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held at vcm while c is in:
XZAc2 mzac sel6 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sel12 and sel6 high
XRAc yac zac vss sky130_fd_pr__res_high_po w=0.35 l=33.5  $ ~33 kOhm with the switch
XCAc zac vss sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8  $ 391 fF
XYAd1 inp sel12_b yad vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy d in while d is out:
XYAd2 inp sel6_b yad vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ at sel12 low or sel6 low
XZAd1 yad sel12 mzad vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held at vcm while d is in:
XZAd2 mzad sel6 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sel12 and sel6 high
XRAd yad zad vss sky130_fd_pr__res_high_po w=0.35 l=33.5  $ ~33 kOhm with the switch
XCAd zad vss sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8  $ 391 fF
* Inv2: inn -> outp, four segments p 60/0.5 n 30/0.5 (total p 240, n 120); gm/I ~ 40/V, gate ~2 fF/um
XP1Ba outp inn rail nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06  $ segment a: weak inversion
XN1Ba outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=12 ad=5.08 as=5.08 pd=39.06 ps=39.06  $ lvt: low vcm for headroom
XSBb inn sel12 gbb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series switch, on at sel12
XHBb vcm sel12_b gbb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to vcm when deselected
XP1Bb outp gbb rail nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06  $ segment b: weak inversion
XN1Bb outp gbb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=12 ad=5.08 as=5.08 pd=39.06 ps=39.06  $ lvt: low vcm for headroom
XSBc1 inn sel12 mbc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series switch pair:
XSBc2 mbc sel6 gbc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ on at sel6 and sel12
XHBc1 vcm sel12_b gbc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to vcm at sel12 low
XHBc2 vcm sel6_b gbc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ or sel6 low
XP1Bc outp gbc rail nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06  $ segment c: weak inversion
XN1Bc outp gbc vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=12 ad=5.08 as=5.08 pd=39.06 ps=39.06  $ lvt: low vcm for headroom
XSBd1 inn sel12 mbd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series switch pair:
XSBd2 mbd sel6 gbd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ on at sel6 and sel12
XHBd1 vcm sel12_b gbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to vcm at sel12 low
XHBd2 vcm sel6_b gbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ or sel6 low
XP1Bd outp gbd rail nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=10.15 as=10.15 pd=74.06 ps=74.06  $ segment d: weak inversion
XN1Bd outp gbd vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=12 ad=5.08 as=5.08 pd=39.06 ps=39.06  $ lvt: low vcm for headroom
* Inv2 input dummies: a series R-C to vss per switchable segment, switched onto inn while the
* segment is out (held at vcm while it is in), so inn sees the same admittance at every code
XYBb inn sel12_b ybb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy b in while b is out (~1 kOhm, in R)
XZBb ybb sel12 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held at vcm while b is in
XRBb ybb zbb vss sky130_fd_pr__res_high_po w=0.35 l=23  $ ~23 kOhm with the switch
XCBb zbb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ 300 fF
XYBc1 inn sel12_b ybc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy c in while c is out:
XYBc2 inn sel6_b ybc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ at sel12 low or sel6 low
XZBc1 ybc sel12 mzbc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held at vcm while c is in:
XZBc2 mzbc sel6 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sel12 and sel6 high
XRBc ybc zbc vss sky130_fd_pr__res_high_po w=0.35 l=33.5  $ ~33 kOhm with the switch
XCBc zbc vss sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8  $ 391 fF
XYBd1 inn sel12_b ybd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy d in while d is out:
XYBd2 inn sel6_b ybd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ at sel12 low or sel6 low
XZBd1 ybd sel12 mzbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held at vcm while d is in:
XZBd2 mzbd sel6 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sel12 and sel6 high
XRBd ybd zbd vss sky130_fd_pr__res_high_po w=0.35 l=33.5  $ ~33 kOhm with the switch
XCBd zbd vss sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8  $ 391 fF
* Inv3..Inv6: each half its own instance (own mismatch draw); WL >= 15 um2
XP3 outp outp rail nw sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=28 ad=21.75 as=21.75 pd=158.70 ps=158.70  $ Inv3 self-loaded on outp
XN3 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.5 nf=28 ad=10.88 as=10.88 pd=83.70 ps=83.70
XP6 outn outn rail nw sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=28 ad=21.75 as=21.75 pd=158.70 ps=158.70  $ Inv6 self-loaded on outn
XN6 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.5 nf=28 ad=10.88 as=10.88 pd=83.70 ps=83.70
* Inv4 (g4 -> outn), Inv5 (g5 -> outp): the cross-coupled pair, its gates AC-coupled.
* Inv4 gets outp through XC4 and is held at DC through XR4 at cmo, the outputs' own
* common mode (the midpoint of XRD1 and XRD2 across the outputs). Below the coupling's
* corner (~0.57 MHz) the pair does not regenerate: the stage's differential gain there
* is about gm1/(gm3 + go) (+4 dB), so the devices' offset reaches the outputs less than
* twice over. Above it the coupling's phase lead makes the pair look inductive as well as
* negative: with the output capacitance the stage becomes a band-pass that peaks below the
* IF (design review G1, G9; the chain peaks near 4.3 MHz at tt, and 1 MHz sits 14.6-16.7 dB
* under its 6 MHz gain over the corners, bench ac; design
* notes). Where XR4 ends matters three ways (design notes, band-pass chain):
*   - on the other output (as the pair's 2.1 MOhm did): XR4 then spans the two outputs'
*     opposite swings and loads each by ~2/R, 22 uS at 92 kOhm, 1.5 dB of gain;
*   - on vcm (the replica's trip point): no DM load, but Inv4's gate then sits at vcm
*     while Inv3's sits at the output, so any common-mode offset of the outputs from vcm
*     (ACC0's node after fast-settle, a large input's rectification) moves gm3 against
*     gm5 and so L: at ss_cold NAUTA1's gain crept by 9 dB over 25 us;
*   - on cmo: cmo is a virtual ground in DM, so XR4 and XR5 load no output, and at DC
*     each gate sits at the outputs' own common mode, as Inv3's and Inv6's do, so L keeps
*     to its device ratios whatever the common mode. XRD1, XRD2 load each output by 1/R
*     (3.4 uS, ~0.3 dB); common-mode time constant (XRD + XR4)(XC4 + gate) ~3.5 us.
XP4 outn g4 rail nw sky130_fd_pr__pfet_01v8 w=145 l=0.5 nf=29 ad=21.75 as=21.75 pd=158.70 ps=158.70  $ Inv4; W5/W3 = 1.036 with k sets L
XN4 outn g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=72.5 l=0.5 nf=29 ad=10.88 as=10.88 pd=83.70 ps=83.70
XP5 outp g5 rail nw sky130_fd_pr__pfet_01v8 w=145 l=0.5 nf=29 ad=21.75 as=21.75 pd=158.70 ps=158.70  $ Inv5
XN5 outp g5 vss vss sky130_fd_pr__nfet_01v8_lvt w=72.5 l=0.5 nf=29 ad=10.88 as=10.88 pd=83.70 ps=83.70
* XC4, XC5 orientation: the kit's first terminal is the top plate (capm, metal4), the second
* the bottom plate (metal3). Bottom plate over bare substrate (Magic extraction of one 70.6 um
* MIM alone): 78 fF to vss, top plate 7.4 fF. Bottom on g4, g5 (drawn): each output sees
* about 7 fF of its MIM and the gate 78; bottom on the output: the output would see 78 fF.
* Emulated on the extraction of the two-row floor plan's first cut (that parasitic moved from
* g4, g5 to the outputs), the chain's gain at 6 MHz rose about 0.3 dB at tt, ss_cold and ff_hot: the gates
* cost more per fF there;
* drawn on the gates as the floor plan's rule (never on a stage output) stands: on a gate
* the plate's capacitance lowers k, which the loop gain's device ratio (and XCX4 in NAUTA2)
* sets anyway, while on an output it adds to the capacitance that limits the stage.
XC4 outp g4 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6  $ 10 pF, >= 10x the gate with its Miller part: k ~ 0.95
XC5 outn g5 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6  $ 10 pF
XR4 g4 cmo vss sky130_fd_pr__res_high_po w=0.35 l=30  $ ~28 kOhm: tau ~0.28 us with XC4 + gate: the stage's resonance near 4 MHz
XR5 g5 cmo vss sky130_fd_pr__res_high_po w=0.35 l=30  $ ~28 kOhm
XRD1 outp cmo vss sky130_fd_pr__res_high_po w=0.35 l=320  $ ~300 kOhm: cmo, the outputs' common mode
XRD2 outn cmo vss sky130_fd_pr__res_high_po w=0.35 l=320  $ ~300 kOhm
* fast-settle: while fs is high each gate is tied to its output's DC; with the coupling's
* 0.28 us time constant the gates would settle within 1.5 us without it, so it only holds
* them at a known level while the bias starts; half-size dummies on fs_b
XSG4 g4 fs outn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ ~5 kOhm into ~10 pF
XSG5 g5 fs outp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDG4 g4 fs_b g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half-size dummy: charge cancel
XDG5 g5 fs_b g5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* replica self-loaded inverter: its trip point is vcm, the inputs' bias
XPR vcm vcm rail nw sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=5.80 as=5.80 pd=42.32 ps=42.32  $ same density as the stage
XNR vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=6 ad=2.90 as=2.90 pd=22.32 ps=22.32
XCR vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ quiets vcm
XCD rail vss sky130_fd_pr__cap_mim_m3_1 w=173.1 l=173.1  $ 60 pF rail decoupling, see header
.ends drosq_nauta1
