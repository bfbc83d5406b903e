Design review
=============

The plan was reviewed before design work by reading it against the specification, with hand
calculations from the kit's model cards. A second review of the plan added cases C1 to C5, and a
review of the first whole circuit, by reading its netlists and by runs of its own benches, added
D1 to D10, and a review of the integration views added E1 to E11. Each row gives the failing case, its severity, what was changed and the run that covers
it.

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
       inside the measured loop gain: 59.4 deg at tt, 63.3 at slow, 57.7 at fast (the sign-off run
       named in the README, schematic)
     - ``loop_stability`` at every corner

Review of the first whole circuit
---------------------------------

Figures in this table come from the schematic. Where a row is named, its figures at tt, slow and
fast are in the README's results table, from the sign-off run named there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - No start-up at -40 C from a 10 us ramp to 1.32 V at any process. The kick and the
       amplifier fought at about 1 MHz: the amplifier, saturated against the pull-down, drove vg up
       at each release and va fell back to where the kick fired again
     - high
     - While the pull-down is on, XMKP holds nd2 at vdd, so the second stage is off and the
       amplifier resumes from a neutral state when the kick releases. The pull-down is weaker
       (0.15 um by 10 um) and the replica's load is 16 stacked devices, so the release comes
       before va passes its working value
     - ``startup_high`` (1.32 V at -40 and 105 C, every corner), ``startup``, ``lowv_startup``;
       the crossings in doc/crossings.rst
   * - D2
     - Supply rejection at 1.08 V of 37.7 dB at slow and 35.3 dB at fast, a DC sensitivity
     - high
     - The R4 leg is 20 um by 40 um at the W/L of the A and B legs, for its output conductance at
       fast. The replica's load current is halved, which shrinks the supply-dependent base current
       that the saturated replica takes from va. The input pair's headroom at slow (D6) is mended.
       The test path's share at fast was about 1 mV/V of 7.4 mV/V before the mux was rebuilt
     - ``psrr`` and ``vg_tracking`` at every corner at 1.08 V. The VREF slope at 1.04 V was
       -45.7 mV/V at slow, 0.30 mV/V at tt and 12.4 mV/V at fast, from operating points taken
       from their own start-ups in a probe copy of the psrr deck, before the pair taps
   * - D3
     - Off NMOS mux switches with their gate at their source leaked about 10 nA each from va,
       vb and vq2 at fast, 105 C, moving VREF by 3.9 mV
     - high
     - The output clear is gone and channel 0 stays on while test_en is low, so the mux output
       rests on vref. Every node of the mux lies at 0.37 V or more, so an off NMOS half has its
       gate at least 0.37 V below both ends
     - ``test_path_load`` (at most 0.3 mV, -40 and 105 C, every corner), ``testmode_shift`` (at
       most 0.5 mV), ``testmode_excursion`` and ``testmode_recovery`` at every corner
   * - D4
     - Eight mismatch samples read the pad 1.3 to 10.4 mV from VREF
     - high
     - The buffer has one tail and no degeneration, a 120 um2 pair a side in weak inversion, an
       80 um2 PMOS load, and 6 pF with 40 kohm of compensation for the 20 pF pad
     - ``test_path_offset`` (at most 1 mV sigma, 40 samples at tt), ``buffer_stability``
   * - D5
     - loop, bufloop, testpath and testmode printed figures without checking that the core runs
     - medium
     - loop and bufloop write their operating point and are judged on it as psrr is; testpath,
       testinputs, testload and testmode check va, vb and the kick over every window they read
     - ``tests/test_measure.tcl`` (a dead core, a kick at the operating point, a kick while an
       input is read, a split before exit)
   * - D6
     - The input pair's vds - vdss was 0.08 V at slow in an operating point, and 35.5 to 40.5 mV
       over 40 samples, against 4 VT
     - medium
     - R2A and R2B are split at 92 % of their length from vss, and the pair's gates sit on the two
       taps, 56 mV below va at -40 C. Taps at 88 % gave more headroom but cost psrr at fast
       (doc/failures.rst)
     - ``pair_headroom`` (at least 80 mV, 40 samples at slow)
   * - D7
     - L of 20 and 40 um and fingers of 35 and 20 um lay outside the model's range
     - medium
     - Every MOS is re-entered with series devices for length and ng for width
     - ``tests/test_device_range.tcl`` on every leaf cell
   * - D8
     - The testmode steps were measured with 2.2 pF on vref and grow tenfold at two gates
     - medium
     - trema_trim holds 2.5 pF of MIM on vref, and the README gives the load as 0.2 to 5 pF of
       gates. The testmode bench loads vref with the two comparator gates alone
     - ``testmode_excursion``, ``testmode_recovery``, ``testmode_shift``
   * - D9
     - VREF sigma 5.37 mV against a 4.2 mV budget
     - medium
     - ``make breakdown`` gives each device group's share (doc/mismatch.rst). The amplifier's
       pair and first-stage load were the groups over budget. The first-stage load could not be
       enlarged without breaking the start-up in probe runs, and the HBT array was kept at 25 +
       200 units
     - ``vref_sigma`` (40 samples at tt); doc/mismatch.rst
   * - D10
     - CI's last 6 minutes were one testpath run at fast, -40 C, alone
     - low
     - testpath reads VREF alone at the corner temperature, the four inputs moved to testinputs,
       and testmode is shorter
     - the CI time in the README

