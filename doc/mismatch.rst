Mismatch breakdown
==================

The untrimmed spread of VREF is set by the random mismatch of the devices in the loop. At 27 C,
1.2 V and the typical corner, 40 fixed-seed samples of the vref bench give a sigma of 4.18 mV
(5.37 mV before the review repairs). The specification allows at most 6 mV (goal 4 mV), and the
design budget is 4.2 mV. The breakdown shows how much of the variance each group of devices
contributes, so that you can see which part of the circuit to improve.

The breakdown runs on the schematic (sweeps/breakdown.toml gives trema_core no layout), and its
figures below predate the drawn core. With trema_core drawn and extracted, the sign-off's 40
samples give 4.07 mV on the drawn cells (README), with the resistors as chains of unit segments
that each draw their own mismatch.

Every device of the kit takes the instance parameter mm_ok, which is 1 by default. With mm_ok = 0
the device takes its nominal values in a mismatch run. For each group, a copy of the netlists is
written with mm_ok = 0 on every device outside the group, and the vref bench is run over the same
40 seeds. The group's share is its variance divided by the variance of the full run.

Device groups
-------------

Groups are matched by instance name inside the leaf cells. A vector instance such as XQ1[24] is
matched by its name without the index. The budget column is the design budget in mV.

=========  =============  =============================================  ======
Group      Cell           Devices                                        Budget
=========  =============  =============================================  ======
hbt        trema_core     XQ1, XQ2 and the dummy ring XQD (289 units)    3.3
pair       trema_core     Input pair XM1, XM2 and dummies XMD1, XMD2     1.8
load       trema_amp      First-stage load XM3, XM4                      (pair)
mirror     trema_mirror   Legs XMA, XMB, XMR and the bias leg XMI        1.75
resistors  trema_core     Every rppd (R1, R2A, R2B, the R4 string)       0.5
rest       all cells      Every other device with mismatch               none
=========  =============  =============================================  ======

The amplifier's budget of 1.8 mV covers the pair and its load together. The mirror's budget
combines the R4 leg against the A and B legs (1.5 mV, 0.25 %) with A against B (0.9 mV).

Running the breakdown
---------------------

Run the whole breakdown with::

    make breakdown JOBS=3

The target runs ``tests/test_breakdown.tcl``, writes one folder of netlists a group under
build/breakdown/ with ``tools/breakdown.tcl``, checks that each kind of kit device honours mm_ok,
and then runs every group and the full circuit (group ``all``)::

    signoff sim sweeps/breakdown.toml vref --corner tt --samples 40 -D group=hbt

The configuration reads the netlists from build/breakdown/GROUP/, and signoff supplies the models
and cells in place of the deck's own includes. The table is written to
build/breakdown/breakdown.rst. Because the script works on whatever the Makefile netlists, you can
rerun the target after any change to the cells. It stops if a group's name matches no device, if
a netlist is missing, or if a cell holds a device that it does not know, so that a renamed device
can never give its group a silent zero.

The script also writes a folder ``none`` with every group switched off, which the target does not
run. Note that the stdcell buffers that drive the logic pins in the bench and the board's load on
vref keep their mismatch in every run. A run of group ``none`` over three samples gave VREF within
0.001 mV of each other, so their share is negligible.

The target took 23 min 24 s on eight cores in the run below. A single sample of the vref bench
can crawl through start-up in ngspice for several minutes, and in an earlier run for 20 minutes
and more, so allow for it.

Honouring mm_ok
---------------

The kit's model text passes mm_ok to every random draw: the HBT area (qarea) of npn13G2, delvto,
factuo, w and l of sg13_lv_nmos and sg13_lv_pmos, the sheet resistance, width and length draws of
rppd, and the area draw of cap_cmim. In each case the draw is written with a sigma of
``(mm_ok != 1 ? 0 : 1)``, and ngspice returns the nominal value when that sigma is 0.
sweeps/mm_ok.sp places one device of each kind with mm_ok = 1 and one with mm_ok = 0 and
measures their currents at three seeds. Every device with mm_ok = 0 gave exactly the same current
at all three seeds, and every device with mm_ok = 1 gave a different one at each seed.

Results
-------

