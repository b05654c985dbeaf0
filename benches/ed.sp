* DROSQ bench ed: detector (drosq_ed) and output followers (drosq_sf) on the real
* drosq_bias. The second stage's output is stood in for by a source of 2 kOhm a
* side (NAUTA2's output resistance) into ACC2's coupling (15 pF a side, 282 kOhm
* of res_high_po to vcm_ed), so the detector sees its real input network. Each
* output drives 2 pF. The stimulus is a 7 MHz differential carrier of peak A,
* 100% modulated at 250 kHz: vd = A (1 + cos wm t) cos wc t, built from three
* sines a side (carrier A/2, sidebands A/4 each; the n side is inverted).
* Figures:
*   ed_tone_a0p1_mv, ed_tone_a0p3_mv, ed_tone_a0p6_mv: 250 kHz amplitude of
*     outp - outn (peak) for A = 0.1, 0.3, 0.6 V, read over the last two periods
*     of a 24 us run (Fourier integrals in .control)
*   ed_cm_rej_db: the A = 0.3 V tone against the output's 250 kHz tone when the
*     carrier is left unmodulated (A = 0.3 V) and a 250 kHz common-mode tone of
*     0.3 V peak, the differential envelope tone's amplitude, rides on both inputs
*   ed_cm_rej_a0p1_db: the same at A = 0.1 V (tone against tone of 0.1 V)
*   out_dc_min_v, out_dc_max_v: output DC (operating point, no signal)
*   sf_headroom_v: smallest drain-source voltage of the follower devices at DC
*   sf_headroom_a0p6_v: least voltage across the follower current sources at
*     the envelope peaks of the A = 0.6 V run (they compress there)
*   ed_tail_vds_v: the detector tails' drain-source voltage at DC
*   vcm_ed_v: the detector inputs' bias level
.param acar=0.1 am=1 acm=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Iib vdd ibias 1u
Ven en 0 {vdd}
Vpon pon 0 {vdd}
Vponb pon_b 0 0
Xb vdd vss ibias en pon pon_b vbp1 vbp2 vb_sf vbn_ed vcm_ed bias_ok por_ok drosq_bias
* stand-ins of the two rail sources on vbp1 and vbp2 (rails held 0.5 V below vdd)
XL1 r1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=100
XL2 r2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=35
Vr1 r1 0 {vdd-0.5}
Vr2 r2 0 {vdd-0.5}
* source: DC 0.5 V (NAUTA2 output level), common-mode tone, carrier and sidebands
V0 s0 0 0.5
Vcmt s1 s0 SIN(0 {acm} 250k 0 0 90)
Vp1 p1 s1 SIN(0 {acar/2} 7e6 0 0 90)
Vp2 p2 p1 SIN(0 {am*acar/4} 7.25e6 0 0 90)
Vp3 p3 p2 SIN(0 {am*acar/4} 6.75e6 0 0 90)
Vn1 n1 s1 SIN(0 {acar/2} 7e6 0 0 270)
Vn2 n2 n1 SIN(0 {am*acar/4} 7.25e6 0 0 270)
Vn3 n3 n2 SIN(0 {am*acar/4} 6.75e6 0 0 270)
Rsp p3 sp 2k
Rsn n3 sn 2k
* ACC2 stand-in: coupling and bias resistors as in drosq_acc
XCCP sp ip sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
XCCN sn in sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
XRBP ip vcm_ed vss sky130_fd_pr__res_high_po w=0.35 l=310
XRBN in vcm_ed vss sky130_fd_pr__res_high_po w=0.35 l=310
Xed vdd vss ip in edp edn vbn_ed drosq_ed
Xsf vdd vss edp edn outp outn vb_sf vbn_ed pon_b drosq_sf
Clp outp 0 2p
Cln outn 0 2p
.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(edp) v(edn) v(vcm_ed)
op
let odmin = (v(outp) + v(outn) - abs(v(outp) - v(outn))) / 2
let odmax = (v(outp) + v(outn) + abs(v(outp) - v(outn))) / 2
let hsrc = v(vdd) - odmax
let hr = (hsrc + odmin - abs(hsrc - odmin)) / 2
let tv = (v(edp) + v(edn) - abs(v(edp) - v(edn))) / 2
echo "out_dc_min_v = $&odmin"
echo "out_dc_max_v = $&odmax"
echo "sf_headroom_v = $&hr"
echo "ed_tail_vds_v = $&tv"
echo "vcm_ed_v = $&v(vcm_ed)"
let fm = 250e3
let t0 = 16e-6
let t1 = 24e-6
* levels A = 0.1, 0.3, 0.6 V, then the common-mode case
foreach a 0.1 0.3 0.6
  alterparam acar = $a
  alterparam am = 1
  alterparam acm = 0
  reset
  tran 4n 24u 0 4n
  let d = v(outp) - v(outn)
  let dc = d * cos(2 * pi * 250e3 * time)
  let ds = d * sin(2 * pi * 250e3 * time)
  meas tran ic integ dc from=16u to=24u
  meas tran is integ ds from=16u to=24u
  let amp = 2 / 8e-6 * sqrt(ic^2 + is^2) * 1e3
  let zz = ic - j(is)
  let ph = 180 / pi * cph(zz)
  set tag = "$a"
  if $a = 0.1
    echo "ed_tone_a0p1_mv = $&amp"
    set tdm1 = "$&amp"
  end
  if $a = 0.3
    echo "ed_tone_a0p3_mv = $&amp"
    set tdmv = "$&amp"
  end
  if $a = 0.6
    echo "ed_tone_a0p6_mv = $&amp"
    meas tran opk max v(outp) from=16u to=24u
    meas tran onk max v(outn) from=16u to=24u
    let pk = (opk + onk + abs(opk - onk)) / 2
    let hsig = v(vdd)[0] - pk
    echo "sf_headroom_a0p6_v = $&hsig"
  end
  echo "phase at A=$a: $&ph deg"
end
* common-mode cases: unmodulated carrier A plus a 250 kHz common-mode tone of A
foreach a 0.3 0.1
  alterparam acar = $a
  alterparam am = 0
  alterparam acm = $a
  reset
  tran 4n 24u 0 4n
  let d = v(outp) - v(outn)
  let dc = d * cos(2 * pi * 250e3 * time)
  let ds = d * sin(2 * pi * 250e3 * time)
  meas tran ic integ dc from=16u to=24u
  meas tran is integ ds from=16u to=24u
  let tcm = 2 / 8e-6 * sqrt(ic^2 + is^2) * 1e3
  if $a = 0.3
    let rej = 20 * log10($tdmv / tcm)
    echo "ed_cm_tone_mv = $&tcm"
    echo "ed_cm_rej_db = $&rej"
  end
  if $a = 0.1
    let rej = 20 * log10($tdm1 / tcm)
    echo "ed_cm_rej_a0p1_db = $&rej"
  end
end
.endc
.end
