Real-number model
=================

The model in `model/trema_analog.sv` stands in for the macro trema_analog in benches of the logic
around it. It computes VREF and the three test nodes from the temperature, the supply and the trim
code, follows the supply through a first-order transfer, and comes up with a delay after the supply
rises. Its parameters are fitted at each corner from ngspice runs of the transistors, with
trema_core extracted from its layout, and it reads them at time 0 from a plain text file. The
source holds no fitted number.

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
vref       output real        Reference (V)
pad        output real        Selected node in test mode (V), 0.0 while pad_z is 1
pad_z      output logic       1 while the pad is high impedance (test_en low)
=========  =================  ===========================================================

The reals vbe1, vb and vbe2 inside the model hold its values of va, vb and vq2, so a bench can
compare the pad with the selected node (for example `dut.vbe1`).

Equations
---------

With dT = temp - 27 C and the trim code read as a number from 0 to 15, the model computes::

    VREF = e * (1 + trim_step * (code - 8)) * (vref_v + vref_tc1 dT + vref_tc2 dT^2 + s)
    VBE1 = e * (vbe1_v + vbe1_tc1 dT + vbe1_tc2 dT^2)
    vb   = e * (vb_v + vb_tc1 dT + vb_tc2 dT^2)
    VBE2 = e * (vbe2_v + vbe2_tc1 dT + vbe2_tc2 dT^2)
    s    = supply_gain * ((vdd - supply_v) + (dvdd/dt) / (2 pi supply_zero_hz))

The start-up envelope e is 0 while vdd is below startup_vdd_v. Once vdd has risen through that
level, e stays 0 for startup_delay_s and then rises as 1 - exp(-t / startup_tau_s). A supply that
falls below startup_vdd_v resets it. The pad carries the node that sel selects while test_en is
high. While test_en is low, pad_z is 1 and pad is 0.0.

The envelope and the supply term s advance in fixed steps of 10 ns (`timescale 1ns`), and every
other change of an input shows at the outputs at once.

Parameters
----------

The file holds one `name value` pair a line, and `#` starts a comment. The model stops with
$fatal when the plusarg +trema_params=FILE is missing, the file cannot be opened, a line is not a
name and a plain decimal number, a name is unknown or given twice, or a parameter is missing.

==================  ======  ==============================================================
Parameter           Unit    Fitted from
==================  ======  ==============================================================
supply_v            V       The corner's supply, at which every run is made
vref_v              V       VREF at 27 C, from the operating points at -40, 32.5 and 105 C
vref_tc1            V/C     First-order coefficient, same points
vref_tc2            V/C2    Second-order coefficient, same points
vbe1_v ... _tc2     V       va, same points
vb_v ... _tc2       V       vb, same points
vbe2_v ... _tc2     V       vq2, same points
trim_step                   Share of VREF a code step, a straight line through the 16 tap
                            voltages at 32.5 C over the code, relative to tap 8
supply_gain         V/V     Real part of vref/vdd at 1 Hz, .ac run at 32.5 C
supply_zero_hz      Hz      Frequency at which that transfer has risen by 3 dB
startup_vdd_v       V       Half the corner's supply, where the timing of the ramp starts
startup_delay_s     s       Start-up transient, see below
startup_tau_s       s       Start-up transient, see below
==================  ======  ==============================================================

The polynomials pass exactly through the three points. The taps of R4 carry no DC current, so each
tap reads the VREF of its code and one operating point gives the step of every code. The start-up
transient ramps the supply over 10 us at the corner's temperature. The envelope is placed through
the first time that VREF crosses half its final value and the time at which it enters 1 % of that
value for good, the final value being the mean of the last 10 us.

Committed parameter files
-------------------------

`model/trema_tt.params`, `model/trema_slow.params` and `model/trema_fast.params` are written by
the model bench. Regenerate all three with::

    make model-params

which runs the bench at each corner in turn on one core and copies the files beside the model. A
corner takes about 4 to 5 minutes of one core on a loaded machine.

Using the model
---------------

