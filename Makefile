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

.PHONY: all schematics netlists layout flow logic rules plots run test unit signoff clean breakdown crossings \
	model-params compare ramps vrefload windows spread
.DELETE_ON_ERROR:

all: netlists layout flow build/tmctl.spice build/tester_pattern.inc

schematics: $(SCHEMATICS)
netlists: $(NETLISTS)

# Type out the regular cells, trim and mux, from their scripts
cells/trema_trim.sch: cells/trema_trim.tcl cells/schematic_writer.tcl
	tclsh $< $@

cells/trema_mux.sch: cells/trema_mux.tcl cells/schematic_writer.tcl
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

# Test-mode controller through the stock flow, at most 2 cores
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/tmctl/base
FLOW_SOURCES := rtl/tmctl.sv flow/config.mk flow/tmctl.sdc flow/post_cts.tcl flow/tracks.tcl \
	flow/fastroute.tcl flow/fill.tcl
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

flow: $(FLOW_RESULTS)/6_final.odb

# Rerun the whole flow on any change; it takes under a minute
$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@echo "stock flow for tmctl, log in $(FLOW_WORK)/flow.log"
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(FLOW_WORK) \
		NUM_CORES=2 > $(FLOW_WORK)/flow.log 2>&1 || { tail -20 $(FLOW_WORK)/flow.log; exit 1; }

# The routed netlist, without its physical-only cells, as a subcircuit of kit cells for the IP level
build/tmctl.spice: $(FLOW_RESULTS)/6_final.odb tools/tmctl_spice.tcl
	TMCTL_NETLIST=$(FLOW_RESULTS)/6_final.v TMCTL_DEF=$(FLOW_RESULTS)/6_final.def TMCTL_SPICE=$@ \
		STDCELL_SPICE=$(STDCELL_SPICE) yosys -q -l build/tmctl_spice.log -c tools/tmctl_spice.tcl

# Tester channels for the tester's procedure bench, with the key read from the RTL
build/tester_pattern.inc: rtl/tmctl.sv tools/tester_pattern.tcl
	@mkdir -p build
	tclsh tools/tester_pattern.tcl rtl/tmctl.sv $@

# Controller bench and reset test in Icarus
logic:
	tclsh benches/logic.tcl

# Pictures for the documents; the curves come from the last signoff run of signoff/trema.toml,
# and the schematics need xvfb
SPEC_RUN ?= build/signoff/trema/spec
plots: doc/trema_core_layout.png doc/trema_core_schematic.png doc/trema_amp_schematic.png
	tclsh tools/plots.tcl $(SPEC_RUN) build/plots doc

doc/trema_core_layout.png: $(GDS) tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $(GDS) $@ 900

doc/trema_core_schematic.png: cells/trema_core.sch tools/schematic_png.tcl
	tclsh tools/schematic_png.tcl $< $@ 2600 2200

doc/trema_amp_schematic.png: cells/trema_amp.sch tools/schematic_png.tcl
	tclsh tools/schematic_png.tcl $< $@ 2800 1300

# Run the whole circuit at typical: VREF after a supply ramp, drift and supply current
# signoff prints a run's figures only when it ends, so the drift sweep's own line for each
# temperature is followed in its log while it runs.
RUN_OUT ?= build/run

run: netlists layout
	@echo "make run: 1 of 3, VREF after a 10 us supply ramp at tt, under a minute"
	signoff sim signoff/trema.toml vref --corner tt --samples 0 --out $(RUN_OUT)/vref
	@echo "make run: 2 of 3, drift at tt, 11 temperatures from -40 to 105 C at 1.08 V, about 8 minutes"
	@rm -rf $(RUN_OUT)/drift
	@echo "signoff sim signoff/trema.toml drift --corner tt --out $(RUN_OUT)/drift"
	@signoff sim signoff/trema.toml drift --corner tt --out $(RUN_OUT)/drift & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && ! ls $(RUN_OUT)/drift/spec/drift/*/run.log >/dev/null 2>&1; do \
		sleep 1; \
	done; \
	tail -n +1 -F --pid=$$sim $(RUN_OUT)/drift/spec/drift/*/run.log 2>/dev/null | grep --line-buffered '^drift:'; \
	wait $$sim
	@echo "make run: 3 of 3, supply current at tt, under a minute"
	signoff sim signoff/trema.toml current --corner tt --out $(RUN_OUT)/current

unit: netlists
	tclsh tests/test_measure.tcl
	tclsh tests/test_model.tcl
	tclsh tests/test_breakdown.tcl
	tclsh tests/test_sweep_table.tcl
	tclsh tests/test_device_range.tcl
	tclsh tests/test_extblock.tcl
	tclsh tests/test_layout_rules.tcl
	tclsh tests/test_logic.tcl
	tclsh tests/test_flow.tcl
	tclsh tests/test_windows.tcl

