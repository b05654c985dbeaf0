* DROSQ Nauta stages at their own operating point: common-mode gain, loop gain over 0.1-30 MHz,
* ring-down after fast-settle, offset, swing
* Each stage sits in the chain that loads it, on the real drosq_bias: ACC0 -> NAUTA1 -> ACC1
* -> NAUTA2 -> ACC2 -> detector and output followers (2 pF a side), estimated wire loads as
* in spice/drosq.spice; source 2 kOhm + 1 pF per side; top gain code; fs low (running) in
* every run but the ring-down. Nothing acts on the chain: no trim, no DC correction, no ideal
* element between blocks. The operating point is the one the macro's own bias and couplings
* give each stage, with its own mismatch (the sign-off tool's fixed-seed samples). The test
* sources below are zero at DC and zero in every run that does not use them.
* Prints, per stage (1: NAUTA1, 2: NAUTA2), and the worse of the two under the plain name:
*   outsplit1_mv, outsplit2_mv: differential DC at the stage's outputs (signed)
*   dcgain1_db, dcgain2_db: differential gain at 10 Hz, output over input at the stage's
*       pins (a differential test current into the coupled input nodes)
*   offset1_mv, offset2_mv: input-referred offset, outsplit / differential gain at 10 Hz
*       (the differential DC at the input pins themselves is nil: ACC ties both to vcm)
*   loop_gain1, loop_gain2, loop_gain: L = (Ycm - Ydm)/(Ycm + Ydm), real parts of the
*       stage's output admittances from AC currents injected at its outputs (DM, then CM),
*       one stage at a time, at 26 points from 95 kHz to 30 MHz, 10 a decade with 6 MHz
*       among them (four swept AC runs); the figure is the largest reading. The pair
*       (Inv4/Inv5) is AC-coupled through XC4/XC5 and held through XR4/XR5, so it
*       regenerates only above that corner: with the pair's time constant near 0.3 us its L
*       rises through 0.1-3 MHz and is largest at 10-20 MHz (NAUTA1: 0.861 at 15 MHz, 0.844 at
*       6 MHz, tt) or flat from 10 MHz to past 30 MHz (NAUTA2: 0.841 at 30 MHz, tt), and a
*       reading at 1 MHz and below misses it (design review G10; the bench read 100 kHz,
*       300 kHz and 1 MHz before, where L now reads below zero).
*       Guards: a Re(Ydm) <= 0 at any point reads at least 1 there (design review R5); a
*       stage whose outputs sit more than 20 mV apart (latched), or within 0.1 V of vss or of
*       its own rail (stuck), reads at least 1; a stage that rings up after fast-settle
*       (ring_ratio >= 1, below) reads at least 1. Healthy stages here sit within a few mV.
*       No loop_gain is printed (so the row fails) if the sweep does not hold 6 MHz.
*   loop_gain1_mhz, loop_gain2_mhz: the frequency at which that largest L was read
*   loop_gain1_6m, loop_gain2_6m: L at 6 MHz (the IF), with the Ydm guard
*   ydm1_min_us, ydm2_min_us: the least Re(Ydm) over the sweep (< 0: the pair wins there)
*   ring_ratio1, ring_ratio2, ring_ratio: ring-down after fast-settle, one 2.02 us transient
*       (tone off): fs falls at 20 ns through a 1 ns edge from its 1 kOhm source (fs_b rises
*       with it), and a differential current kick into each stage's outputs starts with it
*       (10 fC into NAUTA1, 1 fC into NAUTA2: about 6 mV at NAUTA1's outputs, 30 mV at
*       NAUTA2's with NAUTA1's kick amplified). Ratio: the late envelope over the early one.
*       Early: the largest excursion of the stage's differential output from its value at
*       15 ns, over 20-60 ns (the kick's size, before a stage that regenerates has grown far;
*       a stage far past L = 1 grows about 3x in 40 ns). Late: the largest deviation from
*       the window's own straight-line fit (which takes out the couplings' slow settling
*       after fs) over 1.52-2.02 us. A stage that rings up (ratio >= 1) reads loop_gain at
*       least 1. NAUTA2's outputs also carry NAUTA1's ringing, amplified: NAUTA2's ratio
*       counts only when its late envelope exceeds twice its largest gain (stage2_peak_db)
*       times the late envelope at its inputs (a NAUTA2 that oscillates by itself puts only
*       about 0.4% of its swing back there); a NAUTA1 that rings up makes the row read at
*       least 1 through loop_gain1. A stage rings near where Im(Ydm) crosses zero, 3.5-4.5
*       MHz with the pair resistors as drawn (NAUTA2's gain peaks at 3.8 MHz, tt); a stage at
*       L ~ 0.86 is overdamped and decays to nothing within 1 us. Ratios with NAUTA1's Inv5
*       widened (extracted stages, nominal, tt; make -C sweeps ringdown,
*       sweeps/ringdown-results.md): L 0.861 (Inv5 as drawn) 5e-8, L 0.904 (+12%) 6e-7,
*       L 0.978 (+30%) 0.018, L 0.997 (+35%) 0.76, L 1.026 (+40%) 14, L 1.094 (+50%) 31,
*       L 1.396 (+100%) 39; at ss_cold +35% reads 1.025 and rings up (12).
*   ring_early1_uv, ring_early2_uv, ring_late1_uv, ring_late2_uv: the two envelopes
*   ring_driven2_uv: the drive bound above; stage2_peak_db, stage2_peak_mhz: NAUTA2's largest
*       differential gain over the loop-gain sweep's points and where (test current into
*       its coupled input nodes)
*   Cost: about the same as the bench before, 12-16 s of one core a run (measured on the
*       first band-pass candidate, pair resistors at l = 110 and 250). Eight AC analyses
*       (each with its operating point) where there were fifteen: four swept loop-gain runs
*       and one swept gain run replace twelve single-point ones; the ring-down adds 238 time
*       points to the compression run's 3,209. Measured with ngspice's rusage (elapsed
*       time; this build prints no CPU line) in three pairs a corner, this bench and the
*       one before side by side on a shared machine, extracted stages, mismatch sample 1:
*       tt 13.6-14.2 s against 15.2-15.8 s, ss_cold 13.4-15.9 against 13.9-14.8, ff_hot
*       11.8-14.7 against 13.4-15.0.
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
* fast-settle, as the sequencer drives it (fs from a kit buf_4, fs_b from a kit inverter of
* it): each through 1 kOhm, with the top's estimated 20 fF of wire; low (running) in every
* run but the ring-down, which makes fs fall through a 1 ns edge (below)
Vfs fsd 0 0
Rfs fsd fs 1k
Vfsb fsbd 0 {vdd}
Rfsb fsbd fs_b 1k
cw_fs fs 0 20f
cw_fsb fs_b 0 20f

