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
- **Stability row: samples read as latched** (first landing). 13 of 40 stage
  readings a corner read loop_gain 1 in the 20-sample mismatch run: the plan's
  guard (outputs more than 20 mV apart) fired on ordinary offset, since the
  stage's DC differential gain was high and its output offset sigma 14-23 mV.
  The first landing then measured each stage at an operating point balanced by
  an ideal bench-side DC servo. The review of that landing (D1) ran the bench
  without it: at the macro's own operating point NAUTA2's common-mode gain
  exceeded 0 dB in 7 of 19 samples at ss_cold. The servo is gone; the fix is in
  the circuit (next notes).
- **Large DC differential gain amplified each stage's own offset** (D1).
  Without a servo, DC differential gain was 22-32 dB, the outputs split by up
  to 67 mV, and NAUTA2's common-mode gain reached +4.96 dB (ss_cold, 20
  samples). Cause: the cross-coupled pair regenerates at DC too. Fix: the pair
  is AC-coupled: each of Inv4/Inv5's gates is fed through a MIM (10 pF NAUTA1,
  6 pF NAUTA2) and held at DC on its own output through a res_high_po of
  2.1-3.2 MOhm, so at DC the pair acts like Inv3/Inv6 (corner about 14 kHz, far
  under 6 MHz); fs switches tie those gates to the outputs during fast-settle.
  DC differential gain is now -1.3 to -2.0 dB, splits at most 2.2 mV, and the
  pair cannot latch at DC (stage bench, 20 samples at every corner).
- **Gate bias from vcm doubled the loop-gain spread.** Biasing the
  AC-coupled gates from vcm gave loop gain 0.85-1.10 around a nominal 0.96
  (ss_cold, 20 samples). Fix: each gate is biased from its own output, which
  halved the spread and the splits.
- **NAUTA2 common-mode gain +1.9 dB at tt with no mismatch.** Cause: its
  2-finger replica sat about 13 mV off the inverters' trip point (the kit's
  edge effect on a 2-finger device): the input inverters drew 3.0 uA through
  the NMOS against 2.1 uA through the PMOS, and the current-fed rail turned the
  imbalance into common-mode gain. Fix: a 4-finger replica: -1.29 dB.
- **Common-mode gain spread about +-1.2 dB under mismatch, outputs balanced.**
  Cause: an undecoupled rail cancels the PMOS share of each inverter's
  transconductance from the common-mode response, so that response follows each
  inverter's PMOS/NMOS balance (about 1.5% per mV of trip offset). An ideal
  1 nF on the rail (scratch run) gave -2.09 to -1.23 dB, confirming the cause.
  Fix: MIM from rail to vss, 40 pF in NAUTA2 and 60 pF in NAUTA1 (40/20 pF
  gave -0.92 dB worst, 60/30 pF -1.14): worst -1.15 dB (ss_cold, sample 7).
- **Gain budget (D3): only current bought gain.** The stages' outputs are
  capacitance-limited, and both their speed and their loop-gain spread scale
  with area. Tried and rejected: NAUTA2 1.43x larger (37.7 dB at ff_hot);
  NAUTA2's NMOS doubled (loop-gain sigma 0.032 to 0.026, but 37.6 dB and a
  5.27 dB middle step); NAUTA1's PMOS 1.5x wider (noise unchanged, gain
  -0.5 dB); a larger NAUTA2 replica (no change in spread); ACC0 at 40 pF
  (+0.13 dB). Kept: rails 100 to 138 uA (NAUTA1) and 45 to 66 uA (NAUTA2),
  ACC0 26 pF, ACC1 and ACC2 15 pF: gain 39.12 dB at ff_hot, noise 13.38
  nV/rtHz at ff_hot. The chain now draws about 229 uA at tt (ac bench
  operating point, reference excluded), over the plan's 220 uA cap and under
  the 300 uA row; NAUTA2 at 57 uA would meet the cap at about 38.6 dB at
  ff_hot (estimated, not run), and the gain margin was kept for the drawn
  stages' added capacitance.
- **Power-up slowed when the bias was trimmed.** Cutting the bias diodes from
  5 and 3 units to 2 (-4 uA), with a smaller NAUTA1 replica, left the rail and
  vcm1 far from final when fs fell. Fix: bias and replica as before.
- **Noise bench failed on the drawn stages.** Its contributor lines named
  NAUTA1's devices, which the extraction renames: the undefined vectors voided
  the run. Fix: the bench prints the source's and ACC0's resistors' shares
  and the chain's (the rest); the total is unchanged.
- **The drawn stages lost 2.5 dB of chain gain.** Extraction puts 150 fF
  (NAUTA2) and 250 fF (NAUTA1) on each output, against 10 fF estimated, and
  the outputs are capacitance-limited with 1/(1-L) gain: each stage's gain
  fell 12-13% (block rows nauta1_gain, nauta2_gain). Chain gain at ff_hot:
  39.12 dB schematic, 36.58 dB extracted (`signoff sim signoff/drosq.toml ac
  --corner ff_hot`): the row (36 dB) is met with 0.58 dB, the plan's budget
  (39 dB) is not. A first floor plan lost 16-19%; separating the output
  tracks with quiet nets brought it to 12-13%. Open: shorter output wiring,
  or more rail current (the active current has about 70 uA of room under the
  300 uA row).
