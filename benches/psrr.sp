* DROSQ IF chain: input-referred rejection of supply ripple at 6 MHz, top gain code
* psrr_db = 20 log10(differential gain from the input EMF / differential gain from vdd):
* one AC run with the source EMF, one with 10 mV on vdd. The chain runs on the real
* drosq_bias (its PMOS lines and vcm_ed couple to vdd as they will in the macro) and
* drives the real detector and followers. Mismatch comes from the sign-off tool's sample.

Vdd vdd 0 dc {vdd} ac 0
Vss vss 0 0
* logic levels: highs ride on vdd (the node's logic shares the supply), lows on vss
Vhi hi vdd 0
Vlo lo 0 0
Vg0 g0 vdd 0
Vg0b g0_b 0 0
Vg1 g1 vdd 0
Vg1b g1_b 0 0
Vfs fs 0 0
Vfsb fs_b vdd 0

* source: 2 kOhm + 1 pF per side
Vsp esp 0 dc 0.9 ac 0.5
Vsn esn 0 dc 0.9 ac 0.5 180
Rsp esp inp 2k
Rsn esn inn 2k
Csp inp 0 1p
Csn inn 0 1p

* bias: the reference current from its own supply, so it is not counted in vdd's current
Vref vref 0 {vdd}
Iib vref ibias 1u
Ven en vdd 0
Vpon pon vdd 0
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
ac lin 1 6meg 6meg
let gi = vm(a2p, a2n)
set gi = "$&gi"
alter Vsp ac=0
alter Vsn ac=0
alter Vdd ac=0.01
ac lin 1 6meg 6meg
let gs = vm(a2p, a2n)/0.01
let p = 20*log10($gi/gs)
echo "psrr_db = $&p"
.endc
.end
