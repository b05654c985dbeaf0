# drosq_seq through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
# platform sky130hd). Read by $(FLOW_HOME)/Makefile through flow/run.sh, which
# sets DROSQ_ROOT (the project's root), WORK_HOME (build/flow) and the tools.

export DESIGN_NAME     = drosq_seq
export DESIGN_NICKNAME = drosq_seq
export PLATFORM        = sky130hd

# The gate netlist of `make seq` (Yosys on rtl/drosq_seq.sv, the same RTL that
# the Icarus bench checks): the flow places, buffers and routes that netlist, so
# there is one synthesis in the project and the routed netlist differs from it
# only by what the flow adds.
export SYNTH_NETLIST_FILES = $(DROSQ_ROOT)/build/seq/drosq_seq.v
export SDC_FILE            = $(DROSQ_ROOT)/flow/drosq_seq.sdc

# Slow and fast corners, as the flow repairs them and as flow/timing.tcl times
# them. Slow: ss, 1.60 V, -40 C, the slowest of the kit's ss views (setup 0.5 ns
# worse than ss 1.60 V 100 C on this netlist), below the macro's 1.62 V and -20 C.
# Fast: ff, 1.95 V, -40 C, the fastest view (hold); the kit has no view at the
# macro's 1.98 V, which the 5% early derate covers (about 1% faster there).
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan: 53 cells, 597 um2 of cell area, in a 40 x 40 um core (37% used),
# room for the flow's buffers and a tap column every 14 um; 5 um of margin for
# the pins (met2 and met3, placed by the flow).
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.50

# No port buffers: every pin of this block is wired on the macro, a few tens of
# microns, to drosq_bias or to the switch gates of the couplings and stages (the
# SDC gives each its driver and load), so a buffer at each port only added
# delay, area and switching; the repair step still sizes any output that its
# load needs (buffers on pon and fs, an and3_2 on ready).
export DONT_BUFFER_PORTS = 1

# No clock tree. The pin clock has one sink, the first kit clock gate; the
# gated clocks after the gates have 2 to 9 sinks each in a 40 um core at
# 16 MHz, which each dlclkp_1 drives directly (no slew or capacitance
# violation, hold met at the fast corner). The stock CTS built a root, two
# leaves and a dummy load on each of the four gated clocks, plus a chain of
# delay buffers to balance the gates against the flops: 19 buffers, most of
# them on clocks that switch at every edge. -clk_nets names only the pin clock, which CTS skips
# for its single sink.
export CTS_ARGS = -clk_nets clk -buf_list sky130_fd_sc_hd__clkbuf_2 -dont_use_dummy_load

# Hold is repaired with 0.1 ns to spare at the fast corner, setup with 0.2 ns
# at the slow one: the flow's parasitic estimates differ from the routed
# extraction by some tens of picoseconds.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Fill: the kit's fill cells only, as the platform sets them, and no decap. The
# sequencer stops switching once ready, so during reception it draws no charge
# that a decap would hold; decaps would only add junction leakage to the
# power-down current. (tools/gl2spice.py keeps any decap cell, whose devices are
# on the die, and drops fill and well taps, which hold none.)
export FILL_CELLS = sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 \
                    sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8
