# TREMA

TREMA is a 600 mV current-summing bandgap reference, built as an analog hard macro on IHP SG13G2
for a microcontroller's ADC and brown-out comparator. It runs from a 1.08 to 1.32 V core supply over
-40 to 105 C on the kit's 1.2 V MOS, with npn13G2 HBTs, rppd resistors and MIM capacitors. A
production test mode, locked behind a 16-bit key, routes VREF and three core nodes through a
buffer to a pad, so that the tester can read them and choose the trim code.

A PTAT current (VT ln 8 across R1, from a 1:8 npn13G2 pair of 25 and 200 unit devices) is summed
with a CTAT current (VBE across R2). A PMOS mirror copies the sum into R4, so

    VREF = (R4 / R2) (VBE + (R2 / R1) VT ln 8)

An error amplifier with an NMOS input pair holds the two HBT nodes equal. Because the kit draws the
area of every npn13G2 instance on its own, Q1 and Q2 are made of 225 separate unit devices in a
common-centroid array with a dummy ring of 64 more units, so that the HBT area spread averages out.

```
                                  vdd
      +-----------------+----------+-----------+-----------------+
      |                 |                      |                 |
   [ trema_mirror ]  [ trema_startup ]     [ trema_amp ]     [ tmctl ]  <-- clk, rst_n, key, step
      | va vb r4top     replica HBT on va      vg, nbias        |
   [ trema_core: Q1 x25, Q2 x200, R1, R2A, R2B, R4 taps, pair ] | test_en, sel[1:0]
      |                                                         |
   [ trema_trim ] <-- trim[3:0] --> vref                        |
      vref, va, vb, vq2 --> [ trema_mux ] --> [ trema_buffer ] --> pad
```

The macro trema_analog holds the reference and its test path. The IP trema adds tmctl, the
test-mode controller, which enters test mode only after a 16-bit key and steps the mux
(doc/tmctl.rst). doc/datasheet.rst is the user guide for the integrator and the test engineer,
with the tester's procedure.

## Ports of trema

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core supply and ground, shared by the reference and tmctl |
| vref | output | 600 mV reference. Load: 0.2 to 5 pF with no DC path, gate leakage counted as DC current, of which at most 12 um2 is thin-oxide MOS gate (the comparator's and the ADC's inputs) and the rest MIM (doc/datasheet.rst, Integration). The macro holds 2.5 pF on vref itself. A switched-capacitor ADC input needs its own buffer, because the node's source resistance is about 340 kohm |
| trim3..trim0 | input | Static trim code, 1000 untrimmed. One code is 0.494 % of VREF (about 2.96 mV), the step that the model bench fits at tt |
| clk | input | Test clock, sampled edges only in test entry and stepping |
| rst_n | input | Asynchronous reset of tmctl, active low; the only way out of test mode |
| key | input | Key bits, sampled on the rising edge of clk |
| step | input | Advances the mux in test mode, sampled on the rising edge of clk |
| pad | output | Buffered test node, high impedance outside test mode |

trema_analog has vdd, vss, vref and trim3..trim0 as above, and takes test_en and sel1, sel0
(0 vref, 1 va = VBE1, 2 vb, 3 vq2 = VBE2) in place of the four test pins. Set sel to 0 before
test_en falls.

The benches load vref with 2.09 pF at tt (vref_load in benches/board.inc), and the testmode
bench with the two comparator gates alone (0.14 pF). `make vrefload` reruns the rows that a
heavier load moves with vref at 5.03 pF at tt (vref_heavy, a 57 by 57 um MIM and the same gates),
at tt, slow and fast on the extracted core. Its MIM follows the corner, so the load is 5.51 pF at
slow and 4.54 pF at fast (the loadcap bench, small-signal capacitance at 0.6 V). In
`make vrefload JOBS=3` at f984a31 (3 min 41 s) every row is met:

| Row, vref at 5 pF | Limit | tt | slow | fast |
|---|---|---|---|---|
| Settling after a 10 us ramp to 1.08 V | at most 50 us | 23.9 us | 33.2 us | 24.2 us |
| Core loop phase margin | at least 45 deg | 58.4 deg | 62.5 deg | 57.1 deg |
| VREF step on entering or leaving test mode | at most 6 mV | 0.93 mV | 0.85 mV | 1.02 mV |
| VREF back within 0.5 mV after the step | at most 20 us | 2.0 us | 8.4 us | 2.1 us |
| VREF settled in test mode against before entry | at most 0.5 mV | 0.001 mV | 0.062 mV | 0.008 mV |