# Fit the model at each corner and keep its parameter files beside it
# The copy goes ahead when a row is missed, and stops when the bench wrote no file.
MODEL_CORNERS := tt slow fast

model-params: netlists layout
	for corner in $(MODEL_CORNERS); do \
		signoff sim signoff/trema.toml model --corner $$corner -j 1 --out build/model/$$corner; \
		cp build/model/$$corner/spec/model/$$corner/trema_$$corner.svh model/trema_$$corner.svh || exit 1; \
	done

# Measure LU.b and the wide-line spacing on the drawn core
rules: $(GDS)
	tclsh tools/layout_rules.tcl $(GDS) trema_core

# Sign-off of every configuration in signoff/, side by side on SIGNOFF_CORES cores
# The tester's three runs are the longest single runs, so the IP's configuration gets a core for
# each from the start, and the small configurations follow it on those cores. The model bench runs
# SIGNOFF_MODEL_JOBS ngspice runs a corner inside one of the macro's slots. The macro takes one
# core more than the side leaves it, because the side ends some minutes before the macro, whose
# last runs then have the machine to themselves.
SIGNOFF_CORES ?= $(shell n=$$(nproc); [ $$n -le 8 ] || n=8; echo $$n)
IP_CONFIG := signoff/trema_ip.toml
MACRO_CONFIG := signoff/trema.toml
SIDE_CONFIGS := $(IP_CONFIG) $(filter-out $(IP_CONFIG) $(MACRO_CONFIG),$(CONFIGS))
IP_JOBS := 3
MACRO_JOBS = $(shell n=$$(($(SIGNOFF_CORES) - $(IP_JOBS) + 1)); [ $$n -ge 1 ] || n=1; echo $$n)
SIGNOFF_MODEL_JOBS ?= 2

signoff: all
	@echo "signoff run $(SIDE_CONFIGS) -j $(IP_JOBS), one after the other, in the background"
	@{ status=0; for config in $(SIDE_CONFIGS); do \
		echo "signoff run $$config -j $(IP_JOBS)"; signoff run $$config -j $(IP_JOBS) -v || status=1; \
	done; exit $$status; } > build/signoff_side.log 2>&1 & side=$$!; \
	echo "signoff run $(MACRO_CONFIG) -j $(MACRO_JOBS), MODEL_JOBS=$(SIGNOFF_MODEL_JOBS)"; \
	MODEL_JOBS=$(SIGNOFF_MODEL_JOBS) signoff run $(MACRO_CONFIG) -j $(MACRO_JOBS) -v; status=$$?; \
	wait $$side || status=1; \
	cat build/signoff_side.log; \
	[ $$status -eq 0 ] || exit 1
	@echo "Open rows (signoff/pending):"; cat signoff/pending

# The unit tests take about a core-minute, so they run beside the sign-off
test: rules all
	@echo "make unit, in the background"
	@{ $(MAKE) --no-print-directory unit; } > build/checks.log 2>&1 & checks=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$checks || status=1; \
	echo "make unit"; cat build/checks.log; \
	[ $$status -eq 0 ] || exit 1

# Sweeps outside sign-off; JOBS=3 on a shared machine
JOBS ?= 8
# ramps, vrefload and windows write under SWEEP_OUT, which may lie outside the clone
SWEEP_OUT ?= build
BREAKDOWN_GROUPS := all hbt pair load mirror resistors rest
CROSSING_BENCHES := vref startup loop bufloop psrr testinputs ramp1us ramp1ms dip
MM_OK_SEEDS := 1 2 3

# Share of VREF sigma by device group, 40 samples at tt, with trema_core extracted as the
# sign-off extracts it; BREAKDOWN_CORE=schematic takes the core's schematic instead
BREAKDOWN_CORE ?= extracted

breakdown: netlists layout
	tclsh tests/test_breakdown.tcl
	tclsh tests/test_sweep_table.tcl
	rm -rf build/breakdown
	@mkdir -p build/breakdown/source
	cp $(NETLISTS) build/breakdown/source/
ifeq ($(BREAKDOWN_CORE),extracted)
	signoff extract signoff/trema.toml trema_core -j 1 --out build/breakdown/extract_log --to build/breakdown/extract
	cp build/breakdown/extract/trema_core.spice build/breakdown/source/
else ifneq ($(BREAKDOWN_CORE),schematic)
	$(error BREAKDOWN_CORE is extracted or schematic, not $(BREAKDOWN_CORE))
endif
	tclsh tools/breakdown.tcl build/breakdown/source build/breakdown

