Crossings
=========

The specification's corners put slow MOS with worst-case passives and HBT at -40 C and 1.08 V,
and fast MOS with best-case passives and HBT at 105 C and 1.32 V. The ranges of the
specification also allow the crossings of those settings, where a weakness of one block can
meet the other end of another. Each block's shortest bench is run once at every crossing, and
the start-up of the whole circuit is tried from supply ramps of 1 us and 1 ms and after a dip of
the supply. The runs are outside sign-off and CI, and a missed row at a crossing is recorded
here as a finding.

Crossings
---------

=============  =======  ======  ======  ===================  =====================================
Crossing       Process  Temp    vdd     Res, cap, HBT        Reason
=============  =======  ======  ======  ===================  =====================================
ss_cold_high   ss       -40 C   1.32 V  wcs                  slow MOS, cold, high supply
ff_hot_low     ff       105 C   1.08 V  bcs                  fast MOS, hot, low supply
ff_cold_low    ff       -40 C   1.08 V  bcs                  fast MOS at cold
ff_cold_high   ff       -40 C   1.32 V  bcs                  fast MOS at cold
ss_hot_bcs     ss       105 C   1.08 V  bcs                  input pair's range (VBE1 near 0.45 V)
tt_wcs         tt       27 C    1.2 V   wcs                  passives and HBT against the MOS
tt_bcs         tt       27 C    1.2 V   bcs                  passives and HBT against the MOS
=============  =======  ======  ======  ===================  =====================================

Benches and limits
------------------

Every row carries the limit of the specification.

=========  ===================  ============================================  ==============
Bench      Figure               Criterion                                     Limit
=========  ===================  ============================================  ==============
vref       vref_mv              VREF, untrimmed, after a 10 us ramp           582 to 618 mV
startup    settle_us            Within 1 % of the final VREF, from the start  at most 50 us
                                of a 10 us ramp
loop       pm_deg               Phase margin of the core loop                 at least 45 deg
bufloop    pm_deg               Phase margin of the buffer into its pad load  at least 45 deg
psrr       psrr_db              Supply rejection, DC to 10 kHz, at 1.08 V     at least 40 dB
testinputs error_mv           Pad against each mux input                    at most 5 mV
ramp1us    settle_us            Within 1 % of the final VREF after a 1 us     at most 50 us
                                ramp
ramp1ms    settle_us            Within 1 % of the final VREF after a 1 ms     at most 50 us
                                ramp
dip        settle_us            Within 1 % of the final VREF after vdd dips   at most 50 us
                                to 0.5 V for 10 us
=========  ===================  ============================================  ==============

The psrr row runs at 1.08 V, so it is left out at ss_cold_high and ff_cold_high, where it would
repeat the slow corner and ff_cold_low. The start-up cases run at the specification's corners tt,
slow and fast.

Start-up cases
--------------

The three start-up decks (benches/ramp1us.sp, ramp1ms.sp and dip.sp) are built like the startup
bench. trema_analog is connected through the pins and loads of board.inc, the supply is fed
through 2 ohm, and the transient takes a maximum step of 50 ns.

For the ramps, settling is measured from the end of the ramp, which is taken as the last time
that vdd rises through 1 mV below its final value. The 1 ms ramp runs to 1.1 ms. The dip deck
ramps vdd in 10 us, holds it until 80 us, drops it to 0.5 V in 1 us, holds it there for 10 us and
returns it in 1 us, and runs to 200 us. Its settling is measured from the return of vdd, found in
the same way. The circuit must be in the working state in the last 10 us of every deck and, for
the dip, in the 10 us before vdd falls, or no figure is printed. The dip measurement also prints
the change of VREF across the dip (shift_mv), the lowest vdd (dip_v) and the time that vdd spends
more than 1 mV below its final value (dip_us).

Running the crossings
---------------------

Run every bench at its crossings with::

    make crossings JOBS=8

The target runs ``signoff sim sweeps/crossings.toml`` on all nine benches and copies signoff's
own table of the rows, with each row's status, to build/crossings/crossings.md with
``tools/sweep_table.tcl``, which also lists the rows that are not met. A missed row does not stop
the target, because the table records it. The configuration uses the same library and ngspice
options as signoff/trema.toml, and signoff's per-run figures are in
build/crossings/runs/spec/values.csv.

