Schematics
==========

.. image:: trema_core_schematic.png

Every leaf cell is an xschem schematic in ``cells/``, drawn with the kit's symbols from
``sg13g2_pr`` and with pins and labels from xschem's ``devices/`` library. ``make netlists``
netlists each one into ``build/NAME.spice`` as a subcircuit of the same name, and the benches,
LVS and the two levels above (``spice/trema_analog.sp``) read only those netlists.

Drawn cells
-----------

trema_core, trema_mirror, trema_amp, trema_startup and trema_buffer are drawn by hand and are
the source of their netlists. They are read like this:

* vdd runs as a wire along the top and vss along the bottom, and current flows down.
* Series devices are vertical chains, such as the four devices of the R4 leg in the mirror, the
  R4 string of 17 resistors in the core and the 16 stacked loads of the start-up.
* Matched devices sit side by side: the four mirror legs in one row, the input pair, Q1 beside
  Q2, R2A and R2B in the same row on either side of them, and the load pair of the amplifier
  facing each other across their gate line.
* Ports are iopins on the left and right edges.
* Each device has its reason as text beside it. A reason shared by a group, such as the
  R4 leg's lower VSD, is a note in the header or above the group.

The main current paths are wires. A net label stands in for a wire only where the wire would
cross the drawing, for example ga and gb at the input pair, vq2 at its port, n1 at the buffer's
output device and every body terminal (vdd on each PMOS, vss on each NMOS and HBT).

Three rules keep the netlists stable when you edit a drawing:

* The order of the iopin lines in the file is the port order of the subcircuit, so move a pin
  on the page but keep its line where it is.
* Every internal net carries a label with its name, because the benches probe some of them by
  name (``xdut.xstartup.kick``, for example). A net without a label gets a name such as net3.
* The repeated units stay vector instances (``Q1[24:0]``, ``Q2[199:0]``, ``QD[63:0]``,
  ``RDU[13:0]``, ``RDS[1:0]``). Copies made with m would share one mismatch draw.

Each npn13G2 carries its own ``format`` attribute, because the kit's symbol leaves selft out of
the netlist. Each rppd carries its nominal resistance as ``value`` so that the symbol shows it,
and the netlist does not use it.

To open a cell, run::

    PDK=ihp-sg13g2 xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc cells/trema_amp.sch

.. image:: trema_amp_schematic.png

The pictures are written by ``make plots`` (``tools/schematic_png.tcl``), which runs xschem under
``xvfb-run`` from Debian's xvfb package. CI does not run it.

Generated cells
---------------

trema_trim and trema_mux are regular, so each is typed out by a short script beside it:
``cells/trema_trim.tcl`` writes ``cells/trema_trim.sch`` and ``cells/trema_mux.tcl`` writes
``cells/trema_mux.sch``, both with the element writers of ``cells/schematic_writer.tcl``
(a device with its pin labels and reason, the header, the file). Each device stands alone with a label on every pin, in one column per
level of the trim tree and one row per channel of the mux. The first lines of each schematic
say that it is generated and by which script. Edit the script and run ``make``, which rewrites
the schematic before it netlists it, and commit both.

Comparison with the device lists
--------------------------------

Until the cells were drawn, each was a SPICE device list typed out into a schematic. Revision
93017bc is the last one with those lists. ``make compare`` netlists that revision's schematics
with the same xschem command and compares every cell with today's ``build/NAME.spice`` in two
ways:

* netgen, with the kit's setup file::

      netgen -batch lvs "build/compare/base/trema_core.spice trema_core" \
          "build/trema_core.spice trema_core" \
          $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl \
          build/compare/trema_core.netgen.out

* a Tcl comparison of the port order and of the sorted device lines, text for text.

netgen compares the vector instances as separate devices. Its setup file ignores the cparasitic
wire load of the mirror and merges series and parallel devices, so the line comparison is the
one that sees every device. Before it compares the cells, ``tools/compare_schematics.tcl``
halves the width of one device of the mirror's R4 leg in a copy of the new netlist and stops
unless both methods report the change. CI does not run ``make compare``.

``make compare`` printed:

.. code-block:: text

    compare_schematics: base 93017bc
    compare_schematics: a halved width in trema_mirror is caught (netgen: Circuits match uniquely. Property errors were found.)
    trema_core     lines: 331 devices, 26 nets, equal; netgen: 331/331 devices (29/29 merged), 26/26 nets, Circuits match uniquely.
    trema_mirror   lines:  11 devices, 12 nets, equal; netgen: 10/10 devices (10/10 merged), 12/12 nets, Circuits match uniquely.
    trema_amp      lines:  19 devices, 17 nets, equal; netgen: 19/19 devices (19/19 merged), 17/17 nets, Circuits match uniquely.
    trema_startup  lines:  23 devices, 23 nets, equal; netgen: 23/23 devices (23/23 merged), 23/23 nets, Circuits match uniquely.
    trema_buffer   lines:  13 devices, 12 nets, equal; netgen: 13/13 devices (13/13 merged), 12/12 nets, Circuits match uniquely.
    trema_trim     lines:  77 devices, 45 nets, equal; netgen: 77/77 devices (77/77 merged), 45/45 nets, Circuits match uniquely.
    trema_mux      lines:  86 devices, 49 nets, equal; netgen: 86/86 devices (86/86 merged), 49/49 nets, Circuits match uniquely.
    7 passed, 0 failed

=============  =======  ====  ================  ================
Cell           Devices  Nets  Device lines      netgen
=============  =======  ====  ================  ================
trema_core     331      26    equal             match uniquely
trema_mirror   11       12    equal             match uniquely
trema_amp      19       17    equal             match uniquely
trema_startup  23       23    equal             match uniquely
trema_buffer   13       12    equal             match uniquely
trema_trim     77       45    equal             match uniquely
trema_mux      86       49    equal             match uniquely
=============  =======  ====  ================  ================

Every cell keeps its devices, sizes, net names and port order, so the layout of trema_core
still matches ``build/trema_core.spice`` and the benches see the same circuit. Only the order of
the device lines within a netlist changed, because xschem writes them in the order of the file.
The output above predates the changes for supply rejection (doc/failures.rst), which add a
capacitor to trema_amp, lengthen its zero resistor and give trema_trim the port nwell for the
well of its switches; ``make compare`` was not run after them.

Checks on the netlists
----------------------

``tests/test_device_range.tcl`` (part of ``make unit``) reads ``build/NAME.spice`` of every cell
and checks that each MOS stays inside the model's range with m=1. The planted fault
``tests/faults/mirror_leg_width.patch`` enters the R4 leg of ``cells/trema_mirror.sch`` at
w=10u ng=2 instead of w=20u ng=2, and the typical VREF row of ``signoff/trema.toml`` fails on it.
