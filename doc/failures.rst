Design failures
===============

Each entry is a failure met while the blocks were designed, with its cause and the fix.

Start-up relaxation oscillation
-------------------------------

The first cut of the whole circuit did not settle after the supply ramp at tt. VREF cycled with a
period of about 1.2 us between 0.1 V and 0.65 V (transient of the vref bench). The start-up
pull-down (w = 1 um, l = 1 um, about 120 uA) slammed vg to 0.16 V, the legs overshot to 9 uA and the
amplifier then drove vg up to the cut-off faster than its 2 uA sink could bring it back, so va
decayed below the release point and the start-up fired again. The mirror gates also kicked va and
vb about 0.25 V negative through their overlap capacitance at each slam.

Fix: the pull-down was made w = 0.15 um, l = 4 um (about 5 uA), and the stacked load of the replica
was shortened from l = 40 um to l = 10 um a device so that the sense node charges within the ramp.
The replica was raised to Nx = 10 to keep the release near 15 % of its working current with the
stronger load. The circuit now settles in 26 us at tt and 1.08 V.

Start-up pull-down never fired during the ramp
----------------------------------------------

With eight stacked l = 40 um loads, the replica's sense node reached only 0.29 V at the end of the
10 us ramp, so the pull-down came on 3 us after the ramp and the core started from leakage. The
shorter stack above fixed this too.

Timestep too small in mismatch samples
--------------------------------------

Two of 40 mismatch samples of the vref bench stopped with "Timestep too small" in an npn13G2
(the replica at 9.7 us, and a Q1 unit at 16.7 us), where a unit goes from off to hard conduction.
Both ran with a 50 ns maximum step and ngspice's trtol = 1, which are now used for every transient
bench. The circuit was not changed.

DC sweeps that jump between points
----------------------------------

A temperature sweep at slow with ngspice's default reltol of 1e-3 gave VREF values that jumped by
up to 10 mV from one point to the next, a drift of 364 ppm/C that was not the circuit's. With
reltol = 1e-4 the curve is smooth and the drift is 21 ppm/C. Every bench runs with reltol = 1e-4.

Operating points that never converge
------------------------------------

Once the trim tree, the mux and the buffer joined the core, the drift sweep at slow spent over
16 minutes in ngspice's dynamic gmin stepping at its first point, and the psrr operating point
fell back to a transient. ngspice pointed at the internal nodes of dummy npn13G2 units, whose
terminals all sit at vss, so those nodes hang on gmin alone. A 1e12 ohm shunt from every node to
ground (rshunt) makes the matrix regular. It draws 0.6 pA at 0.6 V, which is below every leakage
in the circuit. With it the drift sweep at slow takes 23 s and the psrr run 6 s. The operating
points also start from a nodeset near the working state.

Operating points in the wrong state, and DC sweeps that stop short
-------------------------------------------------------------------

With the whole circuit in place, the operating points of the psrr, loop, bufloop and drift
benches failed or landed in the wrong state from one corner to the next: at slow and fast the
psrr run gave vg a supply gain of 0.02 to 0.09 (98 % and 90 % off tracking) with VREF still
regulated, which no working state can give. Three causes were found.

- ngspice's gmin and source stepping ended in states that meet its tolerances but are not the
  circuit's, and at -40 C direct iteration from the nodeset diverged inside the npn13G2 units.
- From an all-zero start the rppd model's internal node of R1 makes the matrix singular, so a
  transient operating point without a first Newton pass stops at once.
- In a dc sweep over temperature each point starts from the last, and Newton stops while still
  moving: at tt VREF fell from 598.9 mV to 597.1 mV over 0.5 C with no change in temperature,
  and to 580 mV after 6 C. A transient of 500 us from the 598.9 mV state kept it within 0.1 uV,
  so the sweep, not the circuit, was wrong.

Fix: the operating-point benches try one Newton pass from the nodeset, and otherwise take the
operating point from ngspice's transient operating point (optran) with the supplies ramped over
20 us and held to 100 us at a 10 ns step, which is the circuit's own start-up. gmin and source
stepping are off. KLU replaces Sparse as the matrix solver. The drift bench runs one such
operating point at each of 11 temperatures from -40 to 105 C in place of a dc sweep. The psrr
figures at slow and fast moved from 45.0 and 47.7 dB (wrong state) to 37.5 and 35.3 dB.

The 64 dummy units of the HBT array were left out of the schematic for a while as a suspect. With
the fix above they are back, and the psrr operating point at slow, tt and fast is the same with
and without them (VREF 601.165, 599.280 and 598.485 mV).

VREF steps of 8 to 10 mV when test mode is entered and left
-----------------------------------------------------------

The testmode bench of the first whole run (signoff run, schematic) saw VREF step by 9.4 mV on
entry and 7.9 mV on exit at tt, and 10.0 mV at fast, against the own limit of 6 mV, and at fast
VREF stayed 3.75 mV low for the whole of test mode, so it never came back within 0.5 mV. Runs of
the testmode deck at tt and fast with one change at a time showed three causes.

