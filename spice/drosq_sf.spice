* drosq_sf: output followers of DROSQ, one a side, 5 uA into 2 pF.
*
* PMOS source followers: gate at the detector's hold node (~0.15 V), source is
* the output, drain at vss, bulk tied to the source in its own n-well (no body
* effect: gain ~1, |Vgs| lowest). Wide (W=128 L=0.5) so that it runs deep in weak
* inversion and |Vgs| stays small: with the hold node at ~0.18-0.2 V,
* out = ed + |Vgs| ~ 1.06 V tt, 1.19 V ss_cold, 0.91 V ff_hot (window 0.4-1.2 V,
* review R10). The 5-unit current source from
* vdd (gate vb = vb_sf, 1 uA per unit) keeps >= 0.4 V across it at ss_cold,
* 1.62 V; the follower has ~1 V. Output pole: gm ~ 5 uA/nUt = 0.15 mS into 2 pF,
* ~12 MHz. While pon_b is high, an nfet pulls each output to vss (the source is
* already off: vb_sf is at vdd in power-down).
.subckt drosq_sf vdd vss inp inn outp outn vb pon_b
XSP outp vb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5  $ 5 units: 5 uA
XFP vss inp outp outp sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16  $ follower, W=128 L=0.5, bulk at source
XZP outp pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ output to vss in power-down
XSN outn vb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5  $ 5 units: 5 uA
XFN vss inn outn outn sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16  $ follower n
XZN outn pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ output to vss in power-down
.ends drosq_sf
