TREMA 600 mV bandgap reference
==============================

TREMA is a 600 mV bandgap reference hard macro on IHP SG13G2 for a microcontroller's ADC and
brown-out comparator. It runs from the 1.08 to 1.32 V core supply over -40 to 105 C and draws
about 8 uA. A PTAT current from a 1:8 npn13G2 pair and a CTAT current from VBE are summed in a
PMOS mirror and returned through a trimmed resistor, so VREF drifts by at most 17 ppm/C at the
lowest supply over the sign-off corners. A production test mode, locked behind a 16-bit key, lets the tester read VREF and
three core nodes at a pad and pick the trim code.

Block diagram
-------------

::

                                  vdd
      +------------------+---------+-----------+------------------+
      |                  |                     |                  |
   [ trema_mirror ]   [ trema_startup ]    [ trema_amp ]      [ tmctl ]  <-- clk, rst_n, key, step
      |  va vb r4top     replica HBT on va     vg, nbias          |
   [ trema_core: Q1 x25, Q2 x200, R1, R2A, R2B, R4 taps, input pair ]  test_en, sel[1:0]
      |                                                           |
   [ trema_trim ] <-- trim[3:0]  --> vref                         |
      vref, va, vb, vq2 --> [ trema_mux ] --> [ trema_buffer ] --> pad

The macro trema_analog holds the reference and its test path. The IP trema adds tmctl, the
test-mode controller, as a netlist of sg13g2_stdcell cells.

Pins
----

=========  =========  =====================================================================
Pin        Direction  Function
=========  =========  =====================================================================
vdd        supply     1.08 to 1.32 V core supply, shared by the reference and tmctl
vss        supply     Ground
vref       output     600 mV reference
trim3..0   input      Static trim code, 1000 untrimmed
clk        input      Test clock, used only to enter test mode and step the mux
rst_n      input      Active-low asynchronous reset of tmctl; the only way out of test mode
key        input      Serial key, sampled on the rising edge of clk
step       input      Advances the mux in test mode, sampled on the rising edge of clk
pad        output     Buffered test node, high impedance outside test mode
=========  =========  =====================================================================

Operating conditions
--------------------

==========================  =================================================================
Condition                   Range
==========================  =================================================================
Supply vdd                  1.08 to 1.32 V, ramp of 1 us to 1 ms
Junction temperature        -40 to 105 C
vref load                   0.2 to 5 pF with no DC path, gate leakage counted as DC current,
                            at most 12 um2 of it thin-oxide MOS gate (`Integration`_)
pad load (tester)           at least 1 Mohm in parallel with at most 20 pF
clk                         period of 20 ns to 1 us in test mode (the flow times tmctl at
                            20 ns), held low outside test mode
trim3..0, key, step, rst_n  CMOS levels of vdd
==========================  =================================================================

Below the supply range
~~~~~~~~~~~~~~~~~~~~~~

VREF holds within 1 % of its value at 1.08 V down to the lowest working supply below, and then
leaves it, at slow first upward. Use a brown-out threshold above that supply, and do not trust
VREF below it.

======  ==========================  ============================================
Corner  Lowest working supply (V)   Source
======  ==========================  ============================================
tt      0.884                       run S, model bench, supply fall at 1 mV/us
slow    0.946                       run S, model bench, supply fall at 1 mV/us
fast    0.931                       run S, model bench, supply fall at 1 mV/us
======  ==========================  ============================================

.. image:: vref_supply.png

VREF while the supply falls at 2 mV/us from the corner's supply to 0.6 V (run S, model bench,
extracted core).

Electrical characteristics
--------------------------

The figures come from the runs listed under `Sources`_. Unless a row says otherwise, the trim code
is 1000, test mode is off, and the conditions are the three corners of the sign-off: tt (tt MOS,
typical passives and HBT, 27 C, 1.2 V), slow (ss MOS, worst-case passives and HBT, -40 C, 1.08 V)
and fast (ff MOS, best-case passives and HBT, 105 C, 1.32 V). The minimum and maximum are the
least and greatest value over those corners or samples, not production limits.

