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
vref load                   MOS gates only, 0.2 to 5 pF, no DC current
pad load (tester)           1 Mohm in parallel with up to 20 pF
clk                         up to 50 MHz (the flow times tmctl at 20 ns)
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
tt      0.884                       model bench, supply fall at 1 mV/us
slow    0.945                       model bench, supply fall at 1 mV/us
fast    0.932                       model bench, supply fall at 1 mV/us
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
     - 598.93
     - 600.58
     - 603.51
     - mV
     - run S, extracted core
   * - VREF spread, sigma
     - tt, 27 C, 1.2 V, 40 mismatch samples
     -
     - 4.07
     -
     - mV
     - run S, extracted core
   * - Drift, box method
     - -40 to 105 C at 1.08 V, three corners
     -
     - 4.85
     - 16.99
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
     - 40.30
     - 43.56
     -
     - dB
     - run S, extracted core
   * - Start-up, settled within 1 %
     - 10 us ramp to 1.08 V, from the start of the ramp
     - 25.3
     -
     - 25.6
     - us
     - run S, extracted core
   * - Start-up, settled within 1 %
     - 10 us ramp to 1.32 V, -40 and 105 C
     - 20.3
     -
     - 31.4
     - us
     - run S, extracted core
   * - Supply current, test mode off
     - tt, 27 C, 1.2 V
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
     - 0.023
     -
     - 0.190
     - mV
     - run S, extracted core
   * - Pad against VREF, sigma
     - tt, 27 C, 1.2 V, 40 mismatch samples
     -
     - 0.44
     -
     - mV
     - run S, extracted core
   * - Pad against each node
     - -40 and 105 C at three corners, except slow at 105 C
     -
     -
     - 0.24
     - mV
     - run S, extracted core
   * - VREF step on entering or leaving test mode
     - vref loaded by two gates alone
     - 2.22
     -
     - 2.50
     - mV
     - run S, extracted core
   * - Recovery within 0.5 mV after that step
     -
     - 1.9
     -
     - 7.8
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
     - 57.1
     -
     - 62.5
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
     - whole IP, tmctl as kit cells, three corners
     - 0.058
     -
     - 0.240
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
     - 0.253
     - mV
     - run S, model
   * - Core area
     - drawn trema_core
     -
     - 47,544
     -
     - um2
     - extracted layout

Plots
-----

.. image:: vref_temperature.png

VREF against temperature at 1.08 V at the three corners (run S, extracted core).

.. image:: vref_histogram.png

VREF of the 40 mismatch samples at tt, 27 C, 1.2 V (run S, extracted core).

.. image:: psrr.png

Supply rejection against frequency at 1.08 V (run S, extracted core). The rejection falls above
a few kHz, where the loop gain runs out and vg must follow vdd through the mirror's gate
capacitance.

.. image:: startup.png

VREF after a 10 us supply ramp to 1.08 V that begins at 0 s (run S, extracted core).

.. image:: trema_core_layout.png

The drawn trema_core, 288.9 by 164.6 um (47,544 um2).

Tester's procedure at 1.2 V
---------------------------

You read VREF, VBE1 (va), vb and VBE2 (vq2) at the pad and choose the trim code from the VREF
reading. Load the pad with no more than 1 Mohm in parallel with 20 pF.

#. Ramp vdd to 1.2 V with rst_n low, clk low, key low and step low, and wait 50 us after the
   ramp begins, so that VREF has settled.
#. Release rst_n.
#. Clock in the key 16'h35CB (0011 0101 1100 1011), first bit first, one bit on each rising edge
   of clk, then give one more rising edge. Change key at least 25 ns after a falling edge and
   hold it to the next rising edge. test_en rises on the seventeenth rising edge after reset,
   and sel starts at 0, so the pad carries VREF. The controller looks at the last 16 bits only
   once 16 edges have passed since reset, so idle bits of either level may come before the key.
#. Wait 30 us, then read VREF at the pad. The buffer slews at about 0.05 V/us into 20 pF and
   reaches VREF about 22 us after entry at the slow corner.
#. Step to the next node: with step low for at least one rising edge of clk, raise step and give
   three rising edges. sel advances on the third. The order is VREF, VBE1, vb, VBE2 and back to
   VREF. Wait 15 us after each step before you read.
#. Step back to VREF (sel 0), then pull rst_n low to leave test mode. Leaving with another input
   selected makes the mux share the buffer input's charge with vref.

