* DROSQ supply current per block, for the datasheet (outside CI).
* The IF chain of benches/ac.sp on its real bias (en and pon high, pon_b low,
* fs low, top gain code, 1 uA into ibias from its own source, source
* 2 kOhm + 1 pF a side, 2 pF on each output), each block fed from vdd through
* its own 0 V source so that its current reads apart. Operating point only: the
* chain carries no signal after ready. The sequencer and the top's kit cells are
* not here (their current after ready is the idd bench's active_ua less this
* chain's total).
* Prints: i_bias_ua, i_acc0_ua (ACC0's common-mode reference), i_nauta1_ua,
* i_nauta2_ua, i_ed_ua, i_sf_ua, i_chain_ua (their sum). ACC1 and ACC2 have no
* device on vdd.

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
Vsp esp 0 0.9
Vsn esn 0 0.9
Rsp esp inp 2k
Rsn esn inn 2k
Csp inp 0 1p
Csn inn 0 1p
Vref vref 0 {vdd}
Iib vref ibias 1u
Ven en 0 {vdd}
Vpon pon 0 {vdd}
Vponb pon_b 0 0

* one ammeter a block
Vib vdd d_bias 0
Via0 vdd d_a0 0
Vin1 vdd d_n1 0
Vin2 vdd d_n2 0
Vied vdd d_ed 0
Visf vdd d_sf 0

Xbias d_bias vss ibias en pon pon_b vbp1 vbp2 vb_sf vbn_ed vcm_ed bias_ok por_ok drosq_bias
Xacc0 d_a0 vss inp inn a0p a0n vcm1 vbp1 fs fs_b drosq_acc_in
Xn1 d_n1 vss a0p a0n n1p n1n vbp1 vcm1 g0 g0_b hi lo fs fs_b drosq_nauta1
Xacc1 vdd vss n1p n1n a1p a1n vcm2 fs fs_b drosq_acc
Xn2 d_n2 vss a1p a1n n2p n2n vbp2 vcm2 hi lo g1 g1_b fs fs_b drosq_nauta2
Xacc2 vdd vss n2p n2n a2p a2n vcm_ed fs fs_b drosq_acc
Xed d_ed vss a2p a2n edp edn vbn_ed drosq_ed
Xsf d_sf vss edp edn outp outn vb_sf vbn_ed pon_b drosq_sf
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
op
let ib = i(vib)*1e6
let ia0 = i(via0)*1e6
let in1 = i(vin1)*1e6
let in2 = i(vin2)*1e6
let ied = i(vied)*1e6
let isf = i(visf)*1e6
let itot = ib + ia0 + in1 + in2 + ied + isf
echo "i_bias_ua = $&ib"
echo "i_acc0_ua = $&ia0"
echo "i_nauta1_ua = $&in1"
echo "i_nauta2_ua = $&in2"
echo "i_ed_ua = $&ied"
echo "i_sf_ua = $&isf"
echo "i_chain_ua = $&itot"
.endc
.end