Review of the drawn core
------------------------

The drawn core was reviewed by its first sign-off runs on the extracted netlist. Figures are from
the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At fast, -40 C, 1.32 V the testload copy of the core without the test path kept firing
       the kick every 3.5 us to the end of its 80 us run, because va undershot below the
       replica's threshold after each release
     - high
     - The replica's load devices have their gates on va, so they are strong at power-up and weak
       near the working point (doc/failures.rst)
     - ``test_path_load`` and ``startup_high`` at -40 and 105 C at every corner; the crossings in
       doc/crossings.rst
   * - L2
     - ``signoff run signoff/trema.toml`` took 31 min 37 s, because the finely interleaved
       resistor array coupled 2,480 pairs of inner chain nodes
     - high
     - Each chain fills rows of its own, in common-centroid order, joined by short Metal1 links
     - the CI time in the README
   * - L3
     - lowv and units probed the input pair and the HBT units by instance name, which the
       extraction does not keep, and printed no value
     - medium
     - lowv writes every device's vds and vdss once inside its window and takes the conducting
       MOS of the core; units tells the HBT units apart by their VBE
     - ``pair_headroom``, ``hbt_unit_draws`` and ``hbt_unit_draws_q2``; tests/test_measure.tcl
   * - L4
     - testinputs at fast, -40 C stopped in ngspice (timestep too small) just after a 1 ns select
       edge
     - low
     - The test and select inputs of testinputs have 10 ns edges, and its supply has 10 nF of
       board decoupling behind the 2 ohm feed (a second stop at ss, -40 C, 1.32 V)
     - ``test_path_inputs`` at -40 and 105 C at every corner, and at every crossing

Review of tmctl and the model
-----------------------------

