Test-mode controller
====================

tmctl puts TREMA into test mode when the tester sends a 16-bit key, and then steps the
multiplexer through its four inputs. It is synthesised on sg13g2_stdcell from rtl/tmctl.sv. Its
outputs come straight from registers, and every register is cleared by rst_n.

Ports
-----

========  =========  ============================================================
Port      Direction  Function
========  =========  ============================================================
clk       input      clock, 50 MHz in the flow's constraints
rst_n     input      asynchronous reset, active low
key       input      key bits, sampled on every rising clk edge
step      input      mux step, sampled on every rising clk edge through a synchroniser
test_en   output     test mode, drives the buffer and mux enable of trema_analog
sel[1:0]  output     mux input: 0 vref, 1 va (VBE1), 2 vb, 3 vq2 (VBE2)
========  =========  ============================================================

Entering test mode
------------------

The key is 0x35CB (parameter KEY). Send it most significant bit first, one bit a clock:

::

    0 0 1 1  0 1 0 1  1 1 0 0  1 0 1 1

The inputs key and step and the release of rst_n must be set up at least 10 ns before a rising edge
of clk and held at least 4 ns after it, at every clock period from 20 ns to 1 us. The flow times
the inputs as changing 4 ns after the rising edge at a 20 ns period, and its setup slack of 14.89
ns at slow leaves room for a change up to 10 ns after the edge.

The last 16 samples are compared with the key as a whole, so the key is found after any idle run on
key, at either level. test_en rises on the clock after the key's last bit is sampled.

The key is not compared until 16 samples have been taken after reset. Because reset clears the
window to zeros and the key begins with two zeros, an earlier compare could complete the key
from its last 14 or 15 bits. The earliest entry is therefore at the 17th rising edge after
reset, with the key sent as the first 16 samples.

In test mode key is ignored. Only rst_n leaves test mode.

Stepping the multiplexer
------------------------

sel is 0 whenever test_en is low. In test mode each rising edge of step advances sel by one,
from 3 back to 0. step passes through two synchroniser stages before its edge is detected. To
step, hold step low at a rising edge of clk, raise it and give three rising edges. sel advances
on the third. step is low from reset, so the first step after entry needs no low edge. The clock
may stop low between steps.

Verification
------------

``make logic`` runs the controller bench and the reset test in Icarus, and
``signoff sim signoff/trema.toml logic --corner tt`` gives their figures, ``failures`` and
``reset_unknowns``.

The controller bench (benches/tmctl_tb.sv) drives tmctl into the real-number model of
trema_analog with model/trema_tt.svh. A reference model inside the bench predicts test_en and
sel on every clock, and the node that the model's buffer follows (``dut.selected``) is compared
with the selected model node within 1 uV. The model's pad slews toward that node over
microseconds, so the pad itself is not compared on each clock. The bench starts rst_n high and
pulls it low at 1 ns, so that the controller resets on a falling edge (doc/model.rst). The
checks are:

===========  ===================================================================================
Check        Cases
===========  ===================================================================================
entry        the key after idle runs of 0 to 33 clocks at both levels, odd and even lengths
wrong_bit    the key with one wrong bit at each of the 16 positions, idle at both levels
holdoff      the key's last 1 to 15 bits straight after reset, and the key as the first 16 samples
leave        steps and key traffic in test mode, rst_n in test mode, in the middle of an entry,
             during a step, and step and key toggling while in reset
ignore_key   a second key and 2,000 clocks of random key traffic in test mode
hold         10,000 clocks in test mode with random key traffic and steps
steps        steps outside test mode, then nine steps with the pad read at each input
random       10,000 sequences from a fixed seed, judged by the reference model
===========  ===================================================================================

The reset test (benches/tmctl_reset_tb.sv) starts five copies of tmctl from unknown or forced
states, with inputs unknown or toggling and, in one copy, no clock. After rst_n falls, every
output must be a known 0 at once, and it must stay known through the release and 40 clocks.

Flow
----

``make flow`` takes tmctl through the stock OpenROAD flow into build/flow with flow/config.mk,
on 2 cores in under a minute. The flow repairs and times the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate on cell and net delays, and places the pins on
the top and bottom edges. ``signoff sim signoff/trema.toml flow --corner tt`` reads the setup
slack at the slow corner and the hold slack at the fast corner from 6_final.odb with its SDC and
SPEF, and the routing violations from the router's log and report.

``make build/tmctl.spice`` writes the routed netlist (6_final.v) as a subcircuit of kit cells for
the IP level, with the ports vdd, vss, clk, rst_n, key, step, test_en, sel0 and sel1 in that
order. Fill, decap and tap cells are left out, and every other cell is kept: 127 cells, with the
clock-tree buffers and the 42 delay cells of the hold repair. ``tools/tmctl_spice.tcl`` fails
unless the count equals the functional cells that 6_final.def places and every cell has a
subcircuit in the kit's sg13g2_stdcell.spice. The tester's procedure (doc/datasheet.rst) runs it
with the whole macro, and the CPU time of that run is given there.