.. list-table::
   :header-rows: 1
   :widths: 26 30 8 8 8 7 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - VREF, untrimmed
     - three corners
     - 598.56
     - 600.58
     - 603.52
     - mV
     - run S, extracted core
   * - VREF spread, sigma
     - tt, 27 C, 1.2 V, 40 mismatch samples
     -
     - 4.11
     -
     - mV
     - run S, extracted core
   * - VREF spread, sigma
     - tt, 27 C, 1.2 V, 200 mismatch samples
     -
     - 4.82
     -
     - mV
     - run M, extracted core
   * - VREF, untrimmed accuracy
     - three corners, each with 3 sigma of the mismatch at tt (`Accuracy`_)
     - 584.10
     - 600.77
     - 617.97
     - mV
     - runs S and M, extracted core
   * - VREF, trimmed accuracy
     - tt, 27 C, 1.2 V, code from the tester's reading (`Accuracy`_)
     - 596.72
     - 600.00
     - 603.28
     - mV
     - run S, extracted core
   * - Drift, box method
     - -40 to 105 C at 1.08 V, three corners
     -
     - 3.17
     - 13.85
     - ppm/C
     - run S, extracted core
   * - Line regulation
     - 1.08 against 1.32 V, slow, -40 C, 40 samples
     - 0.94
     -
     - 1.04
     - mV
     - run S, extracted core
   * - Supply rejection
     - 1.08 V, DC to 10 kHz, three corners
     - 43.90
     - 62.61
     -
     - dB
     - run S, extracted core
   * - Start-up, settled within 1 %
     - 10 us ramp to 1.08 V, from the start of the ramp
     - 24.4
     -
     - 25.5
     - us
     - run S, extracted core
   * - Start-up, settled within 1 %
     - 10 us ramp to 1.32 V, -40 and 105 C
     - 19.3
     -
     - 31.7
     - us
     - run S, extracted core
   * - Supply current, test mode off
     - tt, 27 C, 1.2 V, clk stopped
     -
     - 8.05
     -
     - uA
     - run S, extracted core
   * - Trim step
     - one code, tt
     -
     - 0.494
     -
     - %
     - run S, model fit to the extracted core
   * - Pad against VREF
     - 1 Mohm in parallel with 20 pF, three corners
     - 0.024
     -
     - 0.190
     - mV
     - run S, extracted core
   * - Pad against VREF, sigma
     - tt, 27 C, 1.2 V, 40 mismatch samples
     -
     - 0.60
     -
     - mV
     - run S, extracted core
   * - Pad against each node
     - -40 and 105 C at three corners
     -
     -
     - 0.24
     - mV
     - run S, extracted core
   * - VREF step on entering or leaving test mode
     - vref loaded by two gates alone
     - 2.14
     -
     - 2.51
     - mV
     - run S, extracted core
   * - Recovery within 0.5 mV after that step
     -
     - 1.9
     -
     - 7.9
     - us
     - run S, extracted core
   * - VREF shift from the test path, test mode off
     - -40 and 105 C, three corners
     -
     -
     - 0.026
     - mV
     - run S, extracted core
   * - Core loop phase margin
     - three corners
     - 57.5
     -
     - 62.4
     - deg
     - run S, extracted core
   * - Buffer phase margin
     - into 1 Mohm and 20 pF, three corners
     - 66.3
     -
     - 76.0
     - deg
     - run S, extracted core
   * - Tester's procedure, pad against each node
     - whole IP, tmctl routed (127 kit cells), three corners
     - 0.058
     -
     - 0.240
     - mV
     - run S, extracted core
   * - Tester's procedure, trimmed VREF read at the pad against 600 mV
     - whole IP, tmctl routed, code written by the procedure, three corners
     - 0.35
     -
     - 1.43
     - mV
     - run S, extracted core
   * - tmctl setup slack
     - slow Liberty, 20 ns clock, 5 % derate
     - 14.89
     -
     -
     - ns
     - run S, routed
   * - tmctl hold slack
     - fast Liberty, 5 % derate
     - 0.153
     -
     -
     - ns
     - run S, routed
   * - Model against transistors
     - VREF at -4 and 68 C, three corners
     -
     -
     - 0.547
     - mV
     - run S, model
   * - Model against transistors
     - VREF at eight temperatures from -30 to 100 C, at 1.08 and 1.32 V, three corners
     -
     -
     - 0.949
     - mV
     - run S, model
   * - Model against transistors
     - 1 us supply steps of 0.12 V from the corner's supply and back, three corners
     -
     -
     - 0.695
     - mV
     - run S, model
   * - Model against transistors
     - supply falling at 2 mV/us, where VREF is within 5 %, three corners
     -
     -
     - 1.25
     - mV
     - run S, model
   * - Core area
     - drawn trema_core
     -
     - 47,544
     -
     - um2
     - extracted layout

