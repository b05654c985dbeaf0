# Layouts drawn from the kit's device generators (Magic, Tcl).
#   make -C layout         build/layout/drosq_ed.gds, drosq_nauta1.gds, drosq_nauta2.gds
#   make -C layout png     doc/<cell>_layout.png, from those GDS
# Paths are the project root's; Magic runs in build/layout, where it writes.

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
MAGIC    ?= magic
KLAYOUT  ?= klayout
ROOT     := $(abspath $(CURDIR)/..)
OUT      := $(ROOT)/build/layout
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LYP      := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

.PHONY: all png clean
CELLS    := drosq_ed drosq_nauta1 drosq_nauta2
all: $(CELLS:%=$(OUT)/%.gds)

# the Nauta stages: one script over their netlists, which set every size
$(OUT)/drosq_nauta1.gds: nauta.tcl $(ROOT)/spice/drosq_nauta1.spice
$(OUT)/drosq_nauta2.gds: nauta.tcl $(ROOT)/spice/drosq_nauta2.spice

$(OUT)/%.gds: %.tcl kit.tcl
	@mkdir -p $(OUT)
	@rm -f $@
	cd $(OUT) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$*.tcl < /dev/null > $*.magic.log 2>&1
	@test -s $@ || { cat $(OUT)/$*.magic.log; exit 1; }

png: $(CELLS:%=$(ROOT)/doc/%_layout.png)
$(ROOT)/doc/%_layout.png: $(OUT)/%.gds png.py
	$(KLAYOUT) -zz -r png.py -rd gds=$< -rd png=$@ -rd lyp=$(LYP)

clean:
	rm -f $(OUT)/*.gds $(OUT)/*.magic.log