The heavier load slows the start-up at slow from 25.6 to 33.2 us and leaves the loop's phase
margin as it is, because vref is a tap of R4 outside the loop.

## Set-up

TREMA builds on Linux with the IHP SG13G2 kit under $PDK_ROOT, the OpenROAD flow scripts under
$FLOW_HOME, a Python with KLayout's module in $PYTHON_EXE, and `signoff`, the project's sign-off
tool, on the PATH. On Debian 13 the packaged tools are installed with

```
sudo apt-get install make tcl tcllib rsync patch ngspice xschem klayout iverilog gnuplot-nox xvfb
```

Debian 13 has no package of Magic or OpenROAD, and its Yosys (0.52) has no read_slang, so build
those three from their own sources. The figures in this README were made with ngspice 45
(Debian 13 has 44.2), xschem 3.4.7 (Debian 13 has 3.4.4), Magic 8.3.629, KLayout 0.30.8,
Yosys 0.69 and Icarus Verilog 13.0 (Debian 13 has 12.0, which was not tried).

With the tools in place, run the whole circuit at typical, then the tests and the sign-off:

```
make run
make test
```

`make run` takes about 10 minutes on a built clone. It prints a line as each of its three
simulations starts and one line a temperature of the drift sweep, so that you can follow it. `make test` takes about
27 minutes on 8 cores (Run time below).

Every `signoff sim` and `signoff run` prints each simulation's figures, then one line a row with
its status, and `signoff run` ends with its verdict. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. The configurations in signoff/ and sweeps/ are of kind models, and
signoff calls every met row of such a configuration "met on the schematic", whatever the
netlist. In these runs trema_core is simulated from its extraction (build/gds/trema_core.gds,
extracted by Magic with wiring capacitance) and every other block from its schematic, so this
README and the documents in doc/ mark the figures "extracted core". `make breakdown` gives
sweeps/breakdown.toml the same extraction of trema_core as a netlist of its own, so its figures
are marked "extracted core" too. A run with `--schematic`, or `make breakdown
BREAKDOWN_CORE=schematic`, simulates the schematic alone and is marked "schematic".

