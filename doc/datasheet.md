# DROSQ datasheet

DROSQ is a hard macro on SKY130 (sky130A, 1.8 V): the IF back end of a 2.4 GHz
sensor-node receiver. It amplifies a 6 MHz differential IF in two
pseudo-differential Nauta transconductor stages and squares it in a
subthreshold active common-drain detector, so that double-sideband 8-PSK sent
with its carrier leaves as a 250 kHz tone whose phase is the symbol. Carrier
phase, frequency offset and LO phase noise, common to the carrier and both
sidebands, cancel in the squaring. Each stage's cross-coupled pair is
AC-coupled with a time constant near 0.3 us and held at the outputs' own
common mode, so that its phase lead makes it look inductive near the IF: the
chain is a band-pass peaking below 6 MHz, 16-18 dB down at 1 MHz, and the
detector holds every symbol beside a CW interferer 5 MHz below or above the
signal. A sequencer (SystemVerilog, through the
kit's stock OpenROAD flow) releases the bias, holds the AC couplings in
fast-settle for 3 us, and raises ready once the output has settled; then it
stops the clock at the pin. It counts on kit clock gates, in ticks of four
cycles, so that during the 19 us sequence only a prescaler and two gate
latches see every clock edge.

## Where each figure comes from

Every figure names its source:

- **extracted**: a transistor run in which NAUTA1, NAUTA2 and the detector are
  simulated from their drawn layouts (Magic's extraction with wiring
  capacitance, parallel fingers merged), the bias, the three AC couplings, the
  output followers and the top from their schematics with estimated wire
  loads (and, on the couplings, their MIMs' estimated bottom-plate capacitance), and the sequencer's kit cells (routed netlist) from the kit's own
  layouts extracted with capacitance. signoff prints "met on the schematic"
  for such a run, because some blocks in it are schematics.
- **extracted (block)**: one drawn block alone, Magic's netlist as it is.
- **schematic**: a run with no drawn block in it.
- **model**: the Python model (model/drosq_model.py), its parameters fitted
  from block runs at the same corner in the same bench.
- **RTL**, **routed**: the sequencer's Icarus bench on the RTL; its OpenROAD
  flow's routed layout.

Unless a row says otherwise, figures are from the CI run named in
[Electrical characteristics](#electrical-characteristics), worst over the three
corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -20 C, passives high; ff_hot:
ff, 1.98 V, 85 C, passives low) and, where a row has samples, over 20
fixed-seed mismatch samples at each.

## Pins

`.subckt drosq vdd vss inp inn en g1 g0 clk ibias outp outn ready`
(spice/drosq.spice)

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.62-1.98 V | shared with the node's logic |
| inp, inn | in | DC-blocked inside (ACC0, 26 pF a side) | differential IF from 2 kOhm + 1 pF a side; 4 mV peak carrier at the rows |
| en | in | CMOS | high: run; low: leakage only, ready low, outputs pulled to vss. Raise en only once vdd is within 1.62-1.98 V: with en already high, ready counts from por_ok (1.185-1.360 V on the 1 ms ramp of row por_slow_ramp), so on a slow supply ramp it rises while vdd is below 1.62 V, before the output has settled |
| g1, g0 | in | CMOS, static | gain code; 11 top, each lower code 6 dB less (g0 low: NAUTA1 -6 dB; g1 low: NAUTA2 -12 dB); change only while en is low |
| ibias | in | about 0.3-0.8 V | 1 uA sunk from an outside source (not counted in supply current); bias_ok needs more than about 0.43 uA (0.24-0.68 over corners) and drops below about 0.28 uA |
| clk | in | CMOS, 16 MHz | sequencer clock; gated at the pin by a kit and3 (clk, en, clk_on): no edge passes while en is low or after ready |
| outp, outn | out | DC 0.79-1.02 V at rest (ff_hot to ss_cold; outp up to 1.15 V with the largest inputs, make modes) | differential 250 kHz tone into 2 pF a side |
| ready | out | CMOS | high once the output has settled (19.1 us from en, which holds with vdd within 1.62-1.98 V when en rises); low at once when en or the reference falls |

## Electrical characteristics

Run: `.ci/run` in a fresh clone of commit 9e70acd with CI=true and an empty
HOME, on 2 cores (`taskset -c 0,1`, with `make modes` and `make plots`
running on other cores part of the time; `signoff run` of each configuration
in signoff/, all five ending SIGNOFF PASS; signoff/drosq.toml: 30 of 30 rows,
the locked 28 and the two interferer rows, and 3 of 3 planted faults caught;
1,497 s). The commits after it change the recorded sweeps' results and the
documents; the README names the 8-core run of the last of them.
Source: extracted (see above) unless the row says otherwise. "Margin" is the
distance from the worst figure to the limit.

Rows of the specification (locked):

| row | limit | worst figure | margin | where | all corners | source |
|---|---|---|---|---|---|---|
| function_tt: wrong symbols at tt | 0 | 0 | - | tt | - | extracted |
| function: wrong symbols | 0 | 0 | - | every corner | 0, 0, 0 | extracted |
| phase_error: worst symbol phase error after one common rotation (1 MHz offset, 90-degree step) | <= 10 deg | 0.066 deg | 9.9 deg | tt | ss_cold 0.063, ff_hot 0.050 | extracted |
| settle: enable to the tone within 1 dB | <= 20 us | 7.25 us | 12.75 us | ss_cold | tt 7.0, ff_hot 7.0 | extracted |
| ready_after_settle: ready's rise after settling | >= 0 us | 11.89 us | 11.89 us | ss_cold | tt 12.14, ff_hot 12.14 | extracted |
| gain at 6 MHz, top code | >= 36 dB | 37.92 dB | 1.92 dB | ff_hot | tt 40.37, ss_cold 41.88 | extracted |
| gain_steps (three steps, three corners) | 5-7 dB | 6.22 dB | 0.78 dB | ss_cold | 5.90 to 6.22 | extracted |
| noise, input-referred at 6 MHz, source included (.noise) | <= 15 nV/rtHz | 14.02 | 0.98 | ff_hot | tt 12.32, ss_cold 11.05 | extracted |
| psrr, 10 mV ripple at 6 MHz, 20 mismatch samples a corner | >= 30 dB | 61.4 dB | 31.4 dB | ss_cold, sample 9 | 61.4 to 84.3 | extracted |
| psrr_stretch | >= 40 dB (stretch) | 61.4 dB | 21.4 dB | ss_cold, sample 9 | | extracted |
| cm_gain of each stage at its own operating point, 20 samples a corner | <= 0 dB | -0.93 dB | 0.93 dB | ss_cold, sample 19 | -2.07 to -0.93 | extracted |
| stability: cross-coupled loop gain over 0.1-30 MHz with the ring-down guard, 20 samples a corner | <= 0.95 | 0.900 | 0.050 | ss_cold, sample 9 | 0.822 to 0.900 | extracted |
| idd_active: after ready, top code, clock running | <= 300 uA | 253.9 uA | 46.1 uA | tt | | extracted |
| idd_off: en low, clock running, reference excluded | <= 1 uA | 0.028 uA | 0.972 uA | ff_hot | | extracted |
| model_agreement: model against transistors on the 250 kHz tone | <= 1.5 dB | 0.38 dB | 1.12 dB | tt | ss_cold 0.33, ff_hot 0.33 | model against extracted |
| model_evm: RRC 0.5, +-1 MHz drift, -110 dBc/Hz at 1 MHz | <= 12 % (stretch) | 6.33 % | 5.7 % | ss_cold | tt 5.39, ff_hot 4.65 | model |
| sequencer_bench: Icarus self-checking bench | 0 failures | 0 | - | - | - | RTL |
| sequencer_reset: unknown outputs after reset | 0 | 0 | - | - | - | RTL |
| sequencer_setup: worst setup slack, slow and fast corners, 5% derate | >= 0 ns | 6.60 ns | 6.60 ns | slow corner (an asynchronous input's 10 ns bound) | fast 7.55 | routed |
| sequencer_hold: worst hold slack, same | >= 0 ns | 0.121 ns | 0.121 ns | fast corner | slow 0.63 | routed |
| sequencer_route: routing DRC, antenna, unrouted | 0 | 0 | - | - | - | routed |

The model's and the transistors' tone (bench model, steady tone after the
chain's own start-up, 4 mV carrier at 7 MHz): tt 29.77 against 31.09 mV,
ss_cold 31.42 against 32.64 mV, ff_hot 26.01 against 27.01 mV. The whole
macro's tone in the symbols run: 30.83 mV (tt), 32.29 (ss_cold), 26.75
(ff_hot); common rotation -12.9, -12.7, -13.2 deg.

The project's own rows (design review findings; signoff/drosq.toml and the
drawn blocks' configurations):

| row | limit | worst figure | margin | where | source |
|---|---|---|---|---|---|
| interferer_function, interferer_phase: the chain, detector and followers beside a CW interferer 5 MHz below (1 MHz) and above (11 MHz) the 6 MHz signal, -4 dB SIR (G1) | 0 wrong; <= 10 deg | 0 wrong; 0.268 deg | 9.7 deg | ss_cold, 1 MHz | tt 0.12 / 0.10, ff_hot 0.08 / 0.13 | extracted |
| ed_cm_rejection: 250 kHz common mode at the detector inputs against the envelope tone (R4) | >= 12 dB | 23.81 dB | 11.8 dB | ff_hot | extracted detector |
| ed_cm_rejection_rclow: the same at ss, 1.62 V, -20 C, low passives | >= 12 dB | 20.91 dB | 8.9 dB | ss_cold_rclow (22.73 at 1.98 V) | extracted detector |
| out_dc_high, out_dc_low: output DC level (R10) | 0.4-1.2 V | 1.018 V; 0.792 V | 0.18 V; 0.39 V | ss_cold; ff_hot | schematic followers, extracted detector |
| sf_headroom: least drain-source voltage of the followers (R10) | >= 0.15 V | 0.602 V | 0.45 V | ss_cold | schematic |
| por_slow_ramp: supply at which por_ok rises, 1 ms ramp (second review, case 1) | 1.0-1.55 V | 1.185 V (ff_hot) to 1.360 V (ss_cold) | 0.19 V | | schematic |
| bias_ok_hysteresis (case 2) | >= 0.05 uA | 0.0894 uA | 0.039 uA | ss_cold | schematic |
| stage_split: each stage's untrimmed output split over half its 1 dB swing, 20 samples a corner (D1) | <= 1 | 0.112 | 0.89 | ss_cold, sample 15 | extracted |
| clock_pulse_past_ready: ready in the symbols bench before its clock turns smooth | <= 19.4 us | 19.14 us | 0.26 us | ss_cold | extracted |
| idd_clock_pulse_past_ready: the same in the idd bench | <= 30.15 us | 29.14 us | 1.0 us | tt, ff_hot | extracted |
| ed_tone: the detector alone, 0.3 V carrier (drosq_ed) | 75-110 mV | 85.0 mV | 10.0 mV | ff_hot (tt 89.9, ss_cold 93.5) | extracted (block) |
| nauta1_gain: NAUTA1 alone at 6 MHz (drosq_nauta1) | 10.4-15.5 V/V | 11.47 V/V | 1.07 V/V | ff_hot (up to 14.01 at ss_cold) | extracted (block) |
| nauta2_gain, nauta2_gain_ss_cold, nauta2_gain_ff_hot: NAUTA2 alone at 6 MHz (drosq_nauta2), a window a corner | 12.2-16.5, 13.0-17.6, 10.6-14.3 V/V | 14.33, 15.27, 12.44 V/V | 1.2-2.1 V/V | tt, ss_cold, ff_hot | extracted (block) |

With the signal on (bench symbols), the outputs sit at 1.015-1.049 V at
ss_cold; at the top of each code's input range at ss_cold outp reaches
1.08-1.15 V (`make modes`, below).

### The chain's shape, interferers (design review G1)

Gain of the top code from the source EMF to the detector input (bench ac, CI
run above, extracted), and each against the 6 MHz gain:

| | 1 MHz | 3 MHz | 5 MHz | 6 MHz | 7 MHz | 11 MHz |
|---|---|---|---|---|---|---|
| tt | 22.78 dB (-17.6) | 39.30 (-1.1) | 41.61 (+1.2) | 40.37 | 38.75 (-1.6) | 32.38 (-8.0) |
| ss_cold | 25.72 (-16.2) | 42.41 (+0.5) | 43.52 (+1.6) | 41.88 | 40.02 (-1.9) | 33.26 (-8.6) |
| ff_hot | 19.57 (-18.4) | 35.60 (-2.3) | 38.76 (+0.8) | 37.92 | 36.57 (-1.4) | 30.62 (-7.3) |

The aims of the band-pass (1 and 11 MHz at least 15 dB under 6 MHz, 5 and
7 MHz within 1.5 dB) are met at 1 MHz at every corner and at 5 and 7 MHz at
ff_hot (tt: 7 MHz 1.62 dB under); 11 MHz is 7.3-8.6 dB under (signoff/pending).
With a CW interferer the phase error stays within 10 degrees at tt down to SIR
-18 dB with the interferer 5 MHz below and -16 dB with it 5 MHz above (the
reference paper's receiver: -4 dB; the aim: -10 dB); the tone at -4 dB SIR is
29.6 mV (below) and 16.8 mV (above) (`make interferer` on commit acbb081's
circuits, before the followers' last change, sweeps/interferer-results.md;
extracted).

### Mismatch (design review G4)

Each sampled row over its 20 fixed-seed samples at each corner (CI run above;
tools/rowstats.py on its values.csv): mean, sigma, worst, and the mean plus or
minus four sigma, which stays inside the limit everywhere (design review G4).
With ACC0's bias resistors on a reference of its own the common-mode gain had
spread to mean + 4 sigma +0.12 dB; they are back on NAUTA1's replica (design
notes).

| row | corner | mean | sigma | worst | mean +- 4 sigma | limit |
|---|---|---|---|---|---|---|
| stability | tt | 0.867 | 0.0127 | 0.885 | 0.918 | <= 0.95 |
| stability | ss_cold | 0.882 | 0.0147 | 0.900 | 0.941 | <= 0.95 |
| stability | ff_hot | 0.845 | 0.0105 | 0.862 | 0.887 | <= 0.95 |
| cm_gain | tt | -1.52 dB | 0.24 | -1.06 | -0.55 | <= 0 dB |
| cm_gain | ss_cold | -1.51 dB | 0.27 | -0.93 | -0.45 | <= 0 dB |
| cm_gain | ff_hot | -1.57 dB | 0.20 | -1.23 | -0.77 | <= 0 dB |
| psrr | tt | 75.3 dB | 5.2 | 67.4 | 54.6 | >= 30 dB |
| psrr | ss_cold | 68.5 dB | 5.6 | 61.4 | 46.2 | >= 30 dB |
| psrr | ff_hot | 76.1 dB | 4.9 | 68.4 | 56.4 | >= 30 dB |
| stage_split | tt | 0.056 | 0.028 | 0.107 | 0.166 | <= 1 |
| stage_split | ss_cold | 0.060 | 0.030 | 0.112 | 0.178 | <= 1 |
| stage_split | ff_hot | 0.050 | 0.025 | 0.100 | 0.152 | <= 1 |

## Gain codes and input ranges

Gain at 6 MHz from the source EMF to the detector input (extracted; CI run,
bench ac, and the gain sweep of `make plots`, sweeps/plots-results.md):

| code g1 g0 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 11 | 40.37 dB | 41.88 dB | 37.92 dB |
| 10 | 34.34 dB | 35.67 dB | 31.93 dB |
| 01 | 28.39 dB | 29.77 dB | 25.98 dB |
| 00 | 22.36 dB | 23.56 dB | 19.98 dB |

Input range of each code at each corner: the lowest and highest carrier
(differential peak EMF at 7 MHz, sidebands 6 dB below it) at which all eight
symbols of the rows' stimulus decide within 10 degrees of their phases (the
slicer's own margin is 22.5 degrees), from the model with its input-referred
noise at eight fixed seeds, and checked on the transistor chain at both ends
(`make ranges`, sweeps/ranges-results.md; model, with extracted transistor
points; the transient runs carry no noise, so the low end's noise margin is
the model's alone). "tables' end": the high end is the last carrier that the
model's compression tables cover, not a failure; every high end here is one.

| code | tt | ss_cold | ff_hot | transistors at the ends (worst error, low / high) |
|---|---|---|---|---|
| 11 | 0.16 mV to >= 16 mV | 0.16 to >= 126 mV | 0.20 to >= 25 mV | 0 wrong; at most 0.01 / 0.73 deg |
| 10 | 0.32 to >= 126 mV | 0.32 to >= 126 mV | 0.32 to >= 50 mV | 0 wrong; at most 0.01 / 0.20 deg |
| 01 | 0.20 to >= 126 mV | 0.16 to >= 126 mV | 0.20 to >= 79 mV | 0 wrong; at most 0.08 / 0.65 deg |
| 00 | 0.32 to >= 126 mV | 0.32 to >= 126 mV | 0.40 to >= 126 mV | 0 wrong; at most 0.23 / 0.31 deg |

The transistor chain decided every symbol at 100 mV (code 11) and 126 mV
(the others) too, at ss_cold and ff_hot (`make modes`, range ends, below).

### Settling over the input range

Each code at the bottom and the top of its range (bottoms the lowest of the
three corners above; tops 100 mV for code 11, 126 mV for the others), at
5 and 7 MHz, ss_cold and ff_hot, on the chain (bench interferer with no
interferer; en, pon and fs from bench sources timed as the sequencer times
them), against the sequencer's ready at 19.14 us from enable (`make modes`,
sweeps/modes-results.md; extracted stages and detector). Aims (design review
G2, G5): settle at most 16 us, ready at least 2 us after it, the outputs' DC
within 0.4-1.2 V. All 32 runs meet all three (ready 6.6-12.1 us after
settle).

| case | ss_cold | ff_hot |
|---|---|---|
| code 11, 0.16 mV | 11.0 us (5 and 7 MHz) | 7.0 / 7.25 us (5 / 7 MHz) |
| code 10, 0.32 mV | 11.0 us | 7.0-7.25 us |
| codes 01 (0.16 mV) and 00 (0.32 mV), NAUTA2 at -12 dB (tone 13-84 uV) | 10.75 / 12.5 us | 10.5 / 10.75 us |
| code 11 at 100 mV | 9.25 / 7.5 us; outp 1.14-1.15 V | 7.25 us; outp 0.90-0.91 V |
| codes 10, 01, 00 at 126 mV | 7.0-7.5 us; outp 1.08-1.14 V | 7.0-7.25 us; outp 0.85-0.90 V |

On the whole macro (`make modes`, extracted stages and detector, the rest
schematic), every case met ready after settle: code 00 at 126 mV, 7 MHz,
settles at 7.25 us (ss_cold) and 7.0 us (ff_hot), ready 11.9-12.1 us after
it; the top code at 0.16 mV, 7 MHz, at 10.75 and 7.25 us, ready 8.4 and
11.9 us after it; a 1 mV carrier at 5 and 7 MHz at 7.0-7.5 us; a 10 us
supply ramp and a reference 10 us late leave ready 11.2-14.9 us after the
tone settles, and with no reference ready never rises. How the slow states
went (ACC0's fast-settle reference, vcm_ed's buffer, the detector's matched
replica tap, the followers' wells): design notes, band-pass chain and
detector sections.

## Supply current

Per block at the operating point, top code, enable high, no signal
(schematic bias and followers, extracted stages and detector;
`signoff sim sweeps/plots.toml currents --corner tt,ss_cold,ff_hot` on commit
21f3c31's circuits, sweeps/currents.sp):

| block | tt | ss_cold | ff_hot |
|---|---|---|---|
| drosq_bias (mirrors, replicas' references, vcm_ed's buffer, bias_ok, por_ok) | 17.5 uA | 16.9 uA | 18.8 uA |
| ACC0 (its fast-settle reference, 16 units from vbp1, on only while fs is high) | 0 | 0 | 0.01 uA |
| NAUTA1 (rail source, six inverters, replica) | 136.1 uA | 132.9 uA | 135.3 uA |
| NAUTA2 (88 uA rail) | 86.5 uA | 81.3 uA | 86.3 uA |
| detector (two tails) | 3.8 uA | 3.7 uA | 3.8 uA |
| output followers (their well sinks take 1 uA each out of the 5 uA) | 10.0 uA | 9.8 uA | 10.1 uA |
| ACC1, ACC2 | no device on vdd | | |
| chain total | 253.9 uA | 244.7 uA | 254.3 uA |

Against the 229.2 uA of the previous release (tt): NAUTA2's rail 66 to 88 uA
for gain at 6 MHz (design review G3) and vcm_ed's buffer for settling at the
bottoms of the ranges (G2, G5); ACC0's reference adds 16 uA for the 3 us of
fast-settle only (design notes, band-pass chain and the one-row floor plan's
items).

The whole macro after ready, clock running (bench idd, extracted, CI run of
9e70acd): 253.9 uA at tt; the sequencer and the pin gate add less than
0.1 uA to the chain. Power-down (en low, clock running, reference excluded):
0.028 uA at ff_hot.

## Drawn blocks

| block | area | layout | checks |
|---|---|---|---|
| drosq_nauta1 | 63,022 um2 | layout/drosq_nauta1.tcl (layout/nauta.tcl) | DRC 0, LVS match (signoff/drosq_nauta1.toml) |
| drosq_nauta2 | 39,359 um2 | layout/drosq_nauta2.tcl (layout/nauta.tcl) | DRC 0, LVS match (signoff/drosq_nauta2.toml) |
| drosq_ed | 11,251 um2 | layout/drosq_ed.tcl | DRC 0, LVS match (signoff/drosq_ed.toml) |
| drosq_seq | 50 x 50 um die (2,500 um2) | flow/ (OpenROAD, sky130hd) | routing DRC, antenna, unrouted: 0 (bench flow) |

Not drawn: the bias, the AC couplings (their MIMs are 2 x 26, 2 x 15 and
2 x 15 pF), the output followers and the top; they are simulated from their
schematics with estimated wire loads. No whole-macro floor plan exists yet.

![NAUTA1](drosq_nauta1_layout.png) ![NAUTA2](drosq_nauta2_layout.png) ![detector](drosq_ed_layout.png)

## Curves

Generated by doc/plots.py from recorded runs (`make plots`,
sweeps/plots-results.md; extracted, as each footnote says).

![gain against frequency](drosq_gain.png)

Gain against frequency at the four codes (tt) and the top code at ss_cold and
ff_hot. The chain is a band-pass: at tt it peaks at 41.9 dB, 3 dB down at 2.9
and 6.9 MHz (ss_cold 44.2 dB, 2.7-6.4 MHz; ff_hot 38.8 dB, 3.1-7.5 MHz;
`make plots` on commit be46751, the present circuits; the run's footnote
names it).

![symbol phases](drosq_phases.png) ![start-up](drosq_startup.png)

The eight symbols at tt after the common rotation, and the start-up with ready
(bench symbols at tt, `make plots` on commit be46751, the present circuits
with the routed sequencer; extracted; sweeps/plots-results.md).

![tone against input level](drosq_tone.png)

The 250 kHz output tone against the input carrier at each gain code, at tt:
the model's line (model/drosq_model.py fitted at each code; solid over the
code's input range) and the transistor chain's points at each range's ends
(`make ranges` on commit 21f3c31's circuits, its tt run; sweeps/ranges-tone.csv;
model, with extracted transistor points).
In the small-signal region the codes sit 12 and 24 dB apart, the square of
the 6 and 12 dB gain steps; at the rows' 4 mV carrier the top code is well
into compression.

## Not met, open, not run

Every row of the specification is met in the CI run named above. What is
thin, open or not run (design review table, doc/design_review.rst;
signoff/pending):

- **The chain's shape.** 11 MHz is 7.3-8.6 dB under 6 MHz (aim 15 dB); at
  ss_cold 5 MHz reads 1.63 dB over 6 MHz and 7 MHz 1.86 dB under it (aim
  1.5 dB); two attempts in the design notes.
- **Hold slack.** 0.12 ns at the fast corner, near the flow's own 0.1 ns hold margin.
- **ACC2 and the detector's own coupling (G6)** are still two couplings in a
  row: folding them was measured, not built.
- **Not run on the present circuit:** `make crossings` (only the gain at the
  fast, hot, 1.62 V crossing, bench ac: 37.71 dB, on the circuits before
  ACC0's last change, which moved the gain at ff_hot by 0.05 dB); `make interferer` was run on
  commit acbb081's circuits, before the followers' and ACC0's last changes.
  Not run at all:
  mismatch samples of the whole macro (mismatch is run on the chain benches:
  psrr, stage); the whole macro at the crossings; the detector's and
  followers' own noise in the model. **Not drawn:** the bias, the AC
  couplings (their bottom plates are estimated on their schematics), the
  output followers and the top (no floor plan of the whole macro).
