# DROSQ build.
#   make            synthesise the sequencer, take it through the kit's stock
#                   OpenROAD flow (flow/), write its routed netlist as SPICE of kit
#                   cells; draw the layouts (build/layout/*.gds, layout/Makefile)
#   make flow       the sequencer's OpenROAD flow alone (build/flow)
#   make flow-figures  its slack at the slow and fast corners and its violations
#   make test       the Python tests, the sequencer's Icarus bench, then signoff run
#                   whole on every configuration in signoff/
#   make demo       the whole macro at tt on the eight-symbol stimulus: each
#                   symbol's phase and decision
#   make seq-test   the sequencer's self-checking bench in Icarus
#   make crossings  each block's shortest bench at the crossings of the ranges,
#                   outside CI (sweeps/Makefile; results in sweeps/)
#   make modes      the whole macro through mode changes, outside CI (sweeps/)
#   make interferer the chain beside a CW interferer, SIR swept at tt, outside CI
#                   (sweeps/interferer.mk)
#   make plots      the runs of the datasheet's plots, then doc/plots.py: doc/drosq_*.png
#                   (not the layouts), outside CI (sweeps/plots.mk; results in sweeps/)
#   make ranges     each gain code's input range from the model, with the transistor
#                   chain at its two ends, at tt, ss_cold and ff_hot, outside CI (sweeps/ranges.mk)
#   make ringdown   the stage bench's loop gain over 0.1-30 MHz and ring-down on copies
#                   with a stage's Inv5 wider, outside CI (sweeps/ringdown.mk)

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
HD       := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LIB      := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS    := $(HD)/spice/sky130_fd_sc_hd.spice
PYTHON   ?= python3
YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp

SEQ      := build/seq
FLOW     := build/flow
# Every kit cell as a Verilog blackbox: fill and well-tap cells have no Liberty.
BLACKBOX := $(HD)/verilog/sky130_fd_sc_hd__blackbox.v
# Low-power-flow isolation and special cells are not general logic; the flow's
# platform keeps them out too.
DONT_USE := -dont_use 'sky130_fd_sc_hd__lpflow_*' -dont_use 'sky130_fd_sc_hd__probe_*'
SEQ_PORTS := vdd vss clk en por_ok bias_ok pon pon_b fs fs_b ready clk_on

# abc hangs with a long TMPDIR.
export TMPDIR := /tmp
SHELL := bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all seq layout extract test pytest signoff demo seq-test seq-figures crossings modes plots interferer ringdown clean
all: seq layout extract
seq: $(SEQ)/drosq_seq.spice

# Drawn blocks: Magic Tcl from the kit's device generators (layout/).
# One Magic at a time: the three scripts write in the same folder. (make -j2
# runs this beside the sequencer's flow, as .ci/run does.)
layout:
	$(MAKE) -j1 -C layout

# Their extraction (Magic, through signoff extract, with wiring capacitance),
# parallel fingers merged into one device each as the schematic writes them
# (tools/merge_fingers.py): what every bench of signoff/drosq.toml simulates.
DRAWN := drosq_ed drosq_nauta1 drosq_nauta2
extract: layout
	@$(MAKE) --no-print-directory -j1 $(DRAWN:%=build/extracted/merged/%.spice)
build/extracted/merged/%.spice: build/layout/%.gds signoff/%.toml spice/%.spice tools/merge_fingers.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# Flat gate netlist on the kit's cells: flops by dfflibmap, logic by abc.
$(SEQ)/drosq_seq.v: rtl/drosq_seq.sv Makefile
	@mkdir -p $(SEQ)
	$(YOSYS) -l $(SEQ)/yosys.log -q -p "\
	  read_liberty -lib $(LIB); \
	  read_slang rtl/drosq_seq.sv; \
	  hierarchy -check -top drosq_seq; \
	  synth -top drosq_seq -flatten; \
	  dfflibmap -liberty $(LIB) $(DONT_USE); \
	  abc -liberty $(LIB) $(DONT_USE); \
	  opt_clean -purge; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  check -assert -noinit; \
	  tee -o $(SEQ)/stat.txt stat -liberty $(LIB); \
	  write_verilog -noattr $(SEQ)/drosq_seq.v"

# That netlist through the kit's stock OpenROAD flow (flow/run.sh: ORFS on
# sky130hd, two cores, about 2.5 minutes): placed with its port buffers, clock
# tree and repairs, routed, extracted; build/flow/drosq_seq_routed.v is the
# routed netlist with every cell.
flow: $(FLOW)/drosq_seq_routed.v
$(FLOW)/drosq_seq_routed.v: $(SEQ)/drosq_seq.v flow/config.mk flow/drosq_seq.sdc flow/run.sh
	flow/run.sh

# Bench flow (signoff/drosq.toml): slack at the slow and fast corners, one
# Liberty a session, with the flow's SPEF and the 5% derate; violations.
flow-figures: $(FLOW)/drosq_seq_routed.v
	flow/figures.sh