| Target | What it does | Tools | Results |
|---|---|---|---|
| `make all` | Netlists, the core's GDS, tmctl through the stock flow, tmctl's netlist of kit cells and the tester's pattern | xschem, Magic, KLayout's Python module, OpenROAD flow, Yosys, Tcl | build/*.spice, build/gds/, build/flow/, build/tmctl.spice, build/tester_pattern.inc |
| `make run` | VREF after a supply ramp, the drift sweep and the supply current at tt | xschem, Magic, ngspice, signoff | build/run/vref, build/run/drift and build/run/current, each with spec/table.md, spec/values.csv and each run's deck, log and waveforms |
| `make test` | `make rules`, then `signoff run -v` on every configuration in signoff/ with `make unit` beside it, and prints signoff/pending | all of the above, Icarus Verilog | build/signoff/NAME/report.json for each configuration, build/signoff_side.log, build/checks.log |
| `make unit` | Unit tests of the measurement scripts, the model, the tools and the flow reader | Tcl with tcllib, KLayout, Icarus Verilog, xschem | printed; generated cases in build/test_* |
| `make rules` | LU.b and the wide-line spacing on the drawn core (doc/layout_rules.rst) | KLayout | printed; build/gds/trema_core_rules.lyrdb |
| `make flow` | tmctl through the stock OpenROAD flow | Yosys, OpenROAD flow | build/flow/ (flow.log, results, reports) |
| `make logic` | The controller bench and the reset test in Icarus | Icarus Verilog | build/logic/ |
| `make model-params` | The model's include files at the three corners, about 20 CPU minutes a corner | ngspice, signoff, Icarus Verilog | model/trema_*.svh, build/model/ |
| `make plots` | The pictures in doc/ from the last sign-off run | gnuplot-nox, xvfb, xschem, KLayout's Python module | doc/*.png, build/plots/ |
| `make compare` | The drawn schematics against the device lists they replaced | xschem, git | printed; build/compare/ |
| `make breakdown` | Share of VREF sigma by device group, 40 samples at tt, trema_core extracted (doc/mismatch.rst) | Magic, ngspice, signoff | build/breakdown/breakdown.rst |
| `make spread` | VREF sigma, mean and range over 200 mismatch samples at tt, 27 C, 1.2 V, trema_core extracted; the first 40 are the sign-off's (doc/mismatch.rst) | Magic, ngspice, signoff | build/spread/spread.rst, build/spread/runs/ |
| `make crossings` | Each block's shortest bench at the crossings of the ranges (doc/crossings.rst) | ngspice, signoff | build/crossings/crossings.md |
| `make ramps` | The start-up from supply ramps of 1 us and 1 ms at tt, slow and fast (doc/crossings.rst) | ngspice, signoff | build/ramps/crossings.md |
| `make vrefload` | Start-up, core loop and test-mode rows with vref at 5 pF at tt, slow and fast | ngspice, signoff | build/vrefload/spec/ (table.md, values.csv) |
| `make windows` | The tester's node windows from 40 samples at tt, slow and fast (doc/mismatch.rst) | ngspice, signoff | build/windows/windows.rst |

The last six targets are sweeps outside CI. They run JOBS=8 ngspice runs at once, one thread
each, so give them JOBS=3 on a shared machine.

## Design

Leaf cells are xschem schematics in cells/ (doc/schematics.rst). trema_core, trema_mirror,
trema_amp, trema_startup and trema_buffer are drawn by hand with the reason for each size beside
the device. trema_trim and trema_mux are regular and are typed out by their own short scripts
(cells/trema_trim.tcl, cells/trema_mux.tcl, with the element writers of
cells/schematic_writer.tcl) beside their output. xschem netlists the schematics
into build/. The two levels above them are hand-written SPICE in spice/: trema_analog.sp holds
the macro, and trema.sp adds tmctl as the netlist of kit standard cells that Yosys writes from
the flow's routed netlist, without its fill, tap and decap cells (build/tmctl.spice,
`tools/tmctl_spice.tcl`). Benches are plain ngspice
decks in benches/, with the board in board.inc and the macro's pins and loads in macro.inc, and
`benches/measure.tcl` turns the waveforms that they write into figures, with the readers and
window figures of `benches/figures.tcl`, which the model bench `benches/model.tcl` shares.

tmctl is synthesisable SystemVerilog (rtl/tmctl.sv, doc/tmctl.rst), taken through the kit's stock
OpenROAD flow by flow/config.mk at the slow and fast corners with a 5 % derate. The real-number
model model/trema_analog.sv (doc/model.rst) stands in for the macro in the SoC's verification.
Its parameters are fitted from the transistors at each corner, and the include files
model/trema_tt.svh, trema_slow.svh and trema_fast.svh are written by `make model-params`.

trema_core, the matched core, is drawn by the Magic Tcl script layout/trema_core.tcl
(doc/layout.rst): `make layout` writes build/gds/trema_core.gds, and `make rules` measures LU.b
and the wide-line spacing on it (doc/layout_rules.rst). Its area is 47,544 um2 (288.9 by
164.6 um).

![trema_core layout](doc/trema_core_layout.png)

signoff/trema.toml holds every row of the macro and the IP on the transistors, with trema_core
extracted from its layout and the other blocks as schematics, the model's rows, and the
controller's benches and flow, and signoff/trema_core.toml checks the core's DRC, LVS and
extraction and its VREF row. Both include the locked limits files beside them. Rows that are not
met yet, and parts that are not built yet, are listed with their reasons in signoff/pending,
which `make test` prints after the sign-off. The configurations in sweeps/ serve
`make breakdown`, `make crossings`, `make ramps`, `make vrefload` and `make windows` and are
never run by CI. `make spread` runs signoff/trema.toml itself.

## Results

Every figure below comes from one `.ci/run` on a clean clone on 2026-12-26 at commit "Node
windows and the 5 pF load rerun on the final cells; ramps from the crossings run" (2c07be5). The
run at 4a49908, whose cells are the same, printed the same figures. In
`signoff run signoff/trema.toml` and `signoff run signoff/trema_ip.toml`, trema_core is extracted
from its layout and every other block is its schematic, so the figures are marked "extracted
core" (signoff's "met on the schematic", as described under Set-up). Corners: tt is 27 C, 1.2 V;
slow is ss MOS, worst-case passives and HBT, -40 C, 1.08 V; fast is ff MOS, best-case passives
and HBT, 105 C, 1.32 V. Rows marked "at 1.08 V" run at 1.08 V at every corner. The untrimmed code
1000 is used throughout. All three configurations end in SIGNOFF PASS, and signoff/pending lists
no row.

Since the previous release trema_amp has a 50 fF capacitor on nd2 and a 70 kohm zero resistor,
and the trim switches' PMOS sit in a well on r4top (doc/failures.rst). The order of the mismatch
draws follows the order of the devices, so the 40-sample figures were drawn again (VREF sigma
4.07 mV before, 4.11 mV now; pad against VREF 0.44 mV before, 0.60 mV now).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| VREF, untrimmed | 594 to 606 mV at tt, 582 to 618 mV at every corner | 600.58 mV | 603.52 mV | 598.56 mV | met, extracted core |
| VREF with trema_core drawn and extracted (signoff/trema_core.toml) | 582 to 618 mV | 600.58 mV | 603.52 mV | 598.56 mV | met, extracted core |
| Drift, box method, -40 to 105 C at 1.08 V | at most 60 ppm/C (goal 25 at tt) | 3.17 | 13.85 | 12.18 | met, goal met, extracted core |
| VREF sigma, 40 mismatch samples, tt | at most 6 mV (goal 4) | 4.11 mV | | | met, goal missed, extracted core |
| Start-up at 1.08 V, slow, 40 samples | every sample starts | | 40 of 40 | | met, extracted core |
| Line, 1.08 V against 1.32 V, slow, 40 samples | at most 3 mV | | 0.94 to 1.04 mV | | met, extracted core |
| Supply rejection at 1.08 V, DC to 10 kHz | at least 40 dB | 62.61 dB | 43.90 dB | 44.29 dB | met, extracted core |
| Settling after a 10 us ramp to 1.08 V | at most 50 us | 25.5 us | 24.4 us | 25.5 us | met, extracted core |
| Supply current, test mode off, clk stopped, tt | at most 30 uA | 8.05 uA | | | met, extracted core |
| Pad against VREF into 1 Mohm and 20 pF | at most 5 mV | 0.058 mV | 0.190 mV | 0.024 mV | met, extracted core |
| Core loop phase margin | at least 45 deg | 59.6 deg | 62.4 deg | 57.5 deg | met, extracted core |
| Buffer phase margin into 1 Mohm and 20 pF | at least 45 deg | 71.0 deg | 76.0 deg | 66.3 deg | met, extracted core |
| Model against transistors, VREF at -4 and 68 C | at most 1.5 mV (goal 0.5) | 0.199 mV | 0.547 mV | 0.138 mV | met, goal missed at slow, model against extracted core |
| Failed checks of the controller bench around the model | 0 | 0 | | | met, RTL in Icarus |
| Unknown outputs after reset | 0 | 0 | | | met, RTL in Icarus |
| Worst setup slack at slow, 5 % derate | at least 0 ns | 14.89 ns | | | met, routed tmctl, stock flow |
| Worst hold slack at fast, 5 % derate | at least 0 ns | 0.153 ns | | | met, routed tmctl, stock flow |
| Violations after detailed routing | 0 | 0 | | | met, routed tmctl, stock flow |
| Area of the drawn core | recorded | 47,544 um2 | | | extracted layout |
| Supply rejection at 1.08 V, DC to 10 kHz, design margin (own row) | at least 43 dB (target 46) | 62.61 dB | 43.90 dB | 44.29 dB | met, target missed at slow and fast, extracted core |
| Model's own drift, box method (own row) | at most 60 ppm/C | 1.31 | 14.10 | 10.48 | met, model |
| Model against transistors, VREF at eight temperatures from -30 to 100 C at 1.08 and 1.32 V (own row) | at most 1.5 mV (goal 0.5) | 0.248 mV | 0.949 mV | 0.253 mV | met, goal missed at slow, model against extracted core |
| Model against transistors, 1 us supply steps of 0.12 V (own row) | at most 1.5 mV | 0.471 mV | 0.428 mV | 0.695 mV | met, model against extracted core |
| Model against transistors, supply falling at 2 mV/us to 0.6 V, where VREF is within 5 % (own row) | at most 3 mV | 1.246 mV | 0.207 mV | 0.100 mV | met, model against extracted core |
| Points of that fall with VREF off by more than 5 % and the model still valid (own row) | 0 | 0 | 0 | 0 | met, model against extracted core |
| Tester's procedure on trema: test mode entered (own row, signoff/trema_ip.toml) | entered | entered | entered | entered | met, extracted core, tmctl routed |
| Tester's procedure: pad against each selected node (own row) | at most 5 mV | 0.058 mV | 0.240 mV | 0.088 mV | met, extracted core, tmctl routed |
| Tester's procedure: VREF read at the pad at the written code against 600 mV (own row) | at most 2 mV | 0.52 mV (code 1000) | 0.35 mV (code 0111) | 1.43 mV (code 1000) | met, extracted core, tmctl routed |
| Settling after a 10 us ramp to 1.32 V, -40 and 105 C (own row) | at most 50 us | 19.8, 27.3 us | 19.7, 31.7 us | 19.3, 23.3 us | met, extracted core |
| Mirror headroom, slow, 40 samples (own row) | at least 150 mV | | 161.6 to 166.5 mV | | met, extracted core |
| Input pair headroom, slow, 40 samples (own row) | at least 80 mV | | 85.1 to 88.6 mV | | met, extracted core |
| vg tracking at 1.08 V (own row) | at most 0.5 % | 0.17 % | 0.27 % | 0.07 % | met, extracted core |
| Pad against each mux input, -40 and 105 C (own row) | at most 5 mV | 0.13, 0.08 mV | 0.24, 0.18 mV | 0.02, 0.09 mV | met, extracted core |
| Pad against VREF, sigma of 40 samples, tt (own row) | at most 1 mV | 0.60 mV | | | met, extracted core |
| VREF with against without the test path, test mode off, -40 and 105 C (own row) | at most 0.3 mV | 0.002, 0.017 mV | 0.002, 0.014 mV | 0.005, 0.026 mV | met, extracted core |
| VREF step on entering or leaving test mode, gate load alone (own row) | at most 6 mV | 2.22 mV | 2.14 mV | 2.51 mV | met, extracted core |
| VREF back within 0.5 mV after the step (own row) | at most 20 us | 1.9 us | 3.0 us | 7.9 us | met, extracted core |
| VREF settled in test mode against before entry (own row) | at most 0.5 mV | 0.001 mV | 0.002 mV | 0.008 mV | met, extracted core |
| Spread of collector current over the units of Q1 and Q2, 40 samples (own row) | at least 1 % | Q1 6.1 to 13.5 %, Q2 8.9 to 11.3 % | | | met, extracted core |

The testinputs run at slow, 105 C, which had stalled in ngspice on the extracted HBTs' self-heating
in the earlier CI runs on the extracted core and stood in signoff/pending as a 'tool:' row with a stand-in on the
schematic, ran to the end in this run (0.18 mV), so the row and the stand-in are gone.

The spread row is the check that the kit draws the mismatch of each npn13G2 instance on its own:
in each of the 40 samples the collector currents of the 25 extracted units of Q1 spread by 6.1 to
13.5 %, and those of the 200 units of Q2 by 8.9 to 11.3 %, at one fixed bias. A draw shared by
all units would give 0 %. The units are told apart by their VBE, because the extraction does not
keep their names.

The tester's procedure on the whole IP at transistor level (trema with tmctl as the routed
netlist of 127 kit standard cells) sets trim to 1000, enters test mode, reads VREF, writes the
code that the datasheet's formula gives, reads the three core nodes and reads VREF again. It read
every node within 0.058 mV at tt, 0.240 mV at slow and 0.088 mV at fast, and the trimmed VREF
within 0.52, 0.35 and 1.43 mV of 600 mV. The lowest working supply, where VREF first leaves 1 %
of its value at 1.08 V on a slow supply fall, is 0.884 V at tt, 0.946 V at slow and 0.931 V at
fast (model bench); below it the model's VREF is NaN. The tester's edges are 1 ns: with 10 ns edges ngspice stopped at tt and slow
a few ns into a ramp, as a pin's kit buffer switched its fan-out (doc/failures.rst). The same
procedure in the logic bench, on the RTL and the model, passes every check.

`signoff run signoff/trema_core.toml` ends in SIGNOFF PASS: the kit's DRC finds nothing, LVS
matches the schematic, and VREF on the extracted core is met at every corner. The core's own
layout rule check (`make rules`) finds no violation of LU.b or of the wide-line spacing.

Four planted faults are caught, and tests/test_model.tcl requires a fifth, a model that holds
VREF through a supply collapse (tests/faults/model_holds_vref.patch), to fail its collapse check. mirror_leg_width (tests/faults/mirror_leg_width.patch, the R4 leg
of the mirror at half its W/L) is caught by vref_typical, which reads 308.8 mV.
startup_replica_copies (the start-up replica entered as ten instances of Nx = 10) is caught by
vref_typical, which reads 591.5 mV. holdoff_short (tmctl's 16-clock
hold-off counted to 15) is caught by the logic bench with 8,904 failed checks. crossed_taps
(tests/faults/crossed_taps.patch, the ga and gb taps dropped on each other's gate rails in the
layout script) is caught by LVS.

`make crossings` (doc/crossings.rst) runs each block's shortest bench at the crossings of the
specification's ranges on the extracted core. It is not part of CI. Its last run (`make crossings
JOBS=3`, 25 min 10 s, on the cells of the commit that set the zero resistor to 70 kohm) met every
row at every crossing: supply rejection at least 44.29 dB, the core loop's phase margin at least
50.5 deg (ff MOS, -40 C, 1.32 V), start-up within 28.3 us, and after 1 us and 1 ms ramps and a
dip of the supply.

`make spread` (doc/mismatch.rst) ran on the cells of 4a49908 with trema_core extracted. Over 200
mismatch samples at tt VREF has a sigma of 4.82 mV (standard error 0.24 mV), a mean of 600.77 mV
and a range of 589.49 to 613.00 mV. Its first 40 samples are the sign-off's and give its 4.11 mV,
the lowest of the five blocks of 40, so the circuit meets the 6 mV limit but misses the 4.2 mV
budget and the 4 mV goal (doc/failures.rst). `make breakdown` ran on the cells of c985c50, before
the changes for supply rejection, whose groups hold the same devices and draws: it puts 64 % of
the variance in the HBT array, which is at its 3.3 mV budget, and about half in the amplifier's
input pair and first-stage load, which give 2.82 mV against 1.8 mV.

Two sweeps outside CI were run again on the cells of 4a49908 with trema_core extracted. `make
windows` (doc/mismatch.rst, 14 min 27 s at JOBS=3) gives the tester's node windows from 40
mismatch samples at each corner's process, passives and HBT at 27 C and 1.2 V, with their
temperature coefficients. `make vrefload` (4 min 11 s at JOBS=3) runs the rows that a heavier vref
load moves with vref at 5 pF, the largest allowed load (Ports of trema), and meets each of them
(doc/datasheet.rst, Integration). The supply ramps of 1 us and 1 ms are among the start-up cases of
`make crossings` above; `make ramps` runs them alone and was last run at dd85299.

## Test path

The mux is a transmission gate a channel. While test_en is low, channel 0 stays on, so the mux
output and the buffer's input rest on vref and test mode can be entered with vref selected without
disturbing it. Every input lies at 0.37 V or more, so the gate of an off NMOS sits at least 0.37 V
below both of its ends and leaks nothing worth naming, where an off NMOS with its gate at its
source leaks about 10 nA at fast and 105 C. When test mode is left with another input selected, channel 0 closes again and the buffer input shares its charge with vref,
so you should return sel to 0 before test_en falls. The pad reaches VREF about 22 us after entry
at slow, because the buffer slews at about 0.05 V/us into 20 pF.

| Test-path row (own rows) | Bench | Limit |
|---|---|---|
| VREF with against without the test path, test mode off, -40 and 105 C | testload | at most 0.3 mV |
| VREF settled in test mode against VREF before entry | testmode | at most 0.5 mV |
| Pad against VREF, sigma of 40 mismatch samples at tt | testoffset | at most 1 mV |
| Pad against each mux input, -40 and 105 C | testinputs | at most 5 mV |
| VREF step on entering or leaving test mode, vref loaded by gates alone | testmode | at most 6 mV |
| VREF back within 0.5 mV after the step | testmode | at most 20 us |

## Run time

`make test` builds everything and runs `make rules`, and then runs the sign-off with `make unit`
beside it in the background. The sign-off runs every configuration in signoff/
at once on SIGNOFF_CORES cores (the machine's, at most 8):

| Configuration | Cores | Runs |
|---|---|---|
| signoff/trema_ip.toml, then signoff/trema_core.toml | 3 | The tester's three runs, one a core, then the core's checks |
| signoff/trema.toml | the rest and one more (6 of 8) | Every row of the macro, with the model bench running 2 ngspice runs a corner (SIGNOFF_MODEL_JOBS) |

The tester's runs are the longest single runs of CI, so they start first. signoff starts the runs
of a configuration in the order of its rows, those of the included limits file first, whatever the
order of the benches or their `minutes`. This was seen with a configuration of command benches that
only sleep, outside the project. In signoff/trema.toml the model bench therefore starts after the
locked rows up to model_agreement, and testinputs, the first bench of the file's own rows, after it.
The model bench starts its own runs longest first. The output of the background work is in
build/signoff_side.log and build/checks.log, which `make test` prints at the end.

`.ci/run` on a clean clone with an empty HOME took 26 min 37 s on 8 cores at 2c07be5, against 44
min 33 s at 5aafd9f. In it the spec group of signoff/trema.toml took 1,524 s (2,257 s before) and
its fault group 27 s, and the tester's three runs 1,197 s beside them. At 4a49908, which still ran
`make standin` beside the sign-off, it took 28 min 3 s.

The CPU time of each bench at one corner is given below, from `signoff sim CONFIG BENCH --corner C
-j 1` (user time) at c985c50 (before) and after the change (the model and tester rows at 2c01a99,
on the cells of c985c50; the drift, vref, lowv and testoffset rows on the cells of 4a49908), with
MODEL_JOBS=1, unless the row says otherwise. The runs were made on the 8-core machine while other simulations used 3 to 6 of its
cores, so each figure can be off by about 15 %. The benches with mismatch samples were run with
`--samples 3`, and their time is given a sample.

| Bench | Corner and runs | Before, CPU min | After, CPU min |
|---|---|---|---|
| model | tt, 17 ngspice runs and Icarus | 22.8 | 17.4 |
| model | slow, fast | | 15.8, 15.7 |
| tester (signoff/trema_ip.toml) | tt | 17.8 | 15.3 (ngspice on the deck) |
| tester | slow, fast | | 17.3, 15.0 |
| drift | slow, fast (wall time, four runs side by side) | 7.4, 7.6 | 5.5, 5.4 |
| vref | slow, nominal (ngspice on the deck) | 0.40 | 0.23 |
| lowv | slow, a sample (ngspice on the deck) | 0.40 | 0.26 |
| testoffset | tt, a sample (ngspice on the deck) | 0.36 | 0.21 |
| loop | tt | 2.3 | |
| testload | tt, -40 and 105 C | 2.1 | |
| psrr | tt | 1.6 | |
| bufloop | tt | 1.5 | |
| startup | tt, three runs | 1.4 | |
| testinputs | tt, -40 and 105 C | 0.8, 3.5 | |
| testinputs | slow at -40 C, fast at -40 and 105 C | 0.8, 0.7, 0.7 | |
| testmode | tt | 0.6 | |
| current | tt | 0.5 | |
| testpath | tt | 0.4 | |
| units | tt, a sample | 0.03 | |
| `make all`, `make unit`, `make rules` | | 0.8, 1.3, 0.03 | |

The model bench saves a quarter, because the start-up of each supply level runs to 40 us instead of
60 us (doc/model.rst). Its figures at tt, slow and fast moved by 0.007 mV at most on the cells of
c985c50 (model_agreement at slow, 0.196 to 0.189 mV). The drift points start up over 40 us instead
of 60 us as well: drift at slow and fast moved from 13.95 to 13.85 and from 12.21 to 12.18 ppm/C,
within the 1e-4 tolerance of the operating points. The vref, testoffset and lowv decks take steps
of at most 0.2 us instead of 50 ns; with three samples each, every figure of those benches was
the same to 0.01 uV, and VREF at slow read 603.5169 mV either way.
With KLU the tester's run at tt printed every figure of the default solver to its last digit, in
14 % less time, and the runs at slow and fast printed the figures of the clean CI run at 5aafd9f.
That run spends its time at the tester's edges, not in the procedure's waits, which are the
datasheet's least values: 7,015 of its 15,972 time points lie between 40 and 50 us, where rst_n
rises and the key is clocked in. testinputs is held to 7 minutes a run instead of 15; its longest
run, at tt, 105 C, took 3.5 minutes alone.

`make run` took 9 min 48 s on a built clone with the target of f984a31, beside other runs on a
shared machine, 8 min 40 s of it in the drift sweep (VREF 600.58 mV, drift 4.85 ppm/C, supply
current 8.05 uA, as in the CI run).
