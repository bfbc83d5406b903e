Design review
=============

The plan was reviewed before design work by reading it against the specification, with hand
calculations from the kit's model cards. A second review of the plan added cases C1 to C5. Each row
gives the failing case, its severity, what was changed and the run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - First-cut R2/R1 of 11.1 gives about 300 ppm/C at tt
     - high
     - R2/R1 set from simulation to 8.73 (R1 68.8 kohm, R2 600 kohm), R4 tap 8 at 341.7 kohm
     - ``drift`` at every corner, ``vref_typical``, ``vref_corners``
   * - R2
     - A start-up that watches I or VREF has a 2:1 window at slow and cold
     - high
     - trema_startup senses a replica npn13G2 (Nx = 10) with its base on va against a 16-device
       stacked load; while it pulls vg down it holds nd2 up, so the amplifier is never saturated
       against it (see doc/failures.rst)
     - ``lowv_startup`` over 40 samples at slow, ``startup`` at every corner, ``startup_high`` at
       1.32 V, -40 and 105 C, every corner
   * - R3
     - 16 HBT units give a 5.1 mV budget, so a 40-sample estimate can pass 6 mV
     - medium
     - 25 + 200 units in a 15 x 15 array with a dummy ring, input pair 350 um2 each
     - ``vref_sigma`` (40 samples)
   * - R4
     - 0.3 V above saturation forces over 1,000 um2 a mirror leg
     - medium
     - Headroom goal of 0.15 V in every sample, legs of 200 um2
     - ``mirror_headroom`` from ``lowv`` over 40 samples at slow
   * - R5
     - The loop alone gives about 2 dB of rejection at 10 kHz, so vg must track vdd
     - medium
     - PMOS common-source second stage with Miller capacitor and long-channel sink
     - ``psrr`` and ``vg_tracking`` at every corner at 1.08 V; vg tracks within 0.49 %, but psrr
       is 35.3 dB at fast and 37.7 dB at slow, listed in signoff/pending
   * - R6
     - The pair and tail at ss MOS and 105 C keep under 3 VT on the tail
     - medium
     - Pair of 35 um by 10 um in weak inversion, VGS near 0.1 V, leaving over 0.4 V on the tail
     - ``drift`` at slow (swept to 105 C); the crossing run is not done yet
   * - R7
     - A switched leg on vg dumps 0.6 pC and collapses the core
     - medium
     - Nothing switched hangs on vg. The buffer mirrors from nbias, a filtered copy of the
       amplifier's bias line, with its enable switches in series on the drain side
     - ``testmode_excursion``, ``testmode_recovery`` and ``testmode_shift`` at every corner, with
       vref loaded by gates alone
   * - R8
     - npn13G2 defaults to selft = 1 and stalls at zero current or cold
     - medium
     - selft = 0 on every HBT instance, dummies and replica included
     - ``lowv`` over 40 samples at slow
   * - R9
     - tmctl that shifts the key in test mode leaves test mode by itself
     - medium
     - Not built yet (tmctl)
     - Not built yet, listed in signoff/pending

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A signed line or pad error passes a one-sided limit with the likely sign
     - high
     - line_mv and every error_mv are magnitudes, tested with errors of either sign
     - ``tests/test_measure.tcl``; ``lowv_line``, ``test_path``
   * - C2
     - VREF is a 340 kohm node with no stated load
     - medium
     - The load is stated as 0.2 to 5 pF of gates and no DC current, and trema_trim holds 2.5 pF
       on vref. The testmode bench loads vref with the two comparator gates alone, every other
       bench with 2.2 pF of MIM and the same gates
     - every bench that reads vref
   * - C3
     - Only vref is read through the buffer
     - medium
     - Buffer input range 0.37 to 0.72 V; testinputs reads all four inputs and reports the worst
     - ``test_path`` at every corner, and ``test_path_inputs`` at -40 and 105 C at every corner
   * - C4
     - Clearing a partial key match rejects a correct key after an odd idle run
     - medium
     - Not built yet (tmctl): compare the last 16 sampled bits, enabled 16 clocks after reset
     - Not built yet, listed in signoff/pending
   * - C5
     - The self-biased sink cancels the damping at vg
     - medium
     - The sink's gate is fed through a long NMOS held on by vdd (about 1.3 Mohm at tt, by hand)
       and 1.35 pF, a pole near 90 kHz at tt that rises at fast, so it is not well below the
       crossing. The loop bench breaks the loop ahead of all four mirror gates, so this path is
       inside the measured loop gain: 65.5 deg at tt, 67.4 at slow, 64.0 at fast (signoff run,
       schematic)
     - ``loop_stability`` at every corner