The controller and the model were reviewed by working their sequences and equations through
against the RTL, the model source and the benches. Each case names the check of
``benches/tmctl_tb.sv`` (printed as ``check NAME`` by the logic bench) or the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The key 16'h35CB begins with 0 0. A matcher that counts matched bits and clears on a wrong
       bit misses the key after an idle run of zeros of odd length, because the idle zeros leave
       it one bit into the key when the real key starts
     - high
     - tmctl compares the whole window of the last 16 samples with the key, so any idle run of
       either level may come before it
     - check ``entry``: idle runs of 0 to 5, 16, 17, 30 and 33 clocks at both levels, entry
       exactly one clock after the key's last bit and not before
   * - T2
     - After reset the window holds zeros, so a key that begins with zeros would be completed by
       fewer than 16 samples
     - high
     - The window is compared only once a count of 16 clocks since reset has saturated; the first
       entry is on the 17th rising edge. The planted fault ``holdoff_short`` counts to 15 and is
       caught
     - check ``holdoff``: the key's last 1 to 15 bits straight after reset never enter, the key
       as samples 1 to 16 enters on the 17th edge; fault ``holdoff_short`` (8,904 failures)
   * - T3
     - Reset asserted in the middle of an entry must not leave a partial window that a shorter
       key completes after release
     - medium
     - rst_n clears the window, the count, test_en and sel asynchronously
     - check ``leave``: rst_n after 1, 4, 7, 10 and 13 key bits, outputs cleared 1 ns later, the
       rest of the key then refused
   * - T4
     - step held high through reset would give a rising edge at release and move sel
     - medium
     - The step synchroniser and its edge register reset to 0, and sel moves only in test mode,
       so a step held through release gives no edge until it falls and rises again
     - check ``leave``: step toggled during reset, and held high through release and a new entry
       with sel staying 0; the next step gives sel 1
   * - T5
     - A second key, or key traffic, in test mode must not change the mode or sel
     - medium
     - The window is neither shifted nor compared while test_en is high; only rst_n leaves
     - checks ``ignore_key`` (a second key, the inverted key, 2,000 random clocks) and ``hold``
       (10,000 clocks of random key traffic with steps)
   * - T6
     - Random tester traffic could enter test mode without the key
     - low
     - The bench's reference model decides, clock by clock, whether the last 16 samples held the
       key after the hold-off
     - check ``random``: 10,000 sequences from seed 1, of which 2,459 held the key
   * - T7
     - An unknown state at power-up could leave test_en or sel unknown after reset
     - medium
     - Every register of tmctl has the asynchronous reset
     - reset test (``benches/tmctl_reset_tb.sv``): outputs known and 0 at once after reset from
       X, forced test mode, X and toggling inputs, and a stopped clock, and for 40 clocks after
       release; row ``logic_reset``
   * - M1
     - A model with typed-in coefficients would drift away from the transistors when the
       circuit changes
     - high
     - The model source holds no fitted number. ``benches/model.tcl`` fits its parameters at
       each corner from operating points at -40, 32.5 and 105 C, an .ac run and a start-up
       transient of the transistors with the core extracted
     - row ``model_agreement`` at -4 and 68 C, points the fit did not use; fault
       ``startup_replica_copies`` moves the model's drift to 149.8 ppm/C at tt
   * - M2
     - A quadratic in temperature through three points could miss the bandgap's bow between
       them
     - medium
     - The check points lie between the fit points, where the error of a quadratic peaks
     - row ``model_agreement``: 0.21, 0.20 and 0.25 mV at tt, slow and fast (goal 0.5)
   * - M3
     - The model's supply term is fitted at 32.5 C and the corner's supply only, and its zero
       acts on the change of vdd in each 10 ns step
     - low
     - Stated in doc/model.rst: drive vdd with edges of a microsecond or more. The model shows
       no start-up overshoot, buffer offset or test-mode disturbance
     - not covered by a row; the logic bench drives vdd as a constant

Review of the integration views
-------------------------------