Accuracy
~~~~~~~~

The untrimmed accuracy combines the nominal VREF of each corner (600.58, 603.52 and 598.56 mV at
tt, slow and fast, run S) with 3 sigma of the mismatch spread at tt, 14.46 mV from 200 samples
(run M). Its lower end is fast less 3 sigma and its upper end slow plus 3 sigma, -2.6 % to +3.0 %
of 600 mV. The typical value is the mean of the 200 samples, which lies within its standard error
(0.34 mV) of the nominal run at tt, so the nominal corners serve as the centres. The mismatch was
run at tt alone. Note that the HBT area draw acts through VT, so its part of the spread grows with
absolute temperature and is larger at fast (105 C) than at 27 C.

The trimmed accuracy holds at the tester's 27 C and 1.2 V. The code that the tester writes
(`Choosing the trim code`_) leaves VREF within half a step of 600 mV, 0.247 % or 1.48 mV, and the
reading it is chosen from carries the pad's offset against VREF, 0.60 mV sigma over 40 samples
(row test_path_offset, run S), or 1.80 mV at 3 sigma. The sum of the two, 3.28 mV (0.55 %), is
the bound in the table, with every step taken as 0.494 %. Every untrimmed value within the
untrimmed accuracy lies inside the reach of the trim, about 579.3 to 623.1 mV, so every such part
can be trimmed to this bound. Over temperature and supply the trimmed VREF moves as the untrimmed
one does. The tester's procedure on the whole IP wrote its code and verified VREF within 0.35 to
1.43 mV of 600 mV at the three corners (`Verification`_).

Plots
-----

.. image:: vref_temperature.png

VREF against temperature at 1.08 V at the three corners (run S, extracted core).

.. image:: vref_histogram.png

VREF of the 40 mismatch samples at tt, 27 C, 1.2 V (run S, extracted core).

.. image:: psrr.png

Supply rejection against frequency at 1.08 V (run S, extracted core). At slow and fast it is set
up to about 20 kHz by VREF's slope at DC, which comes from the output conductance of the mirror
legs, and falls above that, where the loop gain runs out. At tt, 27 C the slope at DC is near
zero, so there the loop sets the rejection from about 1 kHz.

.. image:: startup.png

VREF after a 10 us supply ramp to 1.08 V that begins at 0 s (run S, extracted core).

.. image:: trema_core_layout.png

The drawn trema_core, 288.9 by 164.6 um (47,544 um2).

Tester's procedure at 1.2 V
---------------------------

In production the tester enters test mode, reads VREF at the pad with the untrimmed code 1000,
writes the trim code computed from that reading, reads VBE1 (va), vb and VBE2 (vq2), and
returns to VREF to verify the trimmed value. Every time in the procedure is counted from an
edge that the tester drives itself. The procedure runs at 1.2 V and 27 C.

Timing
~~~~~~

The clock and input timing below holds for every clk period from 20 ns to 1 us. At 20 ns the
flow times tmctl with the inputs changing 4 ns after the rising edge of clk, and finds 14.89 ns of
setup slack at slow, which also covers a change as late as 10 ns after the edge.

==============================  ==============================  ====================================
Parameter                       Value                           Counted from
==============================  ==============================  ====================================
Supply ramp, 0 to 1.2 V         1 us to 1 ms
rst_n release                   at least 30 us                  vdd reaching 1.2 V
clk period                      20 ns to 1 us, high and low
                                at least 10 ns each
