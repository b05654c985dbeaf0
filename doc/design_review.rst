DROSQ design review table
=========================

Every finding of every review of DROSQ: the plan's review ("DROSQ design review
of the plan", R1-R10), its second reading ("Cases from a second review of the
plan", S1-S2), and the review of the first landing ("Review of the first
landing", D1-D7), the review of the drawn core ("Review of the drawn core",
G1-G12, the last five from the plan's revision 4), and what the project's own
runs found (P1-P2). Each row gives the failing case, its severity, the fix (or the
reason for none), the test or run that covers it, and its status with the run
that gave the figure. Figures are from the schematic unless the row says
extracted. Severity: S serious (a row fails or cannot be trusted), M moderate
(no margin left for what comes next), m minor.

"Open" means the test is not built or does not pass yet; every open row also
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 22 20

   * - id
     - failing case
     - sev.
     - fix, or reason for none
     - test or run
     - status
   * - R1
     - NAUTA2 as NAUTA1's copy loads ACC1 with 0.3-0.55 pF (Miller included):
       gain 33-35 dB at corners, middle step about 4 dB
     - S
     - NAUTA2 its own smaller cell; coupling capacitors at least 10x the input
       they drive; switched R-C input dummies keep each stage's input
       admittance the same at every gain code
     - rows gain and gain_steps at every corner (bench ac, all four codes)
     - closed, extracted stages: gain 36.33 dB worst (ff_hot), steps 5.89-6.28
       dB (bench ac; README results)
   * - R2
     - NMOS-only rails cannot swing: the chain would be a hard limiter
     - S
     - Nauta's six CMOS inverters on one current-fed rail
     - bench stage prints swing1db_mv; bench symbols prints tone_mv
     - closed, extracted stages: 1 dB swing 89.6-140 mV at ss_cold and
       ff_hot, 20 samples (bench stage)
   * - R3
     - noise about 15.5 nV/rtHz at ff_hot (row 15)
     - S
     - inverter gm of both devices; NAUTA1 gm1 >= 0.75 mS a side at 85 C; ACC0
       >= 6 pF with >= 270 kOhm; noise budgeted at 85 C
     - row noise at every corner; bench noise prints its contributors
     - closed, extracted stages: 13.45 nV/rtHz at ff_hot (bench noise)
   * - R4
     - a clipped NAUTA2 output's common-mode wave passes the detector: tone
       10-25 mV instead of about 200 mV
     - S
     - replica gates at the inputs' own common mode, through a compensated
       R-C divider (a capacitive tap held through a resistor would lose the
       250 kHz common mode)
     - project rows ed_cm_rejection (bench ed, >= 12 dB, three corners) and
       ed_cm_rejection_rclow (the crossings with low passives,
       signoff/drosq_ed_crossing.toml)
     - closed, extracted detector: 21.7-26.3 dB at the three corners and the
       six crossings, after the crossings found 11.5 dB at ss with low
       passives and the detector's gates were AC-coupled (design notes); with
       the benches' ACC2 stand-in corrected to 15 pF, 19.5 dB at ff_hot and
       18.3 dB at the low-passive crossing
   * - R5
     - the cross-coupled pair latches in a mismatch sample; a latched sample
       reads a small loop gain and passes falsely
     - S
     - Inv3..Inv6 devices WL >= 15 um2, separate instances, nominal L about
       0.87; the stage bench reads a latched stage as loop_gain >= 1
     - row stability, 20 samples at every corner, at the stage's own
       operating point (see D1); the bench reads a latched or rail-stuck
       stage as at least 1
     - closed, extracted stages: worst 0.926 (ss_cold, sample 6; bench stage)
   * - R6
     - power-up with en already high: flops start at random, ready may rise
       with the bias off
     - S
     - power-on clear por_ok in drosq_bias; sequencer clear NOT(en AND por_ok
       AND bias_ok)
     - Icarus case with en high from time 0 (bench seq); whole-macro
       supply-ramp run, 10 us ramp with en high, ss_cold and ff_hot (make
       target, recorded)
     - closed for a 10 us ramp: logic case (bench seq, 0 failures); whole
       macro with a 10 us supply ramp and en high, extracted stages and
       detector: ready 12.20 us after the output settled at ss_cold, 13.01 us
       at ff_hot (``make modes`` on commit 9e70acd's circuits,
       sweeps/modes-results.md). On slower ramps en is
       to rise once vdd is within 1.62-1.98 V (DROSQ datasheet, Pins)
   * - R7
     - ibias 10 us late: ready rises before the output settles; with no ibias
       ready rises on a dead output
     - S
     - bias_ok from drosq_bias; counting starts after bias_ok; ready = ready_q
       AND en AND bias_ok
     - Icarus cases (bench seq); whole-macro runs with ibias 10 us late and
       absent (make target, recorded)
     - closed: logic cases (bench seq, 0 failures); whole macro with ibias
       10 us late: ready 7.14 us (ss_cold) and 7.32 us (ff_hot) after the
       output settled; with no ibias ready never rose (highest 65 uV)
       (``make modes``, sweeps/modes-results.md)
   * - R8
     - settle read in 4 us steps: a corner settling at 16.1 us reads 20
     - M
     - a sliding one-period window stepped every 0.25 us
     - pytest of the measurement on a known step (tests/test_phase.py); rows
       settle and ready_after_settle
     - closed (pytest; bench symbols)
   * - R9
     - a flow buffers the clock ahead of the gate: 0.3-0.6 uA while disabled
     - M
     - the clock gate is a kit AND in the top netlist, outside the
       synthesised block; whole-macro decks use the routed netlist once the
       flow exists
     - row idd_off at ff_hot on the routed netlist
     - closed: the sequencer goes through the kit's stock OpenROAD flow
       (flow/run.sh); its routed netlist, with what the flow added (three
       buf_4 from the repair step and two gates resized; since the fifth D2
       attempt no port buffers and no clock tree, the kit clock gates
       driving their few flops directly), is what the whole-macro decks
       simulate, as extracted kit cells; nothing was added ahead of the pin
       gate. idd_off at ff_hot on it: see the datasheet (CI run)
   * - R10
     - a PMOS follower leaves about 0.2 V for its current source at ss_cold
     - M
     - output DC within 0.4-1.2 V and >= 0.15 V across every follower device
       at ss_cold
     - project rows out_dc_high, out_dc_low, sf_headroom (bench ed); benches
       symbols and idd print the outputs' DC level
     - quiescent level closed (bench ed); with the signal on, one output sat
       14 mV above 1.2 V at ss_cold in the first landing's symbols run (a
       plan window, not a row)
   * - S1
     - an RC power-on clear gives no clear on a slow supply ramp (0 to 1.8 V
       in 1 ms, en high)
     - S
     - the por RC is held discharged until a supply detector, powered only
       while en is high, sees enough vdd for the logic
     - project row por_slow_ramp (bench bias, 1 ms ramp, 1.0-1.55 V)
     - closed on the schematic (bench bias); the supply detector has no
       hysteresis of its own
   * - S2
     - after a loss of the reference current, ready returns at once without a
       new fast-settle
     - S
     - clear = NOT(en AND por_ok AND bias_ok), bias_ok with hysteresis
     - project row bias_ok_hysteresis (bench bias); Icarus cases of a loss
       while ready, during fast-settle and during the count (bench seq)
     - closed (bench bias; bench seq, 0 failures)
   * - D1
     - the stage figures came from an operating point that an ideal bench
       servo balanced; at the macro's own point, ss_cold, 20 samples, NAUTA2's
       common-mode gain exceeded 0 dB in 7 of 19 samples (worst +3.1 dB) and
       its outputs sat up to 61 mV apart
     - S
     - the stage bench measures at the operating point that the macro's own
       bias and couplings give, no servo; the circuit is mended: each stage's
       cross-coupled pair is AC-coupled (DC differential gain about -1.7 dB,
       so offset is no longer amplified), the rails are decoupled, NAUTA2's
       replica has four fingers
     - rows cm_gain and stability, 20 samples at every corner; project row
       stage_split (each stage's untrimmed output split against half its 1 dB
       swing, 20 samples at every corner)
     - closed, extracted stages, ss_cold and ff_hot, 20 samples each:
       cm_gain -1.30 dB worst (ss_cold, sample 20), stability 0.926,
       stage_split 0.040 (bench stage); tt in the CI run
   * - D2
     - the whole-macro transient cost about 60 min of one core a corner;
       ``.ci/run`` took about 65 min (aim 30, limit 120)
     - S
     - profile, then cut the run without losing the kit cells as transistors,
       real clock edges or the stimulus: the pin gate also stops the clock
       after ready, KLU, a 20 ns largest step; the drawn stages' fingers
       merged in the simulated extraction
     - CI wall time in the README, on 8 cores and once on 2
     - partly closed: 65,331 to 45,959 time points; 25.3 min of one core on
       a loaded machine before the stages were drawn, 27-33 min a corner in
       the CI run of commit 3f6e4f5 with the drawn stages, against the plan's
       20; two attempts without the clock's breakpoints miscounted (design
       notes). A fourth attempt keeps the breakpoints only while the
       sequence runs (the clock turns smooth once the pin gate is closed;
       rows clock_pulse_past_ready, idd_clock_pulse_past_ready): about
       26,000 time points, 19.0 min at tt on the synthesised sequencer; with
       the routed sequencer (16 more cells) the CI run of commit a477a28
       took 22.9, 23.0 and 31.3 min (tt, ss_cold, ff_hot) and `.ci/run` 37
       min on 8 cores. A fifth attempt: the sequencer counts on kit clock
       gates in ticks of four cycles, the flow adds no port buffers and no
       clock tree (69 to 52 routed cells), the PULSE clock covers only the
       sequence, the block configurations run in the whole macro's last
       minutes; a damped trapezoid (xmu) miscounted and was rejected. CI run
       of commit de5501a: 19.3, 17.7 and 27.4 min, `.ci/run` 31.2 min on 8
       cores (README); open at ff_hot (about 7.7 Newton iterations a point
       against 5.3 at tt, cause not found) and for CI's 30 minutes. With the
       band-pass chain (G1; no change aimed at the run's cost) the CI run of
       commit cdd0d5e took 7.3, 6.6 and 9.4 min and `.ci/run` 11.5 min on 8
       cores, and 25.8 min on 2 (commit 59aa12e, same figures): closed; why
       the chain costs ngspice so much less was not traced (README)
   * - D3
     - gain 36.96 dB at ff_hot (budget >= 39), noise 14.41 nV/rtHz at ff_hot
       (budget <= 13.5), before any parasitic
     - M
     - restore the budgets on the schematic before drawing: more rail current
       (138 and 66 uA), larger couplings
     - rows gain and noise at every corner, on the extracted stages;
       ``make crossings``
     - budgets restored on the schematic (gain 39.12 dB, noise 13.38 nV/rtHz
       at ff_hot); the drawn stages then took 2.5 dB: 36.33 dB at ff_hot
       extracted, the row met by 0.33 dB and by 0.07 dB at the fast, hot,
       low-supply crossing (sweeps/crossings-results.md). Thin: open as a
       margin, not as a row
   * - D4
     - at the 4 mV carrier and top gain the chain runs far into compression;
       no gain code's input range is known
     - M
     - the model carries compression; the datasheet gives each code's input
       range
     - datasheet table from the model, with transistor points per code
     - closed: each code's range from the model (``make ranges``,
       sweeps/ranges-results.md, tt): lowest carrier 0.16, 0.32, 0.20 and
       0.40 mV for codes 11, 10, 01, 00 (set by the input-referred noise at
       eight seeds, 10-degree margin), no upper end below 100-126 mV (where
       the model's tables stop); the transistor chain decided all eight
       symbols at both ends of every code (worst 1.85 deg), its tone within
       0.96 dB of the model's. Transients carry no noise, so the low ends'
       noise margin is the model's alone
   * - D5
     - the review table lacked severities and stood in another file and format
     - m
     - this table
     - this file
     - closed
   * - D6
     - ``.ci/run`` checked ngspice, yosys and signoff, but not iverilog and vvp
     - m
     - ``.ci/run`` checks every tool that the run uses and stops at once with
       a clear message when one is missing
     - ``.ci/run``
     - closed
   * - D7
     - where the chain is not compressed, the tone's amplitude creeps for
       10-15 us after fast-settle: ready's margin 3.9-5.6 us at tt instead of
       12.1 us
     - M
     - find the slow mechanism and remove it, or count ready from the worst
       case with margin
     - settle and ready margin at the low end of the input range and at both
       carrier offsets, ss_cold and ff_hot (``make modes``, recorded in
       sweeps/modes-results.md)
     - open as a margin: mechanism found (ACC0's coupled nodes 60-90 mV off
       vcm1 when fs falls, relaxing through the bias resistors, about 8 us);
       a longer fast-settle made it worse (design notes). At a 1 mV carrier
       (a quarter of the rows' level) ready still rises after the output
       settles, but at ff_hot and 7 MHz only 0.64 us after (settle 18.5 us;
       4.14 us at 5 MHz; 8.14 us at ss_cold either way) (``make modes`` on
       the routed sequencer with gated clocks, sweeps/modes-results.md,
       extracted stages and detector; 0.89 us, settle 18.25 us, on the
       earlier synthesised sequencer)
   * - G1
     - the chain peaks near 600 kHz: a CW interferer 5 MHz below the 6 MHz
       signal at -4 dB SIR takes the tone from about 26 to 0.8 mV; phase
       error 15 deg at tt (the chain bench interferer read 10.2 deg, tone
       0.78 mV, settle 31.5 us on the old chain)
     - S
     - the chain as a band-pass on the IF: each stage's pair coupling held
       at the outputs' common mode (cmo, ~300 kOhm a side across the
       outputs) through ~28 kOhm (NAUTA1) and ~51 kOhm (NAUTA2), tau ~0.3 us:
       the pair's phase lead makes it look inductive near the IF (design
       notes, band-pass chain, three trials)
     - project rows interferer_function and interferer_phase (bench
       interferer: chain, detector and followers on the real bias, CW 5 MHz
       below and above at -4 dB SIR, every corner); ``make interferer``
       (SIR swept at tt, sweeps/interferer-results.md); bench ac prints the
       gain at 1, 3, 5, 7 and 11 MHz
     - closed for the rows, extracted stages: 0.08-0.27 deg at the three
       corners (CI run of 9e70acd); 1 MHz 16.2-18.4 dB under 6 MHz; within
       10 deg down to SIR -18 dB below and -16 dB above at tt (aim -10 dB).
       Aims open (signoff/pending): 11 MHz 7.3-8.6 dB under 6 MHz (aim 15),
       at ss_cold 5 MHz 1.64 dB over it and 7 MHz 1.86 dB under it (aim 1.5)
   * - G2
     - large inputs overshoot and settle slowly: code 00 at 60 mV, ss_cold,
       settles at 22.75 us and ready rises 3.6 us before it
     - S
     - the pair's slow state removed (0.3 us); ACC0's bias 282 to 74 kOhm
       (2 us); ACC0's fast-settle switches on a reference of their own (a
       replica of NAUTA1's inverters, 16 uA while fs is high), so NAUTA1's
       input bias comes up within fast-settle and the rail-replica loop
       starts from the settled level; vcm_ed buffered (it charges ACC2 and
       the detector within fast-settle); the detector's replica tap matched
       to its gates' lag; the followers' wells forward-biased (0.6 x the
       output) so the largest inputs keep the outputs under 1.2 V. Each
       mechanism shown in a run (design notes, band-pass chain)
     - ``make modes``: each code's range ends at 5 and 7 MHz, ss_cold and
       ff_hot, on the chain (sweeps/settle_margin.py against the
       sequencer's ready), and the whole macro's cases
     - closed: 0 of 32 range-end runs miss (settle 7.0-12.5 us, ready
       6.6-12.1 us after it, outputs 0.79-1.15 V); code 00 at 126 mV on the
       whole macro, ss_cold, settles at 7.25 us, ready 11.9 us after it
       (sweeps/modes-results.md)
   * - G3
     - the gain row has 0.33 dB at ff_hot and 0.07 dB at the fast, hot,
       1.62 V crossing; the drawn stages cost 2.8-4 dB
     - M
     - the band-pass (+0.2 to +1.5 dB at 6 MHz); the stages redrawn on a
       two-row floor plan (output wiring NAUTA1 251-263 to 122-128 fF, NAUTA2
       154-164 to 74-79 fF; the first two-row cut's costly transients were
       KLU's pivot order after fs fell, and the interferer bench now runs on
       Sparse); NAUTA2's rail 66 to 88 uA; the undrawn couplings' bottom
       plates estimated on their schematics (-0.56 dB); design notes
     - row gain at every corner; ``make crossings``; bench ac at the
       ff_hot_lv crossing
     - closed: 37.92 dB at ff_hot (CI run of 9e70acd; tt 40.37, ss_cold
       41.88), 37.71 dB at the fast, hot, 1.62 V crossing (bench ac), with
       the undrawn couplings' bottom plates estimated; active current 253.9
       uA at tt (design notes say why it rose)
   * - G4
     - the mismatch rows are met on the worst of 20 samples with the limit
       close: NAUTA1's loop gain at ss_cold mean 0.879, sigma 0.023
     - M
     - mean, sigma and worst of each sampled row in the datasheet
       (tools/rowstats.py on the CI run's values.csv); the stage bench now
       reads L up to 30 MHz
     - rows stability, cm_gain, psrr; tools/rowstats.py
     - closed: mean + 4 sigma inside at every corner (worst: stability
       0.941 at ss_cold, cm_gain -0.45 dB at ss_cold, psrr 46.2 dB at
       ss_cold; CI run of 9e70acd). A common-mode reference of ACC0's own
       had spread NAUTA1's cm_gain to +0.12 dB; its resistors are back on
       NAUTA1's replica (design notes); see the datasheet's mismatch table
   * - G5
     - ready's margin was run at 1 mV; the top code's range starts at
       0.16 mV
     - M
     - run each code's bottom of range with G2's top; the bottoms of codes
       01 and 00 settled at 26-31 us on a 0.3 mV drift of the outputs'
       difference: vcm_ed buffered and the detector's replica tap matched
       (design notes)
     - ``make modes`` (range ends, and the whole macro at 0.16 mV, 7 MHz)
     - closed: the bottoms settle at 10.75-12.5 us (ss_cold) and
       7.0-10.75 us (ff_hot); the top code at 0.16 mV on the whole macro,
       ss_cold, 10.75 us, ready 8.4 us after it (sweeps/modes-results.md)
   * - G6
     - ACC2 and the detector's own 3 pF input coupling are two AC couplings
       in a row
     - m
     - measured, not done: with ACC2 removed and the detector's bias node
       fed from vcm_ed (patched netlists, not drawn) the 4 mV case at
       ss_cold settled at 7.5 us (11.0 with ACC2) but code 00 at 126 mV
       still at 19.0 us; doing it redraws the detector and changes every
       chain bench and the model
     - chain bench interferer (design notes, band-pass chain)
     - open (signoff/pending)
   * - G7
     - the layout PNGs showed outlines only
     - m
     - layout/png.py draws the kit's KLayout colours, filled, with a device
       panel below the whole cell
     - doc/drosq_*_layout.png
     - closed
   * - G8
     - the planted circuit faults stop working once their cells are drawn
     - S
     - belongs to the drawing of the rest of the macro (couplings,
       followers, bias); the faults reach their rows today
     - the fault check of signoff/drosq.toml
     - open, with the drawing of the remaining blocks
   * - G9
     - the couplings alone cannot make the band-pass without spending gain
     - S
     - the pair's coupling is the lever (G1's fix); the couplings keep their
       capacitors; ACC0's resistor shortened for settling, not shape
     - bench ac (shape), bench noise (13.96 nV/rtHz at ff_hot, ACC0's
       resistors 1.75 of it)
     - closed
   * - G10
     - the stability row read L only at 0.1-1 MHz; with the pair near the
       IF a sample that oscillates could read 0.5
     - S
     - L and the Ydm guard over 0.1-30 MHz (26 points, 6 MHz among them),
       a ring-down after fast-settle per sample folded into loop_gain
     - row stability (20 samples, three corners); ``make ringdown``
       (sweeps/ringdown-results.md)
     - closed for the bench. The review's case (Inv5 12% wider) moves L by
       about 5% and reads 0.905 (tt) and 0.922 (ss_cold), decaying: it is
       stable, so not caught; the bench reads 1 and rings up from about 35%
       wider at ss_cold and 40% at tt (``make ringdown`` on the two-row
       stages, commit 52cb3c0; design notes)
   * - G11
     - the top's ideal wire-load capacitors fail the macro's LVS
     - M
     - belongs to the macro's assembly
     - the macro configuration's LVS
     - open, with the assembly
   * - G12
     - counting ready later collides with the benches' clock windows
     - M
     - ready stays at 19.14 us: the slow states are removed or traced
       instead (G2)
     - rows clock_pulse_past_ready, idd_clock_pulse_past_ready;
       ``make modes``
     - closed as a decision; its condition (every case settled 2 us before
       ready) is met (G2, G5: at least 6.6 us)
   * - P1
     - (found by the project's gain sweep, make plots) the chain peaks near
       600 kHz (48.6 dB at tt) and is 3 dB down at 2.5 MHz: the IF lies on
       the capacitance-limited stages' roll-off, about 2 dB per MHz; at
       7 MHz (the rows' +1 MHz offset) the top code gives 34.5 dB at ff_hot.
       Low-frequency signals reach the detector with 10 dB more gain than
       the IF
     - M
     - none yet: the gain row is at 6 MHz and is met; the symbols and the
       model runs are at 7 MHz and decide every symbol with 0.2 deg of
       error, and the model carries each stage's frequency shape (its EVM
       with +-1 MHz drift is 5.5-5.8%). A flatter chain needs more rail
       current or smaller stage output capacitance, and was not attempted
     - ``make plots`` (sweeps/plots-results.md, doc/drosq_gain.png);
       bench model (EVM with drift); bench ac (gain at 1-11 MHz)
     - closed by G1's band-pass: 1 MHz now 15.4-17.3 dB under 6 MHz, 7 MHz
       1.3-1.8 dB under it (bench ac, extracted stages)
   * - P2
     - (found by the model bench) after start-up the chain's tone creeps
       for about 60 us: at tt 26.3 mV over 24.5-32.5 us, where the symbols
       run reads its preamble, against 27.8 mV settled (-0.5 dB); a state
       with a time constant of about 15 us sets the stages' gain under a
       large signal. The settle row (1 dB) and ready are not moved by it
     - m
     - the model's transistor reading waits for it (96.5 us run, last two
       periods, checked against the two before); the mechanism is not
       traced (the cross-coupled pairs' AC coupling, 10-20 kHz corner, is
       the likely one)
     - bench model (tr_tone_early_mv against tr_tone_mv)
     - closed with G1's band-pass (the pair's 14 kHz state is gone): at tt
       the tone over 24.5-32.5 us reads 28.33 mV against 28.62 settled
       (-0.09 dB; bench model, tt)

