Real-number model
=================

The model in `model/trema_analog.sv` stands in for the macro trema_analog in benches of the logic
around it. It computes VREF and the three test nodes from the temperature, the supply and the trim
code, passes supply changes to VREF through a bounded resonant response, comes up with a delay
after the supply rises, follows VREF down when the supply falls below the range, and marks VREF
invalid where the transistors no longer hold it. In test mode the pad follows the selected node at
the buffer's slew and settling. Its parameters are fitted at each corner from ngspice runs of the
transistors, with trema_core extracted from its layout, and are written as a SystemVerilog include
that the model compiles in. The model file holds the equations and the checks, and no fitted
number.

Ports
-----

=========  =================  ===========================================================
Port       Type               Meaning
=========  =================  ===========================================================
vdd        input real         Supply (V)
temp       input real         Junction temperature (C)
trim       input logic [3:0]  Static trim code, 4'b1000 untrimmed
test_en    input logic        Test mode: mux and buffer on
sel        input logic [1:0]  Mux input: 0 vref, 1 va (VBE1), 2 vb, 3 vq2 (VBE2)
vref       output real        Reference (V), NaN where it is invalid
pad        output real        Selected node in test mode (V), 0.0 while pad_z is 1
pad_z      output logic       1 while the pad is high impedance (test_en low)
=========  =================  ===========================================================

The reals vbe1, vb and vbe2 inside the model hold its values of va, vb and vq2, so a bench can
compare the pad with the selected node (for example `dut.vbe1`).

Equations
---------

With dT = temp - 27 C, each node has one quadratic in dT at each end of the supply range,
V_low(dT) at 1.08 V and V_high(dT) at 1.32 V. Within the range the static value is the straight
line between them::

    V(dT, x) = V_low(dT) + (V_high(dT) - V_low(dT)) (x - 1.08) / (1.32 - 1.08)

Below 1.08 V, VREF is V_low(dT) plus the change that the corner's slow supply fall gives at that
supply (`fall_table`, one value every `fall_step_v`, interpolated), and the test nodes keep their
values at 1.08 V. Above 1.32 V the line is extended.

The supply reaches the static value through a resonant pair. With w0 = 2 pi supply_resonance_hz
and Q = supply_q, the state x follows vdd as::

    x'' = w0^2 (vdd - x) - (w0 / Q) x'

