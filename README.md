# DROSQ

DROSQ is a hard macro on SKY130: the IF back end of a 2.4 GHz sensor-node
receiver. It amplifies a 6 MHz differential IF in two pseudo-differential Nauta
transconductor stages and squares it in a subthreshold active common-drain
detector, so that double-sideband 8-PSK sent with its carrier leaves as a
250 kHz tone whose phase is the symbol. Squaring mixes each sideband with the
carrier, so carrier phase, frequency offset and LO phase noise, common to all
three lines, cancel. Each stage's cross-coupled pair is AC-coupled with a
time constant near 0.3 us and held at the outputs' own common mode, so that
its phase lead makes it look inductive near the IF: the chain is a band-pass
that gives the IF more gain than anything 5 MHz below it, and holds the
detector against an interferer there. A SystemVerilog sequencer releases the
bias, holds the AC couplings in fast-settle for a counted interval, and raises
ready once the output has settled. The circuit is hand-written SPICE on the kit's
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
(63,022 um2) and NAUTA2 (39,359 um2), each on a two-row floor plan. The bias,
the AC couplings, the output followers and the top are schematics with
estimated wire loads (the couplings with their MIMs' bottom plates
estimated).

![NAUTA1](doc/drosq_nauta1_layout.png) ![NAUTA2](doc/drosq_nauta2_layout.png) ![detector](doc/drosq_ed_layout.png)

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row with its
figure, limit, margin, worst corner and sample, and its source (model,
schematic or extracted), the gain codes' input ranges, the pins, the supply
current per block, the drawn blocks' areas and the main curves. The table
below follows it: `.ci/run` in a fresh clone of commit 9e70acd (CI=true, an
empty HOME, 2 cores; every configuration in signoff/ ended SIGNOFF PASS, and
signoff/drosq.toml met 30 of 30 rows, the locked 28 and the two interferer
rows, and caught 3 of 3 planted faults), with NAUTA1, NAUTA2 and the
detector simulated from their extracted layouts, the bias, AC couplings,
output followers and top from their schematics with estimated wire loads, and
the sequencer's routed netlist as kit cells extracted from the kit's layouts.
(signoff prints "met on the schematic" for a run in which any block is a
schematic.) Worst over tt, ss_cold and ff_hot and, where a row has samples,
over 20 fixed-seed mismatch samples at each.

| row | worst figure | limit | source |
|---|---|---|---|
| function_tt, function | 0 wrong symbols at every corner | 0 | extracted |
| phase_error | 0.066 deg (tt) | <= 10 deg | extracted |
| settle | 7.25 us (ss_cold) | <= 20 us | extracted |
| ready_after_settle | 11.89 us (ss_cold) | >= 0 us | extracted |
| gain | 37.92 dB (ff_hot), by 1.92 dB | >= 36 dB | extracted |
| gain_steps | 5.90 to 6.22 dB | 5..7 dB | extracted |
| noise | 14.02 nV/rtHz (ff_hot) | <= 15 | extracted |
| psrr, psrr_stretch | 61.4 dB (ss_cold, sample 9) | >= 30 (stretch 40) dB | extracted |
| cm_gain | -0.93 dB (ss_cold, sample 19) | <= 0 dB | extracted |
| stability | 0.900 (ss_cold, sample 9), read over 0.1-30 MHz | <= 0.95 | extracted |
| idd_active | 253.9 uA (tt) | <= 300 uA | extracted |
| idd_off | 0.028 uA (ff_hot), routed sequencer | <= 1 uA | extracted |
| model_agreement | 0.38 dB (tt) | <= 1.5 dB | model against extracted |
| model_evm | 6.33 % (ss_cold) | <= 12 % (stretch) | model |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0 | RTL |
| sequencer_setup, sequencer_hold | 6.60 ns, 0.121 ns | >= 0 ns | routed |
| sequencer_route | 0 violations | 0 | routed |

The project's own rows (the chain beside a CW interferer 5 MHz below and
above the signal at -4 dB SIR: 0 wrong, 0.27 deg worst; stage_split, the
detector's common-mode rejection, the output level and headroom, power-on
and bias_ok, each drawn block alone, and the two clock-window guards of the
whole-macro benches) are in the datasheet; all are met. Runs outside CI,
recorded in sweeps/: the chain beside an interferer with SIR swept (`make
interferer`: within 10 degrees down to -18 dB below and -16 dB above, at
tt), the mode changes and each code's range ends (`make modes`: every case
met, 0 of 32 range-end runs miss the settle aims), each gain code's input
range at three corners (`make ranges`), the stage bench on copies with a
wider Inv5 (`make ringdown`), the crossings (`make crossings`, not run again
since the band-pass chain) and the datasheet's plots (`make plots`).

Planted faults (signoff's fault check applies each patch of tests/faults/ to a
copy and requires a row to go from met to missed):

| fault | slip | caught by |
|---|---|---|
| acc_coupling_small | ACC1 and ACC2 drawn at 1.5 pF instead of 15 pF; the model's coupling loss moves with the transistors | row gain (34.26 dB at ff_hot) |
| sf_well_to_vdd | output followers' n-wells to vdd instead of their own well nodes | row out_dc_high (1.27 V at ss_cold) |
| ed_follower_gate | in the detector's layout, one follower unit's gate on the other input's bus | LVS of drosq_ed |
| seq_fs_off_by_one | fast-settle counted one tick (four clock cycles) too long | row sequencer_bench |

Not met (signoff/pending; design review table): the chain's gain at 11 MHz
is 7.3-8.6 dB under its 6 MHz gain (aim 15 dB), and at ss_cold 5 and 7 MHz
sit 1.64 and 1.86 dB from it (aim 1.5 dB); ACC2 and the detector's own
coupling are still two couplings in a row (design review G6).