- The mux cleared its output to vss when off, so on entry the buffer's gate and the switch
  drains shared their charge with vref (about 35 fF from 0 V to 0.6 V on 2.3 pF).
- The buffer held its pair's sources at vss when off, so the pair was strongly inverted with
  vref on its gate, and the channel charge moved when the tail came on.
- The clear device (0.15 um by 1 um, gate at 0 V) leaked about 11 nA from vref at fast, 105 C,
  which with the 340 kohm source made the 3.75 mV; two in series only halved it.

Fix: the buffer's sources are held at vdd when off, so the pair is off and holds no channel
charge; the pair is 4 um by 0.5 um in place of 10 um by 1 um; the clear is driven by a NOR of en
and the four switch gates, so it comes on only after every switch is off. In the one-change runs
the entry step fell to 2.2 mV and the exit step to 3.4 mV at tt.

A clear of 0.15 um by 10 um cut the in-mode offset at fast from 3.75 to 1.45 mV, but with it the
testpath deck at slow, -40 C crawled: 40 us of transient had not finished after 3 minutes, where
the same deck with any one of the changes undone (the 1 um clear, the pair at 10 um by 1 um, or
the holds at vss) ran in 17 s. That is a numerical trap of this netlist in ngspice, not a circuit
fault, but it would stop sign-off at its time-out, so the clear stays at 1 um. The kit's NMOS
leaks about 10 nA at ff, 105 C and 0.6 V for any of these sizes (9.4 nA at 0.15 by 1 um, 2.6 nA
at 0.15 by 10 um, 9.9 nA at 0.5 by 0.5 um), while its PMOS leaks under 1 fA, so a low-leakage
mux wants PMOS-led switches; that is open.

The same runs showed that the off switches of channels 1 to 3 load va, vb and vq2 by a few nA at
fast, 105 C: taking them out moves VREF there by 3.9 mV. This is inside the drift and corner rows
but is the largest leakage on the core; it is listed for the next round of the mux.

Mux leakage into the core nodes
-------------------------------

With NMOS in every mux channel, the off switches on va, vb and vq2 and the NMOS clear of the mux
output each leaked about 10 nA at fast, 105 C (kit model), so VREF moved by 3.9 mV when they were
taken out, and sat 3.8 mV low through test mode. An operating point of single devices at ff,
105 C gives 9.9 nA for an off NMOS of 0.5 um by 0.5 um at 0.6 V, and 44 pA for an off PMOS of
2 um by 0.13 um with its gate at 1.32 V.

Fix: the output clear is gone, and while test_en is low the decoder holds channel 0 on, so the
mux output and the buffer gate rest on vref and nothing changes on vref when test mode is entered
with vref selected. The leakage came from NMOS switches whose gate sat at their source (the output
cleared to vss). Now every input and the output lie at 0.37 V or more, so an off NMOS has its gate
at least 0.37 V below both ends and leaks orders of magnitude less. A first cut with one PMOS a
channel and no NMOS gave the same figures; the NMOS halves were kept small (0.3 um by 0.13 um) so
that each channel stays a transmission gate that helps at the lowest input (vq2, about 0.37 V at
fast, 105 C). The testload bench compares VREF of the macro with a copy of the
same blocks without the mux and the buffer, each from its own start-up, with test mode off and
vq2 selected. With the transmission gates it reads 0.0015 and 0.017 mV at tt (-40 and 105 C) and 0.026 mV
at fast, 105 C (`signoff sim signoff/trema.toml testload --corner tt,slow` and `--corner fast
--at temp=105`, schematic). VREF in test mode moves by 0.001 mV at tt and 0.008 mV at fast against
its level before entry (testmode bench).

Test buffer offset
------------------

Eight mismatch samples of the testpath bench at tt read the pad 1.3 to 10.4 mV away from VREF.
The 2 um2 input pair gave about 3.9 mV sigma, and the mismatch of the PMOS load and of the two
tails flowed through the 1 Mohm degeneration for about 4 mV more.

Fix: the pair is 20 um by 6 um (120 um2 a side) in weak inversion on one tail of 0.45 uA, with no
degeneration. The PMOS load is 8 um by 10 um near 0.1 V overdrive, which is as strong as the
headroom at a 0.72 V input and 1.08 V allows, so its share is about a quarter of the pair's. The
output stage sinks 2.7 uA, and a 6 pF Miller capacitor with a 40 kohm zero resistor holds the
phase margin into 20 pF. The testoffset bench enters test mode after start-up and reads the pad
against VREF over the last 10 us. Over 40 samples at tt the offset is -0.10 mV mean and 0.53 mV
sigma, from -1.40 to +0.80 mV (`signoff sim signoff/trema.toml testoffset --corner tt --samples 40`,
schematic).