Results
-------

The figures below are from ``make crossings JOBS=3`` on 2026-12-26, with trema_core extracted
from its layout and the other blocks as schematics, on the cells of commit "Zero resistor at 70k
for phase margin; own supply rejection rows at 43 dB and the 46 dB target", which took 25 min
10 s. signoff's table calls every row "met on the schematic", because the configuration is of
kind models. Every row is met at every crossing.

============  =========  =============  ==========  ============  =========  ========
Crossing      VREF (mV)  Start-up (us)  Loop (deg)  Buffer (deg)  PSRR (dB)  Pad (mV)
============  =========  =============  ==========  ============  =========  ========
ss_cold_high  602.57     19.7           59.5        76.0          (1.32 V)   0.17
ff_hot_low    597.88     25.5           60.5        66.5          44.29      0.11
ff_cold_low   598.80     19.2           50.5        67.4          44.93      0.06
ff_cold_high  598.03     19.3           50.5        67.3          (1.32 V)   0.02
ss_hot_bcs    598.93     28.3           66.0        67.4          44.81      0.09
tt_wcs        603.41     25.9           61.0        74.3          55.46      0.08
tt_bcs        598.86     22.4           58.2        67.3          63.05      0.03
============  =========  =============  ==========  ============  =========  ========

The start-up cases are met at tt, slow and fast: after a 1 us ramp VREF settles 16.4 to 16.9 us
after vdd reaches its final value, after a 1 ms ramp it is already within 1 % when the ramp ends
(0 us), and after the dip to 0.5 V it settles 9.3 to 12.1 us after vdd returns.

Supply rejection is now at least 44.29 dB at every crossing that runs at 1.08 V (ff_hot_low is
the fast corner's own run). Before the balancing capacitor on nd2 and the trim switches' well on
r4top it missed at ss_hot_bcs (39.86 dB at 10 kHz, 43.8 dB at DC); doc/failures.rst gives the
cause. The core loop's phase margin is least at ff_cold_high (ff MOS, -40 C, 1.32 V), 50.5 deg
against 45 deg, with the zero resistor at 70 kohm (48.8 deg before the change, 48.2 deg with the
balancing capacitor and the old resistor).

The previous run, before these changes, on the cells of commit "Probe the input pair and the HBT
units of the extracted core by their operating point, not their names" (``make crossings
JOBS=8``, 11 min 12 s), gave:

============  =========  =============  ==========  ============  =========  ========
Crossing      VREF (mV)  Start-up (us)  Loop (deg)  Buffer (deg)  PSRR (dB)  Pad (mV)
============  =========  =============  ==========  ============  =========  ========
ss_cold_high  602.57     21.4           58.3        76.0          (1.32 V)   0.17
ff_hot_low    598.14     25.3           59.5        66.5          40.30      0.11
ff_cold_low   598.80     19.4           50.0        67.4          42.74      0.06
ff_cold_high  598.03     20.5           48.8        67.3          (1.32 V)   0.02
ss_hot_bcs    599.15     28.2           66.1        67.4          39.86      0.09
tt_wcs        603.41     25.7           59.7        74.3          43.85      0.08
tt_bcs        598.86     22.3           57.2        67.2          45.35      0.03
============  =========  =============  ==========  ============  =========  ========

In that run testinputs stopped in ngspice at ss_cold_high (timestep too small at the select edge
at 110 us), so its pad column came from a second run with the board decoupling that the deck
now has.

Supply ramps on the drawn cells
-------------------------------

``make ramps`` runs the two ramp cases of this configuration alone (``signoff sim
sweeps/crossings.toml ramp1us ramp1ms``) at tt, slow and fast, and writes signoff's table to
build/ramps/crossings.md. It was run with ``make ramps JOBS=2`` on 2026-12-26 on the drawn cells, at
dd85299, with trema_core extracted from its layout and the other blocks as schematics. It took 7 min
30 s, most of it in the three runs of the 1 ms ramp.

======  ======================  ======================
Corner  After a 1 us ramp (us)  After a 1 ms ramp (us)
======  ======================  ======================
tt      16.77                   0
slow    17.73                   0
fast    16.31                   0
======  ======================  ======================

