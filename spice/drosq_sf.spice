* drosq_sf: output followers of DROSQ, one a side, 5 uA into 2 pF.
*
* PMOS source followers: gate at the detector's hold node (~0.15-0.2 V), source is
* the output, drain at vss, in its own n-well. Wide (W=128 L=0.5) so that it runs
* deep in weak inversion and |Vgs| stays small. The well is not at the source: a
* res_high_po divider (~480 over ~720 kOhm) holds it at 0.6 x the output, a forward
* body bias of ~0.42 V at ss_cold (0.32 V at ff_hot) that lowers |Vth|, and a 4 pF MIM
* from the well to the output makes it follow the 250 kHz tone (divider and MIM: the
* well takes ~0.94 of the output's swing there; the detector's tone at 0.3 V read 3%
* lower, bench ed). Why: with the well at the source the outputs sat at 1.18 V at
* ss_cold at rest (window 0.4-1.2 V, review R10), and the largest inputs raise outp
* (the detector's hold node rises with the carrier's envelope) to 1.31-1.32 V; a wider
* follower or less current moves |Vgs| only nUt for each factor e (W=512: 1.11 V), and
* a low-Vt PMOS is not among the specification's devices. Now (bench ed, at rest):
* 1.04 / 0.93 / 0.81 V (ss_cold, tt, ff_hot); the top code at 100 mV, ss_cold: outp
* 1.16 V (chain bench; 0.65 x the output gave 1.19 V). The divider takes ~0.8 uA of
* the 5 uA; the source junction's forward current was not measured apart (0.32 V at
* 85 C). The 5-unit current source from vdd (gate vb = vb_sf, 1 uA per unit) keeps
* >= 0.4 V across it at ss_cold, 1.62 V.
* Output pole: gm ~ 5 uA/nUt = 0.15 mS into 2 pF, ~12 MHz. While pon_b is high, an
* nfet pulls each output to vss (the source is already off: vb_sf is at vdd in
* power-down), and the well follows through its divider.
.subckt drosq_sf vdd vss inp inn outp outn vb pon_b
XSP outp vb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5  $ 5 units: 5 uA
XFP vss inp outp wp sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16  $ follower, W=128 L=0.5, well at wp
XRTP outp wp vss sky130_fd_pr__res_high_po w=0.35 l=530  $ ~480 kOhm
XRBP wp vss vss sky130_fd_pr__res_high_po w=0.35 l=796  $ ~720 kOhm: wp = 0.6 x outp, ~0.42 V forward at ss_cold
XCWP wp outp sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4.1 pF: the well follows the 250 kHz tone (0.94 of it)
XZP outp pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ output to vss in power-down
XSN outn vb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5  $ 5 units: 5 uA
XFN vss inn outn wn sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16  $ follower n, well at wn
XRTN outn wn vss sky130_fd_pr__res_high_po w=0.35 l=530  $ ~480 kOhm
XRBN wn vss vss sky130_fd_pr__res_high_po w=0.35 l=796  $ ~720 kOhm
XCWN wn outn sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 4.1 pF
XZN outn pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ output to vss in power-down
.ends drosq_sf
