Mismatch breakdown
==================

The untrimmed spread of VREF is set by the random mismatch of the devices in the loop. At 27 C,
1.2 V and the typical corner, 40 fixed-seed samples of the vref bench give a sigma of 5.37 mV.
The specification allows at most 6 mV (goal 4 mV), and the design budget is 4.2 mV. The
breakdown shows how much of the variance each group of devices contributes, so that you can see
which part of the circuit to improve.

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

Expect the target to take well over an hour on three cores, because a single sample of the vref
bench can run for 20 minutes or more (see Results).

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
runs of ``signoff sim sweeps/breakdown.toml vref --corner tt --samples 40 -D group=GROUP`` on
2026-12-25 on the cells of commit "Drop the loop bench's unused operating point". The shares are
each group's variance over the variance of the full run (5.37 mV, the value of the locked row
vref_sigma).

==========  =======  ==========  =====================  ======
Group       Samples  Sigma (mV)  Share of variance (%)  Budget
==========  =======  ==========  =====================  ======
all         40       5.37        100                    4.2
hbt         40       2.66        24.6                   3.3
pair        11       2.22        17.1                   1.8
load        28       1.69        9.9                    (pair)
mirror      40       1.18        4.8                    1.75
resistors   31       0.40        0.6                    0.5
rest        14       0.14        0.1                    none
sum                  4.05        57.0
==========  =======  ==========  =====================  ======

Some runs were stopped before all 40 samples had finished, and the table gives the number of
samples that each sigma is taken over. A few samples of the vref bench take far longer than the
rest (20 minutes and more, against about 20 s). Their waveforms hold about as many points and the
same start-up as the fast samples, and the cause of the long run time was not analysed. The
pair's sample 12 was still running after 22 minutes when its run was stopped, so the pair's
figure rests on 11 samples and is the least certain one.

The HBT array (2.66 mV), the mirror (1.18 mV) and the resistors (0.40 mV) are inside their
budgets. The amplifier is not. Its input pair and first-stage load together give about 2.8 mV
against the 1.8 mV of its budget. The load (XM3 and XM4, 2 um by 10 um, 20 um2 each) was not part
of the budget's 0.3 mV offset estimate, yet it gives 1.69 mV on its own, about as much as the
pair. A larger first-stage load, or a pair and load with more area, is the first place to gain
margin against the 6 mV limit and toward the 4 mV goal.

Reading the shares
------------------

The shares need not add up to exactly 100 %. Each sigma is estimated from at most 40 samples, so
it has a statistical error of about 11 % (about 22 % for the pair's 11 samples), and its
variance about twice that. A group's run does not repeat the draws of the full run for its own
devices: the deviations of the groups in one sample do not add up to the deviation of the full
run in that sample. Each share is therefore an independent estimate, and the groups also
interact through the operating point.

In this run the groups add up to 57 % of the variance, or 4.05 mV against the full run's 5.37 mV.
That is about at the edge of what 40-sample estimates allow (the 95 % interval of the full run's
sigma is about 4.4 to 6.9 mV). You should rerun the pair and the load over all 40 samples before
reading more into the gap.
