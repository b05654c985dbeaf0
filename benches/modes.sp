* modes: the whole macro with its sequencer through a mode change, on a steady tone
* Design review R6 (power-up with en already high), R7 (reference current late
* or absent) and D7 (settling against input level and carrier offset). Each case
* is one run, chosen by parameters (signoff sim ... --at NAME=VALUE):
*   tramp  supply ramp 0 -> vdd from 1 us over tramp (0: supply steady from t = 0,
*          en rises at 1 us); with a ramp, en is tied to the supply through
*          1 kOhm, so en is high from the start, as a node's logic would hold it
*   tib    the 1 uA reference starts at tib (1 s: absent for the whole run)
*   amp    carrier peak, differential (4 mV in the locked rows)
*   fc     carrier frequency: 7 MHz is the locked +1 MHz offset, 5 MHz the other sign
*   g1v, g0v  the gain code's pins (1 1: the top code)
* The source, loads, clock and supply impedance are those of the symbols bench;
* the signal is a steady symbol 0 (carrier and its two sidebands, 6 dB below).
* The run lasts 45 us. The post (model/phase.py --steady) reads settling from
* 1 us (the ramp's start, or en) to the run's end, ready's rise, and their margin; with no reference,
* ready must never rise (ready_rose = 0).
* KLU and a 20 ns largest step, as in the symbols bench.

.include "../spice/drosq.spice"
.include "$ROOT/build/seq/drosq_seq.spice"

.param amp=4m fc=7meg fm=250k vcms=0.9 tramp=0 tib=0 g1v=1 g0v=1

* Supply: steady, or a ramp from 1 us (a source of 0.5 Ohm either way).
vsup vsup 0 pwl(0 {tramp > 0 ? 0 : vdd} 1u {tramp > 0 ? 0 : vdd} {1u + max(tramp, 1n)} {vdd})
rsup vsup vdd 0.5
vss vss 0 0
* The reference from its own supply, switched on at tib (2 ns edge).
vref vref 0 {vdd}
iref vref ibias pwl(0 {tib > 0 ? 0 : 1u} {max(tib, 1n)} {tib > 0 ? 0 : 1u} {max(tib, 1n) + 2n} 1u)

* Enable: at 1 us on a steady supply; tied to the ramping supply otherwise.
ven enr 0 pwl(0 0 1u 0 1.002u {vdd})
ren enr ens 1k
rent vdd ent 1k
* the case picks one of the two drives (a 1 GOhm pair, so the other is no load)
ren1 ens en {tramp > 0 ? 1e9 : 1}
ren2 ent en {tramp > 0 ? 1 : 1e9}
* gain code through 1 kOhm from the supply (1) or from vss (0): the top code 11 unless
* g1v, g0v say otherwise (the other resistor of each pair, 1 GOhm, is no load)
rg1h vdd g1 {g1v > 0.5 ? 1k : 1e9}
rg1l vss g1 {g1v > 0.5 ? 1e9 : 1k}
rg0h vdd g0 {g0v > 0.5 ? 1k : 1e9}
rg0l vss g0 {g0v > 0.5 ? 1e9 : 1k}

* 16 MHz clock with 1 ns edges through 200 Ohm, running from t = 0; with a
* ramping supply its high level is the supply's (a clock from the node's logic).
vclk clkr 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
bclk clkv 0 v = v(clkr) * min(1, max(0, v(vdd) / {vdd}))
rclk clkv clk 200

* Differential EMF A (1 + cos(2 pi fm t)) cos(2 pi fc t): symbol 0, steady.
bsp sp 0 v = {vcms} + 0.5*{amp}*(1 + cos(2*pi*{fm}*time))*cos(2*pi*{fc}*time)
bsn sn 0 v = {vcms} - 0.5*{amp}*(1 + cos(2*pi*{fm}*time))*cos(2*pi*{fc}*time)
rsp sp inp 2k
rsn sn inn 2k
csp inp 0 1p
csn inn 0 1p

xdut vdd vss inp inn en g1 g0 clk ibias outp outn ready drosq
cop outp 0 2p
con outn 0 2p
crdy ready 0 100f

.save v(outp) v(outn) v(ready)
.option klu
.control
tran 10n 45u 0 20n
set wr_singlescale
set wr_vecnames
wrdata modes.txt v(outp) v(outn) v(ready)
.endc
.end
