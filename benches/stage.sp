* DROSQ Nauta stages alone: common-mode gain at 6 MHz, cross-coupled loop gain, swing
* Each stage sits in the chain that loads it, on the real drosq_bias: NAUTA1 drives ACC1
* into NAUTA2's input; NAUTA2 drives ACC2 into the real detector and output followers.
* Balanced operating point: a stage's DC differential gain is high, so its own offset
* (mismatch) moves its outputs apart by tens of mV and with them gm3, gm5 and the loop
* gain. Each stage is therefore measured where a trim would put it: a bench-side DC servo
* (ideal elements, a measurement aid, not part of the macro) integrates the stage's
* differential output and injects an equal and opposite DC current into its two coupled
* input nodes (through ACC's bias resistors: a differential DC shift of the inputs), so
* the outputs sit together at DC. Its integrator crosses unity near 1 mHz and it is
* inert at 100 kHz and 6 MHz (its admittance there is ~1e-12 S against ~1e-4 S). Its
* range is limited (tanh) to about +-0.1 V at the input, a generous trim: a stage that it
* cannot balance stays apart and reads loop_gain 1. At the balanced point a stage whose
* cross-coupled pair wins (L > 1) has a negative Ydm, so the formula reads L > 1 there.
* Prints, stage 1 then stage 2:
*   cm_gain_db: output over input common mode at the stage's pins, 6 MHz (servoed point)
*   loop_gain: (Ycm - Ydm)/(Ycm + Ydm), real parts of the output admittances at 100 kHz
*              from AC currents injected at the outputs, at the servoed point; 1 when the
*              outputs still sit > 20 mV apart (latched, or beyond the servo's range),
*              and at least 1 when Ydm <= 0
*   offset_mv: magnitude of the differential DC the servo applied at the stage's input
*              (input-referred offset of the stage, as the chain sees it)
*   outsplit1_mv, outsplit2_mv: the outputs' DC split at the servoed point
*   swing1db_mv: differential peak output at 1 dB compression of the static transfer,
*              from a copy of each stage driven at vcm +- vd/2 (no load at DC);
*              0 if it does not compress within the sweep

Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
Vfs fs 0 0
Vfsb fs_b 0 {vdd}

* source: 2 kOhm + 1 pF per side; AC set per run below
Vsp esp 0 dc 0.9 ac 0
Vsn esn 0 dc 0.9 ac 0
Rsp esp inp 2k
Rsn esn inn 2k
Csp inp 0 1p
Csn inn 0 1p

* bias: the reference current from its own supply, so it is not counted in vdd's current
Vref vref 0 {vdd}
Iib vref ibias 1u
Ven en 0 {vdd}
Vpon pon 0 {vdd}
Vponb pon_b 0 0
Xbias vdd vss ibias en pon pon_b vbp1 vbp2 vb_sf vbn_ed vcm_ed bias_ok por_ok drosq_bias
Xacc0 vdd vss inp inn a0p a0n vcm1 fs fs_b drosq_acc_in
Xn1 vdd vss a0p a0n n1p n1n vbp1 vcm1 hi lo hi lo drosq_nauta1
Xacc1 vdd vss n1p n1n a1p a1n vcm2 fs fs_b drosq_acc
Xn2 vdd vss a1p a1n n2p n2n vbp2 vcm2 hi lo hi lo drosq_nauta2
Xacc2 vdd vss n2p n2n a2p a2n vcm_ed fs fs_b drosq_acc
* detector and output followers: the chain's real load
Xed vdd vss a2p a2n edp edn vbn_ed drosq_ed
Xsf vdd vss edp edn outp outn vb_sf pon_b drosq_sf
Clp outp 0 2p
Cln outn 0 2p
* estimated wire loads between blocks, as in spice/drosq.spice
cw_a0p a0p 0 8f
cw_a0n a0n 0 8f
cw_n1p n1p 0 10f
cw_n1n n1n 0 10f
cw_a1p a1p 0 8f
cw_a1n a1n 0 8f
cw_n2p n2p 0 10f
cw_n2n n2n 0 10f
cw_a2p a2p 0 8f
cw_a2n a2n 0 8f
cw_edp edp 0 10f
cw_edn edn 0 10f
cw_vcm1 vcm1 0 8f
cw_vcm2 vcm2 0 8f
cw_vcmed vcm_ed 0 10f
* AC test currents into the outputs (zero DC)
I1p 0 n1p dc 0 ac 0
I1n 0 n1n dc 0 ac 0
I2p 0 n2p dc 0 ac 0
I2n 0 n2n dc 0 ac 0

* DC servos (bench measurement aids, ideal). s1, s2: integrator nodes, 1e-5 S into
* 1 mF with a 1 GOhm leak (DC gain 1e4 V/V, unity near 1.6 mHz). The injected current
* is 0.35 uA x tanh(s): through ACC's 282 kOhm that is up to +-0.1 V a side at the
* input. The stages are non-inverting differentially (Inv1: inp -> outn, Inv2:
* inn -> outp), so a positive output difference pulls current out of the p input.
Gsv1 0 s1 n1p n1n 1e-5
Csv1 s1 0 1m
Rsv1 s1 0 1g
Bsv1p a0p 0 I = 0.35u*tanh(v(s1))
Bsv1n 0 a0n I = 0.35u*tanh(v(s1))
Gsv2 0 s2 n2p n2n 1e-5
Csv2 s2 0 1m
Rsv2 s2 0 1g
Bsv2p a1p 0 I = 0.35u*tanh(v(s2))
Bsv2n 0 a1n I = 0.35u*tanh(v(s2))

* static-transfer copies: inputs at the stage's own vcm +- vd/2 (bench stimulus)
Xs1 vdd vss s1p s1n o1p o1n vbp1 c1 hi lo hi lo drosq_nauta1
Vd1p s1p c1 dc 0
Ed1n c1 s1n s1p c1 1
Xs2 vdd vss s2p s2n o2p o2n vbp2 c2 hi lo hi lo drosq_nauta2
Vd2p s2p c2 dc 0
Ed2n c2 s2n s2p c2 1

.control
set num_threads=1
op
let d1 = 1000*abs(v(n1p) - v(n1n))
let d2 = 1000*abs(v(n2p) - v(n2n))
set lat1 = 0
set lat2 = 0
if d1 > 20
  set lat1 = 1
end
if d2 > 20
  set lat2 = 1
end
let of1 = 1000*abs(v(a0p) - v(a0n))
let of2 = 1000*abs(v(a1p) - v(a1n))
set of1 = "$&of1"
set of2 = "$&of2"
echo "outsplit1_mv = $&d1"
echo "outsplit2_mv = $&d2"
* output admittances at 100 kHz, one stage at a time (stage 1's test current would
* otherwise reach stage 2 amplified): DM, then CM injection
alter I1p ac=1
alter I1n ac=-1
ac lin 1 100k 100k
let y = real(2/(v(n1p) - v(n1n)))
set ydm1 = "$&y"
alter I1n ac=1
ac lin 1 100k 100k
let y = real(2/(v(n1p) + v(n1n)))
set ycm1 = "$&y"
alter I1p ac=0
alter I1n ac=0
alter I2p ac=1
alter I2n ac=-1
ac lin 1 100k 100k
let y = real(2/(v(n2p) - v(n2n)))
set ydm2 = "$&y"
alter I2n ac=1
ac lin 1 100k 100k
let y = real(2/(v(n2p) + v(n2n)))
set ycm2 = "$&y"
let lg1 = ($ycm1 - $ydm1)/($ycm1 + $ydm1)
let lg2 = ($ycm2 - $ydm2)/($ycm2 + $ydm2)
* a negative Ydm is a pair that wins: never below 1 then (the formula's sign flips
* only if Ycm + Ydm < 0 as well)
if $ydm1 <= 0
  if lg1 < 1
    let lg1 = 1
  end
end
if $ydm2 <= 0
  if lg2 < 1
    let lg2 = 1
  end
end
if $lat1 = 1
  let lg1 = 1
end
if $lat2 = 1
  let lg2 = 1
end
set lg1 = "$&lg1"
set lg2 = "$&lg2"
* common-mode gain at 6 MHz: equal AC on both source EMFs
alter I1p ac=0
alter I1n ac=0
alter I2p ac=0
alter I2n ac=0
alter Vsp ac=1
alter Vsn ac=1
ac lin 1 6meg 6meg
let cm1 = db((v(n1p) + v(n1n))/(v(a0p) + v(a0n)))
let cm2 = db((v(n2p) + v(n2n))/(v(a1p) + v(a1n)))
set cm1 = "$&cm1"
set cm2 = "$&cm2"
* static transfer, 1 dB compression of vod/vd: the stages compress at 4-8 mV of
* differential input, so the sweep ends at 40 mV (0.2 mV steps). The copies are not servoed (their offset
* is removed below); the chain's servos are released for the sweeps, whose every point
* would otherwise re-solve the servo loops from scratch
alter Gsv1 gain=0
alter Gsv2 gain=0
dc Vd1p 0 0.02 0.0002
* offsets of the copy are removed: compression of (vod - vod(0))/vd against its small-signal value
let vod = v(o1p) - v(o1n) - (v(o1p)[0] - v(o1n)[0])
let vin = 2*v(s1p, c1)
let g0 = vod[1]/vin[1]
let k = 2
let sw1 = 0
while k < length(vod)
  if vod[k]/vin[k] < 0.8913*g0
    let sw1 = 1000*abs(vod[k])
    break
  end
  let k = k + 1
end
set sw1 = "$&sw1"
dc Vd2p 0 0.02 0.0002
* offsets of the copy are removed: compression of (vod - vod(0))/vd against its small-signal value
let vod = v(o2p) - v(o2n) - (v(o2p)[0] - v(o2n)[0])
let vin = 2*v(s2p, c2)
let g0 = vod[1]/vin[1]
let k = 2
let sw2 = 0
while k < length(vod)
  if vod[k]/vin[k] < 0.8913*g0
    let sw2 = 1000*abs(vod[k])
    break
  end
  let k = k + 1
end
echo "cm_gain_db = $cm1"
echo "cm_gain_db = $cm2"
echo "loop_gain = $lg1"
echo "loop_gain = $lg2"
echo "swing1db_mv = $sw1"
echo "swing1db_mv = $&sw2"
echo "offset_mv = $of1"
echo "offset_mv = $of2"
.endc
.end
