# gotcal-iref build and checks

NGSPICE  ?= ngspice
VLNGGEN  ?= /usr/local/share/ngspice/scripts/vlnggen
TCLSH    ?= tclsh
SIGNOFF  ?= signoff
CONFIG   := signoff/iref.toml

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/iref_sar_cosim.so
RTL       := rtl/iref_sar_cosim.sv rtl/iref_sar.sv

.PHONY: all netlists cosim test cal signoff clean

all: netlists cosim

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

test: all
	$(TCLSH) tests/run.tcl

cal: all
	$(SIGNOFF) sim $(CONFIG) cal --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
