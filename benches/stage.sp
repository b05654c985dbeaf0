* DROSQ Nauta stages alone: common-mode gain at 6 MHz, cross-coupled loop gain, swing
* Each stage sits in the chain that loads it: NAUTA1 drives ACC1 into NAUTA2's input;
* NAUTA2 drives ACC2 into the detector-input load. Prints, stage 1 then stage 2:
*   cm_gain_db: output over input common mode at the stage's pins, 6 MHz
*   loop_gain: (Ycm - Ydm)/(Ycm + Ydm), real parts of the output admittances at 100 kHz
*              from AC currents injected at the outputs; 1 when the operating point has
*              latched (outputs > 20 mV apart)
*   swing1db_mv: differential peak output at 1 dB compression of the static transfer,
*              from a copy of each stage driven at vcm +- vd/2 (no load at DC)

.subckt bias_standin vdd vss vbp1 vbp2 vcm_ed
XD1 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
I1 vbp1 vss 1u
XC1 vbp1 vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XD2 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
I2 vbp2 vss 1u
XC2 vbp2 vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XD3 vcm_ed vcm_ed vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
I3 vdd vcm_ed 1u
XC3 vcm_ed vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends bias_standin
* detector input: two lvt gates W=10 L=1 per side (follower and replica midpoint) + 50 fF
.subckt edload inp inn vss
XGP1 vss inp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XGP2 vss inp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XGN1 vss inn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XGN2 vss inn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
CP inp vss 50f
CN inn vss 50f
.ends edload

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

Xbias vdd vss vbp1 vbp2 vcm_ed bias_standin
Xacc0 vdd vss inp inn a0p a0n vcm1 fs fs_b drosq_acc_in
Xn1 vdd vss a0p a0n n1p n1n vbp1 vcm1 hi lo hi lo drosq_nauta1
Xacc1 vdd vss n1p n1n a1p a1n vcm2 fs fs_b drosq_acc
Xn2 vdd vss a1p a1n n2p n2n vbp2 vcm2 hi lo hi lo drosq_nauta2
Xacc2 vdd vss n2p n2n edp edn vcm_ed fs fs_b drosq_acc
Xed edp edn vss edload
cw_n1p n1p 0 20f
cw_n1n n1n 0 20f
cw_n2p n2p 0 20f
cw_n2n n2n 0 20f
* AC test currents into the outputs (zero DC)
I1p 0 n1p dc 0 ac 0
I1n 0 n1n dc 0 ac 0
I2p 0 n2p dc 0 ac 0
I2n 0 n2n dc 0 ac 0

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
* static transfer, 1 dB compression of vod/vd
dc Vd1p 0 0.06 0.0002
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
dc Vd2p 0 0.06 0.0002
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
.endc
.end
