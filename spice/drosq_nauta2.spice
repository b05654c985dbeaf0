* drosq_nauta2: second IF stage, 88 uA rail (66 source units at 4/3 uA, from drosq_bias; it was
* 66 uA until the drawn outputs' capacitance took 2.8 dB of chain gain, design notes G3); as small as the WL >= 15 um2 floor of its Inv3..Inv6
* NMOS allows, so its input (0.55 pF + 6.9 uS a side at 6 MHz, Miller included) loads NAUTA1 lightly
* Nauta's transconductor: six CMOS inverters (pfet_01v8 over nfet_01v8_lvt) on one
* supply rail 'rail', fed by one pfet_01v8 current source from vdd (gate vbp). The rail
* settles where the inverters draw that current, so bias is set by current, and the
* source's noise and vdd ripple arrive as common mode, which the stage rejects.
*   Inv1 (inp -> outn), Inv2 (inn -> outp): input transconductors, four equal segments
*   Inv3 (outp), Inv6 (outn): self-loaded; Inv4 (outp -> outn), Inv5 (outn -> outp):
*   cross-coupled through coupling caps (below). L = k gm5/(gm3+go) with k the gate divider
*   (~0.92) and go ~0.1-0.14 gm3 (ss_cold to ff_hot); DM gain gm1/((gm3+go)(1-L)), CM gain
*   gm1/(gm3+k gm5+go): W3+W5 = 1.18 W1 puts it at -1.6 dB.
* Measured in the chain at the stage's own operating point (stage and ac benches, extracted
* stages of the two-row floor plan, nominal, 88 uA): loop gain, the largest over 0.1-30 MHz,
* 0.861 tt (at 30 MHz; 0.838 at 6 MHz), 0.876 ss_cold; gain at 6 MHz 21.3 dB tt (19.7 at
* 66 uA; 19.4 on the one-row plan at 66 uA); DC differential gain +4.4 dB; common-mode gain
* -1.6 dB; 1 dB swing 85-91 mV differential (ss_cold, tt).
* Its devices are smaller than NAUTA1's, so its loop gain spreads further with mismatch
* (sigma 0.02-0.03 against 0.016 when L was read at 0.1-1 MHz): its L sits lower.
* The regeneration is AC-coupled (below): at DC each cross-coupled inverter's gate sits at
* the outputs' common mode, so the pair cannot latch at DC and the devices' offset (up to
* 61 mV at the outputs with a DC-coupled pair, whose DC gain was ~25 dB) reaches the
* outputs at the stage's DC gain of +4.4 dB, a few mV.
* Common-mode gain and the rail: the rail is a common-mode node. Undecoupled, it removes
* the PMOS share of every inverter's transconductance from the CM response, so the CM gain
* follows each inverter's PMOS/NMOS balance, which in weak inversion moves ~1.5 % per mV
* of trip-point offset: mismatch spread the CM gain over +-1.2 dB. XCD (40 pF) holds the
* rail at 6 MHz and narrows the spread to about +-0.45 dB.
* Replica: its fingers as wide and as many as the stage's smallest group (nf = 4); with
* nf = 2 the kit's edge (LOD) effect put vcm ~13 mV (ss_cold) off the inverters' trip point, the
* input inverters drew 3.0 uA through the NMOS against 2.1 uA through the PMOS, and the
* rail (above) turned that into +1.9 dB of common-mode gain without any mismatch.
* Every inverter device is L = 0.5 um at one current density and one finger width (ratios
* are finger counts, free of narrow-width shifts), so all sit at one trip point, and the
* replica (XPR/XNR) reads it out as vcm. Current divides by width: I ~ rail x W/W_total.
* Headroom: pfet_01v8 |Vth| ~ 1 V at ss -20 C. The inverters run in weak inversion, and
* all inverter PMOS share one n-well 'nw' held at 0.65 x rail by a res_high_po divider:
* ~0.5 V forward body bias at ss_cold lowers |Vgs| and keeps >= 0.2 V across the rail
* source at 66 uA (0.20 V at ss_cold, 1.62 V; 0.18 V at 88 uA, bench ac); the sources pass ~0.2 uA into the well at ff_hot.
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
*   all in 0.54 pF + 5.8 uS a side, sel6 low 0.24 pF + 1.4 uS, sel12 low 0.11 pF +
*   0.36 uS. Dummy b is the sel6-to-sel12 difference (140 fF, 41 kOhm), c and d each half
*   the top-to-sel6 difference (172 fF, 60 kOhm). Without them the middle step (code 10 ->
*   01) read 4.4 dB at every corner. With them, now (tt, a side): 0.55 pF + 6.9 uS at the
*   top code, 0.56 pF + 6.4 uS sel6 low, 0.56 pF + 6.2 uS sel12 low; steps 5.9-6.25 dB.
* fs, fs_b: the sequencer's fast-settle pulse (as in ACC), which resets the pair's gates.
* Layout: layout/drosq_nauta2.tcl (over layout/nauta.tcl) draws this cell from the kit's
* generators; its wiring capacitance comes from the extraction, so no estimated wire
* loads stand here (they stood at 70 fF on g4 and g5, 20 fF on the rail and 10 fF on
* each output before the layout; the drawn outputs carry 74-79 fF of wiring each besides
* their coupling MIM, Magic extraction of the two-row floor plan; 154-164 fF in the one-row
* plan before it).
.subckt drosq_nauta2 vdd vss inp inn outp outn vbp vcm sel6 sel6_b sel12 sel12_b fs fs_b
* rail source: unit pfet W=1 L=1, 4/3 uA at vbp (drosq_bias: 4 uA into a 3-unit diode)
XMS rail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=66  $ 66 units: 88 uA rail
* n-well forward body bias: nw = 0.65 x rail; < 1 uA; MIM keeps nw riding on the rail
XRT rail nw vss sky130_fd_pr__res_high_po w=0.35 l=530  $ ~480 kOhm
XRB nw vss vss sky130_fd_pr__res_high_po w=0.35 l=984  $ ~890 kOhm: 0.65 x rail
XCW nw rail sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, nw follows the rail at 6 MHz
* Inv1: inp -> outn, four segments p 28/0.5 n 14/0.5 (total p 112, n 56); gm/I ~ 40/V, gate ~2 fF/um
XP1Aa outn inp rail nw sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ segment a: weak inversion
XN1Aa outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ lvt: low vcm for headroom
XSAb inp sel12 gab vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series switch, on at sel12
XHAb vcm sel12_b gab vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to vcm when deselected
XP1Ab outn gab rail nw sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ segment b: weak inversion
XN1Ab outn gab vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ lvt: low vcm for headroom
XSAc1 inp sel12 mac vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series switch pair:
XSAc2 mac sel6 gac vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on at sel6 and sel12
XHAc1 vcm sel12_b gac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to vcm at sel12 low
XHAc2 vcm sel6_b gac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ or sel6 low
XP1Ac outn gac rail nw sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ segment c: weak inversion
XN1Ac outn gac vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ lvt: low vcm for headroom
XSAd1 inp sel12 mad vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series switch pair:
XSAd2 mad sel6 gad vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on at sel6 and sel12
XHAd1 vcm sel12_b gad vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to vcm at sel12 low
XHAd2 vcm sel6_b gad vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ or sel6 low
XP1Ad outn gad rail nw sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ segment d: weak inversion
XN1Ad outn gad vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ lvt: low vcm for headroom
* Inv1 input dummies: a series R-C to vss per switchable segment, switched onto inp while the
* segment is out (held at vcm while it is in), so inp sees the same admittance at every code
XYAb inp sel12_b yab vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy b in while b is out (~1 kOhm, in R)
XZAb yab sel12 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held at vcm while b is in
XRAb yab zab vss sky130_fd_pr__res_high_po w=0.35 l=42  $ ~41 kOhm with the switch
XCAb zab vss sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2  $ 140 fF
XYAc1 inp sel12_b yac vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy c in while c is out:
XYAc2 inp sel6_b yac vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ at sel12 low or sel6 low
XZAc1 yac sel12 mzac vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held at vcm while c is in:
XZAc2 mzac sel6 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sel12 and sel6 high
XRAc yac zac vss sky130_fd_pr__res_high_po w=0.35 l=63  $ ~60 kOhm with the switch
XCAc zac vss sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1  $ 172 fF
XYAd1 inp sel12_b yad vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy d in while d is out:
XYAd2 inp sel6_b yad vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ at sel12 low or sel6 low
XZAd1 yad sel12 mzad vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held at vcm while d is in:
XZAd2 mzad sel6 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sel12 and sel6 high
XRAd yad zad vss sky130_fd_pr__res_high_po w=0.35 l=63  $ ~60 kOhm with the switch
XCAd zad vss sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1  $ 172 fF
* Inv2: inn -> outp, four segments p 28/0.5 n 14/0.5 (total p 112, n 56); gm/I ~ 40/V, gate ~2 fF/um
XP1Ba outp inn rail nw sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ segment a: weak inversion
XN1Ba outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ lvt: low vcm for headroom
XSBb inn sel12 gbb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series switch, on at sel12
XHBb vcm sel12_b gbb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to vcm when deselected
XP1Bb outp gbb rail nw sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ segment b: weak inversion
XN1Bb outp gbb vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ lvt: low vcm for headroom
XSBc1 inn sel12 mbc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series switch pair:
XSBc2 mbc sel6 gbc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on at sel6 and sel12
XHBc1 vcm sel12_b gbc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to vcm at sel12 low
XHBc2 vcm sel6_b gbc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ or sel6 low
XP1Bc outp gbc rail nw sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ segment c: weak inversion
XN1Bc outp gbc vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ lvt: low vcm for headroom
XSBd1 inn sel12 mbd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series switch pair:
XSBd2 mbd sel6 gbd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ on at sel6 and sel12
XHBd1 vcm sel12_b gbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ to vcm at sel12 low
XHBd2 vcm sel6_b gbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ or sel6 low
XP1Bd outp gbd rail nw sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ segment d: weak inversion
XN1Bd outp gbd vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32  $ lvt: low vcm for headroom
* Inv2 input dummies: a series R-C to vss per switchable segment, switched onto inn while the
* segment is out (held at vcm while it is in), so inn sees the same admittance at every code
XYBb inn sel12_b ybb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy b in while b is out (~1 kOhm, in R)
XZBb ybb sel12 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held at vcm while b is in
XRBb ybb zbb vss sky130_fd_pr__res_high_po w=0.35 l=42  $ ~41 kOhm with the switch
XCBb zbb vss sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2  $ 140 fF
XYBc1 inn sel12_b ybc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy c in while c is out:
XYBc2 inn sel6_b ybc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ at sel12 low or sel6 low
XZBc1 ybc sel12 mzbc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held at vcm while c is in:
XZBc2 mzbc sel6 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sel12 and sel6 high
XRBc ybc zbc vss sky130_fd_pr__res_high_po w=0.35 l=63  $ ~60 kOhm with the switch
XCBc zbc vss sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1  $ 172 fF
XYBd1 inn sel12_b ybd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ dummy d in while d is out:
XYBd2 inn sel6_b ybd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ at sel12 low or sel6 low
XZBd1 ybd sel12 mzbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ held at vcm while d is in:
XZBd2 mzbd sel6 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ sel12 and sel6 high
XRBd ybd zbd vss sky130_fd_pr__res_high_po w=0.35 l=63  $ ~60 kOhm with the switch
XCBd zbd vss sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1  $ 172 fF
* Inv3..Inv6: each half its own instance (own mismatch draw); WL >= 15 um2
XP3 outp outp rail nw sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=10.44 as=10.44 pd=77.22 ps=77.22  $ Inv3 self-loaded on outp
XN3 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=16 ad=5.22 as=5.22 pd=41.22 ps=41.22
XP6 outn outn rail nw sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=10.44 as=10.44 pd=77.22 ps=77.22  $ Inv6 self-loaded on outn
XN6 outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=16 ad=5.22 as=5.22 pd=41.22 ps=41.22
* Inv4 (g4 -> outn), Inv5 (g5 -> outp): the cross-coupled pair, its gates AC-coupled.
* Inv4 gets outp through XC4 and is held at DC through XR4 at cmo, the outputs' own
* common mode (the midpoint of XRD1 and XRD2 across the outputs). Below the coupling's
* corner (~0.51 MHz) the pair does not regenerate: the stage's differential gain there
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
XP4 outn g4 rail nw sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22  $ Inv4; W5/W3 = 1.062 with k sets L
XN4 outn g4 vss vss sky130_fd_pr__nfet_01v8_lvt w=34 l=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
XP5 outp g5 rail nw sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=17 ad=10.44 as=10.44 pd=77.22 ps=77.22  $ Inv5
XN5 outp g5 vss vss sky130_fd_pr__nfet_01v8_lvt w=34 l=0.5 nf=17 ad=5.22 as=5.22 pd=41.22 ps=41.22
* XC4, XC5 orientation: the kit's first terminal is the top plate (capm, metal4), the second
* the bottom plate (metal3). Bottom plate over bare substrate (Magic extraction of one 54.6 um
* MIM alone): 50 fF to vss, top plate 5.7 fF. Bottom on g4, g5 (drawn): each output sees
* about 6 fF of its MIM and the gate 50; bottom on the output: the output would see 50 fF.
* (A 10 pF MIM, 70.6 um: 78 fF and 7.4 fF.)
* Emulated on the extraction of the two-row floor plan's first cut (that parasitic moved from
* g4, g5 to the outputs), the chain's gain at 6 MHz rose about 0.3 dB at tt, ss_cold and ff_hot: the gates
* cost more per fF there;
* drawn on the gates as the floor plan's rule (never on a stage output) stands: on a gate
* the plate's capacitance lowers k, which the loop gain's device ratio (and XCX4 in NAUTA2)
* sets anyway, while on an output it adds to the capacitance that limits the stage.
* XC4, XC5 stay at 6 pF (NAUTA1's are 10 pF): XR4's noise on g4 goes as tau/C at fixed tau,
* and here it is divided by NAUTA1's ~11x gain when referred to the input (estimate, not
* run apart: the noise bench puts the whole chain after ACC0 at 10.6 nV/rtHz at ff_hot).
XC4 outp g4 sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6  $ 6 pF, >= 10x the gate with its Miller part: k ~ 0.92 with XCX4
XC5 outn g5 sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6  $ 6 pF
XCX4 g4 vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8  $ 200 fF: trims k, so L, between finger steps
XCX5 g5 vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XR4 g4 cmo vss sky130_fd_pr__res_high_po w=0.35 l=55  $ ~51 kOhm: tau ~0.31 us with XC4 + gate: the stage's resonance near 4 MHz
XR5 g5 cmo vss sky130_fd_pr__res_high_po w=0.35 l=55  $ ~51 kOhm
XRD1 outp cmo vss sky130_fd_pr__res_high_po w=0.35 l=320  $ ~300 kOhm: cmo, the outputs' common mode
XRD2 outn cmo vss sky130_fd_pr__res_high_po w=0.35 l=320  $ ~300 kOhm
* fast-settle: while fs is high each gate is tied to its output's DC; with the coupling's
* 0.31 us time constant the gates would settle within 1.5 us without it, so it only holds
* them at a known level while the bias starts; half-size dummies on fs_b
XSG4 g4 fs outn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ ~5 kOhm into ~6 pF
XSG5 g5 fs outp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XDG4 g4 fs_b g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half-size dummy: charge cancel
XDG5 g5 fs_b g5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* replica self-loaded inverter: its trip point is vcm, the inputs' bias
XPR vcm vcm rail nw sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74  $ same density and finger as the stage; nf = 4, see header
XNR vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.74 as=1.74 pd=13.74 ps=13.74
XCR vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ quiets vcm
XCD rail vss sky130_fd_pr__cap_mim_m3_1 w=141.3 l=141.3  $ 40 pF rail decoupling, see header
.ends drosq_nauta2