and::

    VREF = e (1 + trim_step (code - 8)) (V(dT, x) + supply_hf_gain (vdd - x) + supply_peak_gain x' / w0)

For small signals this is the transfer g0 L + supply_hf_gain (1 - L) + supply_peak_gain B, with
L = 1 / (s^2 / w0^2 + s / (Q w0) + 1), B = (s / w0) L and g0 the static slope. It is bounded at
every frequency, so a supply edge of any speed moves VREF by at most supply_hf_gain times the edge
plus the ringing of the pair.

The start-up envelope e is 0 while vdd is below `valid_vdd_v`, the lowest supply at which the
transistors hold VREF within 1 % at the corner. Once vdd has risen through that level, e stays 0
for `startup_delay_s` and then rises as 1 - exp(-t / startup_tau_s). Below `valid_vdd_v`, VREF
and the three nodes are NaN. The model then prints one warning, and the envelope starts again when
the supply returns.

In test mode the pad moves toward the selected node by (node - pad)(1 - exp(-10 ns /
buffer_tau_s)) each step, limited to `buffer_slew_v_per_s` times 10 ns. While test_en is low,
pad_z is 1 and pad is 0.0.

The model advances in fixed steps of 10 ns (`timescale 1ns`), and its outputs change on those
steps only.

Unknown inputs
--------------

The model is written for a four-state simulator. X or Z on any bit of trim makes VREF NaN. X or Z
on test_en makes pad NaN and pad_z X, and X or Z on sel in test mode makes pad NaN. Each case
prints one warning until the input is known again. A NaN on vdd makes every output NaN.

Reset of tmctl in a zero-delay simulation
-----------------------------------------

tmctl's registers reset on a falling edge of rst_n, or on a rising edge of clk while rst_n is low.
A bench that holds rst_n low from time 0 with clk low gives neither, and the controller stays
unknown. Start rst_n at 1 (or X) and pull it low after time 0, or give one clk edge during reset.

Parameters
----------

`model/trema_tt.svh`, `model/trema_slow.svh` and `model/trema_fast.svh` hold `localparam`
declarations and the function `fall_table`. The model checks every parameter at time 0 against a
plausible range and stops with $fatal naming the parameter, its value and the range, so that a file
in the wrong units (vref in mV, for example) cannot pass. A missing parameter stops the compile.

=======================  ======  ===================================================================
Parameter                Unit    Fitted from
=======================  ======  ===================================================================
supply_low_v, _high_v    V       The ends of the supply range, 1.08 and 1.32 V
vref_low_v ... _tc2      V       VREF at 1.08 V: quadratic through -40, 32.5 and 105 C
vref_high_v ... _tc2     V       VREF at 1.32 V, the same temperatures
vbe1, vb, vbe2 (same)    V       va, vb and vq2 at both ends, the same temperatures
trim_step                        Share of VREF a code step, a straight line through the 16 tap
                                 voltages at 32.5 C and 1.32 V, relative to tap 8
supply_hf_gain           V/V     ac run from vdd to vref, 1 Hz to 10 MHz, at the corner
supply_resonance_hz      Hz      Same run
supply_q                         Same run
supply_peak_gain         V/V     Same run
valid_vdd_v              V       Supply fall at 1 mV/us from the corner's supply: where VREF first
                                 leaves 1 % of its value at 1.08 V
fall_step_v, fall_table  V       Same run: VREF's change from 1.08 V down to valid_vdd_v, every 10 mV
startup_delay_s, _tau_s  s       Start-up after a 10 us ramp, timed from vdd passing valid_vdd_v
buffer_slew_v_per_s      V/s     Test mode at the pad: 20 % to 80 % of the rise on entry
buffer_tau_s             s       Same run: 10 % to 90 % of the step from VBE1 to VBE2, over ln 9
=======================  ======  ===================================================================

The static values are operating points, each from the circuit's own start-up (ngspice's optran,
with nodesets and KLU, as in the drift bench, but held to 40 us instead of 60 us, which moves
VREF by 15 uV at most), after a check that the circuit is in its working state. A transient through the supply ramp gives the same
values within 10 uV, but with the extracted HBTs' self-heating it can stall at -40 C
(doc/failures.rst). The supply fit takes g0 from the real part at 1 Hz, and
for each w0 and Q on a logarithmic grid solves supply_hf_gain and supply_peak_gain by least squares
on the relative error, so that every frequency counts alike. A first-order transfer (one zero and
one pole) was tried first; no choice of its two values brings the 1 us step within 1.5 mV at tt
(1.50 mV at best, found by a direct search in time), because the loop rings near 70 kHz.

Using the model
---------------

Compile it in Icarus 13 with the model folder on the include path, and name the corner's include
for any corner but tt::

    iverilog -g2012 -I model -DTREMA_PARAMETERS=\"trema_slow.svh\" -o build/bench.vvp \
        model/trema_analog.sv your_bench.sv

Icarus is the simulator that the project runs. Verilator is two-state, so it cannot show the
unknown-input checks, and the project does not run it.

The model reaches its VREF about 25 us after a 10 us ramp of the supply, so wait for it before you
read the pad. Note that the model leaves out the overshoot of the start-up, the buffer's offset,
the VREF disturbance when test mode is entered or left, and any change of the supply response
with temperature, which is taken at the corner.
The quadratics also smooth VREF's bends near the ends of the temperature range: on the transistors
at tt and 1.08 V, VREF rises by 0.25 mV from -30 to -40 C and by 0.19 mV from 100 to 105 C, so
the model's box drift there is 2.2 ppm/C against 4.85 ppm/C on the transistors, while the model
stays within 0.36 mV of them at every check temperature (model bench at tt).

The model bench
---------------

The command bench `model` in `signoff/trema.toml` (`benches/model.tcl`) runs once for each
corner, on the macro with every block, trema_core extracted, code 1000, VREF loaded by `vref_load`
and the pad by the tester. Its ngspice runs are started six at a time (MODEL_JOBS), one thread
each, the longest first, and a failed run is repeated once with half the time step. `make test`
sets MODEL_JOBS to 2 (SIGNOFF_MODEL_JOBS), because the three corners run side by side with the
macro's other runs.

=================  ==========================================================================
Run                Conditions
=================  ==========================================================================
Supply levels      Operating points at 1.32 and 1.08 V, at -40, 32.5 and 105 C (fit) and at
                   -30, -15, -4, 10, 45, 68, 85 and 100 C (check), and at the corner's supply
                   where it lies inside the range, at -4 and 68 C
