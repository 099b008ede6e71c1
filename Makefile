# gotcal-iref build and checks

NGSPICE  ?= ngspice
VLNGGEN  ?= /usr/local/share/ngspice/scripts/vlnggen
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
MAGIC    ?= magic
PYTHON_EXE ?= python3
CONFIG   := signoff/iref.toml

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/iref_sar_cosim.so
RTL       := rtl/iref_sar_cosim.sv rtl/iref_sar.sv

.PHONY: all netlists cosim layout pictures test cal signoff clean crossings yield caltemp

all: netlists cosim layout

netlists: circuits/iref_top.spice circuits/iref_trim.spice

circuits/iref_top.spice: scripts/assemble.tcl
	$(TCLSH) scripts/assemble.tcl $@

circuits/iref_trim.spice: scripts/trim_array.tcl layout/trim_placement.tcl
	$(TCLSH) scripts/trim_array.tcl -o $@

cosim: $(COSIM_LIB)

# vlnggen names its library after the first file that ends in .v, so it gets copies
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	for source in $(RTL); do cp $$source $(COSIM_DIR)/$$(basename $$source .sv).v; done
	cd $(COSIM_DIR) && $(NGSPICE) -b $(VLNGGEN) iref_sar_cosim.v iref_sar.v > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

# Magic writes the generated device cells beside the top cell, so each block
# is drawn in a folder of its own and its GDS copied up. Magic carries on after
# a script error, so the recipe checks for the GDS, which a script writes last.
LAYOUT_DIR := build/layout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS     := core trim comp

layout: $(foreach block,$(BLOCKS),$(LAYOUT_DIR)/iref_$(block).gds)

define draw_block
$(LAYOUT_DIR)/iref_$(1).gds: layout/$(1).tcl $(2)
	rm -rf $(LAYOUT_DIR)/$(1) && mkdir -p $(LAYOUT_DIR)/$(1)
	cd $(LAYOUT_DIR)/$(1) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		../../../layout/$(1).tcl < /dev/null > magic.log 2>&1; \
		grep -E '^layout_$(1):|Error' magic.log | uniq; test -f iref_$(1).gds
	cp $(LAYOUT_DIR)/$(1)/iref_$(1).gds $$@
endef

$(eval $(call draw_block,core,layout/draw.tcl circuits/iref_core.spice))
$(eval $(call draw_block,trim,layout/draw.tcl layout/trim_placement.tcl))
$(eval $(call draw_block,comp,layout/draw.tcl))

# Pictures of the drawn blocks for the README and the datasheet
pictures: layout
	for block in $(BLOCKS); do \
		$(PYTHON_EXE) layout/png.py $(LAYOUT_DIR)/iref_$$block.gds doc/$${block}_layout.png || exit 1; \
	done

test: all
	$(TCLSH) tests/run.tcl

cal: all
	$(SIGNOFF) sim $(CONFIG) cal --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

crossings: all
	SIGNOFF=$(SIGNOFF) $(TCLSH) crossings/run.tcl

# Records on the real-number model, too long for CI
yield: all
	SIGNOFF=$(SIGNOFF) $(TCLSH) model/records.tcl yield

caltemp: all
	SIGNOFF=$(SIGNOFF) $(TCLSH) model/records.tcl caltemp

clean:
	rm -rf build
