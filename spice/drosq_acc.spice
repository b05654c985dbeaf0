* drosq_acc (ACC1 between NAUTA1 and NAUTA2, ACC2 between NAUTA2 and the detector):
* one cell used twice. Per side: MIM coupling cap, res_high_po bias resistor to vcm
* (NAUTA2's replica vcm for ACC1, vcm_ed for ACC2), NMOS fast-settle switch to vcm
* on fs, half-size dummy on fs_b for charge cancellation.
* Sizes: NAUTA2's input is 0.55 pF + 6.9 uS a side at top code, measured at 6 MHz (the
*   larger of the two loads; the detector input is ~0.2 pF): 15 pF is 27x, loss 0.32 dB
*   into NAUTA2 and 0.17 dB into the drawn detector (ac bench, tt); 10 pF lost 0.47 and
*   0.22 dB, and the gain budget needed the difference.
*   282 kOhm: corner ~40 kHz, far under 6 MHz - 250 kHz. After fs the node sits at
*   vcm and only the switch's charge step remains (< 1 mV into 15 pF).
.subckt drosq_acc vdd vss inp inn outp outn vcm fs fs_b
XCP inp outp sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5  $ 15 pF coupling, side p
XCN inn outn sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5  $ 15 pF coupling, side n
XRP outp vcm vss sky130_fd_pr__res_high_po w=0.35 l=310  $ ~282 kOhm bias to vcm
XRN outn vcm vss sky130_fd_pr__res_high_po w=0.35 l=310  $ ~282 kOhm bias to vcm
XSP outp fs vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast-settle, ~4 kOhm into 15 pF
XSN outn fs vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast-settle, side n
XDP outp fs_b outp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ half-size dummy
XDN outn fs_b outn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ half-size dummy
cw_vcm vcm vss 10f  $ vcm line across the cell
* XCP, XCN orientation: the second terminal is the bottom plate (metal3), ~117 fF to the
* substrate for 86.5 um x 86.5 um (NAUTA1's extracted 70.6 um MIM, 78 fF, scaled by area;
* the kit's model leaves it out). At 6 MHz the 15 pF (1.8 kOhm) nearly ties its plates,
* so on either side the plate loads the driving stage's capacitance-limited output: with
* these estimates the chain's gain fell 0.56 dB at tt (bench ac; ACC0's share 0.05 dB).
* Bottom on the coupled node, where the fast-settle switch and the resistor already sit
* and the driving stage's output wiring stays short. Estimated until the cell is drawn:
cw_bpp outp vss 117f  $ bottom plate of XCP, estimated
cw_bpn outn vss 117f  $ bottom plate of XCN, estimated
.ends drosq_acc
