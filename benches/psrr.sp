* DROSQ IF chain: input-referred rejection of supply ripple at 6 MHz, top gain code
* psrr_db = 20 log10(differential gain from the input EMF / differential gain from vdd):
* one AC run with the source EMF, one with 10 mV on vdd (the bias stand-in's sources
* ride on vdd as a real mirror's would). Mismatch comes from the sign-off tool's sample.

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

Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0
Vg0 g0 0 {vdd}
Vg0b g0_b 0 0
Vg1 g1 0 {vdd}
Vg1b g1_b 0 0
Vfs fs 0 0
Vfsb fs_b 0 {vdd}

* source: 2 kOhm + 1 pF per side
Vsp esp 0 dc 0.9 ac 0.5
Vsn esn 0 dc 0.9 ac 0.5 180
Rsp esp inp 2k
Rsn esn inn 2k
Csp inp 0 1p
Csn inn 0 1p

Xbias vdd vss vbp1 vbp2 vcm_ed bias_standin
Xacc0 vdd vss inp inn a0p a0n vcm1 fs fs_b drosq_acc_in
Xn1 vdd vss a0p a0n n1p n1n vbp1 vcm1 g0 g0_b hi lo drosq_nauta1
Xacc1 vdd vss n1p n1n a1p a1n vcm2 fs fs_b drosq_acc
Xn2 vdd vss a1p a1n n2p n2n vbp2 vcm2 hi lo g1 g1_b drosq_nauta2
Xacc2 vdd vss n2p n2n edp edn vcm_ed fs fs_b drosq_acc
Xed edp edn vss edload
cw_n1p n1p 0 20f
cw_n1n n1n 0 20f
cw_n2p n2p 0 20f
cw_n2n n2n 0 20f

.control
set num_threads=1
ac lin 1 6meg 6meg
let gi = vm(edp, edn)
set gi = "$&gi"
alter Vsp ac=0
alter Vsn ac=0
alter Vdd ac=0.01
ac lin 1 6meg 6meg
let gs = vm(edp, edn)/0.01
let p = 20*log10($gi/gs)
echo "psrr_db = $&p"
.endc
.end
