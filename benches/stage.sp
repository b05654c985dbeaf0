* DROSQ Nauta stages at their own operating point: common-mode gain, loop gain, offset, swing
* Each stage sits in the chain that loads it, on the real drosq_bias: ACC0 -> NAUTA1 -> ACC1
* -> NAUTA2 -> ACC2 -> detector and output followers (2 pF a side), estimated wire loads as
* in spice/drosq.spice; source 2 kOhm + 1 pF per side; top gain code; fs low (running).
* Nothing acts on the chain: no trim, no DC correction, no ideal element between blocks.
* The operating point is the one the macro's own bias and couplings give each stage, with
* its own mismatch (the sign-off tool's fixed-seed samples). The AC test sources below are
* zero at DC and zero in every run that does not use them.
* Prints, per stage (1: NAUTA1, 2: NAUTA2), and the worse of the two under the plain name:
*   outsplit1_mv, outsplit2_mv: differential DC at the stage's outputs (signed)
*   dcgain1_db, dcgain2_db: differential gain at 10 Hz, output over input at the stage's
*       pins (a differential test current into the coupled input nodes)
*   offset1_mv, offset2_mv: input-referred offset, outsplit / differential gain at 10 Hz
*       (the differential DC at the input pins themselves is nil: ACC ties both to vcm)
*   loop_gain1_100k, loop_gain2_100k: (Ycm - Ydm)/(Ycm + Ydm), real parts of the output
*       admittances at 100 kHz from AC currents injected at the outputs, one stage at a time
*   loop_gain1, loop_gain2, loop_gain: the same formula, the largest of its readings at
*       100 kHz, 300 kHz and 1 MHz. The cross-coupled pair is AC-coupled (corner 10-20 kHz),
*       so 100 kHz may sit on the skirt of the corner and read a little low; the larger
*       reading is the mid-band loop gain, and the figure never reads below the 100 kHz one.
*       Guard (design review R5): a stage whose Ydm <= 0 reads at least 1; a stage whose
*       outputs sit more than 20 mV apart (latched), or within 0.1 V of vss or of its own
*       rail (stuck), reads at least 1. Healthy stages here sit within a few mV.
*   cm_gain1_db, cm_gain2_db, cm_gain_db: output over input common mode at the stage's
*       pins at 6 MHz, equal AC on both source EMFs
*   swing1db1_mv, swing1db2_mv, swing1db_mv: differential peak output (6 MHz fundamental)
*       at 1 dB compression of the stage's gain at its own pins, from one transient of the
*       chain: a 6 MHz differential source EMF whose amplitude grows 0.3 dB a cycle from
*       0.15 mV to about 38 mV; each cycle's fundamental at the four pins gives each stage's
*       gain, against its mean over cycles 3-6 (small signal). The chain's own operating
*       point and couplings act, so the stage compresses as it will in the macro. A stage
*       that does not compress within the sweep reads its largest output (swing_open = 1).
*   split_ratio1, split_ratio2, split_ratio: |outsplit| / (swing1db / 2), the untrimmed
*       output split against half the 1 dB swing; the row is max 1

Vdd vdd 0 {vdd}
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
Vfs fs 0 0
Vfsb fs_b 0 {vdd}

* source: 2 kOhm + 1 pF per side; EMF 0.9 V DC, AC set per run, and the growing 6 MHz
* tone of the compression run (zero at the operating point)
Vsp esp bsp dc 0.9 ac 0
Vsn esn bsn dc 0.9 ac 0
Bsp bsp 0 V = 0.5*0.15m*exp(time/4.826u)*sin(2*pi*6meg*time)
Bsn bsn 0 V = -0.5*0.15m*exp(time/4.826u)*sin(2*pi*6meg*time)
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
Xn1 vdd vss a0p a0n n1p n1n vbp1 vcm1 hi lo hi lo fs fs_b drosq_nauta1
Xacc1 vdd vss n1p n1n a1p a1n vcm2 fs fs_b drosq_acc
Xn2 vdd vss a1p a1n n2p n2n vbp2 vcm2 hi lo hi lo fs fs_b drosq_nauta2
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
* AC test currents (zero DC): into the outputs, and into the coupled input nodes
I1p 0 n1p dc 0 ac 0
I1n 0 n1n dc 0 ac 0
I2p 0 n2p dc 0 ac 0
I2n 0 n2n dc 0 ac 0
Ia0p 0 a0p dc 0 ac 0
Ia0n 0 a0n dc 0 ac 0
Ia1p 0 a1p dc 0 ac 0
Ia1n 0 a1n dc 0 ac 0

.control
set num_threads=1
save all
op
* --- operating point: output splits, guard inputs -----------------------------------
let d1 = 1000*(v(n1p) - v(n1n))
let d2 = 1000*(v(n2p) - v(n2n))
set d1 = "$&d1"
set d2 = "$&d2"
let lo1 = v(n1p)
let hi1 = v(n1p)
if v(n1n) < v(n1p)
  let lo1 = v(n1n)
else
  let hi1 = v(n1n)
end
let lo2 = v(n2p)
let hi2 = v(n2p)
if v(n2n) < v(n2p)
  let lo2 = v(n2n)
else
  let hi2 = v(n2n)
end
let bad1 = 0
let bad2 = 0
if abs(d1) > 20
  let bad1 = 1
end
if abs(d2) > 20
  let bad2 = 1
end
if lo1 < 0.1
  let bad1 = 1
end
if lo2 < 0.1
  let bad2 = 1
end
if hi1 > v(xn1.rail) - 0.1
  let bad1 = 1
end
if hi2 > v(xn2.rail) - 0.1
  let bad2 = 1
end
set bad1 = "$&bad1"
set bad2 = "$&bad2"
let r1 = v(xn1.rail)
let r2 = v(xn2.rail)
set r1 = "$&r1"
set r2 = "$&r2"
* --- differential gain at 10 Hz at the stage's pins, input-referred offset ------------
alter Ia0p ac=1
alter Ia0n ac=-1
ac lin 1 10 10
let g = abs((v(n1p) - v(n1n))/(v(a0p) - v(a0n)))
set g1 = "$&g"
alter Ia0p ac=0
alter Ia0n ac=0
alter Ia1p ac=1
alter Ia1n ac=-1
ac lin 1 10 10
let g = abs((v(n2p) - v(n2n))/(v(a1p) - v(a1n)))
set g2 = "$&g"
alter Ia1p ac=0
alter Ia1n ac=0
let w = 20*log10($g1)
set gd1 = "$&w"
let w = 20*log10($g2)
set gd2 = "$&w"
let w = abs($d1)/$g1
set of1 = "$&w"
let w = abs($d2)/$g2
set of2 = "$&w"
* --- loop gain: output admittances, one stage at a time, DM then CM injection --------
set lgm1 = 0
set lgm2 = 0
foreach fq 100k 300k 1meg
  alter I1p ac=1
  alter I1n ac=-1
  ac lin 1 $fq $fq
  let y = real(2/(v(n1p) - v(n1n)))
  set yd1 = "$&y"
  alter I1n ac=1
  ac lin 1 $fq $fq
  let y = real(2/(v(n1p) + v(n1n)))
  set yc1 = "$&y"
  alter I1p ac=0
  alter I1n ac=0
  alter I2p ac=1
  alter I2n ac=-1
  ac lin 1 $fq $fq
  let y = real(2/(v(n2p) - v(n2n)))
  set yd2 = "$&y"
  alter I2n ac=1
  ac lin 1 $fq $fq
  let y = real(2/(v(n2p) + v(n2n)))
  set yc2 = "$&y"
  alter I2p ac=0
  alter I2n ac=0
  let a1 = ($yc1 - $yd1)/($yc1 + $yd1)
  let a2 = ($yc2 - $yd2)/($yc2 + $yd2)
* a pair that wins has a negative Ydm: never below 1 then
  if $yd1 <= 0
    if a1 < 1
      let a1 = 1
    end
  end
  if $yd2 <= 0
    if a2 < 1
      let a2 = 1
    end
  end
  if $fq = 100k
    set l1k = "$&a1"
    set l2k = "$&a2"
  end
  if a1 > $lgm1
    set lgm1 = "$&a1"
  end
  if a2 > $lgm2
    set lgm2 = "$&a2"
  end
end
let lg1 = $lgm1
let lg2 = $lgm2
if $bad1 = 1
  if lg1 < 1
    let lg1 = 1
  end
end
if $bad2 = 1
  if lg2 < 1
    let lg2 = 1
  end
end
set lg1 = "$&lg1"
set lg2 = "$&lg2"
* --- common-mode gain at 6 MHz: equal AC on both source EMFs ---------------------------
alter Vsp ac=1
alter Vsn ac=1
ac lin 1 6meg 6meg
let cm = db((v(n1p) + v(n1n))/(v(a0p) + v(a0n)))
set cm1 = "$&cm"
let cm = db((v(n2p) + v(n2n))/(v(a1p) + v(a1n)))
set cm2 = "$&cm"
alter Vsp ac=0
alter Vsn ac=0
* --- compression at 6 MHz: one transient, 20 points a cycle, 160 cycles -------------
* (40 points a cycle read the swing 0.7% higher and each stage's gain 0.05 dB higher, at
* 1.5 times the cost: ss_cold, one sample, extracted stages)
tran 8.3333n 26.67u 0 8.3333n
linearize v(a0p) v(a0n) v(n1p) v(n1n) v(a1p) v(a1n) v(n2p) v(n2n)
let ci = cos(2*pi*6meg*time)
let si = sin(2*pi*6meg*time)
let u0 = v(a0p) - v(a0n)
let u1 = v(n1p) - v(n1n)
let u2 = v(a1p) - v(a1n)
let u3 = v(n2p) - v(n2n)
let ncy = floor(length(time)/20) - 1
let amp0 = vector(ncy)
let amp1 = vector(ncy)
let amp2 = vector(ncy)
let amp3 = vector(ncy)
let k = 0
while k < ncy
  let i0 = 20*k
  let i1 = 20*k + 19
  let x = 2*mean(u0[i0,i1]*ci[i0,i1])
  let y = 2*mean(u0[i0,i1]*si[i0,i1])
  let amp0[k] = sqrt(x^2 + y^2)
  let x = 2*mean(u1[i0,i1]*ci[i0,i1])
  let y = 2*mean(u1[i0,i1]*si[i0,i1])
  let amp1[k] = sqrt(x^2 + y^2)
  let x = 2*mean(u2[i0,i1]*ci[i0,i1])
  let y = 2*mean(u2[i0,i1]*si[i0,i1])
  let amp2[k] = sqrt(x^2 + y^2)
  let x = 2*mean(u3[i0,i1]*ci[i0,i1])
  let y = 2*mean(u3[i0,i1]*si[i0,i1])
  let amp3[k] = sqrt(x^2 + y^2)
  let k = k + 1
end
let ga = amp1/amp0
let gb = amp3/amp2
let ga0 = mean(ga[3,6])
let gb0 = mean(gb[3,6])
let sw1 = 1000*amp1[ncy-1]
let sw2 = 1000*amp3[ncy-1]
let op1 = 1
let op2 = 1
let k = 7
while k < ncy
  if ga[k] < 0.8913*ga0
    let f = (ga[k-1] - 0.8913*ga0)/(ga[k-1] - ga[k])
    let sw1 = 1000*(amp1[k-1] + f*(amp1[k] - amp1[k-1]))
    let op1 = 0
    break
  end
  let k = k + 1
end
let k = 7
while k < ncy
  if gb[k] < 0.8913*gb0
    let f = (gb[k-1] - 0.8913*gb0)/(gb[k-1] - gb[k])
    let sw2 = 1000*(amp3[k-1] + f*(amp3[k] - amp3[k-1]))
    let op2 = 0
    break
  end
  let k = k + 1
end
let sr1 = abs($d1)/(sw1/2)
let sr2 = abs($d2)/(sw2/2)
* --- figures -------------------------------------------------------------------------
let w = $cm1
if $cm2 > $cm1
  let w = $cm2
end
echo "cm_gain_db = $&w"
echo "cm_gain1_db = $cm1"
echo "cm_gain2_db = $cm2"
let w = $lg1
if $lg2 > $lg1
  let w = $lg2
end
echo "loop_gain = $&w"
echo "loop_gain1 = $lg1"
echo "loop_gain2 = $lg2"
echo "loop_gain1_100k = $l1k"
echo "loop_gain2_100k = $l2k"
echo "outsplit1_mv = $d1"
echo "outsplit2_mv = $d2"
echo "dcgain1_db = $gd1"
echo "dcgain2_db = $gd2"
echo "offset1_mv = $of1"
echo "offset2_mv = $of2"
let w = sw1
if sw2 < sw1
  let w = sw2
end
echo "swing1db_mv = $&w"
echo "swing1db1_mv = $&sw1"
echo "swing1db2_mv = $&sw2"
let w = op1 + op2
echo "swing_open = $&w"
let w = db(ga0)
echo "stage1_6m_db = $&w"
let w = db(gb0)
echo "stage2_6m_db = $&w"
let w = sr1
if sr2 > sr1
  let w = sr2
end
echo "split_ratio = $&w"
echo "split_ratio1 = $&sr1"
echo "split_ratio2 = $&sr2"
echo "rail1_v = $r1"
echo "rail2_v = $r2"
.endc
.end
