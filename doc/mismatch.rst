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

Note that the stdcell buffers that drive the logic pins in the bench and the board's load on vref
keep their mismatch in every run. With every group switched off (group ``none``), three samples
gave VREF within 0.001 mV of each other, so their share is negligible.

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

RESULTS

Reading the shares
------------------

The shares need not add up to exactly 100 %. Each sigma is estimated from 40 samples, so it has a
statistical error of about 11 % and its variance one of about 22 %. The groups also interact
weakly through the operating point, so variances are not strictly additive.
