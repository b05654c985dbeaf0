* DROSQ IF chain: gain at 6 MHz, source EMF to detector input, all four gain codes
* ACC0 -> NAUTA1 -> ACC1 -> NAUTA2 -> ACC2 -> detector-input load; source 2 kOhm + 1 pF
* per side; fs low (running). Prints gain_db (top code), step_db (three adjacent steps)
* and the gain of each code.

* bench-local stand-ins, until drosq_bias and drosq_ed replace them:
* bias: each PMOS line is a diode-connected unit pfet (W=1 L=1, 1 uA) from vdd,
* decoupled to vdd; vcm_ed a diode-connected nfet at 1 uA, decoupled to vss.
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
* gain pins and their complements (static), fs low: running
Vg0 g0 0 {vdd}
Vg0b g0_b 0 0
Vg1 g1 0 {vdd}
Vg1b g1_b 0 0
Vfs fs 0 0
Vfsb fs_b 0 {vdd}

* source: EMF 1 V differential, 2 kOhm + 1 pF per side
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
op
let rail1 = v(xn1.rail)
let rail2 = v(xn2.rail)
let hr1 = v(vdd) - v(xn1.rail)
let hr2 = v(vdd) - v(xn2.rail)
let ivdd = -i(vdd)*1e6
let vddv = v(vdd)
set vddv = "$&vddv"
echo "rail1_v = $&rail1"
echo "rail2_v = $&rail2"
echo "headroom1_v = $&hr1"
echo "headroom2_v = $&hr2"
echo "vcm1_v = $&v(vcm1)"
echo "vcm2_v = $&v(vcm2)"
echo "idd_chain_ua = $&ivdd"
* code 11
ac lin 1 6meg 6meg
let g = vdb(edp, edn)
set g11 = "$&g"
let s1g = vdb(n1p, n1n) - vdb(a0p, a0n)
let s2g = vdb(n2p, n2n) - vdb(a1p, a1n)
let a0 = vdb(a0p, a0n)
let a1 = vdb(a1p, a1n) - vdb(n1p, n1n)
let a2 = vdb(edp, edn) - vdb(n2p, n2n)
echo "stage1_db = $&s1g"
echo "stage2_db = $&s2g"
echo "acc0_db = $&a0"
echo "acc1_db = $&a1"
echo "acc2_db = $&a2"
* code 10: g0 low (NAUTA1 -6 dB)
alter vg0 dc=0
alter vg0b dc=$vddv
ac lin 1 6meg 6meg
let g = vdb(edp, edn)
set g10 = "$&g"
* code 01: g1 low (NAUTA2 -12 dB), g0 high
alter vg0 dc=$vddv
alter vg0b dc=0
alter vg1 dc=0
alter vg1b dc=$vddv
ac lin 1 6meg 6meg
let g = vdb(edp, edn)
set g01 = "$&g"
* code 00
alter vg0 dc=0
alter vg0b dc=$vddv
ac lin 1 6meg 6meg
let g = vdb(edp, edn)
set g00 = "$&g"
let s1 = $g11 - $g10
let s2 = $g10 - $g01
let s3 = $g01 - $g00
echo "gain_db = $g11"
echo "gain_code11_db = $g11"
echo "gain_code10_db = $g10"
echo "gain_code01_db = $g01"
echo "gain_code00_db = $g00"
echo "step_db = $&s1"
echo "step_db = $&s2"
echo "step_db = $&s3"
.endc
.end