CI time (D2 in doc/design_review.rst). `.ci/run` of commit 9e70acd in a
fresh clone on 2 cores (`taskset -c 0,1`, with `make modes` and `make plots`
using other cores part of the time): exit 0 after 25.0 min (1,497 s; spec
check of signoff/drosq.toml 1,318 s, its faults 44 s), every configuration
SIGNOFF PASS. On 8 cores, alone on the machine, commit a933366 (after
9e70acd only recorded results, documents and a planted fault's header
changed): exit 0 after 9.2 min (552 s; spec check 460 s, faults 33 s), every
configuration SIGNOFF PASS, every figure of signoff/drosq.toml's values.csv
equal to the 2-core run's. The whole-macro symbols runs and the chain's
interferer runs are the costliest benches; the interferer bench runs on
ngspice's Sparse solver (design notes, the one-row floor plan's item).

## Tools

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), with ngspice, Yosys (read_slang built in), Icarus Verilog,
Magic, netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. `.ci/run` checks
each before it starts. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the
list of what is not met, `signoff/pending`.

`make plots` also needs matplotlib (`python3 -m pip install matplotlib`); nothing
else in the project imports it.

## Commands

- `make demo`: runs the whole macro with its sequencer at tt on the
  eight-symbol stimulus (bench symbols) and prints each symbol's phase and
  decision (one 97.5 us transient of the whole macro: about 20 minutes of one
  core).
- `make test`: the Python tests, the sequencer's Icarus bench, then
  `signoff run` whole on every configuration in signoff/ (the block
  configurations start once the whole macro's simulations leave three cores
  free, or after it; each log is printed when all have ended).
- `make`: synthesises the sequencer with Yosys to sky130_fd_sc_hd, takes it
  through the kit's stock OpenROAD flow (`make flow`, flow/run.sh, about
  2.5 minutes) and writes its routed netlist as SPICE of kit cells
  (build/seq/drosq_seq.spice), which every whole-macro deck simulates as the
  kit's transistors; draws the layouts (`make layout`: build/layout/*.gds;
  `make -C layout png` renews the PNGs) and extracts them (`make extract`).
- `make flow-figures`: the routed sequencer's slack at the slow and fast
  corners with the 5% derate, and its violations (the command bench flow).
- `make ranges`: each gain code's input range from the model, with the
  transistor chain at both ends, at tt, ss_cold and ff_hot (sweeps/ranges.mk),
  outside CI; writes sweeps/ranges-results.md.
- `make interferer`: the chain (bench interferer) beside a CW interferer
  5 MHz below and above the signal, SIR from -4 to -24 dB at tt, and the SIR
  down to which the phase error stays within 10 degrees (sweeps/interferer.mk,
  sweeps/sir.py), outside CI; writes sweeps/interferer-results.md.
- `make ringdown`: the stage bench (loop gain over 0.1-30 MHz, ring-down
  after fast-settle) on the project and on copies with a stage's Inv5 wider
  (sweeps/ringdown.mk), outside CI; writes sweeps/ringdown-results.md.
- `make crossings`: each block's shortest bench once at the crossings of the
  specification's ranges (sweeps/crossings.toml), outside CI; writes
  sweeps/crossings-results.md.
- `make modes`: the whole macro through a supply ramp with en high, a late and
  an absent reference, at a small input at both carrier offsets, with code 00
  at the top of its range and the top code at the bottom of its range, at
  ss_cold and ff_hot (sweeps/modes.toml); then each gain code at both ends of
  its input range at 5 and 7 MHz on the chain, held against the sequencer's
  ready (sweeps/settle_margin.py); outside CI; writes sweeps/modes-results.md.
- `make plots`: the runs of the datasheet's plots (the IF chain's gain against
  frequency at three corners, about 30 s; the whole macro's symbols run at tt,
  about 30 minutes; one core each, side by side), then `doc/plots.py`, which
  writes doc/drosq_gain.png, drosq_phases.png and drosq_startup.png, and
  doc/drosq_tone.png from sweeps/ranges-tone.csv (which `make ranges` writes;
  `make -C sweeps plots-tone` draws that plot alone) (sweeps/plots.mk, outside
  CI); writes sweeps/plots-results.md. It stops on a
  failed run, a figure not printed, a missing waveform or a circuit file
  changed since a run started.

## Layout of the repository

`spice/` one block a file and the top; `rtl/` the sequencer; `flow/` its
OpenROAD flow (config, SDC, the flow script, the timing script); `benches/`
plain ngspice decks; `layout/` the Magic Tcl of the drawn blocks; `model/` the
Python model of the signal path (`drosq_model.py`), its command bench
(`bench.py`, `decks.py`), the EVM measurement (`evm.py`) and the phase and
settling measurement (`phase.py`); `tools/` the gate-netlist-to-SPICE writer,
the finger merger of the extractions, the wiring capacitance of a net by
neighbour in an extraction (`netcap.py`) and the mean, sigma and worst of each
sampled row (`rowstats.py`); `tests/` pytest, the sequencer's
Icarus bench and the planted faults (`tests/faults/`); `signoff/` the
configurations, the locked limits copy and `pending`; `sweeps/` the runs kept
out of CI, their recorded results and their readers (`sir.py`,
`settle_margin.py`, `ringdown.py`, `ranges.py`); `doc/` the datasheet, the design notes,
the review table (`doc/design_review.rst`), the layout plots and the
datasheet's plots with their generator (`doc/plots.py`).