# Check every distinct kit device of the netlists with and without mm_ok, at three seeds
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/breakdown/mm_ok/
	echo "set num_threads=1" >> build/breakdown/mm_ok/.spiceinit
	for seed in $(MM_OK_SEEDS); do \
		sed "s/seed=1/seed=$$seed/" build/breakdown/mm_ok/forms.sp > build/breakdown/mm_ok/seed$$seed.sp; \
		(cd build/breakdown/mm_ok && ngspice -b seed$$seed.sp > seed$$seed.log 2>&1) || exit 1; \
	done
	tclsh tools/sweep_table.tcl mm_ok $(MM_OK_SEEDS:%=build/breakdown/mm_ok/seed%.log)
	for group in $(BREAKDOWN_GROUPS); do \
		signoff sim sweeps/breakdown.toml vref --corner tt --samples 40 -D group=$$group \
			-j $(JOBS) --out build/breakdown/runs/$$group || exit 1; \
	done
	tclsh tools/sweep_table.tcl breakdown build/breakdown/runs build/breakdown $(BREAKDOWN_GROUPS)

# VREF over SPREAD_SAMPLES mismatch samples at tt, 27 C, 1.2 V, trema_core extracted
# signoff seeds sample N with N, so the sign-off's 40 samples are the first 40 here. Its exit
# code is left to the table, which refuses a missing or unread sample.
SPREAD_SAMPLES := 200
SPREAD_BLOCKS := 1-40 41-80 81-120 121-160 161-200
SPREAD_RUNS := $(SWEEP_OUT)/spread/runs

spread: netlists layout
	tclsh tests/test_sweep_table.tcl
	@mkdir -p $(SWEEP_OUT)/spread
	@echo "signoff sim signoff/trema.toml vref --corner tt --samples $(SPREAD_SAMPLES) -j $(JOBS) --out $(SPREAD_RUNS)"
	@signoff sim signoff/trema.toml vref --corner tt --samples $(SPREAD_SAMPLES) -j $(JOBS) \
		--out $(SPREAD_RUNS) > $(SWEEP_OUT)/spread/signoff.log 2>&1 & sim=$$!; \
	while kill -0 $$sim 2>/dev/null; do \
		sleep 60; \
		echo "spread: $$(ls $(SPREAD_RUNS)/spec/vref/*_sample_*/post.log 2>/dev/null | wc -l) of $(SPREAD_SAMPLES) samples done"; \
	done; \
	wait $$sim; echo "signoff exit status $$?, log in $(SWEEP_OUT)/spread/signoff.log"
	tclsh tools/sweep_table.tcl spread $(SPREAD_RUNS)/spec/vref vref_mv $(SWEEP_OUT)/spread $(SPREAD_SAMPLES) $(SPREAD_BLOCKS)

# Each block's shortest bench at the crossings, and the start-up cases
# Missed rows are findings, so signoff's exit code is left to the table.
crossings: netlists layout
	-signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) -j $(JOBS) --out build/crossings/runs
	tclsh tools/sweep_table.tcl crossings build/crossings/runs/spec build/crossings

# The start-up cases of the crossings from supply ramps of 1 us and 1 ms, at tt, slow and fast
ramps: netlists layout
	-signoff sim sweeps/crossings.toml ramp1us ramp1ms -j $(JOBS) --out $(SWEEP_OUT)/ramps/runs
	tclsh tools/sweep_table.tcl crossings $(SWEEP_OUT)/ramps/runs/spec $(SWEEP_OUT)/ramps

# Start-up, core loop and test-mode rows with vref at its largest load of 5 pF
vrefload: netlists layout
	signoff sim sweeps/vrefload.toml loadcap heavy_startup heavy_loop heavy_testmode -j $(JOBS) --out $(SWEEP_OUT)/vrefload

# The tester's node windows: 40 samples at 27 C, 1.2 V and nominal runs at -40, 27 and 105 C,
# at tt, slow and fast
# signoff's exit code is left out, because a sample outside 582 to 618 mV still belongs in the
# spread; the table refuses a run that printed no figures.
WINDOW_SAMPLES := 40

windows: netlists layout
	tclsh tests/test_windows.tcl
	-signoff sim sweeps/windows.toml nodes --samples $(WINDOW_SAMPLES) -j $(JOBS) --out $(SWEEP_OUT)/windows/runs
	tclsh tools/windows.tcl $(SWEEP_OUT)/windows/runs/spec $(WINDOW_SAMPLES) $(SWEEP_OUT)/windows/windows.rst

# Compare every netlist with the last revision before the drawn schematics (not run in CI)
COMPARE_BASE ?= 93017bc
compare: netlists
	tclsh tools/compare_schematics.tcl $(COMPARE_BASE)

clean:
	rm -rf build
