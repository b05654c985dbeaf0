* drosq_acc_in (ACC0): input AC coupling of NAUTA1, with fast-settle reset.
* Per side: MIM coupling cap, res_high_po bias resistor from the coupled node to vcm
* (NAUTA1's replica trip point, vcm1), and an NMOS switch that ties the coupled node to
* vref while fs is high. A half-size dummy switch on fs_b takes back the switch's channel
* charge when fs falls. At ~0.4-0.55 V an NMOS alone conducts (Vgs >= 1.07 V).
* vref, the fast-settle level: a replica of NAUTA1's inverters on its own rail source from
*   vbp (vbp1), at NAUTA1's current density (0.64 uA a 5 um pfet finger: 138 uA over 216
*   fingers), its n-well at 0.65 x its rail as NAUTA1's, so it sits at NAUTA1's trip point
*   within its own mismatch. Its rail source is switched on by fs only (16 uA for 3 us).
*   Why two levels: with the switches also on vcm1, NAUTA1's small replica charged both
*   26 pF nodes while Inv1's gates, held at that low vcm1, pinned NAUTA1's rail low (at
*   ss_cold vcm1 was 223 mV when fs fell, 540 mV at rest), and the rest came after fs
*   through the loop input common mode -> rail -> vcm1 -> these resistors (gain ~0.8),
*   about five of their 2 us: code 00 at 126 mV settled at 19.0 us. With the resistors
*   also on vref (vref on all the time) the tops settled at 7.5 us, but vref's offset
*   from NAUTA1's trip point spread NAUTA1's common-mode gain (worst of 20 samples at tt
*   -0.20 dB against -1.43 on vcm1; design notes). So vref charges the nodes within
*   fast-settle and vcm1, which shares NAUTA1's rail and well, holds them after it:
*   the tops settle at 7.0-9.25 us at ss_cold (chain bench) and the worst cm_gain at tt
*   reads -1.05 dB (stage bench, 20 samples; design notes, band-pass chain).
* Sizes: NAUTA1's input is 1.25 pF + 18.5 uS a side at top code, measured at 6 MHz (tt);
*   26 pF keeps the loss from the source EMF at 0.85 dB (20 pF: 0.97 dB; the gain and
*   noise budgets needed the difference). 74 kOhm: time constant R (Cc + Cin) ~2 us,
*   high-pass corner ~80 kHz. Resistor noise at 6 MHz is shunted by Cc + Cin
*   (|Z| ~ 1 kOhm): about 1.5 nV/rtHz referred to the input at tt (noise bench), inside
*   the 2 nV/rtHz budget, and it adds in quadrature.
.subckt drosq_acc_in vdd vss inp inn outp outn vcm vbp fs fs_b
* fast-settle reference: switch, rail source, well divider, replica inverter (NAUTA1's
* devices and density), on only while fs is high
XGS rs fs_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.90 pd=11.45 ps=22.90  $ on while fs high: ~10 mV at 16 uA
XMS rr vbp rs vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16  $ 16 units: 16 uA
XRT rr nwr vss sky130_fd_pr__res_high_po w=0.35 l=530  $ ~480 kOhm, as NAUTA1's well divider
XRB nwr vss vss sky130_fd_pr__res_high_po w=0.35 l=984  $ ~890 kOhm: nwr 0.65 x rr
XCW nwr rr sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ 0.8 pF, nwr rides on rr
XPR vref vref rr nwr sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=18.65 as=18.65 pd=136.03 ps=136.03  $ 24 fingers of 5 um at ~0.63 uA each
XNR vref vref vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=24 ad=9.33 as=9.33 pd=71.74 ps=71.74  $ lvt, 2.5 um fingers, as NAUTA1's n devices
XCR vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ ~2 pF: quiets vref
XCP inp outp sky130_fd_pr__cap_mim_m3_1 w=114 l=114  $ 26 pF coupling, side p
XCN inn outn sky130_fd_pr__cap_mim_m3_1 w=114 l=114  $ 26 pF coupling, side n
XRP outp vcm vss sky130_fd_pr__res_high_po w=0.35 l=80  $ ~74 kOhm bias to vcm: ~2 us
XRN outn vcm vss sky130_fd_pr__res_high_po w=0.35 l=80  $ ~74 kOhm bias to vcm
XSP outp fs vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast-settle: ~2 kOhm, 26p+2p settle in ~0.3 us
XSN outn fs vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fast-settle, side n
XDP outp fs_b outp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half-size dummy: charge cancel
XDN outn fs_b outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half-size dummy: charge cancel
cw_vref vref vss 10f  $ vref line across the cell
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