Set-up of key, step, rst_n      at least 10 ns                  before each rising edge of clk
Hold of key and step            at least 4 ns                   after each rising edge of clk
Entry edge                      17th rising edge of clk         rst_n release
VREF read, untrimmed            average over 30 to 34 us        entry edge
Trim write                      after the VREF read, before
                                step rises for the first step
Node and verify reads           average over 15 to 19 us        rising edge of clk on which sel
                                                                advances
==============================  ==============================  ====================================

Set-up and hold apply to every rising edge of clk, so key and step change only between 4 ns
after one rising edge and 10 ns before the next. rst_n is released while clk is stopped low, at
least 10 ns before the first rising edge. The clock may stop low between the key and
the steps and between the steps, because tmctl only samples.

Procedure
~~~~~~~~~

#. Drive trim3..0 to 1000 and rst_n, clk, key and step low before vdd rises. Load the pad with
   at least 1 Mohm and at most 20 pF, which is the load that the pad was verified into.
#. Ramp vdd to 1.2 V.
#. Release rst_n at least 30 us after vdd reaches 1.2 V. VREF is then within 1 % of its final
   value after every allowed ramp.
#. Send the key 16'h35CB (0011 0101 1100 1011) first bit first, one bit for each of the first 16
   rising edges of clk after the release, and give one more rising edge. test_en rises on this
   17th edge, the entry edge, and sel is 0, so the pad carries VREF.
#. Average the pad from 30 to 34 us after the entry edge. This is the untrimmed reading V8.
   The buffer slews at about 0.05 V/us into 20 pF and reaches VREF about 22 us after entry at
   the slow corner.
#. Compute the trim code from V8 (`Choosing the trim code`_) and drive it on trim3..0 before
   the first step. The pins are static, and VREF follows them directly.
#. Step to VBE1, vb and VBE2 in turn, and after each step average the pad from 15 to 19 us after
   the rising edge of clk on which sel advances. To step, hold step low at a rising edge of clk,
   raise it and give three rising edges. sel advances on the third. step is low from reset, so
   the first step needs no low edge.
#. Step once more, back to VREF (sel 0), and average the pad from 15 to 19 us after the edge on
   which sel returns to 0. This verify reading must lie within 2 mV of 600 mV, about half a code
   (1.5 mV) plus 0.5 mV.
#. Pull rst_n low after the verify read. test_en and sel clear at once, and the pad becomes
   high impedance. Leave test mode only with sel at 0, because with another input selected the
   mux shares the buffer input's charge with vref as the buffer turns off.

In the application the trim code is held on trim3..0 by the SoC, for example from its fuses.

=================  ===  ==================================  ============================  ================================
Reading            sel  Window at 27 C, 1.2 V, code 1000    Temperature coefficient       Use
=================  ===  ==================================  ============================  ================================
VREF, untrimmed    0    581.3 to 624.2 mV                   -0.2 to +14.9 uV/C            Trim code, below
VBE1 (va)          1    566.0 to 583.9 mV                   -1618 to -1590 uV/C below     Q1 junction, temperature check
                                                            27 C, -1689 to -1660 above
vb                 2    va - 1.73 to va + 2.05 mV           about -1 uV/C                 vb - va is the loop's error
VBE2 (vq2)         3    52.13 to 57.88 mV below va          +188.5 to +189.2 uV/C below   va - vq2 is VT ln 8, the PTAT
                                                            27 C, +193.4 to +194.2 above  voltage
VREF, trimmed      0    600 mV within 2 mV                  as untrimmed                  Verify
=================  ===  ==================================  ============================  ================================

Each window is the mean plus and minus 4.5 sigma of 40 mismatch samples at each of the tt, slow
and fast process, passives and HBT, at 27 C and 1.2 V, over the union of the three, rounded
outward (doc/mismatch.rst, "Tester's node windows"; ``make windows``, extracted core). The
readings are as the tester sees them at the pad: VREF through the buffer, VBE1 with the pad's
offset of the same sample, and the two differences, in which that offset cancels. To read at
another temperature T, shift each end of a window by its coefficient times (T - 27 C), taking
the coefficient of the side of 27 C on which T lies that widens the window. The nominal readings
at tt are 600.5, 573.7, va + 0.03 and va - 54.90 mV.