Settling is counted from the end of the ramp (vdd within 1 mV of its final value), and every case is
within the 50 us limit with the circuit in its working state at the end. After the 1 ms ramp VREF is
already within 1 % of its final value when the ramp ends. The figures repeat those of the run above,
made before the cells were drawn as schematics. They back the supply ramps of 1 us to 1 ms in the
operating conditions. The dip case and the other crossings were not run again on the drawn cells.

Earlier run on the schematic
----------------------------

These figures are from the schematic (xschem netlists of the leaf cells, no layout), from
``make crossings JOBS=8`` on 2026-12-25 on the cells of commit "Feed the input pair from taps at
92 % of R2A and R2B for its drain headroom", which took 5 min 53 s, with the pad column from a
second run with the testinputs deck.

============  =========  =============  ==========  ============  =========  ========
Crossing      VREF (mV)  Start-up (us)  Loop (deg)  Buffer (deg)  PSRR (dB)  Pad (mV)
============  =========  =============  ==========  ============  =========  ========
ss_cold_high  603.30     19.5           58.7        76.1          (1.32 V)   0.17
ff_hot_low    598.74     25.2           58.8        66.5          41.10      0.12
ff_cold_low   599.57     19.1           52.3        67.5          45.20      0.06
ff_cold_high  598.80     22.1           49.8        67.4          (1.32 V)   0.02
ss_hot_bcs    599.77     27.6           66.7        67.4          40.18      0.08
tt_wcs        604.10     25.6           60.0        74.3          44.79      0.08
tt_bcs        599.57     22.2           58.0        67.3          46.15      0.03
============  =========  =============  ==========  ============  =========  ========

First run, before the review repairs
------------------------------------

The first run of the crossings, on 2026-12-25 on the cells of commit "Drop the loop bench's unused
operating point", was made with ``signoff sim sweeps/crossings.toml`` on one core a run, split
into several invocations, and its table was written by an earlier form of the table script. Its
testpath figures came from a deck that read all four inputs without a working-state check, and
its loop and bufloop figures had no working-state check either.

============  ========  ===========  ===============  =======
Crossing      Bench     Figure       Limit            Verdict
============  ========  ===========  ===============  =======
ss_cold_high  vref      not running  582 to 618 mV    missed
ff_hot_low    vref      596.96 mV    582 to 618 mV    met
ff_cold_low   vref      597.48 mV    582 to 618 mV    met
ff_cold_high  vref      not running  582 to 618 mV    missed
ss_hot_bcs    vref      595.99 mV    582 to 618 mV    met
tt_wcs        vref      602.14 mV    582 to 618 mV    met
tt_bcs        vref      597.55 mV    582 to 618 mV    met
ss_cold_high  startup   not running  at most 50 us    missed
ff_hot_low    startup   29.80 us     at most 50 us    met
ff_cold_low   startup   20.21 us     at most 50 us    met
ff_cold_high  startup   not running  at most 50 us    missed
ss_hot_bcs    startup   34.04 us     at most 50 us    met
tt_wcs        startup   29.05 us     at most 50 us    met
tt_bcs        startup   23.10 us     at most 50 us    met
ss_cold_high  loop      77.62 deg    at least 45 deg  met
ff_hot_low    loop      66.40 deg    at least 45 deg  met
ff_cold_low   loop      58.72 deg    at least 45 deg  met
ff_cold_high  loop      74.56 deg    at least 45 deg  met
ss_hot_bcs    loop      71.04 deg    at least 45 deg  met
tt_wcs        loop      66.48 deg    at least 45 deg  met
tt_bcs        loop      64.15 deg    at least 45 deg  met
ss_cold_high  bufloop   90.89 deg    at least 45 deg  met
ff_hot_low    bufloop   72.59 deg    at least 45 deg  met
ff_cold_low   bufloop   76.88 deg    at least 45 deg  met
ff_cold_high  bufloop   75.03 deg    at least 45 deg  met
ss_hot_bcs    bufloop   72.21 deg    at least 45 deg  met
tt_wcs        bufloop   78.69 deg    at least 45 deg  met
tt_bcs        bufloop   74.36 deg    at least 45 deg  met
ff_hot_low    psrr      35.32 dB     at least 40 dB   missed
ff_cold_low   psrr      49.13 dB     at least 40 dB   met
ss_hot_bcs    psrr      35.32 dB     at least 40 dB   missed
tt_wcs        psrr      41.33 dB     at least 40 dB   met
tt_bcs        psrr      41.46 dB     at least 40 dB   met
ss_cold_high  testpath  2.24 mV      at most 5 mV     met
ff_hot_low    testpath  1.22 mV      at most 5 mV     met
ff_cold_low   testpath  0.78 mV      at most 5 mV     met
ff_cold_high  testpath  1.32 mV      at most 5 mV     met
ss_hot_bcs    testpath  0.81 mV      at most 5 mV     met
tt_wcs        testpath  0.80 mV      at most 5 mV     met
tt_bcs        testpath  0.53 mV      at most 5 mV     met
tt            ramp1us   19.07 us     at most 50 us    met
slow          ramp1us   16.40 us     at most 50 us    met
fast          ramp1us   19.37 us     at most 50 us    met
tt            ramp1ms   0.00 us      at most 50 us    met
slow          ramp1ms   0.00 us      at most 50 us    met
fast          ramp1ms   0.00 us      at most 50 us    met
tt            dip       7.84 us      at most 50 us    met
slow          dip       6.08 us      at most 50 us    met
fast          dip       10.88 us     at most 50 us    met
============  ========  ===========  ===============  =======