Bias line kicks from large current sources
------------------------------------------

The first cut of the rebuilt buffer copied nbias into a tail of 1 um by 20 um and a sink of
6 um by 20 um (each in two devices of 10 um length). On entry and exit VREF rang at about
100 kHz for 20 us, and the testmode bench read 6.02 mV at tt and 8.41 mV at fast. The channel
charge of those long copies changes when their drain switches close, and it reaches the
amplifier's bias through nbias, so the whole core loop rings.

Fix: the copies keep the diode's aspect ratio at a small area (tail 0.5 um by 10 um, sink
1.5 um by 5 um), which carry the same currents. The testmode bench then read 2.59 mV at tt and
3.01 mV at fast with 2.2 pF on vref, and the ringing was gone.

The smaller copies also took about 0.8 pF of gate off nbias, which the amplifier's bias filter
had counted on. The psrr bench at slow moved from 37.70 dB and 0.486 % vg tracking (previous
cells) to 37.35 dB and 0.498 %, against the own limit of 0.5 %. A 0.73 pF MIM capacitor from nbias
to vss in trema_buffer brings it to 37.45 dB and 0.494 % (`signoff sim signoff/trema.toml psrr
--corner slow`, schematic) and shortens the recovery after test-mode entry at fast from 6.3 to
3.2 us. The rest of the difference is not traced yet.

Entry and exit charge at the smallest VREF load
-----------------------------------------------

The testmode bench loaded vref with 2.2 pF, while the port allows any gate load. With only the two
comparator gates (about 0.2 pF, vref_gates in benches/board.inc) the entry and exit steps of the
rebuilt test path were 9.78 mV at tt and 10.57 mV at fast. They come from the channel charge of the
120 um2 input device and the overlap charge of its drain, which vref supplies when the tail
switches on and takes back when it switches off.

Fix: trema_trim holds a 2.5 pF MIM capacitor on vref. At the gate load alone the testmode bench
reads 2.15 mV at tt and 2.49 mV at fast. A 5 pF capacitor gave 1.25 and 1.42 mV, but it delayed
start-up at slow from 24.2 us to 37.8 us (startup bench, 1.08 V). With 2.5 pF the slow start-up
takes 31.0 us, and 32.2 us once the nbias capacitor of trema_buffer is in. Without the capacitor the new mux and buffer leave it at 24.3 us, so the delay is
the capacitor's and not the larger buffer gate's. Note that the capacitor low-passes the fast
rise of VREF, which is why it costs more time than its own time constant of about 1 us.

Buffer still slewing in the testpath window
-------------------------------------------

The shortened testpath deck entered test mode at 40 us and read the pad from 56 to 70 us. At slow
it read 22.9 mV, because the pad had not yet reached VREF. On entry the first stage must first
pull the output gate down from vdd through the Miller capacitor, and then the pad slews at about
0.05 V/us (the tail current over the Miller capacitor). At slow the pad reaches VREF about 22 us
after entry.

Fix: testpath and testinputs enter test mode at 30 us, after start-up, and read VREF from 56 to
70 us or later. testpath then reads 0.22 mV at slow.

Core not running at fast, -40 C
-------------------------------

At fast, -40 C the testinputs and testload benches find the start-up's kick toggling and vb
about 40 mV off va for the whole run, so they print no figure. The same happens with the previous
mux, buffer and trim cells, so the cause lies in the reference loop and its start-up, not in the
test path. Because the kick toggles at about 1 MHz, these runs take about 4 to 5 minutes, where
the same decks take under a minute at the other corners and temperatures.

A mismatch sample that crawls through start-up
----------------------------------------------

In the 40-sample runs of testoffset at tt one sample takes about 280 s, where every other sample
takes 10 to 21 s with about the same number of output points, so ngspice is rejecting steps. With
test mode held on from power-up it was sample 36 (279 s). With test mode entered at 30 us,
sample 36 runs in 14 s and gives the same offset (0.168 mV), but sample 13 takes 288 s. A run of
sample 13 up to 25 us, before test mode is entered, takes 3 min 35 s on its own. Taking either the
mux and buffer or the 2.5 pF vref capacitor out of that run brings it down to 26 to 29 s, and
neither is switching at that time, so this is a numerical trap of the netlist in ngspice rather
than a circuit fault. It is not fixed. The testoffset deck enters test mode at 30 us, after
start-up, as the tester does. Once the 0.73 pF nbias capacitor was added, the slowest of 40
samples took 73 s and the whole run 373 s on two cores.

Load bench read before both copies settled
------------------------------------------

After the nbias capacitor was added, testload at slow, 105 C read 0.166 mV. The macro's VREF came
up about 2 us later than that of the bare copy and was still 0.03 mV apart at the end of the
60 us run, so the last 10 us held start-up, not load. The deck now runs for 80 us and reads
0.015 mV there.
