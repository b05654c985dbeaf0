* drosq_acc_in (ACC0): input AC coupling of NAUTA1, with fast-settle reset.
* Per side: MIM coupling cap, res_high_po bias resistor from the coupled node to vcm
* (NAUTA1's replica trip point), and an NMOS switch that ties the coupled node to vcm
* while fs is high. A half-size dummy switch on fs_b takes back the switch's channel
* charge when fs falls. At vcm ~0.4-0.55 V an NMOS alone conducts (Vgs >= 1.07 V).
* Sizes: NAUTA1's input is 1.25 pF + 18.5 uS a side at top code, measured at 6 MHz (tt);
*   26 pF keeps the loss from the source EMF at 0.85 dB (20 pF: 0.97 dB; the gain and
*   noise budgets needed the difference). 74 kOhm: time constant R (Cc + Cin) ~2 us,
*   high-pass corner ~80 kHz. The coupled node is tied to vcm during fast-settle, but
*   at ss_cold vcm is still rising when fs falls (the replica charges both 26 pF
*   nodes through the switches), and with 282 kOhm (7.7 us) the node's offset from
*   vcm took ~20 us to go (design notes, band-pass chain). Resistor noise at 6 MHz is
*   shunted by Cc + Cin (|Z| ~ 1 kOhm): about 1.5 nV/rtHz referred to the input at tt
*   (noise bench), inside the 2 nV/rtHz budget, and it adds in quadrature.
.subckt drosq_acc_in vdd vss inp inn outp outn vcm fs fs_b
XCP inp outp sky130_fd_pr__cap_mim_m3_1 w=114 l=114  $ 26 pF coupling, side p
XCN inn outn sky130_fd_pr__cap_mim_m3_1 w=114 l=114  $ 26 pF coupling, side n
XRP outp vcm vss sky130_fd_pr__res_high_po w=0.35 l=80  $ ~74 kOhm bias to vcm: ~2 us
XRN outn vcm vss sky130_fd_pr__res_high_po w=0.35 l=80  $ ~74 kOhm bias to vcm
XSP outp fs vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast-settle: ~2 kOhm, 26p+2p settle in ~0.3 us
XSN outn fs vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast-settle, side n
XDP outp fs_b outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half-size dummy: charge cancel
XDN outn fs_b outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half-size dummy: charge cancel
cw_vcm vcm vss 10f  $ vcm line across the cell
* XCP, XCN orientation: the kit's first terminal is the top plate (metal4), the second the
* bottom plate (metal3), whose capacitance to the substrate the kit's model leaves out:
* ~203 fF for 114 um x 114 um (78 fF for NAUTA1's 70.6 um MIM in its Magic extraction,
* scaled by area). Bottom on the coupled node: there it divides with 26 pF + NAUTA1's
* 1.25 pF (-0.06 dB); on the input pin it would add 20% to the source's 1 pF and take the
* substrate's noise in across the 2 kOhm source. Estimated until the cell is drawn:
cw_bpp outp vss 203f  $ bottom plate of XCP, estimated
cw_bpn outn vss 203f  $ bottom plate of XCN, estimated
.ends drosq_acc_in
