# DROSQ design notes

Each design failure met on the way: what failed, its cause, its fix. Figures are
from the schematic at the corner named, run with `signoff sim signoff/drosq.toml
BENCH --corner CORNER` unless a note says otherwise.

## IF chain (NAUTA1, NAUTA2, ACC)

- **Rail too high at ss_cold.** With the inverter PMOS wells at the rail, the rail
  sat at 1.46-1.55 V at ss_cold, leaving 0.07-0.16 V across the rail source.
  Cause: pfet_01v8's |Vgs| is 0.93-1.0 V even in weak inversion at ss, -20 C.
  Fix: wide devices at about 0.1 uA/um and the inverter PMOS n-well held at
  0.75 x rail by a res_high_po divider (about 0.3 V of forward body bias at
  ss_cold): the rail falls to 1.44 V, leaving 0.18 V (stage bench, ss_cold),
  still 0.02 V short of the plan's 0.2 V; listed as open.
- **Common-mode gain misread during sizing.** CM gain read -7 dB, then +5 dB after
  shrinking Inv3..Inv6. Cause: the bench's figure was not divided by the input
  amplitude, and the current-fed rail gives little CM feedback at 6 MHz. Fix: the
  ratio is taken properly; sizing keeps W3 + W5 about 1.1 W1.
- **False stage-2 loop gain of 0.96.** Cause: both stages' test currents were
  injected in one AC run, so stage 1's signal reached stage 2 amplified. Fix: one
  stage at a time.
- **Width ratios upset by finger width.** Inv5/Inv3 with unequal finger widths did
  not follow their width ratio. Cause: narrow-width threshold shift. Fix: one
  finger width a stage; ratios by finger count.
- **NAUTA2 at a third of NAUTA1** would put its Inv3..Inv6 NMOS under the 15 um2
  that the mismatch budget needs. Fix: NAUTA2 at about 0.44 of NAUTA1, 45 uA rail.
- **Lower gain codes broken in the ac bench.** Cause: `$&v(vdd)` read after an AC
  analysis gives the AC magnitude (0), so the gain pins went to 0 V. Fix: the DC
  value is stored at the operating point.
- **Noise bench read wrong.** Cause: ngspice's noise1 vectors are in V/rtHz, not
  V^2/Hz; per-device contributions need pts_per_summary. Fix: read as such.
- **Stability row: samples read as latched.** 13 of 40 stage readings a corner read
  loop_gain 1 in the 20-sample mismatch run, with nominal L of 0.82-0.87. Cause:
  the plan's guard (outputs more than 20 mV apart read 1) fires on ordinary
  offset: the stage's DC differential gain is high and its output offset sigma
  is 14-23 mV. Fix: the stage bench measures each stage at its balanced operating
  point, with a bench-side DC servo (an integrator inert at 100 kHz) that nulls
  the differential output by a DC correction at the stage's inputs, as a trim
  would; it prints that correction as offset_mv. The 20 mV guard stays, on the
  servoed point. A stage whose true loop gain exceeds 1 still reads more than 1:
  in a scratch run outside the product, NAUTA1 with W5/W3 = 1.29 stayed balanced
  under the servo, Ydm was -80 to -126 uS and loop_gain read 1.33-1.41.
- **Middle gain step 4.4 dB** (code 10 to 01) at every corner, against 5..7 dB.
  Cause: NAUTA2's input capacitance, Miller included, changes with its code and
  loads NAUTA1's capacitance-limited output, so NAUTA1's gain rises as NAUTA2
  steps down (measured at 6 MHz, tt: NAUTA2's input is 540 fF + 5.8 uS a side at
  the top code, 241 fF + 1.4 uS with sel6 low, 107 fF + 0.36 uS with sel12 low).
  NAUTA1's own code moved ACC0's loss the same way, so steps 1 and 3 read 5.6 dB.
  Fix: each switchable segment has a series res_high_po + MIM dummy to vss,
  switched onto the input while the segment is out and held at vcm while it is
  in, sized from the measured differences (capacitance and Miller conductance):
  steps 5.90-6.25 dB at the three corners (ac bench).
- **The stage bench slowed to about 45 s a sample.** Cause: the DC sweeps for
  swing1db_mv solved the whole chain with the servo at every point. Fix: the
  servos are off during the sweeps, which stop at 20 mV a side.

## Detector, followers, bias

