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

All figures are from the schematic (no block is drawn yet): the leaf blocks'
hand-written SPICE with junction areas and estimated wire loads, the kit's
standard cells from their extracted layouts. Each comes from the named bench of
`signoff/drosq.toml`, from `signoff run signoff/drosq.toml` in a fresh clone as
CI runs it (the symbols figures from `signoff sim signoff/drosq.toml symbols
--corner C` on the same circuit), worst over
the corners tt, ss_cold and ff_hot and, where a row has samples, over 20
fixed-seed mismatch samples at each. "Met" means met at every corner the row
names; a row not met stands in `signoff/pending` with its figure.

| row | figure (worst) | limit | met | source |
|---|---|---|---|---|
| function_tt | 0 wrong symbols at tt | 0 | yes | schematic with the sequencer on transistors, bench symbols |
| function | 0 wrong symbols at tt, ss_cold, ff_hot | 0 | yes | as function_tt |
| phase_error | 0.38 deg (ss_cold); 0.16 tt, 0.06 ff_hot | <= 10 deg | yes | bench symbols, model/phase.py |
| settle | 10.75 us (ss_cold); 7.0 tt, 7.25 ff_hot | <= 20 us | yes | bench symbols |
| ready_after_settle | 8.39 us (ss_cold); 12.14 tt, 11.89 ff_hot | >= 0 us | yes | bench symbols (ready at 19.14 us from en) |
| gain | 36.96 dB (ff_hot); 38.16 tt, 38.74 ss_cold | >= 36 dB | yes | schematic, bench ac |
| gain_steps | 5.90 to 6.25 dB | 5..7 dB | yes | schematic, bench ac |
| noise | 14.41 nV/rtHz (ff_hot); 12.72 tt, 11.45 ss_cold | <= 15 | yes | schematic, bench noise (.noise) |
| psrr | 54.9 dB (ss_cold, sample 6) | >= 30 dB | yes | schematic, bench psrr, 20 samples a corner |
| psrr_stretch | 54.9 dB | >= 40 dB (stretch) | yes | as psrr |
| cm_gain | -1.11 dB (ss_cold, nominal) | <= 0 dB | yes | schematic, bench stage |
| stability | 0.908 (ss_cold, sample 3) | <= 0.95 | yes | schematic, bench stage, 20 samples a corner |
| idd_active | 172.6 uA (tt), after ready, clock running | <= 300 uA | yes | schematic, bench idd at tt |
| idd_off | 0.027 uA (ff_hot), en low, clock running | <= 1 uA | yes | schematic, bench idd at ff_hot |
| model_agreement | - | <= 1.5 dB | not built | pending: the model |
| model_evm | - | <= 12 % (stretch) | not built | pending: the model |
| sequencer_bench | 0 failures | 0 | yes | Icarus, bench seq (tests/seq) |
| sequencer_reset | 0 unknown outputs | 0 | yes | Icarus, bench seq |
| sequencer_setup, _hold, _route | - | >= 0 ns, 0 | not built | pending: the flow |

The project's own rows (design review and its second reading):

| row | figure (worst) | limit | met | source |
|---|---|---|---|---|
| ed_cm_rejection (R4) | 13.5 dB (ff_hot); 14.0 tt, 15.0 ss_cold | >= 12 dB | yes | schematic, bench ed |
| out_dc_high, out_dc_low (R10) | 1.187 V (ss_cold), 0.911 V (ff_hot) | 0.4..1.2 V | yes | schematic, bench ed |
| sf_headroom (R10) | 0.43 V (ss_cold) | >= 0.15 V | yes | schematic, bench ed |
| por_slow_ramp (second review, case 1) | 1.18 V (ff_hot) to 1.36 V (ss_cold) | 1.0..1.55 V | yes | schematic, bench bias |
| bias_ok_hysteresis (case 2) | 0.088 uA (ss_cold) | >= 0.05 uA | yes | schematic, bench bias |

Printed, not gated: each stage's output swing at 1 dB compression (bench
stage, swing1db_mv: 79 to 100 mV nominal), the noise contributors (bench noise:
source 8.1, NAUTA1 input 6.5, NAUTA1 loads 6.9 nV/rtHz at tt), each symbol's
phase and decision (bench symbols: tone_mv 27-29 mV, the common rotation
-10.7 to -10.9 deg), the outputs' DC level (benches symbols and idd).

Known weaknesses, not rows: the rail source of each Nauta stage keeps 0.18 V at
ss_cold against the plan's 0.2 V; in the mismatch run the stages' common-mode
gain reaches +0.65 dB in its worst sample (the row is judged on the nominal
circuit, -1.11 dB); the detector's common-mode rejection is 13.5 to 15 dB for a
common-mode tone as large as the envelope tone; with the signal on, the output's
DC level at ss_cold is 1.214 V on one side (bench symbols), 14 mV above the
plan's 1.2 V window, while the quiescent level is 1.187 V (bench ed).

## Tools

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), with ngspice, Yosys (read_slang built in), Icarus Verilog,
Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`. `.ci/run` checks
each before it starts. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the
list of what is not met, `signoff/pending`.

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

## Layout of the repository

`spice/` one block a file and the top; `rtl/` the sequencer; `benches/` plain
ngspice decks; `layout/` the Magic Tcl of the drawn blocks; `model/` the phase
and settling measurement (`model/phase.py`); `tools/` the gate-netlist-to-SPICE
writer; `tests/` pytest and the sequencer's Icarus bench; `signoff/` the
configurations, the locked limits copy and `pending`; `sweeps/` the runs kept
out of CI and their recorded results; `doc/` the design notes, the review table
(`doc/design_review.rst`) and the layout plots.
