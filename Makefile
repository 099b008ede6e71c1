# gotcal-iref build and checks

NGSPICE  ?= ngspice
VLNGGEN  ?= /usr/local/share/ngspice/scripts/vlnggen
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
MAGIC    ?= magic
CONFIG   := signoff/iref.toml

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/iref_sar_cosim.so
RTL       := rtl/iref_sar_cosim.sv rtl/iref_sar.sv

.PHONY: all netlists cosim layout test cal signoff clean crossings yield caltemp

all: netlists cosim layout

netlists: circuits/iref_top.spice circuits/iref_trim.spice

circuits/iref_top.spice: scripts/assemble.tcl
	$(TCLSH) scripts/assemble.tcl $@

circuits/iref_trim.spice: scripts/trim_array.tcl
	$(TCLSH) scripts/trim_array.tcl -o $@

cosim: $(COSIM_LIB)

# vlnggen names its library after the first file that ends in .v, so it gets copies
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	for source in $(RTL); do cp $$source $(COSIM_DIR)/$$(basename $$source .sv).v; done
	cd $(COSIM_DIR) && $(NGSPICE) -b $(VLNGGEN) iref_sar_cosim.v iref_sar.v > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

# Magic writes the generated device cells beside the top cell, so the layout
# gets a folder of its own. Magic carries on after a script error, so the
# recipe checks for the GDS, which the script writes last.
LAYOUT_DIR := build/layout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_DIR)/iref_core.gds

$(LAYOUT_DIR)/iref_core.gds: scripts/layout_core.tcl circuits/iref_core.spice
	rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		../../scripts/layout_core.tcl < /dev/null > magic.log 2>&1; \
		grep -E 'layout_core:|Error' magic.log | uniq; test -f iref_core.gds

test: all
	$(TCLSH) tests/run.tcl

cal: all
	$(SIGNOFF) sim $(CONFIG) cal --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

crossings: all
	SIGNOFF=$(SIGNOFF) $(TCLSH) scripts/crossings.tcl

# Records on the real-number model, too long for CI
yield: all
	SIGNOFF=$(SIGNOFF) $(TCLSH) scripts/model_records.tcl yield

caltemp: all
	SIGNOFF=$(SIGNOFF) $(TCLSH) scripts/model_records.tcl caltemp

clean:
	rm -rf build