The figures below are from the schematic (xschem netlists of the leaf cells, no layout), from
``make breakdown JOBS=8`` on 2026-12-25 on the cells of commit "Feed the input pair from taps at
92 % of R2A and R2B for its drain headroom", which took 23 min 24 s. The shares are each group's
variance over the variance of the full run (4.18 mV, the same draw as the row vref_sigma of the
sign-off run named in the README).

==========  =======  ==========  =====================  ======
Group       Samples  Sigma (mV)  Share of variance (%)  Budget
==========  =======  ==========  =====================  ======
all         40       4.18        100                    4.2
hbt         40       2.68        41.2                   3.3
pair        40       1.86        19.7                   1.8
load        40       1.99        22.7                   (pair)
mirror      40       1.06        6.4                    1.75
resistors   40       0.60        2.0                    0.5
rest        40       0.61        2.1                    none
sum                  4.05        94.1
==========  =======  ==========  =====================  ======

The HBT array (2.68 mV) and the mirror (1.06 mV) are inside their budgets. The amplifier is not:
its input pair and first-stage load together give about 2.7 mV against the 1.8 mV of its budget,
and the load (XM3 and XM4, 2 um by 10 um, 20 um2 each), which the budget left out, now gives as
much as the pair. Because the pair reads 92 % of the error on its taps (the input pair's headroom
fix), both of their offsets reach VREF 1.09 times larger than before. A larger first-stage load is
the first place to gain margin toward the 4 mV goal, but every larger load tried in probe runs
broke the start-up (doc/failures.rst), so it waits for a start-up that tolerates it. The HBT
array stays at 25 + 200 units: the target of 4.5 mV is met, and a larger array would cut only the
array's share, by the square root of the unit count.

The first run, on the cells of commit "Drop the loop bench's unused operating point", gave a full
sigma of 5.37 mV with HBT 2.66, pair 2.22 (11 samples), load 1.69 (28 samples), mirror 1.18,
resistors 0.40 and rest 0.14 mV. Several of its groups were stopped early, because single
samples of the vref bench ran for 20 minutes or more. In the run above the slowest samples took
about 3 minutes.

Reading the shares
------------------

