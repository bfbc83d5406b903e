# TREMA build and checks

CELLS := trema_core trema_mirror trema_amp trema_startup trema_trim trema_mux trema_buffer
# every configuration in signoff/; the limits files are included by them, not run alone
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export PDK := ihp-sg13g2

SCHEMATICS := $(CELLS:%=cells/%.sch)
NETLISTS := $(CELLS:%=build/%.spice)
GDS := build/gds/trema_core.gds

.PHONY: all schematics netlists layout rules plots run test unit signoff clean breakdown crossings compare
.DELETE_ON_ERROR:

all: netlists layout

schematics: $(SCHEMATICS)
netlists: $(NETLISTS)

# Type out the regular cells, trim and mux, from their scripts
cells/trema_trim.sch: cells/trema_trim.tcl
	tclsh $< $@

cells/trema_mux.sch: cells/trema_mux.tcl
	tclsh $< $@

# Netlist each schematic with xschem, the top cell as a subcircuit
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "Error: xschem wrote no .subckt $* in $@"; exit 1; }

layout: $(GDS)

# Draw the core in Magic, then add the EXTBlock that Magic leaves out of rppd
$(GDS): layout/trema_core.tcl tools/extblock.tcl
	@mkdir -p build/gds
	rm -f build/gds/trema_core_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/trema_core.tcl > build/gds/trema_core_magic.log 2>&1 < /dev/null
	tclsh tools/extblock.tcl build/gds/trema_core_magic.gds $@

# Pictures of the layout and the schematics for the documents
plots: doc/trema_core_layout.png doc/trema_core_schematic.png doc/trema_amp_schematic.png

doc/trema_core_layout.png: $(GDS) tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $(GDS) $@ 900

doc/trema_core_schematic.png: cells/trema_core.sch tools/schematic_png.tcl
	tclsh tools/schematic_png.tcl $< $@ 2600 2200

doc/trema_amp_schematic.png: cells/trema_amp.sch tools/schematic_png.tcl
	tclsh tools/schematic_png.tcl $< $@ 2800 1300

# Run the whole circuit at typical: VREF after a supply ramp, drift and supply current
run: netlists layout
	signoff sim signoff/trema.toml vref --corner tt --samples 0
	signoff sim signoff/trema.toml drift --corner tt
	signoff sim signoff/trema.toml current --corner tt

unit: netlists
	tclsh tests/test_measure.tcl
	tclsh tests/test_breakdown.tcl
	tclsh tests/test_sweep_table.tcl
	tclsh tests/test_device_range.tcl
	tclsh tests/test_extblock.tcl
	tclsh tests/test_layout_rules.tcl

# Measure LU.b and the wide-line spacing on the drawn core
rules: $(GDS)
	tclsh tools/layout_rules.tcl $(GDS) trema_core

signoff: netlists layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config -v || exit 1; done
	@echo "Open rows (signoff/pending):"; cat signoff/pending

test: unit rules signoff

# Sweeps outside sign-off; JOBS=3 on a shared machine
JOBS ?= 8
BREAKDOWN_GROUPS := all hbt pair load mirror resistors rest
CROSSING_BENCHES := vref startup loop bufloop psrr testinputs ramp1us ramp1ms dip
MM_OK_SEEDS := 1 2 3

# Share of VREF sigma by device group, 40 samples at tt
breakdown: netlists
	tclsh tests/test_breakdown.tcl
	tclsh tests/test_sweep_table.tcl
	tclsh tools/breakdown.tcl build build/breakdown
	@mkdir -p build/breakdown/mm_ok
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/breakdown/mm_ok/
	for seed in $(MM_OK_SEEDS); do \
		sed "s/seed=1/seed=$$seed/" sweeps/mm_ok.sp > build/breakdown/mm_ok/seed$$seed.sp; \
		(cd build/breakdown/mm_ok && ngspice -b seed$$seed.sp > seed$$seed.log 2>&1) || exit 1; \
	done
	tclsh tools/sweep_table.tcl mm_ok $(MM_OK_SEEDS:%=build/breakdown/mm_ok/seed%.log)
	for group in $(BREAKDOWN_GROUPS); do \
		signoff sim sweeps/breakdown.toml vref --corner tt --samples 40 -D group=$$group \
			-j $(JOBS) --out build/breakdown/runs/$$group || exit 1; \
	done
	tclsh tools/sweep_table.tcl breakdown build/breakdown/runs build/breakdown $(BREAKDOWN_GROUPS)

# Each block's shortest bench at the crossings, and the start-up cases
# Missed rows are findings, so signoff's exit code is left to the table.
crossings: netlists layout
	-signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) -j $(JOBS) --out build/crossings/runs
	tclsh tools/sweep_table.tcl crossings build/crossings/runs/spec build/crossings

# Compare every netlist with the last revision before the drawn schematics (not run in CI)
COMPARE_BASE ?= 93017bc
compare: netlists
	tclsh tools/compare_schematics.tcl $(COMPARE_BASE)

clean:
	rm -rf build