- **Capacitive common-mode tap with a hold resistor** (found by calculation). The
  plan's tap (two small MIMs to a midpoint held at vcm_ed through a high resistor)
  loses the 250 kHz common mode below its corner; with any resistor that fits,
  the rejection is about 10 dB. Fix: a compensated divider (equal res_high_po of
  about 500 kOhm, each shunted by 0.2 pF), flat from DC up; the midpoint's DC is
  the inputs' own, set by ACC2. The detector therefore has no vcm port.
- **Detector common-mode range.** With the hold nodes at 0.15 V, a 0.3 V CM tone
  pulled the replica hold node to 2 mV and the rejection was 11.4 dB. Fix: hold
  nodes raised to about 0.19 V (vcm_ed) and the follower widened (W 64 to 128) to
  keep the output at or under 1.2 V at ss_cold: 14 dB (ed bench, tt).
- **POR supply detector, first version** (a PMOS-limited lvt diode): in weak
  inversion the limiter never limited; the detector let go at 0.6 V and por_ok
  followed the supply. Fix: a new detector.
- **POR supply detector, second version** (an nfet detector against four long
  PMOS in series): below |Vtp| that pull-up was in weak inversion too and lost;
  release at about 0.9 V. Fix: the diode node drives an inverter, whose PMOS sees
  only one diode drop.
- **Power-down operating point failed at ss_cold.** With en low, a stack of six
  W=0.42 L=20 nfets made gmin and source stepping fail. Fix: L=15, and a pull-up
  that defines the diode node while en is low.
- **POR hold devices too weak at low vdd.** por_ok followed vdd up to 0.76 V. Fix:
  wider hold devices (W=2 L=0.15): 0.67 V.
- **ngspice traps in the benches:** min(a, b) of two scalars gave a wrong result;
  there is no atan2 (cph serves); vectors do not survive reset and a new
  analysis, so values are kept in variables; a save list hides v(vdd) unless it
  is listed.

## Sequencer and whole-macro simulation

- **Counter skipped counts on transistors at ff_hot** (fs never fell, ready never
  rose in the idd bench, while the RTL and the gate-level Verilog passed in
  Icarus). The flops changed state at the falling clock edge. Cause: the kit's
  SPICE netlists of the standard cells carry no junction areas and no wiring
  capacitance, so the flops' internal nodes were nearly bare and raced through;
  a tighter reltol (1e-4) hid it at a 2.4x cost in run time. Fix: every kit cell
  of the sequencer and the top is simulated from the kit's own layout, extracted
  with capacitance ([[cell]] entries with parasitics = "c"; tests/test_config.py
  checks that none is missed); with that, the counter counts 0 to 15 in order at
  ngspice's default tolerances (seq-only deck, ff_hot, 3 us).
- **Synthesis used low-power-flow cells** (lpflow_inputiso1p, lpflow_isobufsrc).
  Cause: abc maps to any cell of the Liberty. Fix: lpflow and probe cells are
  dont_use in synthesis, as in the flow's platform.
- **Whole-macro runs too slow for CI.** 14 us of the macro took 267 s (reltol
  1e-4), and the 16 MHz clock kept all 14 flops toggling for the whole run.
  Fix: a kit clock gate (sky130_fd_sc_hd__dlclkp_1) in the sequencer stops the
  flops' clock once ready_q is up; this also saves about 3 uA after ready. Still
  open: the 97.5 us symbols run takes about 60 minutes a corner on one core (a
  load of 8 runs on 8 cores), set by about 500 time points a microsecond that the
  clock's edges and the 7 MHz carrier ask for, over some 4,700 equations; CI
  misses its 30-minute aim.
- **Benches ran their transient twice.** Cause: in batch mode ngspice runs the
  .control block first and then the deck's own .tran, so a `run` in .control
  doubled the run. Fix: the symbols bench runs its transient only in .control;
  the idd bench has no .control and takes its figures with .meas.
- **Yosys's check failed** ("wire used but has no driver"). Cause: the kit cells
  were unknown, so their pin directions were missing. Fix: read_liberty -lib
  first.
- **False unknowns in Icarus.** Cause: Icarus 13's $isunknown on a concatenation
  returned 1 for known bits. Fix: test the XOR reduction against 1'bx.
- **Order-dependent failures in the Icarus bench.** Cause: inputs changed in the
  same time step as a clock edge or a sample. Fix: inputs change at least 5 ns
  from any edge; sampling is 2 ns after each edge.
