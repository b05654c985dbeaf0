# Layouts drawn from the kit's device generators (Magic, Tcl).
#   make -C layout         build/layout/drosq_ed.gds
#   make -C layout png     doc/drosq_ed_layout.png, from that GDS
# Paths are the project root's; Magic runs in build/layout, where it writes.

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
MAGIC    ?= magic
KLAYOUT  ?= klayout
ROOT     := $(abspath $(CURDIR)/..)
OUT      := $(ROOT)/build/layout
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all png clean
all: $(OUT)/drosq_ed.gds

$(OUT)/%.gds: %.tcl kit.tcl
	@mkdir -p $(OUT)
	@rm -f $@
	cd $(OUT) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$*.tcl < /dev/null > $*.magic.log 2>&1
	@test -s $@ || { cat $(OUT)/$*.magic.log; exit 1; }

png: $(ROOT)/doc/drosq_ed_layout.png
$(ROOT)/doc/%_layout.png: $(OUT)/%.gds png.py
	$(KLAYOUT) -zz -r png.py -rd gds=$< -rd png=$@

clean:
	rm -f $(OUT)/*.gds $(OUT)/*.magic.log
