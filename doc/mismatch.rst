Mismatch
========

The untrimmed spread of VREF is set by the random mismatch of the devices in the loop: the area
of each npn13G2 unit, the thresholds of the input pair and its load, the mirror legs and the rppd
segments. The sign-off judges it in the row vref_sigma, the sigma of 40 fixed-seed samples of the
vref bench at tt, 27 C and 1.2 V, against at most 6 mV (goal 4 mV). The design budget is 4.2 mV.
A sigma from 40 samples carries a statistical error of about 11 %, so the spread is also taken
from 200 samples.

Spread of VREF
--------------

Run the spread with::

    make spread JOBS=3

The target runs the vref bench over 200 mismatch samples at tt, 27 C and 1.2 V with trema_core
extracted as in the sign-off (``signoff sim signoff/trema.toml vref --corner tt --samples 200``).
signoff gives sample N the seed N, so samples 1 to 40 are exactly the sign-off's own.
``tools/sweep_table.tcl spread`` then reads VREF from every sample and writes
build/spread/spread.rst, with a row for all 200 samples and one for each block of 40. The reader
stops on a missing sample, a sample that printed no VREF or a garbled one. signoff's exit status
is left to the reader, because a missed goal still belongs in the table. The target prints the
number of finished samples once a minute.

The figures below are from the extracted core, from ``make spread JOBS=4`` on 2026-12-26 on the
cells of commit 4a49908, the cells of the sign-off run in the README, which took 12 min 0 s (44 CPU
minutes, beside other runs on three cores). The sigma error is one standard error of the sigma,
sigma / sqrt(2 (N - 1)).

==========  =========  ==========  ================  ==========  =============  ============
Samples     Mean (mV)  Sigma (mV)  Sigma error (mV)  Least (mV)  Greatest (mV)  3 sigma (mV)
==========  =========  ==========  ================  ==========  =============  ============
1 to 200    600.770    4.819       0.242             589.492     613.000        14.457
1 to 40     602.050    4.109       0.465             594.796     611.698        12.328
41 to 80    598.890    4.332       0.490             590.703     607.543        12.995
81 to 120   602.081    5.473       0.620             590.862     613.000        16.418
121 to 160  600.281    4.673       0.529             591.406     610.686        14.019
161 to 200  600.549    4.867       0.551             589.492     611.173        14.602
nominal     600.580
==========  =========  ==========  ================  ==========  =============  ============

The 200 samples give a sigma of 4.82 mV. Samples 1 to 40 reproduce the sign-off's 4.11 mV, and
they are the lowest of the five blocks. The limit of 6 mV is met by about five standard errors,
but the design budget of 4.2 mV and the goal of 4 mV are not. The sign-off's draw was a low one.
The mean, 600.77 mV, lies within its standard error (0.34 mV) of the nominal run.

The first run of the target, on the cells of commit c985c50 before the changes for supply
rejection (with its signoff command and the reader of commit 7ee5113, 31 min at three cores, 88
CPU minutes), gave 4.825 mV over 200 samples, a mean of 600.777 mV, a range of 589.603 to
613.250 mV and 4.074 mV over samples 1 to 40. In it the samples were close to normal: none lay
beyond 3 sigma, and 11 beyond 2 sigma, where a normal spread gives 9.

Note that the draws follow the order of the devices in the netlists, so a change to a netlist
gives the samples fresh draws from the first changed device on. The capacitor that trema_amp
gained for supply rejection is a kit MIM with an area draw of its own, so the start-up, trim, mux
and buffer cells after it drew new values, while the core and the mirror before it kept theirs:
VREF moved by little (4.07 to 4.11 mV over the first 40 samples), and the pad's offset against
VREF in test mode, which comes from the buffer, by more (row test_path_offset, 0.44 to 0.60 mV).
With a sigma of 4.82 mV a fresh draw of 40 samples lands between about 3.8 and 5.9 mV in 95 % of
cases and above 6 mV in about 2 %, from the chi-square spread of a sigma of 40 normal samples.

Breakdown by device group
-------------------------

Every device of the kit takes the instance parameter mm_ok, which is 1 by default. With mm_ok = 0
the device takes its nominal values in a mismatch run. ``make breakdown`` writes one copy of the
netlists for each group of devices, with mm_ok = 0 on every device outside the group, and runs the
vref bench over the sign-off's 40 seeds for each group and for the full circuit (group ``all``).
The group's share is its variance divided by the variance of the full run.

The target takes trema_core as the sign-off extracts it (``signoff extract signoff/trema.toml
trema_core``) and every other block from its schematic, so the group ``all`` is the sign-off's own
run. The extraction numbers the devices afresh and writes npn13g2 in lower case, so the core's
groups go by model. The mirror is every PMOS of trema_mirror, so that the series devices of each
leg count with their leg. The budget column is the design budget in mV.

=========  ============  ======================================================  ======
Group      Cell          Devices                                                 Budget
=========  ============  ======================================================  ======
hbt        trema_core    Every npn13G2: Q1, Q2 and the dummy ring, 289 units     3.3
pair       trema_core    Every NMOS: the input pair and its dummies, 10 devices  1.8
                         as extracted
