* idd: supply current of the whole macro, disabled and active
* en low for 10 us with the 16 MHz clock running, then en high past ready.
* off_ua: mean vdd current over 4-9 us (en low); active_ua: mean over 30.5-32 us,
* after ready (about 20 us from en), top gain code, clock running, inputs quiet
* behind the 2 kOhm + 1 pF source.  The 1 uA reference comes from its own source
* and is not counted.  Also prints the outputs' DC level when active (design
* review R10).

.include "../spice/drosq.spice"
.include "$ROOT/build/seq/drosq_seq.spice"

vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vss vss 0 0
vref vref 0 {vdd}
iref vref ibias 1u

ven enr 0 pwl(0 0 10u 0 10.002u {vdd})
ren enr en 1k
rg1 vdd g1 1k
rg0 vdd g0 1k
* 16 MHz clock, running from t = 0, through 200 Ohm. While en is low (to
* 10 us) and once the sequence is done (from 30.2 us) the pin gate is closed
* and the clock reaches only its input: there it is a smooth wave without
* breakpoints, vdd/2 (1 + tanh(22 sin(2 pi f t))) (10-90% edges of 1.0 ns);
* from 10.01 to 30.23 us, while the sequencer counts, a PULSE of 324 periods
* (1 ns edges, every edge a breakpoint), in phase with it. Each switch falls in
* the middle of a low half-period, where both are at 0 V. Row
* idd_clock_pulse_past_ready holds ready before the PULSE clock ends.
vclkp clkp 0 pulse(0 {vdd} 10.01u 1n 1n 30.25n 62.5n 324)
bclk clkr 0 v = v(clkp) + ((time < 9.994875e-6) || (time > 30.244875e-6) ? {vdd}/2*(1 + tanh(22*sin(2*pi*16e6*(time - 10.5e-9)))) : 0)
rclk clkr clk 200

vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 2k
rsn sn inn 2k
csp inp 0 1p
csn inn 0 1p

xdut vdd vss inp inn en g1 g0 clk ibias outp outn ready drosq
cop outp 0 2p
con outn 0 2p
crdy ready 0 100f

* KLU and a 20 ns largest step; every edge of the PULSE clock is a breakpoint
* (profile in the design notes).
.option klu
.save i(vsup) v(outp) v(outn) v(ready)
.tran 10n 32u 0 20n

.meas tran off_a avg i(vsup) from=4u to=9u
.meas tran active_a avg i(vsup) from=30.5u to=32u
.meas tran ready_v find v(ready) at=32u
.meas tran ready_t when v(ready)=0.9 rise=1
.meas tran ready_at_us param='ready_t*1e6'
.meas tran outp_dc_v avg v(outp) from=30.5u to=32u
.meas tran outn_dc_v avg v(outn) from=30.5u to=32u
.meas tran off_ua param='-off_a*1e6'
.meas tran active_ua param='-active_a*1e6'
.end