* source: 2 kOhm + 1 pF per side; EMF 0.9 V DC, AC set per run, and the growing 6 MHz
* tone of the compression run (zero at the operating point; Vtone turns it off for the
* ring-down run)
Vsp esp bsp dc 0.9 ac 0
Vsn esn bsn dc 0.9 ac 0
Vtone tone 0 1
Bsp bsp 0 V = v(tone)*0.5*0.15m*exp(time/4.826u)*sin(2*pi*6meg*time)
Bsn bsn 0 V = -v(tone)*0.5*0.15m*exp(time/4.826u)*sin(2*pi*6meg*time)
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
Xacc0 vdd vss inp inn a0p a0n vcm1 vbp1 fs fs_b drosq_acc_in
Xn1 vdd vss a0p a0n n1p n1n vbp1 vcm1 hi lo hi lo fs fs_b drosq_nauta1
Xacc1 vdd vss n1p n1n a1p a1n vcm2 fs fs_b drosq_acc
Xn2 vdd vss a1p a1n n2p n2n vbp2 vcm2 hi lo hi lo fs fs_b drosq_nauta2
Xacc2 vdd vss n2p n2n a2p a2n vcm_ed fs fs_b drosq_acc
* detector and output followers: the chain's real load
Xed vdd vss a2p a2n edp edn vbn_ed drosq_ed
Xsf vdd vss edp edn outp outn vb_sf vbn_ed pon_b drosq_sf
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
* AC test currents (zero DC): into the outputs, and into the coupled input nodes; the
* output ones also give the ring-down run's differential kick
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
let w = v(vdd)
set vddv = "$&w"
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
* --- loop gain over 0.1-30 MHz: output admittances, one stage at a time, DM then CM ------
* 10 points a decade from 95.09 kHz to 30.07 MHz (26 points), so that 6 MHz is point 18
alter I1p ac=1
alter I1n ac=-1
ac dec 10 95.0936k 30.072meg
let yd = real(2/(v(n1p) - v(n1n)))
set pd1 = $curplot
alter I1n ac=1
ac dec 10 95.0936k 30.072meg
let yc = real(2/(v(n1p) + v(n1n)))
set pc1 = $curplot
alter I1p ac=0
alter I1n ac=0
alter I2p ac=1
alter I2n ac=-1
ac dec 10 95.0936k 30.072meg
let yd = real(2/(v(n2p) - v(n2n)))
set pd2 = $curplot
alter I2n ac=1
ac dec 10 95.0936k 30.072meg
let yc = real(2/(v(n2p) + v(n2n)))
set pc2 = $curplot
alter I2p ac=0
alter I2n ac=0
* NAUTA2's differential gain over the same points (test current into its coupled input
* nodes): its largest, the most by which it can amplify a ringing NAUTA1 (ring-down, below)
alter Ia1p ac=1
alter Ia1n ac=-1
ac dec 10 95.0936k 30.072meg
let h = abs((v(n2p) - v(n2n))/(v(a1p) - v(a1n)))
let hm = h[0]
let fh = real(frequency[0])
let k = 1
while k < length(h)
  if h[k] > hm
    let hm = h[k]
    let fh = real(frequency[k])
  end
  let k = k + 1
