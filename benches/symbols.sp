* symbols: the whole macro with its sequencer decides eight 8-PSK symbols
* Stimulus as the locked rows say: differential source of 2 kOhm + 1 pF per side;
* 4 mV peak differential carrier with sidebands at +-250 kHz, each 6 dB below it,
* the whole signal offset by +1 MHz (7 MHz); a 32 us preamble of symbol 0 from
* enable, then eight symbols at 125 ksymbol/s, one of each 45-degree phase, with a
* 90-degree step of the whole signal between the fourth and fifth; top gain;
* 2 pF on each output; 16 MHz clock with 1 ns edges through 200 Ohm; supply
* through 0.5 Ohm.  The post (model/phase.py) fits each symbol's last full
* 250 kHz period and prints the figures.
* Solver: KLU (the default sparse solver spent a third of the run factoring);
* largest step 10 ns, 14 per carrier period. The clock is a PULSE source, every
* edge a breakpoint, from 0.95 us (just before enable) to 20.5 us (19.5 us from
* enable), past ready (19.14 us from enable) and the falling edge at which the
* sequencer closes the pin gate (clk_on); before and after that window the pin
* gate is closed and the same clock is a smooth wave without breakpoints, which
* reaches only the gate's input. Row clock_pulse_past_ready holds ready to
* 19.4 us from enable. Profile and attempts in the design notes: ending the
* PULSE clock after ready took the run at tt from 29.7 to 19.0 min of one core,
* with the tone 0.5% and the common rotation 0.03 deg from the all-PULSE run's;
* in the CI run of commit de5501a (sequencer with gated clocks) it took 19.3,
* 17.7 and 27.4 min at tt, ss_cold and ff_hot.

.include "../spice/drosq.spice"
.include "$ROOT/build/seq/drosq_seq.spice"

.param amp=4m fc=7meg fm=250k vcms=0.9

* Supply and reference.  The 1 uA reference comes from its own source.
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vss vss 0 0
vref vref 0 {vdd}
iref vref ibias 1u

* Enable at 1 us (2 ns edge, 1 kOhm); gain code 11 through 1 kOhm.
ven enr 0 pwl(0 0 1u 0 1.002u {vdd})
ren enr en 1k
rg1 vdd g1 1k
rg0 vdd g0 1k

* 16 MHz clock, running from t = 0, through 200 Ohm: vdd/2 (1 + tanh(22 sin(2
* pi f t))) (10-90% edges of 1.0 ns) while en is low, then 313 PULSE periods
* (1 ns edges) in phase with it from 0.9475 us to 20.49 us, then the smooth
* wave again; each switch falls in the middle of a low half-period, where both
* are at 0 V.
vclkp clkp 0 pulse(0 {vdd} 0.9475u 1n 1n 30.25n 62.5n 313)
bclk clkr 0 v = v(clkp) + ((time < 0.932375e-6) || (time > 20.494875e-6) ? {vdd}/2*(1 + tanh(22*sin(2*pi*16e6*(time - 10.5e-9)))) : 0)
rclk clkr clk 200

* Symbol phase theta (radians) and the whole-signal step phi.  Symbols start at
* 33 us + 8 us k; symbol order 2 7 4 0 5 1 6 3 (in 45-degree units).
vtheta th 0 pwl(0 0 33u 0 33.001u 1.5707963 41u 1.5707963 41.001u 5.4977871 49u 5.4977871 49.001u 3.1415927
+ 57u 3.1415927 57.001u 0 65u 0 65.001u 3.9269908 73u 3.9269908 73.001u 0.7853982 81u 0.7853982 81.001u 4.712389
+ 89u 4.712389 89.001u 2.3561945 100u 2.3561945)
vphi ph 0 pwl(0 0 65u 0 65.001u 1.5707963 100u 1.5707963)

* Differential EMF A (1 + cos(2 pi fm t + theta)) cos(2 pi fc t + phi): the carrier
* and its two sidebands at phases +theta and -theta.
bsp sp 0 v = {vcms} + 0.5*{amp}*(1 + cos(2*pi*{fm}*time + v(th)))*cos(2*pi*{fc}*time + v(ph))
bsn sn 0 v = {vcms} - 0.5*{amp}*(1 + cos(2*pi*{fm}*time + v(th)))*cos(2*pi*{fc}*time + v(ph))
rsp sp inp 2k
rsn sn inn 2k
csp inp 0 1p
csn inn 0 1p

xdut vdd vss inp inn en g1 g0 clk ibias outp outn ready drosq
cop outp 0 2p
con outn 0 2p
crdy ready 0 100f

.save v(outp) v(outn) v(ready)

* The transient runs in .control, then writes the waveform for the post.
.option klu
.control
tran 10n 97.5u 0 10n
set wr_singlescale
set wr_vecnames
wrdata symbols.txt v(outp) v(outn) v(ready)
.endc
.end