Findings of the first run
~~~~~~~~~~~~~~~~~~~~~~~~~

Six of the 49 runs missed their rows, in two groups. The others were met.

Start-up at -40 C and 1.32 V fails at both processes. At ss_cold_high and ff_cold_high the vref
and startup benches print no figure: in the last 10 us, vb and va still differ by 38.5 mV and
41.4 mV and the start-up's kick reaches 1.34 V and 1.32 V. At ff_cold_low, the same process and
temperature at 1.08 V, the circuit starts and settles in 20.2 us, so the failure belongs to the
high supply at cold. This is the known start-up fault at -40 C and 1.32 V, now seen with
worst-case passives and HBT at ss and with best-case ones at ff.

Supply rejection at 1.08 V follows the temperature more than the MOS process. It is 35.3 dB at
both ff_hot_low and ss_hot_bcs (105 C, best-case passives and HBT), against 49.1 dB at
ff_cold_low. Note that ff_hot_low at 1.08 V is the fast corner's own psrr run, so its 35.3 dB
repeats the pending row. ss_hot_bcs is a second case at 105 C that misses by the same amount.
At 27 C the row is met with both worst-case and best-case passives and HBT (41.3 dB and
41.5 dB), by a margin of under 1.5 dB.

The test path is well inside its limit wherever the circuit runs (at most 1.22 mV, at
ff_hot_low). The testpath bench also prints 2.24 mV at ss_cold_high and 1.32 mV at ff_cold_high,
where the core does not start from the same 10 us ramp. Its measurement does not check the
working state, so these two figures do not show a working test path.

The phase margins are met everywhere, from 58.7 deg (loop, ff_cold_low) upward. Two figures
need care. At ss_cold_high the loop bench gives 77.6 deg and the bufloop bench 90.9 deg, although
the circuit does not start there from a ramp. The loop bench reaches its operating point from a
nodeset near the working state, so its figure describes the loop around a state that the
circuit does not reach by itself. The bufloop bench's DC loop gain there is 12.9 dB, against
40.5 to 51.1 dB at the other crossings, so its operating point is most likely not the working
state. Neither bench checks the working state before it prints its margin.

The start-up cases are all met at tt, slow and fast. After a 1 us ramp VREF settles within
16.4 to 19.4 us of the end of the ramp. With a 1 ms ramp VREF is already within 1 % of its final
value when vdd reaches it, so the figure is 0. After the dip to 0.5 V, VREF settles within 6.1 to
10.9 us of the return of vdd and comes back to its value before the dip within 0.0001 mV.

Each finding was mended. Start-up at -40 C and 1.32 V now passes at every process (the start-up
holds the amplifier's second stage off while it pulls vg down), and the case is kept as the own
row startup_high in signoff/trema.toml. Supply rejection at 1.08 V is met at every corner and
crossing above. loop, bufloop and the test-path decks now check the working state before they
print a figure.