# The routed netlist as SPICE of kit cells, by pin name (tools/gl2spice.py):
# what every whole-macro deck simulates, the flow's buffers included. Cells
# with no device (fill, well taps) are dropped with a comment.
$(SEQ)/drosq_seq_routed.json: $(FLOW)/drosq_seq_routed.v
	$(YOSYS) -l $(SEQ)/yosys_routed.log -q -p "\
	  read_verilog -lib $(BLACKBOX); \
	  read_verilog $<; \
	  hierarchy -check -top drosq_seq; \
	  check -assert; \
	  write_json $@"

$(SEQ)/drosq_seq.spice: $(SEQ)/drosq_seq_routed.json tools/gl2spice.py
	$(PYTHON) tools/gl2spice.py $< --lib $(CELLS) --top drosq_seq \
	  --ports "$(SEQ_PORTS)" -o $@

test: pytest seq-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; a run that ends in SIGNOFF FAIL or ERROR fails make.
# The whole macro (signoff/drosq.toml) sets CI's time, and for most of its run
# only its longest benches are left, each on one core. The block configurations
# (about 4 minutes of the whole machine) start, one after another, once its
# simulations have filled every core and then left at least 3 free at three
# checks 5 s apart, or once the whole macro's run has ended, whichever comes
# first (so on 2 cores they follow it). Each log is printed when all have
# ended. (Started at once beside it, even at nice 19, they slowed its first
# benches by half: CI of commit 80090ee.)
BLOCK_CONFIGS := $(filter-out signoff/drosq.toml,$(CONFIGS))
signoff: all
	@set -o pipefail; rm -f build/*.signoff.rc; \
	echo "=== signoff run signoff/drosq.toml"; \
	( signoff run signoff/drosq.toml 2>&1 | tee build/drosq.signoff.log ) & top=$$!; \
	( busy=0; free=0; cores=$$(nproc); \
	  while kill -0 $$top 2>/dev/null && [ $$free -lt 3 ]; do \
	    sleep 5; n=$$(pgrep -c -x ngspice); \
	    [ "$$n" -ge "$$cores" ] && busy=1; \
	    if [ $$busy = 1 ] && [ "$$n" -le $$((cores - 3)) ]; then free=$$((free + 1)); else free=0; fi; \
	  done; \
	  for c in $(BLOCK_CONFIGS); do \
	    n=$$(basename $$c .toml); \
	    signoff run $$c > build/$$n.signoff.log 2>&1; echo $$? > build/$$n.signoff.rc; \
	  done ) & blocks=$$!; \
	wait $$top; rc=$$?; wait $$blocks; \
	for c in $(BLOCK_CONFIGS); do \
	  n=$$(basename $$c .toml); \
	  echo "=== signoff run $$c"; cat build/$$n.signoff.log; \
	  [ "$$(cat build/$$n.signoff.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$c did not pass" >&2; rc=1; }; \
	done; \
	exit $$rc

demo: all
	signoff sim signoff/drosq.toml symbols --corner tt --out build/demo
	@echo "=== each symbol's phase after the common rotation, and its decision (sent: 2 7 4 0 5 1 6 3)"
	@$(PYTHON) model/phase.py build/demo/spec/symbols/tt/symbols.txt 1.8

# The bench sets the timescale; the RTL inherits it (-Wno-timescale).
seq-test: $(SEQ)/tb_drosq_seq.vvp
	$(VVP) -N $<

# The same bench as sign-off's command bench seq: its figures (failures,
# unknown_outputs) are what is judged, so with +figures a bench that ran to its
# end exits 0 even when it counted failures; one that stopped before printing
# both figures (a compile error, a crash, a time-out) exits non-zero.
seq-figures: $(SEQ)/tb_drosq_seq.vvp
	@$(VVP) -N $< +figures > $(SEQ)/tb_drosq_seq.log 2>&1; rc=$$?; cat $(SEQ)/tb_drosq_seq.log; \
	  grep -q '^failures = [0-9][0-9]*$$' $(SEQ)/tb_drosq_seq.log && \
	  grep -q '^unknown_outputs = [0-9][0-9]*$$' $(SEQ)/tb_drosq_seq.log || { echo "seq bench stopped (exit $$rc) before printing its figures"; exit 1; }

$(SEQ)/tb_drosq_seq.vvp: rtl/drosq_seq.sv tests/seq/tb_drosq_seq.sv
	@mkdir -p $(SEQ)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ -s tb_drosq_seq \
	  tests/seq/tb_drosq_seq.sv rtl/drosq_seq.sv $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v

# Runs kept out of CI, with recorded results (sweeps/).
crossings modes plots interferer ringdown: all
	$(MAKE) -C sweeps $@

# Each gain code's input range from the model, with its transistor check (sweeps/ranges.mk).
.PHONY: ranges
ranges: all
	$(MAKE) -C sweeps $@

clean:
	rm -rf build
