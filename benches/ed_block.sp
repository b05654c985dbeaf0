* DROSQ bench ed_block: the detector drosq_ed alone, for its drawn layout.
* Bias as drosq_bias makes it: 1 uA into a kit nfet diode (W=4 L=2, half a tail)
* gives vbn; 2 uA into an lvt replica of two followers over 90 um of res_high_po
* gives the inputs' level vcm. Both currents come from sources with 20 MOhm across
* them (a real mirror's output resistance), not from ideal ones.
* Input: NAUTA2's output stood in for by 2 kOhm a side into ACC2's coupling
* (15 pF MIM a side, 310 um of res_high_po to vcm), as in the ed bench.
* Load: each of edp, edn drives the gate of its output follower, as in drosq_sf:
* a pfet W=8 L=0.5 m=16 with drain at vss and bulk at its source, fed 5 uA. The
* kit device gives the real gate load (Cgd to vss, Cgs and Cgb bootstrapped by
* the follower, about 0.1 pF) and its change with level.
* Stimulus: vd = A (1 + cos wm t) cos wc t, A = 0.3 V, fc = 7 MHz, fm = 250 kHz
* (carrier A/2 and sidebands A/4 a side, the n side inverted).
* Figure: ed_tone_mv, the 250 kHz amplitude (peak) of edp - edn over the last two
* periods of a 24 us run (Fourier integrals); ed_dc_mv, the mean of edp - edn
* over the same window (the detector's DC output, for information).
.param acar=0.3
Vdd vdd 0 {vdd}
Vss vss 0 0
* --- bias
Ibn vdd vbn 1u
Rbn vdd vbn 20meg
XDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Icm vdd vcm 2u
Rcm vdd vcm 20meg
XDC vcm vcm xcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
XRC xcm vss vss sky130_fd_pr__res_high_po w=0.35 l=90
XCC vcm vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
* --- source: DC 0.5 V, carrier and sidebands, 2 kOhm a side
V0 s0 0 0.5
Vp1 p1 s0 SIN(0 {acar/2} 7e6 0 0 90)
Vp2 p2 p1 SIN(0 {acar/4} 7.25e6 0 0 90)
Vp3 p3 p2 SIN(0 {acar/4} 6.75e6 0 0 90)
Vn1 n1 s0 SIN(0 {acar/2} 7e6 0 0 270)
Vn2 n2 n1 SIN(0 {acar/4} 7.25e6 0 0 270)
Vn3 n3 n2 SIN(0 {acar/4} 6.75e6 0 0 270)
Rsp p3 sp 2k
Rsn n3 sn 2k
* --- ACC2 stand-in: coupling and bias resistors as in drosq_acc
XCCP sp ip sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
XCCN sn in sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
XRBP ip vcm vss sky130_fd_pr__res_high_po w=0.35 l=310
XRBN in vcm vss sky130_fd_pr__res_high_po w=0.35 l=310
* --- the detector
Xed vdd vss ip in edp edn vbn drosq_ed
* --- load: the output followers' input devices
XLP vss edp lp lp sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
XLN vss edn ln ln sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
ILP vdd lp 5u
RLP vdd lp 20meg
ILN vdd ln 5u
RLN vdd ln 20meg
.control
set num_threads=1
save v(edp) v(edn)
tran 4n 24u 0 4n
let d = v(edp) - v(edn)
let dc = d * cos(2 * pi * 250e3 * time)
let ds = d * sin(2 * pi * 250e3 * time)
meas tran ic integ dc from=16u to=24u
meas tran is integ ds from=16u to=24u
meas tran im integ d from=16u to=24u
let amp = 2 / 8e-6 * sqrt(ic^2 + is^2) * 1e3
let avg = im / 8e-6 * 1e3
echo "ed_tone_mv = $&amp"
echo "ed_dc_mv = $&avg"
.endc
.end