Compile it with your bench in Icarus 13 and give the corner's file::

    iverilog -g2012 -o build/bench.vvp model/trema_analog.sv your_bench.sv
    vvp build/bench.vvp +trema_params=model/trema_tt.params

Verilator 5.046 builds the model with `--binary --timing` and gives the same values on a small
bench. That was checked by hand and is not part of the tests.

The model reaches its VREF about 25 us after a 10 us ramp of the supply, so wait for it before you
read the pad. Drive the supply with edges of microseconds. The supply zero acts on the change of
vdd over one 10 ns step, so a supply step gives a spike on VREF that the transistors do not show.

Note that the model leaves out the following, which other rows of the specification cover: the
overshoot of the start-up (VREF rises to about 1 V at tt before it settles), the buffer's offset
and settling at the pad, the VREF disturbance when test mode is entered or left, and any change of
the supply rejection with temperature and supply, which is taken at 32.5 C and the corner's supply.

The model bench
---------------

The command bench `model` in `signoff/trema.toml` (`benches/model.tcl`) runs once for each
corner, on the macro with every block, trema_core extracted, code 1000, test mode off, VREF loaded
by `vref_load` and the pad by the tester. It makes the following runs.

=================  ==========================================================================
Run                Conditions
=================  ==========================================================================
Operating points   -40, 32.5 and 105 C (fit), -4 and 68 C (check), each its own operating
                   point from the circuit's start-up (optran, nodesets, KLU) as in the drift
                   bench
.ac                vdd to vref, 1 Hz to 100 kHz, at 32.5 C
Start-up           10 us ramp to the corner's supply at the corner's temperature, 80 us
Model              Icarus, the same ramp, then -40 to 105 C in steps of 0.5 C at the corner's
                   supply and, in a second copy, at 1.08 V
=================  ==========================================================================

Each operating point first runs its start-up transient in steps of 20 ns up to 100 us. Where the
self-heating of the extracted HBTs stops that transient, which happens at once at the fast corner,
the point is run again in steps of 10 ns, those of the drift bench, up to 60 us. The two settings
agree within 2 uV on VREF at -40 C at the slow and fast corners. The operating points and the
start-up are separate ngspice runs of one thread each, started together, and the retries run
together after them; at fast the bench took 3 min 30 s of wall time and 10 min 25 s of CPU
(`signoff sim signoff/trema.toml model --corner fast -j 1`, alone on the machine). The bench
checks the working state at every operating point (kick below 0.1 V, va and vb within 5 mV) and
over the last 10 us of the start-up. It stops at the first failure and prints no figure. It
prints these figures.

======================  ======  ==================================================================
Figure                  Unit    Meaning
======================  ======  ==================================================================
error_mv                mV      Largest magnitude of model minus transistors, VREF at -4 and 68 C
drift_ppm               ppm/C   The model's box drift, -40 to 105 C at 1.08 V
startup_us              us      The model's time to settle within 1 %, from the start of the ramp
startup_transistors_us  us      The same time on the transistors
======================  ======  ==================================================================

The rows model_agreement (error_mv at most 1.5 mV, with 0.5 mV as the design goal) and
model_drift (drift_ppm at most 60 ppm/C, the specification's drift limit) hold at every corner.
The fault startup_replica_copies enters the start-up replica ten times over, whose base current
then tilts VREF, and must fail model_drift.

Results
-------

`make model-params` gave the following, with trema_core extracted. The CPU time is that of
`signoff sim` for one corner on a loaded machine.

======  ========  =========  ==========  ======================  ========
Corner  error_mv  drift_ppm  startup_us  startup_transistors_us  CPU
======  ========  =========  ==========  ======================  ========
tt      0.212     11.8       24.0        24.0                    3.9 min
slow    0.199     15.7       25.6        25.6                    3.9 min
fast    0.253     10.4       23.2        23.1                    4.5 min
======  ========  =========  ==========  ======================  ========

With the fault startup_replica_copies applied, the bench at tt gave drift_ppm = 149.8 and
error_mv = 0.296, so model_drift fails there while the model still follows the faulty circuit.