load       trema_amp     First-stage load XM3, XM4                               (pair)
mirror     trema_mirror  Every PMOS: legs A, B and R4 and the bias leg with      1.75
                         their series devices, 10 devices
resistors  trema_core    Every rppd: R1, R2A, R2B and the R4 string, 381         0.5
                         segments as extracted
rest       all cells     Every other device with mismatch, 216 devices           none
=========  ============  ======================================================  ======

The amplifier's budget of 1.8 mV covers the pair and its load together. The mirror's budget
combines the R4 leg against the A and B legs (1.5 mV, 0.25 %) with A against B (0.9 mV).

Running the breakdown
~~~~~~~~~~~~~~~~~~~~~

Run the whole breakdown with::

    make breakdown JOBS=3

The target runs the tests of its two scripts, extracts trema_core, writes one folder of netlists
a group under build/breakdown/ with ``tools/breakdown.tcl``, checks that every device honours
mm_ok, and then runs each group with::

    signoff sim sweeps/breakdown.toml vref --corner tt --samples 40 -D group=hbt

``tools/sweep_table.tcl breakdown`` writes the table to build/breakdown/breakdown.rst.
``make breakdown BREAKDOWN_CORE=schematic`` runs the core's schematic instead of its extraction.
``tools/breakdown.tcl`` stops if a group matches no device, if a netlist is missing, or if a cell
holds a device that it does not know, so that a renamed device can never give its group a silent
zero. It also writes a folder ``none`` with every group switched off, which the target does not
run. The stdcell buffers that drive the logic pins in the bench and the board's load on vref keep
their mismatch in every run.

Honouring mm_ok
~~~~~~~~~~~~~~~

The kit's model text passes mm_ok to every random draw, with a sigma of ``(mm_ok != 1 ? 0 : 1)``:
the HBT area (qarea) of npn13G2, delvto, factuo, w and l of the MOS in each branch of their model
text, the sheet resistance, width and length of rppd, and the area of cap_cmim.
``tools/breakdown.tcl`` checks this on the netlists themselves. It writes
build/breakdown/mm_ok/forms.sp, in which every distinct kit device of the netlists (model and
parameter values) is placed twice, with mm_ok = 1 and mm_ok = 0, and the target runs it at three
seeds. Parameter values count, because the kit's MOS takes another branch of its model text when
the extraction gives it junction areas. In the run below, all 48 distinct devices gave exactly the
same current at the three seeds with mm_ok = 0 and a different one at each seed with mm_ok = 1.
They include the extracted npn13g2 (written without selft, so with self-heating on), the extracted
rppd segments and the five extracted forms of the pair's NMOS, one of them with no source area.

Shares on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from the extracted core, from ``make breakdown JOBS=3`` at commit 5cbe957 on
the cells of c985c50, before the changes for supply rejection, and were not run again on the final
cells. The groups that carry the spread (the HBT array, the pair, the load, the mirror and the
resistors) hold the same devices and the same draws there. The target stopped at the last group, ``rest``, whose sigma of 0.12 mV
signoff took for a figure printed without its unit's prefix. sweeps/breakdown.toml now names
vref_mv in as_printed, and that group and the table were run again with the target's commands.
The target took 47.5 min on three cores beside other work (126 CPU minutes, every group run
once), and the rerun of ``rest`` 6 min. The slowest sample took 5 minutes.

==========  =======  ==========  =====================  ======
Group       Samples  Sigma (mV)  Share of variance (%)  Budget
==========  =======  ==========  =====================  ======
all         40       4.07        100                    4.2
hbt         40       3.26        64.1                   3.3
pair        40       1.98        23.6                   1.8
load        40       2.01        24.3                   (pair)
mirror      40       1.05        6.7                    1.75
resistors   40       0.60        2.2                    0.5
rest        40       0.12        0.1                    none
sum                  4.48        120.9
==========  =======  ==========  =====================  ======

The HBT array dominates, with 64 % of the variance. Its 3.26 mV is the 3.3 mV that the array of
25 + 200 units was sized for, so the array is on budget, and a smaller spread from it needs more
units (its share falls with the square root of the unit count). The amplifier is the group over
budget: its input pair and first-stage load together give 2.82 mV against 1.8 mV, and the load
(XM3 and XM4, 2 um by 10 um) gives as much as the pair. The mirror (1.05 mV) is well inside its
budget, and the resistors (0.60 mV) lie at theirs within the error of 40 samples. What the other
devices give is negligible.

The groups add up to 121 % of the full run's variance. Each sigma comes from 40 samples, so its
variance has a statistical error of about 22 %, and the HBT group's alone moves the sum by about
14 points. Note that a group's run does not repeat the draws of the full run for its own
devices. In this run the sum of the groups' deviations in each sample does not follow the full
run's deviation in that sample at all (correlation -0.01), so each share is an independent
estimate. The full run's 40 draws are also the low ones of the spread on the same cells (4.07
against 4.83 mV), so the sigmas of the groups are best read as shares, not as absolute values.