- **The one-row floor plan loaded the outputs, and its two-row redraw made the
  chain's transients 10 to 40 times costlier** (review of the drawn core, G3).
  Cause of the load: each output ran on tracks the length of a one-row array,
  over the device strips' full-length metal1 and under the rail MIM's vss
  plate, and on to a MIM column at the far end: NAUTA1's outp carried 110 fF to
  vss, 76 fF to the rail, 21 fF to outn. Fix, now drawn (layout/nauta.tcl): two
  rows mirrored about one n-well (the one-row order cut at its centre and
  stacked, so every pair keeps its centroid), the rail MIM beside the array,
  metal1 on each strip only where its track runs, and the coupling MIMs above
  and below the array's centre on one metal3 spine per output; cmo, the pair
  resistors' own net, crosses on a metal3 spine between the two output spines.
  Wiring on each output besides its coupling MIM: NAUTA1 251-263 to 122-128 fF,
  NAUTA2 154-164 to 74-79 fF (table). Chain gain at 6 MHz (bench ac, band-pass
  chain) 39.53, 41.23, 37.07 dB at tt, ss_cold, ff_hot against 38.91, 40.54,
  36.54; NAUTA1 63,022 um2, NAUTA2 39,359 um2, DRC 0 and LVS match (the blocks'
  own configurations).
  The cost: the chain bench interferer at tt took 22 minutes of one core for
  the 11 MHz interferer against 24 s, and the 1 MHz one stopped at signoff's
  30-minute limit (phase error 0.255 deg at 11 MHz, against 0.072 on the same
  extraction with Sparse, below). On 0-20 us of its deck: 20,554 time points,
  4,799 rejected, 677,731 iterations, 352 s, against 2,065, 8, 6,616 and 3.5 s.
  Not the circuit: the largest loop gain of NAUTA1 moved from 0.861 to 0.864
  (stage bench, tt), the stages' outputs carry no tone above 15 MHz that the
  one-row run lacks, the ring-down after fast-settle decays with no ring (a
  slow tail, 0.46 to 0.24 mV over 1.4 us, from a larger kick), and the same
  deck with no signal ran at about the one-row cost. Newton's iteration failed
  at ordinary steps (0-7 us of the deck: 2,807 points, 544 rejected, 82,247
  iterations); it went back to 6-22 rejected points and 750-870 points with
  abstol at 1e-10 instead of 1e-12, with ngspice's Sparse solver instead of
  KLU, with XSG4/XSG5's gates on vss or fs held low from the start, or with
  drain and source of one merged transistor (XN1Aa) swapped; trtol 70, gear,
  gmin 1e-10, vntol 1e-5 and Rfs at 5 Ohm or 50 kOhm did not help, and the
  one-row extraction ran alike with the same swaps. The solver reuses, step
  after step, the pivot order of its first factorization, taken while fs is
  high and XSG4/XSG5 tie the pair's gates to the outputs; when fs falls those
  entries drop by many decades, and on the two-row matrix KLU's order (Sparse's
  differs) left the solve short of the 1 pA current tolerance (the likely
  cause: no pivot is printed). Any perturbation of the matrix moved it, which
  is why bisection of the first two-row cut's capacitors cleared it with
  unrelated groups. Fix: the interferer bench on Sparse: 53.7 s for both
  interferers (one-row on KLU 48.3 s; on Sparse 20 s against 16 s for the
  1 MHz one), 10 rejected points over 97.5 us; phase error 0.135 and 0.072
  deg, tone 28.2 and 17.1 mV, settle 10.75 us (one-row: 0.143, 0.073, 27.1,
  17.6, 10.75); at ss_cold and ff_hot 21-25 s a run, phase error 0.055-0.307
  deg, settle 10.75-13 us. Sparse's order is no proof against the same kind
  of luck, so the bench's cost is worth watching. The whole-macro benches keep
  KLU: symbols over 0-8 us took 79 s with 719 rejected points on the two-row
  plan against 78 s on the one-row (the sequencer's clock edges); idd, modes
  and the rest of symbols not run (CI runs them). NAUTA2's block row read
  13.02 V/V at ss_cold on the two-row plan, over its 12.7 ceiling (one-row
  12.41); with the rail at 88 uA (below) its window became one per corner
  (signoff/drosq_nauta2.toml says why).

  Output capacitance by neighbouring net, fF (tools/netcap.py on Magic's
  extraction, build/extracted/drosq_nauta*.spice, present netlists; "wiring"
  leaves out the output's own coupling MIM plate, 428-439 fF in NAUTA1, 258-266
  in NAUTA2):

  | output | floor plan | vss | rail | other output | other gate | nw | inputs, segment gates | cmo | wiring |
  |---|---|---|---|---|---|---|---|---|---|
  | NAUTA1 outp | one row | 109.5 | 76.3 | 20.6 | 12.7 | 10.9 | 18.9 | 0.5 | 250.6 |
  | NAUTA1 outp | two rows | 31.1 | 28.0 | 22.3 | 11.5 | 8.9 | 17.3 | 2.6 | 121.6 |
  | NAUTA1 outn | one row | 112.8 | 75.1 | 20.6 | 13.9 | 12.7 | 20.4 | 4.5 | 262.6 |
  | NAUTA1 outn | two rows | 30.6 | 34.1 | 22.3 | 10.2 | 9.5 | 19.5 | 2.0 | 128.3 |
  | NAUTA2 outp | one row | 74.1 | 41.2 | 13.9 | 7.3 | 6.9 | 10.2 | 0.4 | 154.4 |
  | NAUTA2 outp | two rows | 19.6 | 13.7 | 16.2 | 6.6 | 5.5 | 9.7 | 2.4 | 73.7 |
  | NAUTA2 outn | one row | 76.4 | 40.5 | 13.9 | 8.3 | 8.2 | 11.2 | 3.5 | 163.5 |
  | NAUTA2 outn | two rows | 19.5 | 18.5 | 16.2 | 5.5 | 6.2 | 10.9 | 1.9 | 78.9 |
- **Gain bought back with NAUTA2's rail current (G3).** Both stages'
  outputs are capacitance-limited, so a stage's gain at 6 MHz goes with its
  transconductance, and in weak inversion that goes with its current. Runs
  (bench ac, extracted stages, nominal; the vbp lines' mirror multiplicity
  changed in drosq_bias, the stages' 138 and 66 source units unchanged):
  NAUTA1 138 to 166 uA (6 uA into its 5-unit diode): ff_hot 37.48 dB, +0.94;
  the chain's current +28 uA; NAUTA1's rail source headroom at ss_cold fell
  from 0.20 to 0.186 V. NAUTA2 66 to 88 uA (4 uA into its 3-unit diode):
  NAUTA2's gain +1.7 dB, chain 40.53 / 42.00 / 38.15 dB (tt, ss_cold,
  ff_hot), 37.89 dB at the fast, hot, 1.62 V crossing (`signoff sim
  sweeps/crossings.toml ac --corner ff_hot_lv`), for +22 uA (chain 251.6 uA
  at tt, bench ac); NAUTA2's headroom at ss_cold 0.177 V, with psrr at
  ss_cold 57.4 dB unchanged (20 samples), cm_gain worst -0.94 dB, stability
  worst 0.908 (mean 0.878, sigma 0.012, mean + 4 sigma 0.925), noise 10.99
  nV/rtHz (ss_cold). Kept: NAUTA2 at 88 uA. NAUTA2's stage costs less current
  per dB (its 66 uA against NAUTA1's 138) and adds little noise, and the
  active current stays 48 uA under the 300 uA row.
  Then the undrawn couplings' bottom plates, estimated on the ACC schematics
  (203 fF a side in ACC0, 117 fF in ACC1 and ACC2, NAUTA1's extracted MIM
  scaled by area; the kit's MIM model has none), took 0.56 dB more: at 6 MHz
  the 15 pF nearly ties its plates, so the plate loads the driving stage's
  capacitance-limited output on either side. Chain 39.97 / 41.39 / 37.63 dB
  (tt, ss_cold, ff_hot), 37.36 dB at the fast, hot, 1.62 V crossing (bench
  ac), on the one-row plan: the aims met by 0.13 and 0.36 dB. These runs were
  on the one-row plan; with the two-row plan the CI run's figures stand in the
  datasheet.
- **Active current 229 to 254 uA (design review G3, G2).** The review asked
  that the active current at tt not rise above 229.3 uA unless these notes
  say why. It rose by 24.7 uA (bench idd, tt: 253.9 uA): NAUTA2's rail 66 to
  88 uA (+21.4 uA, sweeps/currents.sp) for gain at 6 MHz on the drawn stages
  (above); drosq_bias +3.2 uA (14.3 to 17.5 uA: vcm_ed's buffer) for settling
  at the bottoms of the ranges. The followers' well sinks take their 1 uA out
  of the followers' own 5 uA sources, no supply current. ACC0's fast-settle
  reference (16 uA) runs only while fs is high (3 us of each wake-up); with it
  on all the time the active current read 269.7 uA. The row allows 300 uA.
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
- **The stability row stopped seeing the pair once its coupling moved up**
  (design review G10). The stage bench read L only at 100 kHz, 300 kHz and
  1 MHz. With the pair resistors cut to l = 110 (NAUTA1) and 250 (NAUTA2),
  candidates for a band-pass IF (time constant about 1-1.4 us), L rises
  through 0.1-3 MHz and is largest at 12-19 MHz in NAUTA1 and flat from 10 MHz
  to past 30 MHz in NAUTA2: at ss_cold, 20 samples, extracted stages, the old
  reading gave worst 0.857 where the largest L is 0.902. Fix: the bench reads
  L at 26 points from 95 kHz to 30 MHz (6 MHz among them) with the Ydm guard
  at each, and adds a ring-down after fast-settle (late over early envelope;
  ratio >= 1 reads loop_gain at least 1). With the resistors as drawn the new
  reading is higher too: worst 0.933 at ss_cold (sample 6, against 0.926),
  mean 0.905, sigma 0.015 (the pair's L there also peaks at 12-15 MHz).
  Open: NAUTA1 with Inv5 12% wider, the review's test case, reads 0.902 (tt)
  and 0.918 (ss_cold) nominal and decays (ratio 3e-7, 2e-6); worst of 20
  samples 0.930 and 0.951, so the locked row (0.95) misses it at ss_cold by
  0.001 without reading 1 (`make -C sweeps ringdown`). 12% wider moves L by
  about 5%: the pair's loop is the product of both halves, and the rail's
  fixed current divides by width. The bench reads 1 and rings up from about
  35% wider at tt (L 1.005, ratio 1.7); at ss_cold 30% wider reads 1.015 from
  its real parts and still decays (ratio 0.61). With these resistors each
  stage's resonance (Im Ydm = 0), where it would ring and where NAUTA2's gain
  peaks, is at 2-4 MHz, below the IF. (These runs were on the candidate
  resistors of the first band-pass trial, gate to the other output; the kept
  circuit, to cmo at l = 30 and 55, reads at tt 0.861 for NAUTA1, largest at
  15 MHz, 0.844 at 6 MHz, and 0.841 for NAUTA2, ring ratios under 2e-7; its
  wider copies are in sweeps/ringdown-results.md.)

## Band-pass chain (design review G1, G2, G9)

Runs in this section: `signoff sim` of the benches named, NAUTA1, NAUTA2 and the
detector from their extracted layouts (the pair resistors patched into the
merged extraction for the trials; the committed values re-drawn and
re-extracted), the other blocks from their schematics. "Shape" is the chain's
gain (source EMF to detector input, top code) from an `ac dec 40` sweep.

- **The chain peaked near 600 kHz** (48.6 dB at tt, 3 dB down at 2.5 MHz), so
  an interferer 5 MHz below the IF got about 10 dB more gain than the signal.
  Bench interferer (new, the chain with detector and followers on its real
  bias, no sequencer), old chain at tt, CW interferer at 1 MHz at -4 dB SIR:
  tone 0.78 mV against 19.1 mV with the interferer at 11 MHz, phase error
  10.2 deg, settle 31.5 us. Cause: the cross-coupled pair's coupling (XC4 with
  2.1-3.2 MOhm, corner ~14 kHz) regenerates from 20 kHz up, and the output
  capacitance sets the roll-off. Fix, in three trials below: the pair
  resistors at ~28 kOhm (NAUTA1) and ~51 kOhm (NAUTA2), tau ~0.3 us, so the
  pair's phase lead makes it look inductive near the IF.
- **First trial: the pair resistors shortened where they were (gate to the
  other output).** Sweeping l from 2310/3520 down to 50/80 um moved the peak up
  to 3-4.5 MHz, but the 6 MHz gain fell (tt: 37.94 dB at 2310/3520, 37.18 at
  80/150, 35.58 at 60/100; ff_hot 35.2 at 90/170) before 1 MHz fell 15 dB under
  it. Cause: the resistor spans the two outputs' opposite swings (at 6 MHz g4
  follows outp through XC4 while XR4's other end is on outn), so it loads each
  output by about 2/R: 22 uS at 92 kOhm against the output's 60-100 uS
  (Re(Ydm) at 6 MHz rose from 67 to 99 uS, from injected-current AC runs).
- **Second trial: the pair resistors to vcm** (the replica's trip point, an AC
  ground). Shape at tt with l = 30/55: 6 MHz 39.85 dB (+1.9 dB), 1 MHz 16.5 dB
  under it, 3 MHz level with it; ff_hot 37.39 dB. But the chain bench at
  ss_cold, 4 mV, no interferer, settled at 23.25 us (the old chain: 11.0):
  NAUTA1's 6 MHz output grew from 14 to 41 mV between 5 and 29 us. Cause:
  Inv4's gate then sits at vcm while Inv3's sits at its own output, so a
  common-mode offset of the outputs from vcm moves gm3 against gm5 and so the
  loop gain; ACC0's coupled node had been left 18 mV under vcm1 when
  fast-settle fell (vcm1 was still rising: the replica charges both 26 pF
  nodes through the switches, 516 mV at 4.2 us, 537 at 4.3 us), and drained
  away with ACC0's 7.7 us.
- **Third trial, kept: the pair resistors to cmo**, the outputs' own common
  mode, the midpoint of two ~300 kOhm res_high_po (XRD1, XRD2) across the
  outputs. cmo is a virtual ground in DM, so XR4 and XR5 load no output; at DC
  each gate sits at the outputs' common mode, as Inv3's and Inv6's do, so the
  loop gain keeps to its device ratios. XRD costs 3.4 uS an output: 39.07 dB at
  tt against 39.69 on vcm (l = 1000: 39.42 dB, but a common-mode time constant
  of 10 us, and a 60 mV code-00 input settled 2.5 us later). ACC0's bias went
  from 282 to 74 kOhm (l = 80, 2 us): the ss_cold case settles at 11.0 us (cmo
  alone: 18.5 us; vcm with the faster ACC0: 15.25 us). Noise at ff_hot 13.94
  nV/rtHz (was 13.53; ACC0's resistors 1.75 of it, was 0.89). Shape on the
  drawn stages before their redraw: 6 MHz 38.91/40.54/36.54 dB (tt, ss_cold,
  ff_hot; was 37.94/39.03/36.33), 1 MHz 15.9/14.6/16.7 dB under it, 5 MHz
  +1.4/+1.8/+1.1 dB, 7 MHz -1.7/-1.9/-1.5 dB, 11 MHz -8.3/-8.8/-7.6 dB
  (bench ac). The interferer rows at -4 dB SIR: 0.28-0.85 deg at the three
  corners (bench interferer); the 1 MHz interferer's tone 31.6 mV at tt.
- **11 MHz is 8 dB under 6 MHz, not 15.** Each stage is a second-order
  band-pass of low Q (the resonance's conductance is the pair's (1 - L) G
  plus XRD), and two of them cannot fall 15 dB at 11/6 of the centre while
  keeping 5 and 7 MHz within 1.5 dB (7 MHz already reads -1.5 to -1.9 dB). The
  upper interferer costs tone, not phase: at tt the phase error stays within
  10 deg down to SIR -20 dB above and -18 dB below (`make interferer`,
  sweeps/interferer-results.md). Listed as an aim not met.
- **Moving the peak up to 6 MHz costs gain (shape, second attempt).** With
  NAUTA2 at 88 uA (G3, above), the pair resistors shortened on both schematic
  and extraction (bench ac, nominal; 6 MHz gain, then 5, 7 and 11 MHz
  relative to it, at tt / ss_cold / ff_hot): l = 30/55 (kept) 40.53 / 42.00 /
  38.15 dB, 5 MHz +1.27 / +1.66 / +0.87, 7 MHz -1.62 / -1.85 / -1.37, 11 MHz
  -7.9 / -8.5 / -7.2; l = 25/45: 40.12 / 41.77 / 37.51 dB, 5 MHz +0.80 /
  +1.28 / +0.34, 7 MHz -1.39 / -1.69 / -1.07, 11 MHz -7.5 / -8.2 / -6.6;
  l = 22/40: 39.69 / 41.49 / 36.90 dB, 7 MHz -1.19 / -1.53 / -0.83, 11 MHz
  -7.1 / -7.9 / -6.1. A shorter resistor moves the pair's phase lead up with
  the peak, but it also loads g4, g5 more, so the regeneration at 6 MHz falls
  (each stage -0.2 dB per step) and 11 MHz rises towards 6 MHz: the 5-7 MHz
  flatness is bought with the gain margin and the upper interferer. Not
  kept; the 5-7 MHz aim stays open by 0.2-0.4 dB at ss_cold.
- **Slow states left after fast-settle at ss_cold** (chain bench, diagnostic
  runs saving the blocks' DC and 6 MHz levels in 4 us windows):
  (1) vcm_ed charges ACC2's two 15 pF nodes through the fast-settle switches
  from a 2 uA source, so it reaches 0.72 V only ~20 us after pon, and the
  detector's gates and hold nodes follow (gp 438 to 689 mV between 5 and
  29 us); (2) with a large input (code 00, 126 mV) NAUTA1's rail and vcm1 move
  by ~100 mV once fast-settle lets the full signal in, and settle through the
  replica-bias loop (input common mode -> rail -> replica -> ACC0's resistor ->
  input common mode; loop gain ~0.8), about five of ACC0's time constants.
  Settle of code 00 at 126 mV, 7 MHz, ss_cold: 19.0 us (chain bench; the
  review's whole-macro run of the old chain: 22.75 us); ff_hot 10.75 us.
  Folding ACC2 into the detector's own coupling (design review G6: the
  detector's bias node vb fed from vcm_ed instead of from the inputs, ACC2
  removed; trial on patched netlists, not drawn) gave 7.5 us for the 4 mV case
  at ss_cold (11.0 with ACC2) but left code 00 at 126 mV at 19.0 us.
- **Loop gain, its spread and the 6 MHz gain (design review G4).** Over the
  CI run's 20 samples the largest L (0.1-30 MHz) reads mean 0.875, sigma
  0.0104 at ss_cold (0.860 and 0.0085 at tt): mean + 4 sigma 0.917, 0.033
  under the 0.95 limit (tools/rowstats.py; the datasheet's mismatch table).
  The band-pass did not change the devices, so the spread is the devices'
  (the old reading's 0.023 at ss_cold took L at 100 kHz-1 MHz, on the
  pair's corner). What the room is worth, by the hand relation DM gain =
  gm1 / ((gm3 + go)(1 - L)), not run: the 0.033 up to the edge is about +2 dB
  a stage at 6 MHz, where the stages are limited by their output capacitance
  as much as by 1 - L, so less; a copy with NAUTA1's Inv5 12% wider reads L
  0.904 nominal at tt (make ringdown), which puts the mean + 4 sigma near the
  limit. Not taken: the gain row holds at 36.54 dB and the next drawn blocks
  load the same outputs.
- **Range ends miss the settle aims (design review G2, G5), three attempts.**
  `make modes` (sweeps/modes-results.md): 18 of 32 range-end runs on the
  chain miss settle <= 16 us or ready >= 2 us after it, all at ss_cold or at
  the bottom of the codes with NAUTA2 at -12 dB; the whole macro agrees:
  code 00 at 126 mV, ss_cold, settles at 19.0 us with ready 0.14 us after it,
  the top code at 0.16 mV at 20.5 us, 1.36 us after ready (the modes row
  missed). Two mechanisms. (1) At the bottom of codes 01 and 00 the tone is
  8-60 uV, and the outputs' differential DC still drifts by 0.1-0.3 mV over
  the preamble as the detector's bias settles (the likely cause, not run
  apart: main and replica gates follow the common mode through different
  lags, 280 kOhm into 3 pF against the replica tap's 500 kOhm into ~30 fF); a drift of 0.02 mV/us puts about the
  tone's own size into a one-period fit, so the 1 dB window is left only at
  26-31 us. (2) At the top of the range at ss_cold NAUTA1's rail and vcm1 move
  by ~100 mV once fast-settle lets the full signal in and settle through the
  replica-bias loop, and the outputs' DC rises to 1.22-1.28 V (over the
  1.2 V window). Attempts: (a) the band-pass pair and ACC0 at 2 us (this
  section): code 00 at 126 mV, ss_cold, from the review's 22.75 to 19.0 us;
  (b) ACC2 folded into the detector (patched netlists): 4 mV at ss_cold from
  11.0 to 7.5 us, code 00 at 126 mV unchanged, code 00 at 0.4 mV 20.75 us;
  (c) vcm_ed's source at 6 uA instead of 2 (XP5, XN5 m = 6, XR5 l = 30;
  chain bench, ss_cold, 7 MHz): code 00 at 0.32 mV 31 us (unchanged), at
  126 mV 19.0 us (unchanged), the top code at 0.16 mV 16.25 us (16.5).
  Not kept. Open: a replica tap whose lag matches the gates', and a
  common-mode reference for NAUTA1's input that does not ride the rail.
  Mechanism (1) is mended in the next item.
- **Slow settling at the bottom of codes 01 and 00** (mechanism (1) above;
  chain bench, code 00 at 0.32 mV, 7 MHz: settle 31.0 us at ss_cold, 30.75 us
  at ff_hot, tone 33 and 13 uV). Cause, from copies of the deck saving the
  inner nodes: the slow node is the common mode of ACC2's outputs and, behind
  it, of the detector's gates. vcm_ed came from a diode fed with 2 uA, which
  cannot charge ACC2's two 15 pF and the detector's bias network within
  fast-settle: at its end (4.25 us, ss_cold) vcm_ed stood at 0.54 V and
  ACC2's outputs at 0.52 V against 0.71 V, and then crept up through ACC2's
  141 kOhm and the diode's ~110 kOhm into ~36 pF (~8 us); the detector's bias
  node vb (250 kOhm into its 4.1 pF and the couplings' 6 pF) adds a mode of
  3-4.5 us. The gates' common mode (4 us means) rose from 0.47 V (5-9 us) to
  0.63 V (15-19 us) and 0.70 V (31-35 us). The ramp reaches the output
  difference through the replica tap: mid lags the gates' common mode by
  15-20 ns (0.53 mV behind at 26 mV/us; the replica gates load it with
  60-80 fF, not the ~30 fF once estimated), edn follows mid, and edp - edn
  moved by 0.28 mV over the preamble. Shown apart on the copies (code 00, no
  carrier, ss_cold; the drift's share of a one-period fit at 13 and 15 us):
  19.2 and 14.4 uV as drawn, 3.2 and 1.8 uV with the tap's resistors a tenth
  as long. Fix: (a) vcm_ed buffered in drosq_bias (a second lvt diode stacks
  one Vgs on the level, an lvt follower at the same density and Vsb takes it
  off, 2 uA sink from vbn_ed): the line is ~17 kOhm instead of ~110 and
  sources what fast-settle asks; (b) the tap at ~250 kOhm (l = 270): half the
  lag; (c) the replica's hold cap 0.27 pF under the main one (XCN 45 x 42),
  so that edn follows its gates sooner by what is left of the lag. The hold
  lag scales with nUt and the tap's with the resistor, so the match is split
  between ss_cold (under) and ff_hot (over). After: 15.0 us at ss_cold and
  11.0 us at ff_hot (tone 36 and 14 uV); every bottom of a range settles within
  11.0-15.25 us at both corners, 5 and 7 MHz (range ends: 8 of 32 runs miss,
  was 18; the 8 are the tops at ss_cold, mechanism (2)); on the whole macro
  the top code at 0.16 mV settles at 11.25 us at ss_cold (20.25 us, ready
  1.11 us before it) and 10.75 us at ff_hot (12.75). Tried on the copies
  (code 00, 0.32 mV, 7 MHz): (d) buffer, 0.6 pF trim and ACC1/ACC2's
  resistors at 100 kOhm: ff_hot 11.0 us, but 100 kOhm cost a quarter of the
  tone at ff_hot (10.9 against 14.3 uV; NAUTA2's output impedance at
  -12 dB); (e) buffer and a 0.87 pF trim with the 500 kOhm tap: ff_hot
  18.25 us (over); (f) the same with 0.6 pF: ff_hot 11.0 us,
  ss_cold 16.75 us (under); (g) tap and trim without the buffer: ss_cold
  17.0 us, ff_hot 14.75 us. Costs: the tap's load takes 0.2 dB of the chain's
  gain (ac: 37.93 against 38.15 dB at ff_hot) and 2.5-5% of the smallest
  tones; the buffer 2 uA. Side effects: the detector's common mode now
  settles within the preamble, so the outputs' DC at ss_cold reaches its
  steady 1.176 V by then (it read 1.157 V at 33 us before; the ed bench's
  steady level is 1.179 V, 1.187 before) and the tops at ss_cold read
  1.24-1.31 V (1.22-1.28); and the chain's own gain settling, which the slow
  detector used to hide, shows in the 4 mV case at ss_cold: the carrier at
  ACC2's output falls 13% between 7 and 15 us in both versions (likely
  NAUTA1's vcm1, which settles over the same time; not run apart), and
  settle reads 11.5 us (11.0) without and 15.0 us
  (10.75) with the -4 dB interferer at 1 MHz (whole macro, symbols bench:
  11.25 us, 11.0 before; tt 7.0 us, 10.75 before). The 250 kHz common-mode
  rejection rose from 19.5-20.0 to 23.9-24.7 dB (ed bench) and at the
  crossing ss_cold_rclow from 18.1 to 21.0 dB, the tap now tracking.

- **The top of each range settled late at ss_cold because NAUTA1's input bias
  came up through the replica loop** (the slow state (2) above, corrected).
  Diagnostic copies of the chain bench (build/, not kept) saving ACC0's nodes,
  vcm1 and NAUTA1's rail showed that the signal was not what moved them first:
  at ss_cold vcm1 was 223 mV when fast-settle fell at 4.25 us (540 mV at rest),
  in the 4 mV case as well as at 126 mV. NAUTA1's replica charged both 26 pF
  coupled nodes through the switches while Inv1's gates, held at that low vcm1,
  pinned the rail low (1.18 V against 1.28-1.42 V), so the replica had little
  current to charge with; the rest came after fast-settle through the loop of
  gain ~0.8 (input common mode -> rail -> vcm1 -> ACC0's 74 kOhm), over about
  10 us, and the top-of-range tone rose with it (38 to 52.6 mV from 5 to 25 us;
  code 00, 126 mV, 7 MHz). The 4 mV case's bias drifted as long, but its tone
  came within 1 dB by 11.0 us. Fix: ACC0's
  resistors and fast-settle switches on a reference of its own (drosq_acc_in
  vref): a replica of NAUTA1's inverters at NAUTA1's current density (24 pfet
  fingers of 5 um, 16 uA from vbp1, its well at 0.65 x its rail as NAUTA1's),
  so it sits at NAUTA1's trip point at rest (operating point: 538.0 against
  539.5 mV ss_cold, 482.7/482.9 tt, 420.4/419.0 ff_hot) without riding NAUTA1's
  rail, and charges the two nodes within fast-settle (vref 536 mV 0.25 us after
  fs falls at ss_cold, 538 at rest). Chain bench, 7 MHz,
  ss_cold, top of each range, before -> after: code 00 at 126 mV 19.0 -> 14.5
  us, 01 at 126 mV 22.75 -> 14.25, 10 at 126 mV 18.5 -> 14.75, 11 at 100 mV
  17.75 -> 14.5; at 5 MHz 14.25-15.0; ff_hot 10.25-11.0. The whole macro
  (sweeps/modes.toml, case top00, ss_cold): settle 14.5 us, ready 4.64 us after
  it (was 19.0 and 0.14). The bottoms of codes 11
  and 10 gained too (16.5 -> 13.0, 17.0 -> 13.0 us); codes 01 and 00 at 0.16
  and 0.32 mV stayed at 31 us in this trial (mechanism (1), the detector's drift,
  mended in the item before on a copy without this change). The 4 mV
  case at ss_cold moved from 11.0 to 11.5 us (chain bench and bench symbols;
  tt stays at 10.75): vref still climbs ~20 mV after fast-settle and the
  nodes follow with ACC0's 2 us; with 24 units (W=180) it read 11.25 us for
  8 uA more, not kept. With the large input NAUTA1's rail now falls by ~0.26 V (1.14 V
  against 1.42 V at rest) while its input common mode stays put; the tone at
  the top of the range grew (code 00 at 126 mV: 52.8 -> 71.5 mV at ss_cold).
  Cost: 16 uA (idd_chain 251.6 -> 267.5 uA at tt, bench ac; idd_active
  267.5 uA at tt, bench idd, with NAUTA2's rail at 88 uA), about 2.8 pF of
  MIM and a 1.37 MOhm well divider of res_high_po in ACC0. Gain moved by at
  most 0.07 dB, the steps by 0.01 dB, noise by 0.05 nV/rtHz and psrr by 0.03 dB
  (benches ac, noise, psrr, nominal, three corners); psrr worst of 20 samples a corner 58.8 dB
  (ss_cold). Bench stage at ss_cold, 20 samples, before -> after: cm_gain
  worst -0.94 -> -0.77 dB, loop gain worst 0.908 -> 0.907. (Changed since:
  the resistors went back to vcm1 and the reference runs only while fs is
  high; see the item on NAUTA1's common-mode gain below.)

- **Range ends after the fixes (design review G2, G5).** With ACC0's
  fast-settle reference, vcm_ed's buffer, the matched replica tap and the
  followers' wells together (`make modes`, sweeps/modes-results.md, commit
  9e70acd): 0 of 32 range-end runs on the chain miss an aim (settle
  7.0-12.5 us, ready 6.6-12.1 us after it, outputs 0.79-1.15 V), and every
  whole-macro case meets ready after settle (code 00 at 126 mV, ss_cold,
  7.25 us; the top code at 0.16 mV, ss_cold, 10.75 us). Together the fixes
  settle faster than each did alone on its own copy (a 1 mV carrier at
  7 MHz, ss_cold, whole macro: 7.5 us, against 11.25 us before them; the
  4 mV case read 11.25-11.5 us with either fix alone): likely each removed
  one of the two slow states that the other's trial still carried (not run
  apart).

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
- **Common-mode rejection missed at ss with low passives** (crossings, make
  -C sweeps crossings): 11.5 dB (ss, 1.62 V, -20 C, res and cap low) and
  11.7 dB (the same at 1.98 V) against the 12 dB row, extracted detector.
  Cause: the hold nodes sit at vcm_ed minus a follower's Vgs, 0.15-0.2 V
  (0.152 V at res low); a 0.3 V common-mode tone swings them by about 0.23 V,
  and at its troughs every tail runs out of drain voltage and both hold nodes
  are pinned near 0 V, so edp - edn dips from 73 to 12 mV for a quarter of
  each period. The rejection tracked the hold level at every corner. Raising
  the level was out (out_dc_high already 1.19 V at ss_cold). Fix: each input
  drives its follower's gate through 3 pF of MIM, the gate held through
  280 kOhm at vb, a quiet copy of the inputs' DC (500 kOhm from each input,
  4.1 pF to vss): the gates get about 70% of the 250 kHz common mode and the
  troughs stay clear; the replica's tap moved to the gates. 21.7-26.3 dB at
  the three corners and all six crossings (extracted); the tones fell 2-5%;
  the detector's area went from 5,301 to 11,251 um2. Tried: 1 pF couplings
  (37.6 dB, tone -12%), 2 pF (tone -6.4% extracted). The crossing case stays
  as the row ed_cm_rejection_rclow (signoff/drosq_ed_crossing.toml).
- **Bench stand-ins out of date.** The ed, ed_block and nauta2_block benches
  still stood in for ACC2 (and ACC1) with 10 pF after the couplings grew to
  15 pF, and nauta2_block loaded NAUTA2 with 0.2 pF, the detector's input
  before its gates were AC-coupled; it is now 48 fF + 6.9 uS a side (ac at
  6 MHz, schematic, tt). Fix: 15 pF stand-ins, a 60 fF load. The larger
  coupling passes more of the 250 kHz common mode: ed_cm_rejection 19.5 dB at
  ff_hot, 18.3 dB at the low-passive crossing (against 22.7 and 21.7).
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

- **Outputs' DC over the 1.2 V window with a large input at ss_cold** (design
  review G2's aim: 0.4-1.2 V with the signal on). The detector's hold node
  rises with the carrier's envelope, so at the top of each code's range outp
  sat 0.10-0.16 V over outn: 1.22-1.28 V at ss_cold with the follower's well
  at its source (rest 1.19 V), and 1.31-1.32 V once the detector's bias and
  ACC0's reference settled within the preamble (items above; chain bench, top
  code at 100 mV, code 10 at 126 mV, 7 MHz). Attempts: (a) a wider follower
  (pfet W=512, operating point of the follower alone): 1.11 V at rest, short
  of the ~0.15 V that the signal adds; (b) a low-Vt PMOS follower
  (pfet_01v8_lvt W=8 L=1, bulk at source): 0.95 V at rest and 1.01-1.06 V with
  the top inputs at ss_cold, but that device is not among the specification's
  devices, so not kept; (c) the pfet_01v8 follower with its well at a
  fraction of its output (res_high_po divider to vss, 4 pF MIM from well to
  output so the well follows the tone): rest 1.058 V at ss_cold with 0.65 of
  the output, 1.040 V with 0.6, and the top code at 100 mV 1.185 and 1.164 V.
  But the well then followed the output by 0.6 at DC and ~0.94 at 250 kHz, a
  lead-lag near the tone: the model's follower table, read from the slow
  sweep, took the DC slope, and model_agreement went from 0.37 to 1.28-1.42 dB
  (CI run of that circuit; limit 1.5). (d) Kept: the well ~0.4 V under the
  output, the drop of a 1 uA sink (mirrored from vbn_ed) across ~400 kOhm of
  res_high_po from the output, so the well follows the output alike at DC and
  at the tone. Bench ed at rest: 1.018 / 0.908 / 0.792 V (ss_cold, tt,
  ff_hot); the tone at 0.3 V 89.6 / 87.1 / 83.3 mV (92.1 mV at ss_cold with
  the well at the source); the 250 kHz common-mode rejection 23.8-24.5 dB;
  the top code at 100 mV, ss_cold, chain bench: outp 1.159 V; bench model:
  model_agreement 0.33-0.38 dB. Cost: 2 uA and a port (vbn) on drosq_sf. The
  planted fault sf_well_to_vdd (the well net tied to vdd, resistor and sink
  with it) reads 1.27 V at ss_cold and fails out_dc_high.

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
  flops' clock once ready_q is up; this also saves about 3 uA after ready. That
  left the 97.5 us symbols run at about 60 minutes a corner on one core
  (65,331 time points).
- **Whole-macro run, profiled and cut** (review of the first landing, D2).
  Profile: ngspice with `option acct` on copies of the symbols deck at tt, 5 or
  8 us from the start (scratch runs outside the product, several at once on
  the 8-core machine, so seconds are only comparable within a row pair):

  | run (0-5 us, sequence running) | time points | iterations | rejected | CPU s |
  |---|---|---|---|---|
  | as landed (sparse solver, 5 ns largest step) | 4,185 | 20,262 | 538 | 275 |
  | no carrier (amp = 0) | 4,185 | 20,237 | 538 | 263 |
  | clock held at 0 | 1,029 | 3,191 | 4 | 42 |
  | 20 ns largest step | 3,938 | 19,882 | 532 | 228 |
  | option bypass = 1, clock held at 0 | 1,029 | 3,123 | 4 | 44 (no change) |

  With a scratch sequencer counting to 16 (ready about 1.1 us after en), 0-8 us,
  so that most of the window is after ready:

  | run (0-8 us) | points | iterations | rejected | CPU s | points/us after ready |
  |---|---|---|---|---|---|
  | as landed (sparse) | 5,876 | 24,665 | 685 | 203 (load 127, factor 48, solve 14) | 643 |
  | KLU | 5,876 | 24,665 | 685 | 135 | 643 |
  | KLU, 2 ns clock edges | 6,031 | 33,228 | 1,026 | 195 | - |
  | KLU, gear integration | 7,114 | 28,988 | 1,014 | 176 | - |
  | KLU, 20 ns largest step | 5,158 | 22,533 | 664 | 124 (load 95, factor 12, solve 3) | - |
  | KLU, pin gate stops the clock after ready | 4,541 | 16,126 | 148 | 102 | 510 |
  | the same, 20 ns largest step | 3,758 | 14,083 | 159 | 88 | 400 |
  | the same, option minbreak = 1.5 ns | 3,758 | 14,083 | 159 | 79 (no change) | 400 |
  | smooth clock (tanh of a sine, 1 ns edges, no breakpoints), 5 ns step | 2,053 | 11,268 | 228 | 84 | 229 |
  | the same, 20 ns step | 912 | 7,040 | 246 | 55 | 68 |

  Readings: the carrier costs nothing; the clock's edges set the time points:
  each PULSE corner is a breakpoint, after which ngspice cuts the step to a
  tenth of the edge and doubles it back, about 13 points an edge pair when
  nothing switches and more when the and2, the dlclkp's latch and the counter
  do. The default sparse solver spent a third of the run factoring and
  solving; KLU cuts that to a tenth. Option bypass does nothing for these
  BSIM4 devices. The smooth clock, with no breakpoints, cut the points five to
  eight times but the sequencer counted wrong (ready 0.5 to 0.8 us early: the
  step strode over the edges and the flops raced), so the bench keeps a PULSE
  clock with 1 ns edges; every edge stays a breakpoint.
  Fix, three levers, all kept: (1) the pin gate stops the clock after ready:
  the top's kit AND gets a third input, clk_on, which a falling-edge flop in
  the sequencer drops at the falling edge after ready (so the gate never cuts
  a pulse); after ready only the gate's input sees the clock, the dlclkp's
  latch and the gate's output stop switching, and no 16 MHz reaches the clock
  net (also a current saving). (2) KLU in the whole-macro decks (not in the
  noise deck: KLU breaks .noise). (3) A 20 ns largest step (7 points a carrier
  period): against 5 ns the settled tone moved 0.6% (26.35 against 26.50 mV)
  and its phase 0.01 deg. Result: the symbols run at tt has 45,959 time points
  (757 a microsecond while the sequence runs, about 420 after ready), against
  65,331; it decides all eight symbols (phase error 0.14 deg, settle 7.0 us,
  ready margin 12.1 us; `signoff sim signoff/drosq.toml symbols --corner tt`).
- **Whole-macro run, a third attempt: a sine into a bench clock buffer.** A
  16 MHz sine through two kit inverters on the bench (no PULSE breakpoints)
  cut the scratch run's points six-fold (632 against 3,758 over 8 us) but the
  sequencer again counted wrong (11 cycles to ready instead of 18): with no
  breakpoint, the step strides over the clock's edges. Kept: the PULSE clock.
  Result of the kept levers: the symbols run at tt took 1,519 s of one core
  (25.3 min; /usr/bin/time on the deck that signoff wrote, with the machine's
  8 cores loaded 6 to 8 deep by other runs), against about 60 minutes before;
  still above the plan's 20 minutes. The rest of the cost is the clock's
  breakpoints (about 420 points a microsecond after ready, 760 while the
  sequence runs) times some 900 transistors evaluated at every Newton step.
- **Whole-macro run, a fourth attempt: breakpoints only while the clock acts.**
  After ready the pin gate is closed, yet the bench's PULSE source kept
  putting a breakpoint at every edge for the remaining 77 us. The clock is now
  a PULSE of 416 periods (to 26.0 us, 25 us from enable), then the same 16 MHz
  clock as a smooth wave (tanh of a sine, 1.0 ns 10-90% edges, in phase),
  switched in at the middle of a low half-period; a project row
  (clock_pulse_past_ready) holds ready to 24.9 us from enable, so the sequence
  never runs on the smooth edges that miscounted in the first and third
  attempts. Symbols at tt, same netlist (extracted stages and detector,
  synthesised sequencer), `signoff sim signoff/drosq.toml symbols --corner tt`
  on copies of the deck, CPU from ngspice's rusage:

  | run | time points | CPU s | tone mV | phase err deg | rotation deg |
  |---|---|---|---|---|---|
  | all PULSE, 20 ns largest step (the bench before; points from the earlier profile, CPU from ps, wall 1,831 s) | 45,959 | about 1,780 | 26.10 | 0.171 | -10.69 |
  | PULSE then smooth, 20 ns | 25,096 | 1,039 | 25.26 | 0.239 | -10.87 |
  | PULSE then smooth, 14 ns | 24,987 | 1,034 | 25.55 | 0.166 | -10.80 |
  | PULSE then smooth, 10 ns (kept) | 27,204 | 1,141 | 25.98 | 0.181 | -10.72 |

  Without the breakpoints' short steps after ready the 20 ns largest step
  (7 points a carrier period) read the tone 3.2% low; 10 ns brings it within
  0.5% of the all-PULSE run. Kept: PULSE then smooth with a 10 ns step, 19.0
  min of one core at tt (the plan's aim is 20; the other corners in the CI
  run). The idd bench got the same treatment (smooth while en is low and
  after 30.2 us, PULSE while the sequencer counts; row
  idd_clock_pulse_past_ready): 732 against 910 s at tt, 989 against 1,183 s at
  ff_hot (synthesised sequencer); active_ua 229.29 against 229.29 uA, off_ua
  0.025 against 0.028 uA at ff_hot (the gate's input sees the smooth edges
  while en is low). With the routed sequencer (the flow's 16 more cells) the
  all-PULSE idd run at ff_hot took 1,543 s and became the longest bench, so
  this is kept too.
- **ff_hot costs a third more than tt, by Newton iterations** (still open,
  D2). The symbols run on the routed sequencer, copies of the deck with
  `rusage all` (`signoff sim signoff/drosq.toml symbols --corner tt` and
  `--corner ff_hot` side by side on an otherwise quiet half of the machine):
  tt 28,105 time points (2,219 rejected), 139,925 iterations, 1,292 s; ff_hot
  29,884 points (3,048 rejected), 197,442 iterations, 1,799 s. The points
  barely differ; ff_hot needs 6.6 iterations a point against 5.0, and three
  quarters of the time is device evaluation (matrix load 1,418 s). Not
  traced further; the 20-minute aim is met at no corner on the routed
  sequencer (21.5 min at tt here).
- **Whole-macro run, a fifth attempt: a sequencer that switches less** (D2).
  The cost is the sequence's 19 us: at ff_hot about 60 s of one core a
  microsecond of counting, against 5 s a microsecond after ready. Profile of
  that window, copies of the symbols deck cut to 0-8 us with `rusage all`
  (en at 1 us, pon at 1.26 us), four or five at once on the 8-core machine:

  | sequencer | ff_hot points | iterations | CPU s | tt points | iterations | CPU s |
  |---|---|---|---|---|---|---|
  | one clock; the flow's port buffers and three clkbuf_8 (commit fbf724c) | 7,634 | 57,432 | 573 | 6,959 | 36,302 | 365 |
  | the same RTL, no port buffers, clkbuf_2 tree | 7,116 | 53,992 | 473 | 7,015 | 35,754 | 321 |
  | three gated clocks, count in ticks of 4 cycles, no port buffers, no clock tree (kept) | 6,939 | 53,323 | 425 | 6,431 | 34,280 | 269 |

  The saving is the devices evaluated at every Newton step (the routed
  sequencer fell from 69 to 52 cells, about 150 transistors fewer), not the
  iterations: the gated clocks leave 3 flops and two clock-gate latches on
  every edge instead of 15 flops, yet ff_hot still needs 7.7 iterations a
  point against 5.3 at tt. Swapping the flops' special_nfet_01v8 model for
  its tt card in an ff_hot copy moved the count by 6% (0-3 us: 15,389
  against 16,405), so it is not that device; not traced further. Also cut:
  the symbols bench's PULSE clock now ends at 21.0 us (20 us from enable,
  row clock_pulse_past_ready at most 19.9 us) instead of 26.0. Whole runs
  (`signoff sim signoff/drosq.toml symbols --corner ff_hot`, and tt, and idd
  at ff_hot, three at once with up to three scratch runs beside them):
  symbols ff_hot 1,618 s wall (1,789 s in the CI run of dd702f5), tt 1,192 s
  (1,325 s), idd ff_hot 1,288 s (1,320 s); every figure as before (symbols
  ff_hot: 0 wrong, phase error 0.049 deg, settle 11.0 us, ready 19.137 us
  from enable, margin 8.14 us; idd ff_hot: active 229.48 uA, off 0.027 uA).
  Also tried: a smooth clock (tanh of a sine, 1 ns edges) through the count
  counted right only with a fixed 0.05 ns step (pon at 1.2617 us, as with
  the PULSE); with the adaptive step it miscounted even with chgtol = 1e-16,
  and with a breakpoint from a bench-only source 0.5 ns ahead of each edge
  (the step control does not see the cells' switching). The PULSE stays.
  A damped trapezoid (option xmu = 0.3) cut the iterations by 13% on the
  sequencer alone, but the whole-macro run at ss_cold then raised ready at
  10.89 us instead of 19.14 (the count went wrong) and read the tone 6% low
  (26.04 against 27.67 mV): rejected. The symbols bench's PULSE window now
  also starts just before enable (0.95 us; the clock is the smooth wave while
  en is low and the pin gate closed) and ends at 20.5 us: 9% less CPU over
  the first 3 us at ff_hot, pon's rise moved by 35 ps. Result, CI run of
  commit de5501a (fresh clone, 8 cores, alone): symbols 1,156, 1,063 and
  1,643 s (tt, ss_cold, ff_hot; 1,325, about 1,330 and 1,789 s in the CI run
  of dd702f5), idd 839 and 1,269 s (tt, ff_hot), `.ci/run` 1,873 s (31.2 min,
  against 2,259 s), every configuration SIGNOFF PASS with the same figures
  but for the whole-macro and flow rows (datasheet). Still open: ff_hot's
  27.4 minutes and CI's 30.
- **The block configurations slowed the whole macro's run when started
  beside it.** CI of commit 80090ee (fresh clone, 8 cores, alone): the four
  block configurations started at once beside signoff/drosq.toml at nice 19.
  The stage bench's 60 mismatch runs then took 42 s each (29 s in the CI of
  dd702f5), the idd runs started 517 s into the spec check instead of 345 s,
  and idd at ff_hot ended last (1,796 s, against 1,680 s for symbols at
  ff_hot); `.ci/run` took 2,050 s (34 min), every configuration SIGNOFF
  PASS. Fix: they start, one after another, once the whole macro's
  simulations have filled every core and then left three free for three
  checks in a row, or when its run ends. (The first form of the fix left out
  "filled every core": in the CI run of commit 7269b1b the block
  configurations started during signoff's set-up, before any ngspice, and
  the idd runs again started late; that run was stopped after 13 minutes.)
- **The flow failed under make -j2.** Given the caller's jobserver, the
  flow's Makefile asked for 2_1_floorplan.sdc before the step that writes it
  had run. Fix: flow/run.sh unsets MAKEFLAGS before it calls the flow. Also,
  pin access took 23 of global routing's 27 s on two threads, and as much in
  detailed routing: .ci/run gives the flow every core (NUM_CORES).
- **Longer fast-settle does not help the creep after it** (D7). The creep's
  mechanism: ACC0's coupled nodes start 60-90 mV from vcm1 when fs falls (the
  weak-inversion replica charges the 26 pF caps through the fs switches more
  slowly than fs lasts) and relax through the 282 kOhm bias resistors (about
  8 us). With the stages of this landing (their AC-coupled pairs hold the
  chain's DC gain near 0 dB) the creep is small: at ss_cold, 1 mV carrier,
  5 MHz (the other offset sign), settle reads 8.75 us and ready's margin
  10.4 us with fs at 48 cycles; with fs at 128 cycles (8 us) settle moved to
  11.75 us and the margin to 7.4 us (`signoff sim sweeps/modes.toml modes
  --corner ss_cold --at amp=1m --at fc=5meg`, schematic stages). Kept: 48.
  On the drawn stages (`make modes`, sweeps/modes-results.md) the 1 mV
  carrier at ff_hot and 7 MHz settles at 18.25 us, 0.89 us before ready
  (4.14 us at 5 MHz, 8.14 us at ss_cold): met, with little margin. Run again
  on the routed sequencer with gated clocks (`make modes`, ready at the same
  19.137 us): settle 18.5 us and a margin of 0.64 us there, the other cases
  as before (supply ramp 8.45 and 8.76 us, late reference 7.14 and 7.32
  us, no reference: no ready); settle is read in 0.25 us steps, so this is
  one step. Where the
  chain is not compressed, its gain follows the operating points that ACC0
  and the detector's new gate bias (vb, about 2 us) bring back, so a
  small input settles last. Still open: remove the creep (a low-impedance
  vcm for the fast-settle switches) or move ready later.
- **The drawn stages doubled the whole-macro run's cost.** Magic extracts
  every finger and every array unit as a device of its own: NAUTA1's 67
  instances came out as 622 transistors, NAUTA2's as 370, so the macro's
  transistor count doubled and the symbols run passed 60 minutes of one core
  at each corner (signoff run of this configuration, cut short). Fix: `make`
  merges each group of parallel fingers (same drain and source in either
  order, gate, bulk, model, length and width) into one device with the widths
  and junction areas summed and nf set, as the schematic writes it
  (tools/merge_fingers.py, with tests; NAUTA1 73 devices, NAUTA2 73, the
  detector 7), and the configuration simulates that netlist
  (`extracted = ...`, which signoff matches against the schematic); the
  wiring capacitance is kept whole. The merged netlist reads 0.1-0.2 dB less
  gain per stage than Magic's own (ac, ff_hot: chain 36.33 dB); BSIM4's nf
  treats the shared diffusion of the fingers, where separate devices do not.
  Each block's own analog configuration still judges Magic's netlist as it is.
- **The planted logic fault read as a crash, not a catch.** signoff's fault
  check needs the seq bench's row to go from met to missed; the Icarus bench
  ended in $fatal when it counted failures, and signoff took that run as one
  that gave no value (CI of commit a477a28, faults check FAIL). Fix: with
  +figures (make seq-figures, the command bench) the bench finishes normally
  once it has printed failures and unknown_outputs; a time-out still exits
  non-zero, and `make seq-test` still fails on any failure.
- **A guard row ran the idd bench at a third corner.** idd_clock_pulse_past_ready
  was written with no corners, so signoff ran the 25-minute idd bench at
  ss_cold too (CI of a477a28). Fix: the row names the idd bench's own corners,
  tt and ff_hot, with its reason.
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

## Model

The model (model/drosq_model.py) carries the IF on a complex envelope: the source
and ACC0 divider, each stage's and coupling's complex gain against its input
amplitude at 7 MHz (AM-AM and AM-PM, with the next stage as load) shaped by its
small-signal response over 2-12 MHz, the detector's static conversion against
amplitude through its hold pole, the followers' transfer and pole, the
input-referred noise density and the supply coupling. Its command bench `model`
(model/bench.py, decks in model/decks.py) runs three decks of the chain at the
corner that signoff sets (NAUTA1, NAUTA2 and the detector from their extracted
layouts, bias, couplings and followers from their schematics): `smallsig` (AC,
hold pole, followers, supply, .noise), `sweep` (a 7 MHz carrier growing from 0 to
24 mV over 48 us, read cycle by cycle) and `tone` (the chain from power-down,
started as the sequencer starts it, on the rows' stimulus for 96.5 us). Runs:
`signoff sim signoff/drosq.toml model --corner tt` (and ss_cold, ff_hot), in
build/hM/CORNER; all three corners ran.

| corner | model_tone_mv (model) | tr_tone_mv (transistors) | tone_err_db | evm_pct (model) | CPU s: smallsig, sweep, tone decks; whole bench (/usr/bin/time) |
|---|---|---|---|---|---|
| tt | 26.82 | 27.79 | 0.31 | 5.49 | 2.8, 41.6, 92.3; 165 |
| ss_cold | 28.45 | 29.43 | 0.30 | 5.63 | 3.4, 42.5, 85.7; 159 |
| ff_hot | 23.48 | 24.17 | 0.25 | 5.80 | 1.9, 39.9, 95.7; 163 |

The three corners ran at once on three cores, with other runs on the machine,
so CPU seconds vary by about 10 % from run to run. The model reads 0.25-0.31 dB
below the transistors at every corner. EVM: the
worst of a carrier at +1 MHz, at -1 MHz and drifting from -1 to +1 MHz over a
96-symbol burst, with -110 dBc/Hz LO phase noise and the input-referred noise
(fixed seeds); a perfect square law gives 0.12 %, so the 5-6 % is the chain's
compression and its gain slope across the drift (about 1 dB/MHz a stage).
Not run: mismatch samples (the supply coupling, psrr_in_db 79-82 dB, is the
nominal chain's, from the extracted layouts' asymmetry alone; the psrr row is
judged on the mismatch run of its own bench); the whole macro.

- **The chain's tone creeps for 60 us after start-up.** At tt the transistor
  tone read 26.1 mV over 24.5-32.5 us (where the symbols run reads its
  preamble) and 27.8 mV from about 57 us on; at ss_cold it rose to 29.4 mV by
  16 us, fell to 27.7 mV at 33 us and came back to 29.4 mV by 80 us; ff_hot
  settled by about 41 us (tone deck, 5 ns step). Cause: a state of the chain
  with a time constant of about 15 us that sets the stages' gain under a large
  signal (the carrier at the detector's input grows 5 % over that time at tt;
  not traced further: the cross-coupled pairs' AC coupling, with its 10-20 kHz
  corner, is the likely one). A model without memory matches the settled
  chain, not the creep. Fix: the tone deck runs 96.5 us and reads its last two
  periods; the bench fails if they differ from the two before by more than
  0.2 dB (they differ by 0.003-0.007 dB), and prints the early reading as
  tr_tone_early_mv. The same state makes the AM-AM depend on how fast the sweep
  grows: at half the rate (96 us to 24 mV) the model read 0.23 dB lower (tt).
  Kept: 48 us, the rate at which the model came nearest.
- **Scratch runs of the decks read the chain 2 dB low.** A plain `ngspice -b` of
  the decks that the bench wrote gave rails of 1.256 V and a tone of 21.5 mV at
  tt; the same decks under signoff gave 1.283 V and 27.8 mV. Cause: signoff runs
  ngspice with its own .spiceinit (SPICE_USERINIT_DIR, with ngbehavior=hsa among
  other settings), which a bare run does not read. Fix: every figure above is
  from signoff's runs; scratch runs set SPICE_USERINIT_DIR to a run folder's
  spice/ directory.
- **ss_cold failed at first** ("input 117 mV beyond the measured 116 mV"): the
  EVM's -1 MHz case puts the carrier at 5 MHz, where each stage has about 2 dB
  more gain than at 7 MHz, and NAUTA2's input passed the end of a 16 mV sweep.
  Fix: the sweep goes to 24 mV (at the same rate, over 48 us); the model still
  refuses any input beyond its tables.
- **Source divider counted C_s twice.** The admittance read at the source pins
  holds the 1 pF of the source; the divider's equation adds it again (0.926
  against the 0.945 the AC run gave, in a scratch run at tt). Fix: the bench
  subtracts j w C_s. It also prints the couplings' small-signal losses at 7 MHz
  (acc0_db, source and ACC0: -0.99 to -1.01 dB; acc1_db -0.35 to -0.42 dB;
  acc2_db -0.08 to -0.10 dB).
- **Tone deck step.** At 10 ns (14 points a carrier period) the settled tone read
  1.0 % lower than at 5 ns; 2.5 ns read 0.26 % above 5 ns (tt; 236 s against
  95 s of analysis). Kept: 5 ns. The sweep at 40 points a cycle moved the
  model's tone 0.06 % against 20 (72 s against 45 s).
- **NAUTA2 is not a Rapp curve.** Its gain falls from the start: 8.1 V/V at the
  sweep's smallest inputs (2.4 mV), 7.6 by 10 mV, 2.4 at 150 mV (tt), so the
  fitted odd curve has p near 0.6,
  0.16-0.22 dB rms off the points, and its 1 dB point reads 10.1 mV against the
  measured 14.2 mV (tt). The model uses the measured tables; the fitted curve is
  printed only (nauta1 fits to 0.09 dB rms, its 1 dB points within 0.5 mV).
- **Two ngspice traps in the small-signal deck.** `setplot noise1` failed when
  .noise came after the AC runs (the plots are numbered across analyses:
  noise6, noise7): .noise runs first. A vector named `e` is ngspice's constant e,
  and wrdata then refused to write ("singlescale not possible"): it is `emf`.
- **Input range of each gain code** (`make -C sweeps ranges`, outside CI,
  sweeps/ranges-results.md; tt only). The model's range is the span of carriers
  at which the eight symbols of the rows decide within 10 degrees, noiseless and
  at eight noise seeds, from each code's own runs (an exponential sweep from
  20 uV to 0.4 V): 0.16 mV (code 11), 0.32 mV (10), 0.20 mV (01) and 0.40 mV (00)
  at the low end, set by the input-referred noise alone (the detector's and
  followers' own noise is not in the model); no upper end up to 100-126 mV,
  where the model's tables stop (the tone keeps its phase through the chain's
  limiting). The transistor chain on the eight symbols at both ends of each
  range decided all eight (worst error 1.8 degrees; transients carry no noise,
  so the low end's noise margin is the model's alone) and its tone agreed with
  the model's within 0.07-0.96 dB (the larger differences at 100-126 mV at codes
  01 and 00). The exponential sweep read the rows' tone at code 11 as 27.78 mV
  against the transistors' 27.79 mV; the model bench keeps its linear sweep
  (26.82 mV), chosen before this was seen.
- **Tone against carrier** (doc/drosq_tone.png, from sweeps/ranges-tone.csv,
  which the same `make -C sweeps ranges` writes: 704 s wall, one core, commit
  f5d817e, figures unchanged from the run above). Lines: the model's steady
  tone (steady_tone) at each carrier of the grid; points: the transistors'
  tone on the eight symbols at each range's ends. The steady tone and the
  model's own eight-symbol tone differ by 0.25 dB at most (code 11 at 100 mV),
  so the points lie 0.04 to 1.04 dB under the lines (the row
  ranges_tone_agreement's 0.07-0.96 dB, against the eight-symbol tone). Below
  20 uV, outside every range, each line kinks: that is under the sweep's start,
  where the detector's table, read over the sweep's first cycles, is not yet
  rising (below 0.24 to 1.9 mV at the detector input, by code; 0.08 to 3 uV,
  up and down). The plot draws it dashed with the rest outside the range.

## Sequencer flow

The gate netlist of `make seq` goes through the kit's stock OpenROAD flow
(flow/run.sh: OpenROAD-flow-scripts on sky130hd, flow/config.mk, SDC
flow/drosq_seq.sdc), and every whole-macro deck now simulates the routed
netlist, the flow's cells included, each from its own extracted layout (design
review R9). Runs of this landing: `make seq` (synthesis, flow, routed SPICE;
2 min 20 s wall, 2 min 57 s of CPU on two cores; the same DEF and netlist
again from one core and from a fresh copy with an empty HOME);
`signoff sim signoff/drosq.toml flow` (3.7 s: setup slack 6.19 ns slow,
7.41 ns fast; hold 0.58 ns slow, 0.10 ns fast; 0 routing DRC, antenna and
unrouted); idd at ff_hot (off_ua 0.032, 0.028 on the synthesised netlist
before) and tt (active_ua 229.3, off_ua 0.0035); symbols at tt (0 wrong
symbols, phase error 0.171 deg, settle 10.75 us, ready 8.39 us after). The
flow added 16 cells to the 53 of synthesis: a buffer at each port but clk
(clkdlybuf4s15_1, buf_2 on ready), three clkbuf_8 and a clkinvlp_2 load on the
gated clock after the kit clock gate (none ahead of it: CTS skipped clk, which
has one sink), and two buf_4 on the clear and a counter enable. Each of them
switches only with the gated clock or with its own signal, so nothing added
toggles while the clock is stopped. The platform's KLayout DRC deck on the
flow's GDS (run once, one thread, outside the bench) found no violation.

Second landing of the flow (D2, fifth attempt in the whole-macro notes above):
the sequencer has three gated clocks (sclk for the synchroniser and pon until
pon is up, gclk for a 2-bit prescaler and clk_on's falling-edge flop, tclk one
edge in four for the count in ticks, the end of fast-settle and ready_q; the
same 48 and 304 cycles, `make seq-test`), and the flow adds no port buffers
(DONT_BUFFER_PORTS) and no clock tree (CTS_ARGS names only the pin clock,
which CTS skips). Synthesis gives 49 cells; the routed netlist has 52: three
buf_4 from the repair step (on pon, fs and the clear), with and3_2 on ready
and a nor2_2 resized in place. `signoff sim signoff/drosq.toml flow`: setup
slack 6.60 ns slow, 7.55 ns fast; hold 0.63 ns slow, 0.121 ns fast; 0
violations, routing DRC, antenna, unrouted, slew or capacitance.

- **CTS built 19 buffers for four small gated clocks.** With the three clock
  gates and CTS_BUF_LIST = clkbuf_2, TritonCTS gave each gated clock (2 to 9
  sinks) a root, two leaves and a dummy load, and balanced the gates (taken as
  macro sinks) against the flops with a chain of three delay buffers: 19
  clkbuf_2, most switching at every edge, more than the flops they drive.
  Fix: no clock tree (CTS_ARGS = -clk_nets clk, a net that CTS skips for its
  one sink); each dlclkp_1 drives its 2 to 9 clock pins directly, and the
  slow and fast corners meet setup, hold, slew and capacitance.

- **The bound on the asynchronous inputs failed by 23 ns** at first (en to
  ready). Cause: set_max_delay to an output port subtracts that port's output
  delay, and ready had half the period (31.25 ns) as its outside budget. Fix:
  ready's budget is what it is, the node's synchroniser flop and wire (2 ns),
  so the 10 ns bound leaves 8 ns on chip.
- **check_setup flagged the asynchronous inputs** (no input delay) and the
  synchroniser's first flop (an endpoint with no clocked path). Fix: an input
  delay of 0 against clk gives the bound its reference; set_max_delay replaces
  the setup check and set_false_path -hold removes the hold check, which an
  asynchronous input does not have.
- **The routed netlist could not be turned into SPICE.** Three causes: fill and
  well-tap cells are not in the kit's Liberty, so Yosys could not read them as
  blackboxes; the clock tree's load inverter (clkload0) leaves its output open,
  and tools/gl2spice.py refused any open pin; and the flow's own 6_final.v
  leaves out every physical-only cell, antenna diodes and decaps too, whose
  devices are on the die. Fix: run.sh writes the routed netlist with every cell
  (build/flow/drosq_seq_routed.v), Yosys reads it against the kit's blackbox
  Verilog, and gl2spice drops the cells whose kit subcircuit holds no device
  (139 fill, 16 taps), with a comment, keeps every other cell, and gives an open
  output a node of its own (tests in tests/test_gl2spice.py). No decap is placed
  (FILL_CELLS are the fill cells alone): the sequencer stops switching once
  ready, so a decap would add only leakage.
- **tests/test_config.py failed on the first routed netlist:** the comment that
  counts the dropped cells named them in full (sky130_fd_sc_hd__fill_1), and the
  test read them as cells used. Fix: the comment gives the short names.
- **The whole-macro runs cost more:** the idd run took 1,049 s of ngspice
  analysis at tt and 1,543 s at ff_hot (15 to 19 minutes a corner in the last
  CI run, on the synthesised netlist); the symbols run took 33 min wall at tt.
  Part of it is the 16 cells, part the machine's load from other runs at the
  time; not separated.
