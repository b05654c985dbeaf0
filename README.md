# DROSQ

DROSQ is a hard macro on SKY130: the IF back end of a 2.4 GHz sensor-node
receiver. It amplifies a 6 MHz differential IF in two pseudo-differential Nauta
transconductor stages and squares it in a subthreshold active common-drain
detector, so that double-sideband 8-PSK sent with its carrier leaves as a
250 kHz tone whose phase is the symbol. Squaring mixes each sideband with the
carrier, so carrier phase, frequency offset and LO phase noise, common to all
three lines, cancel. A SystemVerilog sequencer releases the bias, holds the AC
couplings in fast-settle for a counted interval, and raises ready once the
output has settled. The circuit is hand-written SPICE on the kit's
nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_high_po.

## Block diagram

```
          +------------------------------------------------------------------------+
 inp/inn -+-> ACC0 --> NAUTA1 --> ACC1 --> NAUTA2 --> ACC2 --> ED + replica --> SF -+-> outp/outn
          |  26 pF,fs   (g0)      15 pF     (g1)      15 pF    (squares)      x2   |   (2 pF each)
          |    ^vcm1 <- replica    ^vcm2 <- replica     ^vcm_ed                     |
 ibias ---+-> BIAS: cascoded mirrors, power-down, bias_ok, por_ok -> vbp1 vbp2 vb_sf vbn_ed vcm_ed
 en, clk -+-> clock gate (kit AND3: clk, en, clk_on) -> SEQ (SystemVerilog) -> pon, fs -+-> ready
 g1, g0 --+-> input-segment selects of NAUTA2 / NAUTA1 (static pins)                   |
          +------------------------------------------------------------------------+
```

Ports: `.subckt drosq vdd vss inp inn en g1 g0 clk ibias outp outn ready`
(spice/drosq.spice). Gain code g1 g0 = 11 is the top setting; g0 low steps
NAUTA1 by 6 dB, g1 low steps NAUTA2 by 12 dB. The clock stops at the pin gate
while en is low and once the sequence is done (the sequencer drops clk_on at
the falling edge after ready): after ready nothing in the macro switches with
the clock.

Drawn blocks (Magic Tcl from the kit's device generators, `layout/`; DRC clean
and LVS matched by `signoff run` on their own configurations; every bench
simulates their extracted netlists): the detector drosq_ed (11,251 um2), NAUTA1
(60,241 um2) and NAUTA2 (36,608 um2). The bias, the AC couplings, the output
followers and the top are schematics with estimated wire loads.

![NAUTA1](doc/drosq_nauta1_layout.png) ![NAUTA2](doc/drosq_nauta2_layout.png) ![detector](doc/drosq_ed_layout.png)

## Results

Every figure below is from one run of `.ci/run` in a fresh clone of commit
3f6e4f5 with CI=true and an empty HOME (`signoff run` of each configuration in
signoff/), on this 8-core machine: NAUTA1, NAUTA2 and the detector simulated
from their extracted layouts (Magic, wiring capacitance, parallel fingers
merged), the bias, AC couplings, output followers and top from their
schematics with estimated wire loads, the sequencer's kit cells from their
extracted layouts. (signoff prints "met on the schematic" for a run in which
any block is a schematic.) Worst over tt, ss_cold and ff_hot and, where a row
has samples, over 20 fixed-seed mismatch samples at each. A row not met stands
in `signoff/pending`.