end
set g2m = "$&hm"
let w = 20*log10(hm)
set g2mdb = "$&w"
let w = fh/1meg
set g2mf = "$&w"
alter Ia1p ac=0
alter Ia1n ac=0
let f = real(frequency)
let i6 = 18
set f6ok = 0
if length(f) = 26
  if abs(f[18]/6meg - 1) < 1e-3
    set f6ok = 1
  end
end
let yd1 = {$pd1}.yd
let yc1 = {$pc1}.yc
let yd2 = {$pd2}.yd
let yc2 = {$pc2}.yc
let l1 = (yc1 - yd1)/(yc1 + yd1)
let l2 = (yc2 - yd2)/(yc2 + yd2)
* a pair that wins has a negative Ydm: never below 1 there, at every point
let l1 = l1 + (yd1 le 0)*((l1 lt 1)*(1 - l1))
let l2 = l2 + (yd2 le 0)*((l2 lt 1)*(1 - l2))
let lm1 = l1[0]
let fm1 = f[0]
let lm2 = l2[0]
let fm2 = f[0]
let ym1 = yd1[0]
let ym2 = yd2[0]
let k = 1
while k < length(f)
  if l1[k] > lm1
    let lm1 = l1[k]
    let fm1 = f[k]
  end
  if l2[k] > lm2
    let lm2 = l2[k]
    let fm2 = f[k]
  end
  if yd1[k] < ym1
    let ym1 = yd1[k]
  end
  if yd2[k] < ym2
    let ym2 = yd2[k]
  end
  let k = k + 1
end
let w = l1[i6]
set l16 = "$&w"
let w = l2[i6]
set l26 = "$&w"
let w = fm1/1meg
set fm1 = "$&w"
let w = fm2/1meg
set fm2 = "$&w"
let w = 1e6*ym1
set ym1 = "$&w"
let w = 1e6*ym2
set ym2 = "$&w"
let lg1 = lm1
let lg2 = lm2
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
let w = sw1
if sw2 < sw1
  let w = sw2
end
set swm = "$&w"
set sw1 = "$&sw1"
set sw2 = "$&sw2"
let w = op1 + op2
set swo = "$&w"
let w = db(ga0)
set st1 = "$&w"
let w = db(gb0)
set st2 = "$&w"
let w = sr1
if sr2 > sr1
  let w = sr2
