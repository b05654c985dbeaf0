* DROSQ IF chain: input-referred noise at 6 MHz, top gain code
* .noise from the source EMF (differential: Vsp drives one side, Ens the other side as its
* inverted copy, so the EMF is 2 v(Vsp)); 2 kOhm source resistors included. Prints vn_nv
* (nV/rtHz) and the main contributors referred to the input. The default sparse solver
* is used (KLU breaks .noise). The chain runs on the real drosq_bias and drives the real
* detector and output followers (2 pF a side); their noise is in the total.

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
noise v(a2p, a2n) vsp lin 1 6meg 6meg 1
setplot noise1
* the differential EMF is 2 v(vsp); noise densities here are in V/rtHz
let g = onoise_spectrum/inoise_spectrum/2
let vn = 2e9*inoise_spectrum
echo "vn_nv = $&vn"
* main contributors, referred to the differential source EMF (nV/rtHz)
let c1 = 1e9*sqrt(onoise_rsp^2+onoise_rsn^2)/g
let c2 = 1e9*sqrt(onoise_r.xacc0.xrp.rbody^2+onoise_r.xacc0.xrp.rhead^2+onoise_r.xacc0.xrn.rbody^2+onoise_r.xacc0.xrn.rhead^2)/g
* the rest: the chain's devices (NAUTA1 first). Drawn stages are simulated from their
* extraction, whose devices carry the extractor's names, so the bench names no device
* inside them; their share is what the source and ACC0's resistors leave.
let c3 = sqrt(vn^2 - c1^2 - c2^2)
echo "vn_source_nv = $&c1"
echo "vn_acc0_res_nv = $&c2"
echo "vn_chain_nv = $&c3"
.endc
.end