| row | figure (worst) | limit | met |
|---|---|---|---|
| function_tt, function | 0 wrong symbols at tt, ss_cold, ff_hot | 0 | yes |
| phase_error | 0.179 deg (ss_cold); 0.171 tt, 0.052 ff_hot | <= 10 deg | yes |
| settle | 11.0 us (ss_cold, ff_hot); 10.75 tt | <= 20 us | yes |
| ready_after_settle | 8.14 us (ff_hot); 8.39 tt (ready 19.14 us from en) | >= 0 us | yes |
| gain | 36.33 dB (ff_hot); 37.94 tt, 39.03 ss_cold | >= 36 dB | yes, by 0.33 dB |
| gain_steps | 5.89 to 6.28 dB | 5..7 dB | yes |
| noise | 13.53 nV/rtHz (ff_hot); 11.96 tt, 10.77 ss_cold | <= 15 | yes |
| psrr | 59.5 dB (ss_cold, sample 16) | >= 30 dB | yes |
| psrr_stretch | 59.5 dB | >= 40 dB (stretch) | yes |
| cm_gain | -1.30 dB (ss_cold, sample 20) | <= 0 dB | yes |
| stability | 0.926 (ss_cold, sample 6) | <= 0.95 | yes |
| idd_active | 229.3 uA (tt), after ready, clock running | <= 300 uA | yes |
| idd_off | 0.028 uA (ff_hot), en low, clock running | <= 1 uA | yes |
| model_agreement | - | <= 1.5 dB | not built (pending: the model) |
| model_evm | - | <= 12 % (stretch) | not built |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0 | yes |
| sequencer_setup, _hold, _route | - | >= 0 ns, 0 | not built (pending: the flow) |

The project's own rows:

