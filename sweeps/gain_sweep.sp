* DROSQ IF chain: gain against frequency, source EMF to detector input, all four gain codes
* The circuit of benches/ac.sp, line for line (sweeps/Makefile checks that the two agree
* from Vdd to .control): ACC0 -> NAUTA1 -> ACC1 -> NAUTA2 -> ACC2 -> drosq_ed -> drosq_sf
* (2 pF a side), on the real drosq_bias; source 2 kOhm + 1 pF per side; fs low (running).
* One AC sweep a code, 100 kHz to 100 MHz at 40 points a decade; writes gain_sweep.txt
* (frequency and the four curves in dB, wrdata) for doc/plots.py, and prints the gain of
* each code at 6 MHz (interpolated on the sweep's grid), and for the top code the gain at
* 5 and 7 MHz (the ends of the rows' 1 MHz offset), its peak and the two frequencies 3 dB
* below the peak. Outside CI: run by sweeps/plots.toml.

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
let vddv = v(vdd)
set vddv = "$&vddv"
* code 11
ac dec 40 100k 100meg
let g11 = vdb(a2p, a2n)
set p11 = $curplot
* code 10: g0 low (NAUTA1 -6 dB)
alter vg0 dc=0
alter vg0b dc=$vddv
ac dec 40 100k 100meg
let g10 = vdb(a2p, a2n)
set p10 = $curplot
* code 01: g1 low (NAUTA2 -12 dB), g0 high
alter vg0 dc=$vddv
alter vg0b dc=0
alter vg1 dc=0
alter vg1b dc=$vddv
ac dec 40 100k 100meg
let g01 = vdb(a2p, a2n)
set p01 = $curplot
* code 00
alter vg0 dc=0
alter vg0b dc=$vddv
ac dec 40 100k 100meg
let g00 = vdb(a2p, a2n)
* the four curves in this last plot, on the same frequency grid
let g11 = {$p11}.g11
let g10 = {$p10}.g10
let g01 = {$p01}.g01
meas ac gain_code11_6mhz_db find g11 at=6meg
meas ac gain_code10_6mhz_db find g10 at=6meg
meas ac gain_code01_6mhz_db find g01 at=6meg
meas ac gain_code00_6mhz_db find g00 at=6meg
* the ends of the rows' +-1 MHz offset
meas ac gain_code11_5mhz_db find g11 at=5meg
meas ac gain_code11_7mhz_db find g11 at=7meg
meas ac peak_code11_db max g11
let lvl = peak_code11_db - 3
meas ac f3db_low_code11_hz when g11=lvl rise=1
meas ac f3db_high_code11_hz when g11=lvl fall=last
set wr_singlescale
set wr_vecnames
wrdata gain_sweep.txt g11 g10 g01 g00
.endc
.end
