# drosq_seq: timing constraints (sky130_fd_sc_hd units: ns, pF).
# Read by the OpenROAD flow (flow/config.mk) and by flow/timing.tcl on the
# routed design, one corner at a time.

# --- Clock -------------------------------------------------------------------
# 16 MHz from the node. It reaches this block through the pin gate in the top
# netlist (kit and3_1: clk AND en AND clk_on), which drives the clk port, so
# nothing here sees an edge while en is low or after the sequence is done.
create_clock -name clk -period 62.5 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__and3_1 -pin X [get_ports clk]
# The node's clock source is not characterised here: 0.25 ns of jitter against
# setup, 0.1 ns against hold.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# The specification's derate: 5% on every cell and net delay, early and late,
# at both corners.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# --- Asynchronous inputs -------------------------------------------------------
# en (the macro's pin), por_ok and bias_ok (drosq_bias) have no relation to clk.
# They set the asynchronous clear of every flop (NOT (en AND por_ok AND
# bias_ok)), feed the synchroniser's first flop (en AND bias_ok), and pull ready
# low through one AND gate. The clear's release needs no timing: when it lifts,
# every flop but the synchroniser's first holds its own value (the counter
# waits for the synchroniser), and the second synchroniser flop gives the first
# a cycle to resolve. They keep a bound all the same: 10 ns from the pin to any
# flop or to ready, a sixth of the period, so that the clear, the synchroniser's
# input and ready all follow the inputs within one clock cycle whatever its
# phase. No hold check: an asynchronous input has no hold requirement. The
# input delay of 0 only gives the bound a reference clock; the bound replaces
# the clocked setup check.
set async_inputs [get_ports {en por_ok bias_ok}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
# Drivers: en from the node's CMOS logic (a kit buffer's drive); bias_ok from
# drosq_bias's NOR gate (0.84/0.42 um devices, about a nor2_1); por_ok from its
# Schmitt trigger's output inverter (0.84/0.42 um, weaker than an inv_1).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports en]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports bias_ok]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_1 -pin Y [get_ports por_ok]

# --- Outputs to the analog blocks ---------------------------------------------
# pon, pon_b (bias power-down, output pull-downs) and fs, fs_b (fast-settle
# switches of the three AC couplings and of both Nauta stages) have no clocked
# receiver: they only need to settle in the cycle that changed them, so they are
# timed against the next clock edge with no outside budget. Loads: switch gates
# of 11 um of width at 0.15 um (about 25 fF) and some 200 um of wire (20 fF).
set analog_outputs [get_ports {pon pon_b fs fs_b}]
set_output_delay -clock clk -max 0.0 $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs
set_load 0.050 $analog_outputs

# ready: the macro's pin, read by the node's logic through its own
# synchroniser (ready also falls asynchronously with en and bias_ok, bounded
# above): 2 ns for that flop's setup and the wire to it; 100 fF of pin and wire.
set_output_delay -clock clk -max 2.0 [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]
set_load 0.100 [get_ports ready]

# clk_on: into the pin gate's third input in the top, ahead of this block's
# clk. stop_q launches it at a falling clock edge. It must settle before the
# next rising edge reaches the gate (setup, with 1 ns for the gate's input and
# the wire), and must not move before the falling edge (hold, against that
# falling edge), so that the gate never passes a cut pulse. Load: and3_1's C
# input and about 100 um of wire.
set_output_delay -clock clk -max 1.0 [get_ports clk_on]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [get_ports clk_on]
set_load 0.015 [get_ports clk_on]