| row | figure (worst) | limit | met |
|---|---|---|---|
| stage_split (review D1) | 0.040 (ss_cold, sample 18) | <= 1 | yes |
| ed_cm_rejection (R4) | 19.5 dB (ff_hot)* | >= 12 dB | yes |
| ed_cm_rejection_rclow (R4, crossings) | 18.3 dB (ss, 1.62 V, -20 C, low passives)* | >= 12 dB | yes |
| out_dc_high, out_dc_low (R10) | 1.187 V (ss_cold), 0.910 V (ff_hot) | 0.4..1.2 V | yes |
| sf_headroom (R10) | 0.43 V (ss_cold) | >= 0.15 V | yes |
| por_slow_ramp (second review, case 1) | 1.18 V (ff_hot) to 1.36 V (ss_cold) | 1.0..1.55 V | yes |
| bias_ok_hysteresis (case 2) | 0.089 uA (ss_cold) | >= 0.05 uA | yes |
| ed_tone, nauta1_gain, nauta2_gain (each drawn block alone, Magic's extraction) | within their windows at three corners | - | yes |

\* After that run, the benches' stand-ins of the AC couplings were corrected from
10 to 15 pF (the cells' own value) and NAUTA2's block bench now loads it with the
detector's present input (about 60 fF a side, not 0.2 pF). These two figures are
from the re-runs (`signoff sim signoff/drosq.toml ed --corner tt,ss_cold,ff_hot`,
`signoff run signoff/drosq_ed_crossing.toml`); the larger coupling passes more of
the 250 kHz common mode (22.7 and 21.7 dB before). The block rows passed again:
ed_tone 85.4-93.7 mV, nauta2_gain 10.04-10.75 V/V (extracted).

With the signal on, the outputs' DC level at ss_cold is 1.185 V (bench
symbols, outp_dc_v). The tone at the outputs is 23.6 to 27.8 mV peak
(tone_mv). Known weakness: the gain row is met by 0.33 dB at ff_hot and by
0.07 dB at the fast, hot, low-supply crossing; the drawn stages cost 2.5 dB
against their schematic (design notes). Runs outside CI, recorded:
`sweeps/crossings-results.md` (six crossings, every row met) and
`sweeps/modes-results.md` (supply ramp, late and absent reference, small
input at both offsets: ready always after the output settled, never without
a reference; at a 1 mV carrier at ff_hot and 7 MHz only 0.89 us after).

### Plots

Generated by `doc/plots.py` (`make plots`, outside CI; the runs and every figure
that they printed are in `sweeps/plots-results.md`). NAUTA1, NAUTA2 and the
detector from their extracted layouts, the rest from schematics, as each
plot's footnote says.

![gain](doc/drosq_gain.png)

Gain from the source EMF to the detector input at the four codes
(`signoff sim sweeps/plots.toml gain_sweep --corner tt,ss_cold,ff_hot`, the
circuit of benches/ac.sp swept 100 kHz to 100 MHz; 31 s). At 6 MHz the curves
give the gain row's figures (37.94 dB tt, 39.03 ss_cold, 36.33 ff_hot). The
chain peaks near 600 kHz (48.6 dB at tt) and stays within 3 dB of that from 0.20 to
2.48 MHz: the IF lies on the capacitance-limited stages' roll-off, about
2 dB per MHz, so at 7 MHz (the rows' +1 MHz offset) the top code gives
36.03 dB at tt and 34.49 dB at ff_hot; the gain row is judged at 6 MHz only.

![phases](doc/drosq_phases.png) ![start-up](doc/drosq_startup.png)

The eight symbols and the start-up at tt (`signoff sim signoff/drosq.toml
symbols --corner tt`, 1,831 s of one core): 0 wrong, worst error 0.17 deg
after a common rotation of -10.7 deg; settled 10.75 us and ready at 19.14 us
from enable, 8.39 us after settling; final tone 26.1 mV peak.

CI time: that `.ci/run` took 42 min (2,530 s) on six of the machine's cores
(`taskset -c 2-7`) while a second `.ci/run` of the same commit, in another
fresh clone, ran on the other two (`taskset -c 0,1`) and took 90 min (5,413 s;
exit 0, SIGNOFF OPEN on the same four pending rows); signoff's spec check of
signoff/drosq.toml was 2,264 s and 5,142 s of them. The
whole-macro symbols run took 27 to 33 minutes of one core a corner in that run
(ngspice's CPU time, sampled every 30 s), the idd run 15 to 19. The plan's aims, 20 minutes a corner and 30 minutes of CI,
are not met (doc/design_review.rst, D2).

## Tools

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), with ngspice, Yosys (read_slang built in), Icarus Verilog,
Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`. `.ci/run` checks
each before it starts. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the
list of what is not met, `signoff/pending`.

`make plots` also needs matplotlib (`python3 -m pip install matplotlib`); nothing
else in the project imports it.

## Commands

- `make demo`: runs the whole macro with its sequencer at tt on the
  eight-symbol stimulus (bench symbols) and prints each symbol's phase and
  decision (one 97.5 us transient of the whole macro: about 25 minutes of one
  core).
- `make test`: the Python tests, the sequencer's Icarus bench, then
  `signoff run` whole on every configuration in signoff/.
- `make`: synthesises the sequencer with Yosys to sky130_fd_sc_hd and writes its
  SPICE netlist of kit cells (build/seq/drosq_seq.spice), which every
  whole-macro deck simulates as the kit's transistors; draws the layouts
  (`make layout`: build/layout/*.gds; `make -C layout png` renews the PNGs).
- `make crossings`: each block's shortest bench once at the crossings of the
  specification's ranges (sweeps/crossings.toml), outside CI; writes
  sweeps/crossings-results.md.
- `make modes`: the whole macro through a supply ramp with en high, a late and
  an absent reference, and at a small input at both carrier offsets, at
  ss_cold and ff_hot (sweeps/modes.toml), outside CI; writes
  sweeps/modes-results.md.
- `make plots`: the runs of the datasheet's plots (the IF chain's gain against
  frequency at three corners, about 30 s; the whole macro's symbols run at tt,
  about 30 minutes; one core each, side by side), then `doc/plots.py`, which
  writes doc/drosq_gain.png, drosq_phases.png and drosq_startup.png
  (sweeps/plots.mk, outside CI); writes sweeps/plots-results.md. It stops on a
  failed run, a figure not printed, a missing waveform or a circuit file
  changed since a run started.

## Layout of the repository

`spice/` one block a file and the top; `rtl/` the sequencer; `benches/` plain
ngspice decks; `layout/` the Magic Tcl of the drawn blocks; `model/` the phase
and settling measurement (`model/phase.py`); `tools/` the gate-netlist-to-SPICE
writer; `tests/` pytest and the sequencer's Icarus bench; `signoff/` the
configurations, the locked limits copy and `pending`; `sweeps/` the runs kept
out of CI and their recorded results; `doc/` the design notes, the review table
(`doc/design_review.rst`), the layout plots and the datasheet's plots with
their generator (`doc/plots.py`).