The model, the controller, the IP-level run and the datasheet were reviewed by reading them and
by short runs of copies of the project's benches: a slow supply fall and a 1 us supply step on the
transistors at tt and slow, the model in Icarus at the same points, the datasheet's procedure on
the RTL and the model, and copies of the tester's deck. Figures in the last column come from the
runs named there, with trema_core extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The model held VREF through a supply collapse. On the transistors at tt VREF leaves 1 %
       at 0.886 V and reads 397 mV at 0.70 V, while the model gave 600.5 mV there, because it
       dropped VREF only below half the corner's supply, a constant of the bench
     - high
     - The model bench fits VREF against vdd from a supply fall at 1 mV/us at each corner, down
       to the supply where VREF first leaves 1 % (0.884, 0.945 and 0.932 V at tt, slow and fast).
       Below it the model's outputs are NaN with one warning, and its start-up counts from it.
       The datasheet states that supply with a plot of VREF against vdd
     - rows ``model_fall`` (2 mV/us fall, 0.55, 0.41 and 0.54 mV at tt, slow and fast against
       3 mV) and ``model_fall_invalid`` (0 points at every corner); the planted bug
       ``model_holds_vref`` fails the collapse check of ``tests/test_model.tcl``
   * - E2
     - The model's supply term was wrong in size and, at slow, in sign, and grew without bound
       on fast edges; its drift at 1.08 V was 11.8 ppm/C against 4.85 on the transistors
     - medium
     - VREF and the nodes are fitted at both ends of the supply range at three temperatures and
       taken on the straight line between them. Supply changes pass through a resonant pair with
       a high-frequency gain, fitted to the magnitude and phase of the ac run at the corner. A
       zero and a pole could not bring the step within 1.5 mV (doc/failures.rst)
     - rows ``model_levels`` (eight temperatures at 1.08 and 1.32 V: 0.36, 0.38 and 0.38 mV
       against 1.5) and ``model_step`` (1 us steps of 0.12 V: 0.91, 1.19 and 1.30 mV against
       1.5); ``model_agreement`` 0.17, 0.20 and 0.25 mV
   * - E3
     - Unknown inputs gave plausible values, a parameter file in mV was accepted, and a bench
       holding rst_n low from time 0 left tmctl unknown
     - medium
     - X or Z on trim makes vref NaN, on test_en or sel the pad, each with one warning. The
       parameters are compiled in, and each is checked against a plausible range at time 0.
       doc/model.rst states the reset rule, and the controller bench now follows it
     - ``tests/test_model.tcl``: trim 1x00 and z000, sel x1, test_en x, vref_low_v in mV,
       a negative time constant, a short fall table, a missing parameter; the logic bench's
       first run on the new model stopped on the warning for test_en = x at 10 ns
   * - E4
     - The tester's procedure could not be turned into a test program: no step set trim to 1000
       before VREF was read (an unprogrammed part ended near 621 mV at tt), nothing read VREF
       again after the write, the node windows came from the nominal corners only, the key
       set-up did not fit the 50 MHz clock, the waits did not cover a 1 ms ramp or name their
       edges, and the step rule differed between documents
     - medium
     - The datasheet's procedure sets trim to 1000 before power-up, counts every wait from an
       edge that the tester drives, gives 10 ns set-up and 4 ns hold for clock periods of 20 ns
       to 1 us, writes the code from the first reading and verifies it after a fourth step.
       The windows are the mean plus and minus 4.5 sigma of 40 samples at each corner, with
       their temperature coefficients (``make windows``). doc/tmctl.rst gives the same step rule
     - tester bench (signoff/trema_ip.toml) runs the procedure as written at every corner: row
       ``tester_trim`` (trimmed reading against 600 mV, at most 2 mV), ``tester_entry`` and
       ``tester_pad``; the measurement recomputes the code from the first reading and fails
       unless it is the one on the trim pins
   * - E5
     - The tester's run stopped in ngspice at tt and slow on 10 ns tester edges, and a first row
       of tiny values read as test mode entered at 0 s
     - medium
     - 1 ns tester edges; logic levels read only where the supply is within 90 % of its highest
       value
     - tester bench at every corner; known-answer cases of tiny first-row values of either sign
       in ``tests/test_measure.tcl``
   * - E6
     - build/tmctl.spice was written from the netlist before placement (70 cells), without the
       42 delay cells of the hold repair and the clock-tree buffers
     - low
     - ``tools/tmctl_spice.tcl`` writes it from the routed 6_final.v without fill, tap and decap
       cells (127 cells), and stops unless that count matches the routed design and every cell
       has a kit subcircuit
     - tester bench on the routed netlist at every corner
   * - E7
     - Supply rejection had 0.3 dB of margin at fast (40.30 dB) and missed at the ss, 105 C,
       best-case-passives crossing (39.86 dB), always at 10 kHz, against the plan's 46 dB
     - medium
     - Probes split VREF's supply response by block and by phase. Its part in quadrature,
       5.6 mV/V at 10 kHz at fast, came from the supply current into the first stage's node
       capacitance, which nd1 and nd2 did not take equally: a 50 fF MIM capacitor from nd2 to vss
       balances them. The trim switches' PMOS sit in a well on r4top instead of vdd (0.5 mV/V at
       DC and 1.5 mV/V at 10 kHz less at fast), and the zero resistor is 70 kohm for the phase
       margin that the capacitor took. The DC slope, set by the mirror legs' output conductance,
       is left; longer legs and more loop bandwidth were tried (doc/failures.rst)
     - rows ``psrr_design`` (at least 43 dB: 62.61, 43.90 and 44.29 dB at tt, slow and fast in
       the clean CI run at 4a49908) and ``psrr_design_target`` (46 dB, stretch, missed at slow
       and fast); ``make crossings``: at least 44.29 dB at every crossing and a loop phase margin
       of 50.5 deg at ff_cold_high; crossings:spec:psrr is off signoff/pending
   * - E8
     - CI took longer than its 30-minute aim
     - medium
     - signoff starts a configuration's runs in the order of its rows, so the tester's
       configuration and then the core's run on three cores beside the macro on six, and the
       unit tests run beside them. testinputs is held to 7 minutes a run instead of 15; its run
       at slow, 105 C, which had stalled, ends on the final cells, so its 'tool:' row is gone. The
       model bench's supply levels start up over 40 us, its runs start longest first and it runs
       two at a time in CI; the drift points start up over 40 us; the vref, testoffset and lowv
       decks take steps of 0.2 us at most (the same figures to 0.01 uV in three-sample runs, 36
       to 42 % less CPU); the tester's deck uses KLU. The start-up replica fault reruns only the
       VREF bench at tt
     - ``.ci/run`` on a clean clone: 26 min 37 s at 2c07be5 and 28 min 3 s at 4a49908, against
       44 min 33 s at 5aafd9f
   * - E9
     - ``make run`` printed nothing for 8 of its 9 minutes, the README named tools without
       commands, targets or result folders, and the trim step differed between documents
     - low
     - ``make run`` prints a line for each temperature of the drift sweep as it runs; the README
       gives the set-up commands, each target's tools and results, and one trim step (0.494 %)
     - ``make run`` on a built clone (9 min 48 s, one progress line for each drift temperature)
   * - E10
     - Figures without a run that the project can repeat: the tester's 0.058 mV at tt, "15 s of
       CPU a clock", a Verilator check made by hand, the 1 us to 1 ms ramps, and the 5 pF vref
       load
     - low
     - The tester's figures come from its CI rows; the CPU figure and the Verilator sentence are
       gone (Verilator is two-state and cannot show the model's unknown-input checks); ``make
       ramps`` and ``make vrefload`` run the ramps and the 5 pF load on the drawn cells
     - CI rows of signoff/trema_ip.toml; ``make ramps`` (16.3 to 17.7 us after a 1 us ramp,
       settled at the end of a 1 ms ramp); ``make vrefload`` (doc/datasheet.rst, Integration)
   * - E11
     - A running clk exceeds 30 uA, a MOS capacitor on vref exceeds 60 ppm/C at fast, and the
       overshoot exceeds the stated 0.95 V
     - medium
     - clk held low outside test mode, vref's gate area bounded, overshoot figure withdrawn
     - none
