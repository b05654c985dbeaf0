* DROSQ IF chain: input-referred noise at 6 MHz, top gain code
* .noise from the source EMF (differential: Vsp drives one side, Ens the other side as its
* inverted copy, so the EMF is 2 v(Vsp)); 2 kOhm source resistors included. Prints vn_nv
* (nV/rtHz) and the main contributors referred to the input. The default sparse solver
* is used (KLU breaks .noise).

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
Vg0 g0 0 {vdd}
Vg0b g0_b 0 0
Vg1 g1 0 {vdd}
Vg1b g1_b 0 0
Vfs fs 0 0
Vfsb fs_b 0 {vdd}

* source: differential EMF esp - esn = v(Vsp); 2 kOhm + 1 pF per side
Vsp esp cms dc 0 ac 1
Ens esn cms esp cms -1
Vcms cms 0 0.9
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
noise v(edp, edn) vsp lin 1 6meg 6meg 1
setplot noise1
* the differential EMF is 2 v(vsp); noise densities here are in V/rtHz
let g = onoise_spectrum/inoise_spectrum/2
let vn = 2e9*inoise_spectrum
echo "vn_nv = $&vn"
* main contributors, referred to the differential source EMF (nV/rtHz)
let c1 = 1e9*sqrt(onoise_rsp^2+onoise_rsn^2)/g
let c2 = 1e9*sqrt(onoise_r.xacc0.xrp.rbody^2+onoise_r.xacc0.xrp.rhead^2+onoise_r.xacc0.xrn.rbody^2+onoise_r.xacc0.xrn.rhead^2)/g
let c3 = 1e9*sqrt("onoise.m.xn1.xp1aa.msky130_fd_pr__pfet_01v8"^2+"onoise.m.xn1.xn1aa.msky130_fd_pr__nfet_01v8_lvt"^2+"onoise.m.xn1.xp1ab.msky130_fd_pr__pfet_01v8"^2+"onoise.m.xn1.xn1ab.msky130_fd_pr__nfet_01v8_lvt"^2+"onoise.m.xn1.xp1ac.msky130_fd_pr__pfet_01v8"^2+"onoise.m.xn1.xn1ac.msky130_fd_pr__nfet_01v8_lvt"^2+"onoise.m.xn1.xp1ad.msky130_fd_pr__pfet_01v8"^2+"onoise.m.xn1.xn1ad.msky130_fd_pr__nfet_01v8_lvt"^2+"onoise.m.xn1.xp1ba.msky130_fd_pr__pfet_01v8"^2+"onoise.m.xn1.xn1ba.msky130_fd_pr__nfet_01v8_lvt"^2+"onoise.m.xn1.xp1bb.msky130_fd_pr__pfet_01v8"^2+"onoise.m.xn1.xn1bb.msky130_fd_pr__nfet_01v8_lvt"^2+"onoise.m.xn1.xp1bc.msky130_fd_pr__pfet_01v8"^2+"onoise.m.xn1.xn1bc.msky130_fd_pr__nfet_01v8_lvt"^2+"onoise.m.xn1.xp1bd.msky130_fd_pr__pfet_01v8"^2+"onoise.m.xn1.xn1bd.msky130_fd_pr__nfet_01v8_lvt"^2)/g
let c4 = 1e9*sqrt("onoise.m.xn1.xp3.msky130_fd_pr__pfet_01v8"^2+"onoise.m.xn1.xn3.msky130_fd_pr__nfet_01v8_lvt"^2+"onoise.m.xn1.xp4.msky130_fd_pr__pfet_01v8"^2+"onoise.m.xn1.xn4.msky130_fd_pr__nfet_01v8_lvt"^2+"onoise.m.xn1.xp5.msky130_fd_pr__pfet_01v8"^2+"onoise.m.xn1.xn5.msky130_fd_pr__nfet_01v8_lvt"^2+"onoise.m.xn1.xp6.msky130_fd_pr__pfet_01v8"^2+"onoise.m.xn1.xn6.msky130_fd_pr__nfet_01v8_lvt"^2)/g
let c5 = sqrt(vn^2 - c1^2 - c2^2 - c3^2 - c4^2)
echo "vn_source_nv = $&c1"
echo "vn_acc0_res_nv = $&c2"
echo "vn_nauta1_input_nv = $&c3"
echo "vn_nauta1_load_nv = $&c4"
echo "vn_rest_nv = $&c5"
.endc
.end