The shares need not add up to exactly 100 %. Each sigma is estimated from at most 40 samples, so
it has a statistical error of about 11 % (about 22 % for the pair's 11 samples), and its
variance about twice that. A group's run does not repeat the draws of the full run for its own
devices: the deviations of the groups in one sample do not add up to the deviation of the full
run in that sample. Each share is therefore an independent estimate, and the groups also
interact through the operating point.

In the run above the groups add up to 94 % of the variance, or 4.05 mV against the full run's
4.18 mV, well inside what 40-sample estimates allow. In the first run they added up to only 57 %,
with several groups cut short.

Tester's node windows
=====================

The tester reads VREF, VBE1 (va), vb and VBE2 (vq2) at the pad, with the trim code at 1000, at
27 C and 1.2 V. The expected range of each reading is set by the mismatch of the devices as much
as by the process, so the windows below come from 40 fixed-seed mismatch samples at each of the
three corners' process, passives and HBT (tt, slow and fast), all at 27 C and 1.2 V, on the
extracted core. Each reading also has a temperature coefficient, so that a tester at another
temperature can shift its window.

The bench
---------

The nodes bench (benches/nodes.sp) connects trema_analog through the pins and loads of board.inc
as the vref bench does, ramps the supply in 10 us, enters test mode at 30 us with sel at 0 and runs
to 60 us. Over the last 10 us it checks the working state and reads the pad, VREF, va, vb and vq2.
The readings are formed as the tester sees them:

================  ========================================================================
Reading           Taken as
================  ========================================================================
VREF (sel 0)      The pad, through the buffer into 1 Mohm and 20 pF
VBE1 (sel 1, va)  va plus the sample's own pad offset (pad against VREF in the same run)
vb - va (sel 2)   vb - va at the nodes
va - vq2 (sel 3)  va - vq2 at the nodes
================  ========================================================================

VBE1 is read through the same buffer as VREF, 26 mV lower, so it takes the offset that the
sample shows at VREF. The two differences are each read as two pad readings through the same
buffer, so the offset cancels in them. Note that this assumes that the buffer's offset does not
change between its inputs. The testinputs bench, which reads each input through the pad, finds
every input within 0.24 mV of the pad at the three corners (README), a bound on that change at
nominal. The pad offset of the 40 samples at tt is 0.439 mV sigma, as in the sign-off's
testoffset row (0.44 mV), whose deck holds the same devices.

The temperature coefficients come from nominal runs of the same bench at -40, 27 and 105 C at
1.2 V, at each corner's process, passives and HBT. Each is the slope from 27 C to the other end,
in uV/C, given as the range over the three corners.

The windows are made by one rule: the mean plus and minus 4.5 sigma of the 40 samples at each
corner, over the union of the three corners, rounded outward to 0.1 mV (VREF and VBE1) or
0.01 mV (the differences). To read at another temperature T, shift the lower end by the
coefficient of the side of 27 C on which T lies that gives the lower value, and the upper end by
the one that gives the higher value. The spread of VBE1 and of va - vq2 comes mostly from the
HBT area draw, which acts through VT, so at 105 C it is up to a quarter wider than at 27 C.

Results
-------

The figures are from ``make windows JOBS=3`` (``signoff sim sweeps/windows.toml nodes --samples 40``
and ``tools/windows.tcl``) on 2026-12-26 at dd85299, with trema_core extracted from its layout and
the other blocks as schematics. Its 129 runs took 25 min 19 s with three runs at once on a shared
machine. One sample (fast, sample 7) crawled through its run for 13 minutes and then gave figures in
line with the others. Every sample started and passed the working-state check.

================  ======  =========  ==========  ============
Reading           Corner  Mean (mV)  Sigma (mV)  Nominal (mV)
================  ======  =========  ==========  ============
VREF (sel 0)      tt      602.227    3.969       600.523
VREF (sel 0)      slow    605.543    3.991       603.823
VREF (sel 0)      fast    599.978    3.939       598.293
VBE1 (sel 1, va)  tt      574.140    0.846       573.696
VBE1 (sel 1, va)  slow    579.454    0.845       579.006
VBE1 (sel 1, va)  fast    570.919    0.846       570.478
vb - va (sel 2)   tt      0.121      0.411       0.025
vb - va (sel 2)   slow    0.170      0.417       0.072
vb - va (sel 2)   fast    0.092      0.404       -0.002
va - vq2 (sel 3)  tt      55.011     0.625       54.898
va - vq2 (sel 3)  slow    54.970     0.624       54.858
va - vq2 (sel 3)  fast    55.038     0.626       54.926
================  ======  =========  ==========  ============

================  ==========================  ======================  ======================
Reading           Window at 27 C, 1.2 V (mV)  TC, -40 to 27 C (uV/C)  TC, 27 to 105 C (uV/C)
================  ==========================  ======================  ======================
VREF (sel 0)      582.2 to 623.6              -0.2 to 14.9            4.0 to 15.3
VBE1 (sel 1, va)  567.1 to 583.3              -1618.2 to -1590.0      -1689.3 to -1660.2
vb - va (sel 2)   -1.73 to 2.05               -0.9 to -0.7            -1.0 to -0.3
va - vq2 (sel 3)  52.16 to 57.86              188.5 to 189.2          193.4 to 194.2
================  ==========================  ======================  ======================

The nominal column is the nominal run at 27 C. The means of the samples lie 0.1 to 1.7 mV above
it at every corner, because the same 40 draws are used at each corner and their own mean is not
zero. The spread is the same at the three corners within the error of a 40-sample estimate
(about 11 %).

The windows are wider than the ranges of the nominal corners alone. va at slow is 579.16 mV
nominal (579.01 mV with the pad's offset), above a window of 570 to 579 mV taken from the
corners, and the HBT area draw gives va - vq2 a sigma of 0.63 mV,
so its window is 5.7 mV wide where the corners alone span 0.07 mV. vb - va is the loop's error,
the input offset of the amplifier as seen at the HBT nodes, and spreads by about 0.41 mV sigma.
The VREF window lies inside the range that the trim can bring back to 600 mV (code 0 from about
623.1 mV, code 15 up to about 579.3 mV, at 0.494 % a code). Its upper end lies above 618 mV,
the specification's limit for the untrimmed VREF at the nominal corners, which the mismatch
samples do not have to meet one by one.

What was not run: the readings through the pad at sel 1 to 3 in each sample, and mismatch
samples at other temperatures or supplies.
