# TREMA build and checks

CELLS := trema_core trema_mirror trema_amp trema_startup trema_trim trema_mux trema_buffer
# every configuration in signoff/; the limits files are included by them, not run alone
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2

SCHEMATICS := $(CELLS:%=cells/%.sch)
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all schematics netlists run test unit signoff clean
.DELETE_ON_ERROR:

all: netlists

schematics: $(SCHEMATICS)
netlists: $(NETLISTS)

# Type out each device list as an xschem schematic
cells/%.sch: cells/%.cir tools/spice2sch.tcl
	tclsh tools/spice2sch.tcl $< $@

# Netlist each schematic with xschem, the top cell as a subcircuit
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "Error: xschem wrote no .subckt $* in $@"; exit 1; }

# Run the whole circuit at typical: VREF after a supply ramp, drift and supply current
run: netlists
	signoff sim signoff/trema.toml vref --corner tt --samples 0
	signoff sim signoff/trema.toml drift --corner tt
	signoff sim signoff/trema.toml current --corner tt

unit: netlists
	tclsh tests/test_spice2sch.tcl
	tclsh tests/test_measure.tcl

signoff: netlists
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config -v || exit 1; done
	@echo "Open rows (signoff/pending):"; cat signoff/pending

test: unit signoff

clean:
	rm -rf build