end
set srm = "$&w"
set sr1 = "$&sr1"
set sr2 = "$&sr2"
* --- ring-down after fast-settle: fs falls, a small differential kick, early and late ---
* fs falls at 20 ns through a 1 ns edge (fs_b rises with it), each through its 1 kOhm, and
* with it a differential current pulse goes into each stage's outputs (10 fC into NAUTA1,
* 1 fC into NAUTA2); the tone is off. Early: the largest excursion of each
* stage's differential output from its value at 15 ns, over 20-60 ns (the kick's size,
* before a stage that regenerates can grow far). Late: the largest deviation from the
* window's own straight-line fit (which takes out the slow settling of the couplings after
* fs) over 1.52-2.02 us, 1.5 us after the kick. 5 ns points.
alter Vtone dc=0
alter @Vfs[pulse] = [ $vddv 0 20n 1n 1n 1 2 ]
alter @Vfsb[pulse] = [ 0 $vddv 20n 1n 1n 1 2 ]
alter @I1p[pulse] = [ 0 1u 20n 2n 2n 8n 1 ]
alter @I1n[pulse] = [ 0 -1u 20n 2n 2n 8n 1 ]
alter @I2p[pulse] = [ 0 0.1u 20n 2n 2n 8n 1 ]
alter @I2n[pulse] = [ 0 -0.1u 20n 2n 2n 8n 1 ]
tran 5n 2.02u 0 10n
linearize v(n1p) v(n1n) v(n2p) v(n2n) v(a1p) v(a1n)
let u1 = v(n1p) - v(n1n)
let u2 = v(n2p) - v(n2n)
let ua = v(a1p) - v(a1n)
let ee1 = maximum(abs(u1[4,12] - u1[3]))
let ee2 = maximum(abs(u2[4,12] - u2[3]))
let tw = time[304,404]
let tm = mean(tw)
let x = u1[304,404]
let xm = mean(x)
let s = mean((tw - tm)*(x - xm))/mean((tw - tm)^2)
let el1 = maximum(abs(x - xm - s*(tw - tm)))
let x = u2[304,404]
let xm = mean(x)
let s = mean((tw - tm)*(x - xm))/mean((tw - tm)^2)
let el2 = maximum(abs(x - xm - s*(tw - tm)))
let x = ua[304,404]
let xm = mean(x)
let s = mean((tw - tm)*(x - xm))/mean((tw - tm)^2)
let ela = maximum(abs(x - xm - s*(tw - tm)))
let rr1 = el1/(ee1 + 1e-15)
let rr2 = el2/(ee2 + 1e-15)
let re1 = 1e6*ee1
let re2 = 1e6*ee2
let rl1 = 1e6*el1
let rl2 = 1e6*el2
* the most that NAUTA1's late ringing can drive at NAUTA2's outputs: twice NAUTA2's largest
* small-signal gain times the late envelope at its inputs (a1)
let ed2 = 2*$g2m*ela
* a stage that rings up reads at least 1. NAUTA2's outputs also carry NAUTA1's ringing,
* amplified: NAUTA2's ring is its own only where its late envelope exceeds that drive
* (a NAUTA2 that oscillates by itself puts only about 0.4% of its swing back on a1).
let lg1 = $lg1
let lg2 = $lg2
if rr1 >= 1
  if lg1 < 1
    let lg1 = 1
  end
end
if rr2 >= 1
  if el2 > ed2
    if lg2 < 1
      let lg2 = 1
    end
  end
end
* --- figures -------------------------------------------------------------------------
let w = $cm1
if $cm2 > $cm1
  let w = $cm2
end
echo "cm_gain_db = $&w"
echo "cm_gain1_db = $cm1"
echo "cm_gain2_db = $cm2"
if $f6ok = 1
  let w = lg1
  if lg2 > lg1
    let w = lg2
  end
  echo "loop_gain = $&w"
  echo "loop_gain1 = $&lg1"
  echo "loop_gain2 = $&lg2"
else
  echo "stage bench: the loop-gain sweep does not hold 6 MHz as its point 18: no loop gain"
end
echo "loop_gain1_mhz = $fm1"
echo "loop_gain2_mhz = $fm2"
echo "loop_gain1_6m = $l16"
echo "loop_gain2_6m = $l26"
echo "ydm1_min_us = $ym1"
echo "ydm2_min_us = $ym2"
let w = rr1
if rr2 > rr1
  let w = rr2
end
echo "ring_ratio = $&w"
echo "ring_ratio1 = $&rr1"
echo "ring_ratio2 = $&rr2"
echo "ring_early1_uv = $&re1"
echo "ring_early2_uv = $&re2"
echo "ring_late1_uv = $&rl1"
echo "ring_late2_uv = $&rl2"
let w = 1e6*ed2
echo "ring_driven2_uv = $&w"
echo "stage2_peak_db = $g2mdb"
echo "stage2_peak_mhz = $g2mf"
echo "outsplit1_mv = $d1"
echo "outsplit2_mv = $d2"
echo "dcgain1_db = $gd1"
echo "dcgain2_db = $gd2"
echo "offset1_mv = $of1"
echo "offset2_mv = $of2"
echo "swing1db_mv = $swm"
echo "swing1db1_mv = $sw1"
echo "swing1db2_mv = $sw2"
echo "swing_open = $swo"
echo "stage1_6m_db = $st1"
echo "stage2_6m_db = $st2"
echo "split_ratio = $srm"
echo "split_ratio1 = $sr1"
echo "split_ratio2 = $sr2"
echo "rail1_v = $r1"
echo "rail2_v = $r2"
.endc
.end
