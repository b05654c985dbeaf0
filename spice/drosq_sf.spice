* drosq_sf: output followers of DROSQ, one a side, 5 uA into 2 pF.
*
* PMOS source followers: gate at the detector's hold node (~0.15-0.2 V), source is
* the output, drain at vss, in its own n-well. Wide (W=128 L=0.5) so that it runs
* deep in weak inversion and |Vgs| stays small. The well is not at the source: it
* hangs ~0.4 V under it, the drop of 1 uA (a sink mirrored from vbn_ed) across
* ~400 kOhm of res_high_po from the output. That forward body bias lowers |Vth|,
* and since the sink is a current source the well follows the output at DC and at
* the tone alike (estimate: ~0.97, the sink's output resistance against 400 kOhm),
* so the follower's static transfer is its 250 kHz transfer (bench model: model and
* transistors within 0.33-0.38 dB). At rest (bench ed): 1.02 / 0.91 / 0.79 V
* (ss_cold, tt, ff_hot); the top code at 100 mV, ss_cold: outp 1.14-1.15 V (make
* modes). Why: with the well at the source the outputs sat at 1.18 V at ss_cold
* at rest (window 0.4-1.2 V, review R10), and the largest inputs raise outp (the
* detector's hold node rises with the carrier's envelope) to 1.31-1.32 V; a wider
* follower or less current moves |Vgs| only nUt for each factor e (W=512: 1.11 V),
* and a low-Vt PMOS is not among the specification's devices. A res_high_po divider
* to vss (well at 0.6 x the output) did as much for the level, but the well then
* followed the output by 0.6 at DC and ~0.94 at 250 kHz, a lead-lag that the
* model's static follower table read as 0.8 dB less tone (design notes, detector
* section). The drop tracks the resistor corner (more at res high, ss_cold, where
* the level is highest). The 5-unit current source from vdd (gate vb = vb_sf, 1 uA
* per unit) keeps >= 0.4 V across it at ss_cold, 1.62 V. Output pole: gm ~ 5 uA/nUt
* = 0.15 mS into 2 pF, ~12 MHz. While pon_b is high, an nfet pulls each output to vss
* (the source is already off: vb_sf is at vdd in power-down, and vbn at vss).
.subckt drosq_sf vdd vss inp inn outp outn vb vbn pon_b
XSP outp vb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5  $ 5 units: 5 uA
XFP vss inp outp wp sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16  $ follower, W=128 L=0.5, well at wp
XRWP outp wp vss sky130_fd_pr__res_high_po w=0.35 l=440  $ ~400 kOhm: the well ~0.4 V under the output
XKWP wp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA sink (half an ED tail), high impedance
XZP outp pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ output to vss in power-down
XSN outn vb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5  $ 5 units: 5 uA
XFN vss inn outn wn sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16  $ follower n, well at wn
XRWN outn wn vss sky130_fd_pr__res_high_po w=0.35 l=440  $ ~400 kOhm
XKWN wn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA sink
XZN outn pon_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ output to vss in power-down
.ends drosq_sf
