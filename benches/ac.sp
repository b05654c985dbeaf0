* DROSQ IF chain: gain at 6 MHz, source EMF to detector input, all four gain codes
* ACC0 -> NAUTA1 -> ACC1 -> NAUTA2 -> ACC2 -> drosq_ed -> drosq_sf (2 pF a side), on the
* real drosq_bias (en and pon high, pon_b low, 1 uA into ibias from its own source);
* source 2 kOhm + 1 pF per side; fs low (running). Prints gain_db (top code, source EMF
* to the detector input), step_db (three adjacent steps), the gain of each code, and
* the top code's gain at 1, 3, 5, 7 and 11 MHz with each against the 6 MHz gain.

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

* bias: the reference current from its own supply, so it is not counted in vdd's current
Vref vref 0 {vdd}
Iib vref ibias 1u
Ven en 0 {vdd}
Vpon pon 0 {vdd}
Vponb pon_b 0 0
Xbias vdd vss ibias en pon pon_b vbp1 vbp2 vb_sf vbn_ed vcm_ed bias_ok por_ok drosq_bias
Xacc0 vdd vss inp inn a0p a0n vcm1 vbp1 fs fs_b drosq_acc_in
Xn1 vdd vss a0p a0n n1p n1n vbp1 vcm1 g0 g0_b hi lo fs fs_b drosq_nauta1
Xacc1 vdd vss n1p n1n a1p a1n vcm2 fs fs_b drosq_acc
Xn2 vdd vss a1p a1n n2p n2n vbp2 vcm2 hi lo g1 g1_b fs fs_b drosq_nauta2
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
let g = vdb(a2p, a2n)
set g11 = "$&g"
let s1g = vdb(n1p, n1n) - vdb(a0p, a0n)
let s2g = vdb(n2p, n2n) - vdb(a1p, a1n)
let a0 = vdb(a0p, a0n)
let a1 = vdb(a1p, a1n) - vdb(n1p, n1n)
let a2 = vdb(a2p, a2n) - vdb(n2p, n2n)
echo "stage1_db = $&s1g"
echo "stage2_db = $&s2g"
echo "acc0_db = $&a0"
echo "acc1_db = $&a1"
echo "acc2_db = $&a2"
* the chain's shape at the top code (design review G1, G9): gain at 1, 3, 5, 7 and
* 11 MHz, and each against the 6 MHz gain (negative: under it)
foreach fq 1 3 5 7 11
  ac lin 1 {$fq}meg {$fq}meg
  let g = vdb(a2p, a2n)
  let r = g - $g11
  echo "gain_{$fq}mhz_db = $&g"
  echo "rel_{$fq}mhz_db = $&r"
end
* code 10: g0 low (NAUTA1 -6 dB)
alter vg0 dc=0
alter vg0b dc=$vddv
ac lin 1 6meg 6meg
let g = vdb(a2p, a2n)
set g10 = "$&g"
* code 01: g1 low (NAUTA2 -12 dB), g0 high
alter vg0 dc=$vddv
alter vg0b dc=0
alter vg1 dc=0
alter vg1b dc=$vddv
ac lin 1 6meg 6meg
let g = vdb(a2p, a2n)
set g01 = "$&g"
* code 00
alter vg0 dc=0
alter vg0b dc=$vddv
ac lin 1 6meg 6meg
let g = vdb(a2p, a2n)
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
