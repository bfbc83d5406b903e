Crossings
=========

The specification's corners put slow MOS with worst-case passives and HBT at -40 C and 1.08 V,
and fast MOS with best-case passives and HBT at 105 C and 1.32 V. The ranges of the
specification also allow the crossings of those settings, where a weakness of one block can
meet the other end of another. Each block's shortest bench is run once at every crossing, and
the start-up of the whole circuit is tried from supply ramps of 1 us and 1 ms and after a dip of
the supply. The runs are outside sign-off and CI, and a missed row at a crossing is recorded
here as a finding. The circuit is not changed for it.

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
testpath   error_mv             Pad against each mux input                    at most 5 mV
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

    make crossings JOBS=3

The target runs ``signoff sim sweeps/crossings.toml`` on all nine benches and then writes
build/crossings/crossings.csv and build/crossings/crossings.rst with ``tools/sweep_table.tcl``.
A missed row does not stop the target, because the table records it. The configuration uses the
same library and ngspice options as signoff/trema.toml, so you can rerun it on the merged cells.

Results
-------

RESULTS

Findings
--------

FINDINGS