The tester's procedure bench (``benches/tester.sp``, signoff/trema_ip.toml) runs this sequence
on the whole IP at transistor level at each corner's supply, with a 5 MHz clock, 1 ns tester
edges, reset released at 40 us, steps at 75, 95 and 115 us, and readings over the last fifth of
each selection.

=================  =====================================  =======================================
Reading            Expected at 27 C, 1.2 V                Use
=================  =====================================  =======================================
VREF (sel 0)       582 to 618 mV untrimmed, 600.6 at tt   Trim code, below
VBE1 (sel 1, va)   570 to 579 mV                          Q1 junction, temperature check
vb (sel 2)         va + 0.01 to 0.06 mV, plus offset      vb - va is the loop's error
VBE2 (sel 3, vq2)  54.8 to 55.0 mV below va               va - vq2 is VT ln 8, the PTAT voltage
=================  =====================================  =======================================

The ranges of the three core nodes are the model's values at 27 C at the three corners' process,
passives and HBT, fitted from the extracted core (model/trema_*.params).

Choosing the trim code
~~~~~~~~~~~~~~~~~~~~~~

VREF is taken from a tap of R4, and the taps carry no DC current, so VREF scales with the
resistance below the chosen tap. One code is 0.494 % of VREF (about 2.96 mV), the step that the
model bench fits to the 16 tap voltages of the extracted core at tt (0.493 % at slow, 0.495 % at
fast, model/trema_*.params). By drawn length alone it would be 6.35 / 1319.6 um, 0.481 %; the
rest is the resistance of the contacts of each short segment. The range runs from -3.95 % (code
0) to +3.46 % (code 15). From the untrimmed reading V8 in mV, choose

    code = 8 + round((600 - V8) / (0.00494 V8)), limited to 0 to 15

For example, a reading of 606.0 mV gives 8 + round(-2.00) = 6. Note that the pad reads VREF with
an offset of 0.44 mV sigma (run S), about a seventh of a code.

Integration
-----------

vref
    Load vref with MOS gates only (0.2 to 5 pF in all). The macro holds 2.5 pF on vref itself.
    The node's source resistance is about 340 kohm, so a switched-capacitor ADC input needs its
    own buffer, and any DC load shifts VREF.

pad
    The pad is high impedance outside test mode and may be left unconnected in the application.
    In test mode the buffer drives 1 Mohm in parallel with 20 pF.

Supply and start-up
    The start-up circuit needs no enable. VREF settles within 1 % by 50 us after the start of a
    10 us ramp to 1.08 V or 1.32 V at every corner. On the way it overshoots to about 0.95 V for
    a few microseconds (start-up plot above), so the brown-out comparator and the ADC should
    ignore VREF until 50 us after the supply ramp begins.

Test pins
    In the application, tie key and step low and hold rst_n low or drive it from the chip's
    reset, so that test mode can never be entered. clk may then be stopped.

Model
    model/trema_analog.sv is a real-number SystemVerilog model for the SoC's verification, with
    the same pins as trema_analog plus real inputs for vdd and temperature (doc/model.rst). Its
    parameters are fitted from the transistors at each corner and compiled in from
    model/trema_tt.svh, model/trema_slow.svh or model/trema_fast.svh. It follows VREF over
    temperature at both ends of the supply range within 0.4 mV, a 1 us supply step of 0.12 V
    within 1.3 mV and a slow supply fall within 0.6 mV, and its VREF is NaN below the lowest
    working supply above, with one warning (model bench, every corner). It leaves out the
    start-up overshoot, the buffer's offset and the disturbance when test mode is entered or left.
    X or Z on trim, test_en or sel makes vref or pad NaN with a warning.

Sources
-------

Run S is ``.ci/run`` on a clean clone on 2026-12-26 at the commit "Give the tester's runs 45
minutes beside the macro's configuration ..." (``signoff run signoff/trema.toml`` and
``signoff run signoff/trema_ip.toml``). In it trema_core is extracted from its drawn layout and
every other block is simulated from its schematic, so its figures are marked "extracted core".
"model" marks a figure of the real-number model, whose parameters the same run fitted from the
extracted core, and "routed" a figure of tmctl after the stock OpenROAD flow. The trim step and
the node ranges of the tester's procedure come from the parameter files model/trema_*.params,
written by ``make model-params`` from the same netlists. The plots are written by ``make plots``
(``tools/plots.tcl`` and ``tools/layout_png.py``) from run S's own output.