Before the drawn core
~~~~~~~~~~~~~~~~~~~~~

An earlier breakdown ran on the schematic of trema_core, on the cells of commit e52923a, and
predates the drawn core. It gave a full sigma of 4.18 mV with hbt 2.68, pair 1.86, load 1.99,
mirror 1.06, resistors 0.60 and rest 0.61 mV. Its groups went by instance name, and its mirror
group held only the drain end of each leg, so the series devices of the legs fell into rest. Its
figures are superseded by the run above.

Tester's node windows
---------------------

The tester reads VREF, VBE1 (va), vb and VBE2 (vq2) at the pad, with the trim code at 1000, at
27 C and 1.2 V. The expected range of each reading is set by the mismatch of the devices as much
as by the process, so the windows below come from 40 fixed-seed mismatch samples at each of the
three corners' process, passives and HBT (tt, slow and fast), all at 27 C and 1.2 V, on the
extracted core. Each reading also has a temperature coefficient, so that a tester at another
temperature can shift its window.

The bench
~~~~~~~~~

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
~~~~~~~

The figures are from ``make windows JOBS=3`` (``signoff sim sweeps/windows.toml nodes --samples 40``
and ``tools/windows.tcl``) on 2026-12-26 on the cells of commit 4a49908, with trema_core extracted
from its layout and the other blocks as schematics. Its runs took 14 min 27 s with three runs at
once beside other work (42 CPU minutes). Every sample started and passed the working-state check.

================  ======  =========  ==========  ============
Reading           Corner  Mean (mV)  Sigma (mV)  Nominal (mV)
================  ======  =========  ==========  ============
VREF (sel 0)      tt      602.005    4.139       600.521
VREF (sel 0)      slow    605.319    4.173       603.820
VREF (sel 0)      fast    599.757    4.100       598.290
VBE1 (sel 1, va)  tt      573.915    1.028       573.696
VBE1 (sel 1, va)  slow    579.226    1.032       579.005
VBE1 (sel 1, va)  fast    570.697    1.024       570.478
vb - va (sel 2)   tt      0.121      0.411       0.025
vb - va (sel 2)   slow    0.169      0.417       0.072
vb - va (sel 2)   fast    0.092      0.404       -0.003
va - vq2 (sel 3)  tt      55.012     0.631       54.898
va - vq2 (sel 3)  slow    54.972     0.631       54.858
va - vq2 (sel 3)  fast    55.039     0.630       54.926
================  ======  =========  ==========  ============

================  ==========================  ======================  ======================
Reading           Window at 27 C, 1.2 V (mV)  TC, -40 to 27 C (uV/C)  TC, 27 to 105 C (uV/C)
================  ==========================  ======================  ======================
VREF (sel 0)      581.3 to 624.2              -0.2 to 14.9            0.1 to 11.2
VBE1 (sel 1, va)  566.0 to 583.9              -1618.2 to -1590.0      -1689.3 to -1660.2
vb - va (sel 2)   -1.73 to 2.05               -0.9 to -0.7            -1.0 to -0.3
va - vq2 (sel 3)  52.13 to 57.88              188.5 to 189.2          193.4 to 194.2
================  ==========================  ======================  ======================

The first run, at dd85299 before the changes for supply rejection, gave VREF 582.2 to 623.6 mV,
VBE1 567.1 to 583.3 mV and va - vq2 52.16 to 57.86 mV. The start-up's replica HBT, whose base
hangs on va, lies after the capacitor that trema_amp gained in the netlist and so drew anew,
which is the likely reason that VBE1's sigma rose from 0.85 to 1.03 mV.

The nominal column is the nominal run at 27 C. The means of the samples lie 0.1 to 1.7 mV above
it at every corner, because the same 40 draws are used at each corner and their own mean is not
zero. The spread is the same at the three corners within the error of a 40-sample estimate
(about 11 %).

The windows are wider than the ranges of the nominal corners alone. va at slow is 579.16 mV
nominal (579.01 mV with the pad's offset), above a window of 570 to 579 mV taken from the
corners, and the HBT area draw gives va - vq2 a sigma of 0.63 mV,
so its window is 5.7 mV wide where the corners alone span 0.07 mV. vb - va is the loop's error,
the input offset of the amplifier as seen at the HBT nodes, and spreads by about 0.41 mV sigma.
The trim brings VREF back to 600 mV from about 579.3 mV (code 15) up to about 623.1 mV (code 0),
at 0.494 % a code. The window's upper end, 624.2 mV at 4.5 sigma, lies 1.1 mV beyond that: such a
part reads about 601.1 mV at code 0, still inside the trimmed accuracy of the datasheet. The upper
end also lies above 618 mV, the specification's limit for the untrimmed VREF at the nominal
corners, which the mismatch samples do not have to meet one by one.

What was not run: the readings through the pad at sel 1 to 3 in each sample, and mismatch
samples at other temperatures or supplies.