.ac                vdd to vref, 1 Hz to 100 MHz, at the corner, after an operating point from
                   the circuit's start-up (optran)
Start-up           10 us ramp to the corner's supply, 80 us
Supply step        From the corner's supply to 0.12 V inside the range in 1 us at 60 us, and
                   back at 100 us
Supply falls       From the corner's supply at 60 us down to 0.6 V, at 1 mV/us (fit) and at
                   2 mV/us (check)
Test mode          test_en at 60 us, sel 1 at 100 us, sel 3 at 130 us
Model              Icarus: the same points, the start-up, step and 2 mV/us fall, and -40 to
                   105 C in steps of 0.5 C at 1.08 V
=================  ==========================================================================

Every run judges the working state (kick below 0.1 V, va and vb within 5 mV) at each operating
point, or before the first supply change of a transient. The bench stops at the first failure and prints no
figure. It prints these figures.

======================  ======  ==================================================================
Figure                  Unit    Meaning
======================  ======  ==================================================================
error_mv                mV      Largest magnitude of model minus transistors, VREF at -4 and 68 C
                                at the corner's supply
ends_error_mv           mV      The same at the eight check temperatures, at 1.08 and 1.32 V
drift_ppm               ppm/C   The model's box drift, -40 to 105 C at 1.08 V
startup_us              us      The model's time to settle within 1 %, from the start of the ramp
step_error_mv           mV      Largest difference over the supply step run, from 50 us on
fall_error_mv           mV      Largest difference over the 2 mV/us fall, from 50 us on, where the
                                transistors' VREF lies within 5 % of its value at 50 us and the
                                model is valid
fall_false_valid                Points of that fall where the transistors lie outside 5 % and the
                                model still gives a value
startup_transistors_us  us      The transistors' time to settle within 1 %
lowest_vdd_v            V       valid_vdd_v of the fit
supply_fit_error                Root mean square of the supply fit's relative error
======================  ======  ==================================================================

The rows model_agreement (error_mv, at most 1.5 mV), model_levels (ends_error_mv, at most 1.5 mV,
with the stretch row model_levels_goal at 0.5 mV), model_step (at most 1.5 mV), model_fall (at
most 3 mV), model_fall_invalid (at most 0 points) and model_drift (at most 60 ppm/C) hold at every
corner. No check point is a point of the fit. The planted bug ``tests/faults/model_holds_vref.patch``
makes the model hold VREF through a supply collapse, and ``tests/test_model.tcl`` requires its
collapse check to fail on a copy with that bug.

Committed include files
-----------------------

Regenerate the three include files with::

    make model-params

which runs the bench at each corner in turn and copies the files beside the model.

Results
-------

The clean CI run at 4a49908 (``signoff run signoff/trema.toml``, trema_core extracted) gave the
following. The committed include files are those that this run wrote, byte for byte.

======  ========  =============  =========  =============  =============  ==========  ============
Corner  error_mv  ends_error_mv  drift_ppm  step_error_mv  fall_error_mv  startup_us  lowest_vdd_v
======  ========  =============  =========  =============  =============  ==========  ============
tt      0.199     0.248          1.31       0.471          1.246          24.1        0.884
slow    0.547     0.949          14.10      0.428          0.207          24.4        0.946
fast    0.138     0.253          10.48      0.695          0.100          23.3        0.931
======  ========  =============  =========  =============  =============  ==========  ============

fall_false_valid was 0 at every corner, and the transistors settled in 24.1, 24.4 and 23.3 us.
At tt the levels at -40 and 45 C and at fast the level at 85 C and the ac run left no output in
their first steps and passed when repeated in finer steps.

At slow the model misses the 0.5 mV goal of model_levels (0.949 mV, limit 1.5 mV met). The
quadratics through the fit temperatures follow the transistors' levels at the eight check
temperatures within 0.23 mV at both supplies (a fit of the bench's own level files made outside
the bench), while the model's points at 1.08 V lie 0.5 to 0.9 mV below them at every
temperature, also at the fit temperatures, and its points at 1.32 V agree. The loss thus comes
from the model's evaluation at 1.08 V at this corner and not from the shape of the fit. Its cause
was not found. Before the balancing capacitor and the trim switches' well the same row read
0.381 mV at slow (5aafd9f).