Choosing the trim code
~~~~~~~~~~~~~~~~~~~~~~

VREF is taken from a tap of R4, and the taps carry no DC current, so VREF scales with the
resistance below the chosen tap. One code is 0.494 % of VREF (about 2.96 mV), the step that the
model bench fits to the 16 tap voltages of the extracted core at tt (0.493 % at slow, 0.495 % at
fast, model/trema_*.svh). By drawn length alone it would be 6.35 / 1319.6 um, 0.481 %. The
rest is the resistance of the contacts of each short segment. The range runs from -3.95 % (code
0) to +3.46 % (code 15). From the untrimmed reading V8 in mV, choose

    code = 8 + round((600 - V8) / (0.00494 V8)), limited to 0 to 15

For example, a reading of 606.0 mV gives 8 + round(-2.00) = 6. The reading must be taken with
the code at 1000. A part read with trim3..0 at 0000 reads about 576.9 mV at tt, the formula
then gives 15, and the part ends near 621 mV. Note that the pad reads VREF with an offset of
0.60 mV sigma (run S), about a fifth of a code. The verify reading contains the same offset.

Verification
~~~~~~~~~~~~

The tester's procedure bench (``benches/tester.sp``, signoff/trema_ip.toml) runs the procedure
above on the whole IP at transistor level at each corner's supply and temperature, with trema_core
extracted, the other analog blocks as schematics, and tmctl as the routed netlist of kit cells
(build/tmctl.spice, written from the flow's 6_final.v). Every tester channel, the trim pins
included, drives its pin through 1 kohm and a kit buffer with 1 ns edges (tools/tester_pattern.tcl
writes the pattern). The supply ramps in 10 us, rst_n is released at 40 us, and clk runs at 5 MHz,
with key and step changed 125 ns after a rising edge (75 ns of set-up). The entry edge is at 44.3
us, the reads start at 74.3, 94.7, 114.8, 134.9 and 155.0 us, the code is written at 78.8 us, and
rst_n falls at 159.5 us. The tester's own arithmetic is behavioural in the deck: it averages the
pad over the first read and forms each trim bit from that average, switched onto the pin's level
with a 1 ns ramp at the write.

The measurement (``benches/measure.tcl``) requires trim3..0 at 1000 until the end of the first
read, sel at the procedure's input and the core in its working state in every read, and the pad
within 0.5 mV from the start to the end of each read. It recomputes the code from its own average
of the first read and fails the run unless that code is the one on trim3..0. Its rows are
tester_entry (test mode entered), tester_pad (pad against the selected node in every read, at
most 5 mV) and tester_trim (the verify reading against 600 mV, at most 2 mV).

=======================================  ==========  ==========  ==========
Figure                                   tt          slow        fast
=======================================  ==========  ==========  ==========
Untrimmed reading V8 (mV)                600.52      603.33      598.57
Code written                             1000        0111        1000
Verify reading (mV)                      600.52      600.35      598.57
Verify reading against 600 mV (mV)       0.52        0.35        1.43
Pad against the node, worst read (mV)    0.058       0.240       0.088
=======================================  ==========  ==========  ==========

These figures come from the tester bench in run S, the rows tester_entry, tester_pad and
tester_trim of ``signoff run signoff/trema_ip.toml``, and are marked "extracted core, tmctl
routed". The reading at fast lies 1.43 mV below 600 mV, inside half a step (1.48 mV), so the
formula keeps the code. Each run takes 15 to 17 CPU minutes (README, Run time). The bench does not run the 20 ns clock or the 1 us and
1 ms ramps. Those rest on the flow's timing and on the start-up runs of the crossings
(doc/crossings.rst).

Integration
-----------

vref
    Load vref with 0.2 to 5 pF in all and no DC path. The macro holds 2.5 pF on vref itself.
    The node's source resistance is about 340 kohm, so a switched-capacitor ADC input needs its
    own buffer, and any DC load shifts VREF. Gate leakage counts as DC current. Put at most
    12 um2 of thin-oxide MOS gate on vref, as the inputs of the comparator and the ADC in the
    benches (vref_load in benches/board.inc), or a larger area that a run of your own shows
    within 60 ppm/C at fast, and make the rest of the capacitance MIM. Note that a 5 pF MOS
    capacitor on vref, such as a thin-oxide NMOS with source, drain and bulk on vss, leaks enough
    at 105 C to take the drift at fast beyond the specification's 60 ppm/C. The rows that a
    heavier load moves were run with vref at 5 pF (5.03 pF at tt, a MIM that follows the corner,
    ``make vrefload``, extracted core): VREF settles within 1 % 24.0, 31.0 and 24.0 us after the
    start of a 10 us ramp to 1.08 V at tt, slow and fast, the core loop keeps 59.6, 64.7 and
    57.8 deg of phase margin, and after entering or leaving test mode VREF steps by at most
    1.02 mV and is back within 0.5 mV in at most 3.0 us.

pad
    The pad is high impedance outside test mode and may be left unconnected in the application.
    In test mode the buffer drives at least 1 Mohm in parallel with at most 20 pF.

Supply and start-up
    The start-up circuit needs no enable. VREF settles within 1 % by 50 us after the start of a
    10 us ramp to 1.08 V or 1.32 V at every corner. On the way it overshoots for a few
    microseconds (start-up plot above, at 1.08 V), and further at the higher supply, so the
    brown-out comparator and the ADC should ignore VREF until 50 us after the supply ramp
    begins. After a 1 us supply ramp VREF settles within 1 % 16.4 to 16.9 us after vdd reaches
    its final value, and after a 1 ms ramp it is already settled when the ramp ends, at tt, slow
    and fast (``make crossings``, extracted core).
    Below the supply range VREF holds only down to the lowest working supply given under
    `Below the supply range`_.

Test pins
    In the application, tie key and step low and hold rst_n low or drive it from the chip's
    reset, so that test mode can never be entered. Hold clk low as well. A running clock draws
    current in tmctl's clock tree, and at its fastest period the supply current exceeds the
    specification's 30 uA.

Model
    model/trema_analog.sv is a real-number SystemVerilog model for the SoC's verification, with
    the same pins as trema_analog plus real inputs for vdd and temperature (doc/model.rst). Its
    parameters are fitted from the transistors at each corner and compiled in from
    model/trema_tt.svh, model/trema_slow.svh or model/trema_fast.svh. It follows VREF over
    temperature at both ends of the supply range within 0.95 mV (0.25 mV at tt and fast), a
    1 us supply step of 0.12 V within 0.7 mV and a slow supply fall within 1.25 mV, and its VREF
    is NaN below the lowest
    working supply above, with one warning (model bench, every corner). It leaves out the
    start-up overshoot, the buffer's offset and the disturbance when test mode is entered or left.
    X or Z on trim, test_en or sel makes vref or pad NaN with a warning.

Sources
-------

Run S is ``.ci/run`` on a clean clone on 2026-12-26 at the commit "Node windows and the 5 pF
load rerun on the final cells; ramps from the crossings run" (2c07be5; ``signoff run
signoff/trema.toml`` and ``signoff run signoff/trema_ip.toml``). Its cells are those of 4a49908,
whose clean run printed the same figures. In it trema_core is extracted from its drawn layout and
every other block is simulated from its schematic, so its figures are marked "extracted core".
"model" marks a figure of the real-number model, whose parameters the same run fitted from the
extracted core, and "routed" a figure of tmctl after the stock OpenROAD flow. The trim step and
the lowest working supplies and the model's figures come from the model bench in the same run,
and the include files model/trema_*.svh are written by ``make model-params`` from the same
netlists. Run M is ``make spread`` (the spread of VREF over 200 mismatch samples of the vref bench
at tt, 27 C and 1.2 V) on the cells of run S, with trema_core extracted, on 2026-12-26
(doc/mismatch.rst). Its first 40 samples are those of run S.
The node windows, the 5 pF load and the supply ramps come from ``make windows``,
``make vrefload`` and ``make crossings`` on the cells of run S, with trema_core extracted, on
2026-12-26 (doc/mismatch.rst, README, doc/crossings.rst). The plots are written by ``make plots``
(``tools/plots.tcl`` and ``tools/layout_png.py``) from run S's own output.
