* drosq_nauta2: second IF stage, 45 uA rail: as small as the WL >= 15 um2 floor of its Inv3..Inv6
* NMOS allows (0.44 of NAUTA1), so its input (0.54 pF a side with Miller, measured at 6 MHz) loads ACC1 lightly
* Nauta's transconductor: six CMOS inverters (pfet_01v8 over nfet_01v8_lvt) on one
* supply rail 'rail', fed by one pfet_01v8 current source from vdd (gate vbp). The rail
* settles where the inverters draw that current, so bias is set by current, and the
* source's noise and vdd ripple arrive as common mode, which the stage rejects.
*   Inv1 (inp -> outn), Inv2 (inn -> outp): input transconductors, four equal segments
*   Inv3 (outp), Inv6 (outn): self-loaded; Inv4 (outp -> outn), Inv5 (outn -> outp):
*   cross-coupled. L = gm5/(gm3+go) ~ 0.82-0.87 as measured (go of the L = 0.5 um devices is
*   ~0.13 gm3, so W5/W3 sits near 0.94-0.96); DM gain gm1/((gm3+go)(1-L)), CM gain
*   gm1/(gm3+gm5+go): W3+W5 ~ 1.1 W1 keeps it near -1.4 dB (the rail barely helps at 6 MHz).
* Every inverter device is L = 0.5 um at one current density and one finger width (ratios
* are finger counts, free of narrow-width shifts), so all sit at one trip point, and the
* replica (XPR/XNR) reads it out as vcm. Current divides by width: I ~ rail x W/W_total.
* Headroom: pfet_01v8 |Vth| ~ 1 V at ss -20 C. The inverters run in weak inversion, and
* all inverter PMOS share one n-well 'nw' held at 0.75 x rail by a res_high_po divider:
* ~0.3 V forward body bias at ss_cold lowers |Vgs| by ~70 mV and keeps the rail low
* enough for the rail source; the well-to-source junction passes < 1 uA at ff_hot.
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
*   Sizes from the input admittance measured in the chain at 6 MHz (tt; ss_cold and
*   ff_hot within 3%): all in 0.54 pF + 5.8 uS a side, sel6 low 0.24 pF + 1.4 uS, sel12
*   low 0.11 pF + 0.36 uS. Dummy b is the sel6-to-sel12 difference (140 fF, 41 kOhm),
*   c and d each half the top-to-sel6 difference (172 fF, 60 kOhm). Without them the
*   middle step (code 10 -> 01) read 4.4 dB at every corner; with them 5.9-6.1 dB.
.subckt drosq_nauta2 vdd vss inp inn outp outn vbp vcm sel6 sel6_b sel12 sel12_b
* rail source: unit pfet W=1 L=1 carries 1 uA at vbp
XMS rail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=45  $ 45 units: 45 uA rail
* n-well forward body bias: nw = 0.75 rail; ~2 uA; MIM keeps nw riding on the rail
XRT rail nw vss sky130_fd_pr__res_high_po w=0.35 l=187  $ ~170 kOhm
XRB nw vss vss sky130_fd_pr__res_high_po w=0.35 l=570  $ ~520 kOhm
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
XP4 outn outp rail nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ Inv4 outp -> outn; W5/W3 = 0.938 sets L
XN4 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
XP5 outp outn rail nw sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ Inv5 outn -> outp
XN5 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
* replica self-loaded inverter: its trip point is vcm, the inputs' bias
XPR vcm vcm rail nw sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ same density as the stage
XNR vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XCR vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ quiets vcm
* estimated wire loads on the long nets
cw_rail rail vss 20f
cw_op outp vss 10f
cw_on outn vss 10f
.ends drosq_nauta2
