* interferer: the IF chain, detector and output followers decide eight 8-PSK symbols
* beside a CW interferer 5 MHz from the signal (design review G1)
* The chain of benches/ac.sp on its real bias: ACC0 -> NAUTA1 -> ACC1 -> NAUTA2 -> ACC2 ->
* drosq_ed -> drosq_sf (2 pF a side), top gain (g1v, g0v select another code; the
* top gain pins through the kit inverters as in the top are static); estimated wire loads as in
* spice/drosq.spice. No sequencer: en, pon and fs come from bench sources with 1 ns
* edges through 500 Ohm, timed as the sequencer times them (pon 0.25 us after en, fs for
* 48 cycles of 16 MHz after pon), so the run has no clock edges to follow.
* Stimulus: the symbols bench's, with the signal at 6 MHz: differential source of
* 2 kOhm + 1 pF per side, 4 mV peak carrier with sidebands at +-250 kHz, each 6 dB below
* it; a 32 us preamble of symbol 0 from enable (1 us), then eight symbols at
* 125 ksymbol/s, one of each 45-degree phase, with a 90-degree step of the whole signal
* between the fourth and fifth; plus a CW interferer at fint (1 MHz: 5 MHz below the
* signal; 11 MHz: 5 MHz above), its power sir dB under the signal's (carrier and both
* sidebands: 0.75 amp^2 against 0.5 b^2, so b = amp sqrt(1.5) 10^(-sir/20); at sir = -4 dB
* b = 7.77 mV, 4 dB above the signal). The post (model/phase.py --chain) fits each
* symbol's last full 250 kHz period and prints wrong_symbols, phase_err_deg, settle_us
* and tone_mv (no ready: the bench has no sequencer).
* Solver: Sparse (ngspice's own); largest step 10 ns (16 steps a period of the 6 MHz
* carrier, 9 of the 11 MHz interferer). Not KLU: on NAUTA1's two-row extraction KLU
* left Newton short of its 1 pA current tolerance once fs fell, and the run cost 10-40
* times more (likely the pivot order of its first factorization, taken while XSG4/XSG5
* conduct: with fs low from the start it ran clean); Sparse ran the same deck with 10
* rejected points (design notes, two-row floor plan).

.param amp=4m fc=6meg fm=250k vcms=0.9 fint=1meg sir=-4 g1v=1 g0v=1

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vss vss 0 0
* gain code (static pins and their complements): g1v, g0v = 1 1 is the top code
Vg0 g0 0 {g0v*vdd}
Vg0b g0_b 0 {(1 - g0v)*vdd}
Vg1 g1 0 {g1v*vdd}
Vg1b g1_b 0 {(1 - g1v)*vdd}

* the reference current from its own supply, so it is not counted in vdd's current
Vref vref 0 {vdd}
Iib vref ibias 1u

* control lines as the sequencer drives them, through 500 Ohm with 1 ns edges: en at
* 1 us, pon at 1.25 us, fs from 1.25 to 4.25 us (48 cycles of 16 MHz)
Ven enr 0 pwl(0 0 1u 0 1.001u {vdd})
Ren enr en 500
Vpon ponr 0 pwl(0 0 1.25u 0 1.251u {vdd})
Rpon ponr pon 500
Vponb ponbr 0 pwl(0 {vdd} 1.25u {vdd} 1.251u 0)
Rponb ponbr pon_b 500
Vfs fsr 0 pwl(0 {vdd} 4.25u {vdd} 4.251u 0)
Rfs fsr fs 500
Vfsb fsbr 0 pwl(0 0 4.25u 0 4.251u {vdd})
Rfsb fsbr fs_b 500

* Symbol phase theta (radians) and the whole-signal step phi, as in benches/symbols.sp:
* symbols start at 33 us + 8 us k; symbol order 2 7 4 0 5 1 6 3 (in 45-degree units).
vtheta th 0 pwl(0 0 33u 0 33.001u 1.5707963 41u 1.5707963 41.001u 5.4977871 49u 5.4977871 49.001u 3.1415927
+ 57u 3.1415927 57.001u 0 65u 0 65.001u 3.9269908 73u 3.9269908 73.001u 0.7853982 81u 0.7853982 81.001u 4.712389
+ 89u 4.712389 89.001u 2.3561945 100u 2.3561945)
vphi ph 0 pwl(0 0 65u 0 65.001u 1.5707963 100u 1.5707963)

* Differential EMF A (1 + cos(2 pi fm t + theta)) cos(2 pi fc t + phi) + b cos(2 pi fint t),
* b = A sqrt(1.5) 10^(-sir/20)
bsp sp 0 v = {vcms} + 0.5*{amp}*(1 + cos(2*pi*{fm}*time + v(th)))*cos(2*pi*{fc}*time + v(ph)) + 0.5*{amp}*sqrt(1.5)*pwr(10, -{sir}/20)*cos(2*pi*{fint}*time)
bsn sn 0 v = {vcms} - 0.5*{amp}*(1 + cos(2*pi*{fm}*time + v(th)))*cos(2*pi*{fc}*time + v(ph)) - 0.5*{amp}*sqrt(1.5)*pwr(10, -{sir}/20)*cos(2*pi*{fint}*time)
rsp sp inp 2k
rsn sn inn 2k
csp inp 0 1p
csn inn 0 1p

Xbias vdd vss ibias en pon pon_b vbp1 vbp2 vb_sf vbn_ed vcm_ed bias_ok por_ok drosq_bias
Xacc0 vdd vss inp inn a0p a0n vcm1 vbp1 fs fs_b drosq_acc_in
Xn1 vdd vss a0p a0n n1p n1n vbp1 vcm1 g0 g0_b vdd vss fs fs_b drosq_nauta1
Xacc1 vdd vss n1p n1n a1p a1n vcm2 fs fs_b drosq_acc
Xn2 vdd vss a1p a1n n2p n2n vbp2 vcm2 vdd vss g1 g1_b fs fs_b drosq_nauta2
Xacc2 vdd vss n2p n2n a2p a2n vcm_ed fs fs_b drosq_acc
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
cw_fs fs 0 20f
cw_fsb fs_b 0 20f
cw_pon pon 0 20f
cw_ponb pon_b 0 20f
cw_vcm1 vcm1 0 8f
cw_vcm2 vcm2 0 8f
cw_vcmed vcm_ed 0 10f

.save v(outp) v(outn)
.option sparse
.control
set num_threads=1
tran 10n 97.5u 0 10n
set wr_singlescale
set wr_vecnames
wrdata interferer.txt v(outp) v(outn)
rusage totcputime
.endc
.end
