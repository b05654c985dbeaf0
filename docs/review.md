# DROSQ review table

Each finding of the plan's design review ("DROSQ design review of the plan") and
of its second reading ("Cases from a second review of the plan"), the test or run
that shows it closed, and its status. "Open" means the test is not built or not
yet passing; the reason is given. Figures are from the schematic unless a row
says otherwise, and name the run that made them.

| id | finding | test or run that closes it | status |
|---|---|---|---|
| R1 | Coupling loss and gain-code-dependent input capacitance | rows gain and gain_steps at every corner (bench ac, which also prints all four codes); switched input dummies keep each stage's input load the same at every code | closed on the schematic: gain 36.96 dB worst (ff_hot), steps 5.90-6.25 dB at all three corners (bench ac) |
| R2 | NMOS-only rails cannot swing | Nauta's six-inverter CMOS form on one current-fed rail (spice/drosq_nauta1.spice, spice/drosq_nauta2.spice); bench stage prints each stage's output swing at 1 dB compression (swing1db_mv); symbols prints tone_mv | closed on the schematic: swing1db_mv 79-100 mV nominal (bench stage); tone_mv in bench symbols |
| R3 | Noise over budget at ff_hot | row noise at ff_hot; bench noise prints its main contributors | closed on the schematic: 14.41 nV/rtHz at ff_hot (source 8.9, NAUTA1 input 7.6, NAUTA1 loads 8.1), 12.72 at tt (bench noise) |
| R4 | Detector passes input common mode | replica gates at the inputs' own common mode (spice/drosq_ed.spice); bench ed prints ed_cm_rej_db (project row ed_cm_rejection, >= 12 dB) | closed on the schematic: 13.5 dB worst (ff_hot); a compensated R-C divider replaces the capacitive tap, which would lose the 250 kHz common mode (design notes) |
| R5 | Cross-coupled pair latches in the mismatch run | row stability, 20 samples at every corner; bench stage reads loop_gain 1 when the outputs sit more than 20 mV apart, measured at the servo-balanced operating point so that offset alone does not trip the guard | closed on the schematic: worst of 20 samples 0.908 (ss_cold), 0.897 tt, 0.884 ff_hot (bench stage) |
| R6 | Power-up with en already high | por_ok in drosq_bias; sequencer clear = NOT(en AND por_ok AND bias_ok) | open: the supply-ramp bench (make target) and the Icarus case with en high from time 0 come with the sequencer's bench |
| R7 | Reference current late or absent | bias_ok from drosq_bias; counting starts after bias_ok; ready = ready_q AND en AND bias_ok | open: the bench cases with ibias delayed 10 us and absent come with the sequencer's bench |
| R8 | Ready margin finer than the measurement | sliding one-period window stepped every 0.25 us (model/phase.py); pytest on a known step (tests/test_phase.py); rows settle and ready_after_settle | closed on the schematic: the measurement's pytest (a known step within 0.3 us); settle 10.75 us worst (ss_cold), ready 8.39 us after it (bench symbols) |
| R9 | Clock buffered ahead of the gate | the clock gate is a kit AND in the top netlist (spice/drosq.spice); row idd_off at ff_hot | open: the routed netlist does not exist yet (the flow is not built); idd_off is run on the synthesised netlist |
| R10 | Output level leaves no headroom at ss_cold | symbols and idd print the outputs' DC level (outp_dc_v, outn_dc_v); bench ed prints sf_headroom_v; project rows out_dc_high, out_dc_low, sf_headroom | partly closed on the schematic: quiescent output DC 0.91-1.19 V and follower headroom 0.43 V at ss_cold (bench ed); open: with the signal on, one output sits at 1.214 V at ss_cold (bench symbols, outp_dc_v), 14 mV above the plan's window |
| S1 | An RC power-on clear gives no clear on a slow supply ramp (vdd 0 to 1.8 V in 1 ms, en high) | drosq_bias holds the RC discharged until a supply detector, powered only while en is high, sees enough vdd for logic; bench bias prints por_vdd_v on a 1 ms ramp (project row por_slow_ramp, 1.0-1.55 V) | fixed on the schematic: por_ok rises at vdd 1.18-1.36 V on a 1 ms ramp; the supply detector has no hysteresis of its own (open point) |
| S2 | After a loss of the reference current, ready returns at once | clear = NOT(en AND por_ok AND bias_ok) in rtl/drosq_seq.sv, with hysteresis on bias_ok in drosq_bias; bench bias prints bias_ok's hysteresis (project row bias_ok_hysteresis); Icarus cases in tests/seq (loss of bias_ok for 50 us while ready, losses during fast-settle and the count: the whole sequence repeats) | fixed: hysteresis 0.088-0.22 uA (bench bias); sequencer bench 0 failures |

