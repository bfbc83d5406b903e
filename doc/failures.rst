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

Fix: this is the start-up fight at -40 C and 1.32 V (the fast corner's supply), described under
"No start at 1.32 V and cold" below and mended by holding nd2 at vdd while the start-up pulls vg
down. In the sign-off run named in the README, testinputs and testload run at
fast, -40 C and read 0.021 mV and 0.005 mV.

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

No start at 1.32 V and cold: the start-up and the amplifier fought
------------------------------------------------------------------

At -40 C with a 10 us ramp to 1.32 V the reference did not start at any process (vref bench,
signoff sim at slow, tt and fast with --at vdd=1.32): the kick toggled about once a microsecond to
the end of the run and VREF wandered between 0.39 and 0.50 V. Probe runs that saved vg, nd1,
nd2, ntail, sense and kick showed the cycle. The pull-down (0.15 um by 4 um, gate at vdd) moved
vg at about 1 V/us, faster than the replica's sense node could follow, so va passed its working
value (vb - va +5 to +18 mV) before the kick let go. All that time the amplifier was driving vg
up against the pull-down: its first stage slews nd2 at only Itail / Cc, about 0.1 V/us, so nd2
followed vg through Cc and XM6 acted as a diode on vg. At the release XM6 carried the whole
pull-down current, vg ran up by about 0.15 V in 0.4 us, to 0.80 V, and the core fell below the
HBT turn-on, where vb - va is a fraction of a millivolt and the amplifier has nothing to act on;
va reached 0.49 V and the kick fired again. At 1.32 V the kick and the replica's stacked load are
about twice as strong as at 1.08 V, which is why 1.08 and 1.2 V started.

Runs that changed one thing: a replica three times larger (release 22 mV lower) and a kick that
lets go slowly (0.3 pF on its gate, weak pull-down) still cycled; a weaker kick (l = 10 um)
started at every process at 1.32 V, -40 C, but only because the amplifier woke up in time. With
a larger first-stage load (6 um by 30 um) or a narrower pair (10 um by 35 um), the same weak kick
could not beat XM6 at all: the pair is off at the start, nd2 stays low with vg, and the kick held
vg near 0.52 V with va at 0.1 V to the end of the run.

Fix: the start-up now also drives a PMOS (0.15 um by 1 um) from vdd to nd2 with sensebar, so the
second stage is held off while the pull-down is on, and the pull-down is l = 10 um. The amplifier
is never driving vg against the kick and is not saturated when it lets go. trema_startup has a
fifth port, nd2, wired in trema_analog and in the loop and bufloop benches. Probe runs of the
whole circuit: one kick at every point of slow, tt and fast at 1.32 V and -40 and 105 C, at
1.08 V at each corner's temperature and at tt 1.2 V, settled in 14 to 26 us.

The longer R4 leg below (four times the gate area on vg) brought the cycle back in a new form at
fast, 1.32 V, -40 C: the kick still let go with va just past its working value, and with nd2 at
vdd the amplifier then needed about 3 us to bring XM6 back on, while XM7 pulled vg down; VREF
overshot to 1.1 V and the core fell back below the turn-on (62 kicks in 100 us; 14 at tt). A
replica of three 10-unit HBTs (XQS, XQS2, XQS3, each its own draw) moves the release about
VT ln 3, 20 mV at -40 C, below va's working value, and gave one kick at all 12 probe points
(slow, tt, fast at 1.32 V and -40 and 105 C, at 1.08 V and -40, 27 and 105 C, tt at 1.2 V),
settled in 19 to 30 us. The replicas take about three times the base current from va, which
moved VREF by -2 to -3 mV.

Supply rejection at fast: the R4 leg's output conductance
---------------------------------------------------------

The psrr row missed at slow (37.7 dB) and fast (35.3 dB) at 1.08 V. Probe runs (operating point
from the circuit's own start-up, then the DC gain of each node to vdd) at ff, 105 C, 1.08 V:
VREF 13.7 mV/V, va 0.72 mV/V, vb 1.08 mV/V, so the amplifier's error moved by 0.36 mV/V (about
2.2 mV/V of VREF, through the 6.1 gain from its input to VREF) and the rest came from the R4 leg's
current moving against legs A and B. The R4 leg sits at a lower VSD (r4top 0.62 V against va
0.44 V at 105 C). A copy of the deck without xmux and xbuffer gave 12.8 mV/V, so the test path
took about 1 mV/V (7 %) of the slope at fast.

One change at a time at ff, 105 C, 1.08 V (VREF slope): the R4 leg as three series devices of
15 um by 10 um, 9.8 mV/V (VREF at tt moved to 594.0 mV, at the edge of its row); all four legs
so, 10.5 mV/V; the R4 leg as four series devices of 20 um by 10 um (two fingers), 8.2 mV/V, with
VREF within 0.3 mV of before; five of 25 um by 10 um, 9.3 mV/V. The four-device leg is kept. At
tt, 1.08 V it gives 3.6 mV/V and at slow 0.08 mV/V. The slow corner had already moved from 37.7
to 47.1 dB with the re-entered devices of the first commit of this round. The likely reason:
the input pair in four 8.75 um fingers sits at a lower ntail at slow, 1.08 V (0.450 in place of
0.482 V, nd1 0.575 in place of 0.566 V), so its VDS rose from 0.084 to 0.125 V and the first
stage kept more of its gain at the bottom of the supply; this was not run one change at a time.

The three replicas cost 0.4 dB at fast (39.9 dB in the psrr bench against 40.3 dB with one). The
replicas sit saturated at the working point, with their collectors at a few tens of mV, so they
carry the stacked load's current, and their emitter current is fixed by va: a change of the load
current with vdd comes out of their base current, which is drawn from va. With 16 stacked load
devices in place of 8 (half the current) the slope at ff, 105 C, 1.08 V fell to 7.4 mV/V in the
probe (12 stacked: 7.8 mV/V; two replicas with 8: 9.0 mV/V), and the start-up still gave one kick
at all 12 probe points, settled in 19.5 to 33 us.

Input pair headroom and first-stage load: tried, not kept
---------------------------------------------------------

The new pair_headroom row (lowv, vds - vdss of XM1 and XM2 before the supply step, slow, 40
samples, at least 80 mV) reads 35.5 to 40.5 mV. Two changes aimed at it and at the load's share
of the VREF spread were tried in probe runs and taken out again:

- The first-stage load XM3/XM4 as three series devices of 4 um by 10 um or of 6 um by 10 um
  (120 and 180 um2 in place of 20 um2), with the pair as it is: the start-up stuck with the kick
  on and va at 0.1 V (the larger gate capacitance on nd1 keeps the mirror off while the pair
  carries a few nA, so nd2 stays low with vg and XM6 beats the kick). With the hold on nd2 in
  place (and one replica), two series devices of 4 um by 10 um started at 1.08 V but cycled at slow and fast,
  1.32 V, -40 C, with vb - va at +150 to +260 mV.
- The pair as four series devices of 10 um by 8.75 um (W/L 0.29 in place of 3.5, the same
  area), which raises its VGS by about 65 mV at -40 C (estimated) and so lowers ntail; it was
  tried only together with the larger load, and the start-up stuck (without the hold on nd2) or
  cycled (with it) at 1.32 V, -40 C. A pair of two series devices of 17.5 um by 10 um with the
  larger load stuck the same way.

Both need the start-up to be reworked with them and rechecked at all 12 probe points, which did
not fit this round. The row stays open in signoff/pending.

VREF's supply slope at the bottom of the range, 1.04 V
------------------------------------------------------

Operating points from the circuit's own start-up (optran), DC gain of VREF to vdd, at 1.04 V:
slow (-40 C) -45.7 mV/V, tt (27 C) +0.30 mV/V, fast (105 C) +12.4 mV/V. At slow the amplifier's
input error moves by 5.8 mV/V there (vb -7.0 mV/V, va -1.1 mV/V): the pair runs out of drain
headroom below 1.08 V, which is the pair_headroom row above. At 1.08 V the same probe gives
7.4 mV/V at fast; with xmux and xbuffer left out it gives 6.4 mV/V, so the test path's leakage
takes about 1 mV/V (13 %) of the slope at fast.

Three replicas tilted VREF
--------------------------

The drift bench on the design with three replicas gave 33.5, 30.4 and 31.7 ppm/C (tt, slow,
fast) against 7.2 to 8.9 before: VREF fell almost linearly from 600.6 mV at -40 C to 597.8 mV at
105 C (tt, 1.08 V). Operating points at tt, 1.08 V, -40 and 105 C: three replicas, -2.84 mV; one
replica with the same 16-device load and the long R4 leg, +0.19 mV; three replicas with the R4
leg as before, -3.29 mV. The saturated replicas draw their base current from va, and three times
that current, with its own temperature law, is enough to tilt the reference. The design is back
to one replica. The 16-device load alone moves the release about VT ln 2 lower than the 8-device
load, and in probe runs one replica with it started at all nine points tried (slow, tt and fast
at 1.32 V and -40 and 105 C, and at 1.08 V at each corner's temperature): one kick, two at fast,
1.32 V, -40 C, settled in 20.5 to 29.2 us. A replica whose collector is kept out of saturation (a
cascode, or a clamp on sense) would take neither this current nor its supply dependence from va;
that is left for the next round.

The rejection at fast, 10 kHz
-----------------------------

With one replica the psrr bench at fast gives 41.68 dB from 1 Hz to 1 kHz, 41.48 dB at 3.2 kHz,
41.08 dB at 5.6 kHz and 39.97 dB at 10 kHz, so the row is set at the top of its band, where the
loop gain has fallen (unity gain about 88 to 100 kHz at fast in this round's loop runs). Cc at 2.0 pF in place of 2.4 pF gave 40.28 dB at fast (unity gain 114 kHz, phase margin
54.2 deg), but the start-up then cycled at fast, 1.32 V, -40 C (vb - va up to 215 mV in magnitude in the last
10 us), so Cc is back at 2.4 pF and the row stays open by 0.03 dB.

Input pair at the edge of saturation at slow and cold
-----------------------------------------------------

With its gates on va and vb, the input pair's drain sat at vdd minus the VSG of the first-stage
load and its source at va minus its own VGS. At slow, 1.08 V, -40 C that left vds - vdss of 35.5
to 40.5 mV over 40 samples (lowv, schematic), against 4 VT (80 mV). A narrower pair and a larger
first-stage load had stopped the start-up in probe runs.

Fix: R2A and R2B are each split at 92 % of their length from vss, and the pair's gates sit on the
two taps (ga, gb), 56 mV below va at -40 C. Both halves are equal, so VREF does not move (601.27
mV at tt against 601.28 mV before) and the amplifier sees 0.92 of the error. Runs of the probe
copy (`signoff sim signoff/trema.toml BENCH --corner tt,slow,fast`, schematic) gave:

- pair headroom 86.3 to 87.2 mV in two mismatch samples of lowv at slow;
- psrr 45.6, 43.6 and 41.1 dB at tt, slow and fast (46.5, 44.5 and 40.5 dB before);
- loop phase margin 59.4, 63.3 and 57.7 deg, and every start-up case within 31.4 us.

Taps at 88 % gave more headroom (105.6 mV at slow) but left psrr at fast at 39.98 dB. Other trials
for the margin of psrr at fast, each one change against the tapped or untapped core, did not help:
2 pF from vg to vdd (40.48 against 40.52 dB), a 0.3 uA tail (37.5 dB, and 43.1 dB at tt), and Cc at
2.2 pF with 88 % taps (40.24 dB, and no start-up at fast, 1.32 V, -40 C).

pSD gap between HBT units
-------------------------

The first HBT array placed the kit's npn13G2 cells at a pitch of 7.0 um. Each cell draws its pSD
out to 3.35 um from the emitter centre, so neighbours were 0.30 um apart, and the kit's deck found
850 pSD.b errors (space or notch at least 0.31 um). Magic's own rules passed, because the kit's
cells are read in as GDS and their implants are not checked in Magic.

Fix: the cells abut at 6.7 um, so their pSD merges while their p+ rings stay 0.4 um apart. The
rows are 8.6 um apart, which leaves 0.415 um between the pSD of a tie row and that of the units.

Via cuts drawn as metal squares
-------------------------------

Vias first painted as 0.4 um squares of Magic's via types gave 2,923 Magic errors (metal
overlap of the cut), because Magic treats the via type as the cut area and wants metal beyond it.

Fix: each via is a 0.2 um square of the via type inside 0.42 um squares of both metals.

Notch between two vss shapes at the spine
-----------------------------------------

With the input pair moved beside the trim row, the via stack of its lower tie row sat 0.125 um
from the stack of the trim row's vss track on the spine, both on vss, and the kit's deck found two
M3.b errors (space or notch at least 0.21 um).

Fix: the lower tie row lies on the trim row's lower vss track, so the two stacks merge.

Run time of the finely interleaved resistor array
-------------------------------------------------

The first drawn core dealt the segments of all four chains along one serpentine, so that R2A and
R2B alternated segment by segment. Every link then ran on a Metal3 track of its own chain over
the full row, and Magic extracted 3,476 coupling capacitors, 2,480 of them between two inner
nodes of the chains. The sign-off takes every coupling capacitor (no threshold), and these made
each simulation of the whole circuit about 2.2 times slower than on the schematic: the vref
bench at tt took 37 s against 17 s with the coupling between inner nodes removed, the three
drift runs took about 18.5 min each, and `signoff run signoff/trema.toml` took 31 min 37 s on 8
cores.

Fix: each chain fills rows of its own, in the common-centroid order A B R P R B A, and
neighbouring segments are joined by short Metal1 links, so each inner node couples only to the
links beside it. The vref bench at tt then took 24.5 s.

Second kick at fast, -40 C, 1.32 V with the extracted core
----------------------------------------------------------

With the first extracted core, the copy of the core without the test path in the testload bench
(fast, -40 C, 1.32 V) did not start: after each release of the kick, va undershot to about
0.62 V, below the replica's threshold near 0.645 V (working value 0.679 V), and the kick fired
again every 3.5 us up to the end of the 80 us run. The copy with the test path started at 28 us.
The same bench on the schematic with the extracted capacitance lumped on va, vq2, ga and gb
started, and the extracted netlist without its coupling capacitors started too, so the coupling
between the core's nets had moved the large-signal recovery onto the edge that D1 had left.

Fix: the gates of the replica's 16 stacked load devices sit on va instead of vss. While va is
low at power-up the load is as strong as before and the kick fires as before. Near the working
point the load is much weaker, so the kick fires again only if va falls far below its working
value. Probe runs of testload at fast, -40 C (extracted core, `signoff sim`): with all 16 gates
on va, the core without the test path had its last kick at 21.5 us and settled at 29.9 us; with
only the top device's gate on va it fought on to 43.5 us.

Benches that probed devices by name
-----------------------------------

In the first sign-off on the extracted core, lowv printed no value ("no such vector pd1") and
units found none of the 25 units of Q1, because both named devices of trema_core (XM1, XM2 and the
units XQ1[0] to XQ2[199]) and the extraction names its devices X0, X1 and on. Every lowv row
(start-up of each sample, line, both headroom rows) was therefore unmeasured.

Fix: lowv stops once, 1 us before its supply step, writes every device's vds and vdss with
`show`, and resumes; the measurement takes every conducting MOS of the core as a pair finger.
units writes each HBT's VBE with its current, and the measurement tells Q1 (va held at 0.574 V)
from Q2 (vq2 at 0.52 V) and the dummies (0 V) by it.

testinputs stopped at fast, -40 C
---------------------------------

On the extracted core, testinputs at fast, -40 C stopped 150 ns after the select edge at 70 us
(timestep too small at a trim pin's buffer) in every rerun. A copy of the run with 10 ns edges
passed the same point, while trtol = 7 and a 50 ns step limit did not. Fix: the test and select
inputs of testinputs rise and fall in 10 ns.

In the crossings run that followed, testinputs stopped again at ss MOS, -40 C, 1.32 V, 4 ns
after the select edge at 110 us (timestep too small at vdd). 30 ns edges and maxord = 2 did not
pass that point, while 10 nF of board decoupling at vdd, behind the 2 ohm feed, did. The deck
now has that decoupling as well.

The tester's procedure stopped at the first clock edges
-------------------------------------------------------

The first runs of the tester's procedure on trema (whole IP, tmctl as kit standard cells, tt)
stopped within 2 to 4 ns of one of the first clock, key or reset edges, with timestep too small
and "trouble with" an HBT of the core (x455, a unit of Q2, on the extraction; xq1[24] on the
schematic), or with node va or vdd. The failure did not depend on the tester's source: XSPICE
sources behind a digital-to-analog bridge and plain PWL sources both stopped. Runs of copies of
the deck, each changed in one way, showed the following (`ngspice -b` on the deck that signoff
wrote, tt):

* tmctl and its pins alone, behind the 2 ohm board feed: stopped at 44 us with trouble at node
  vdd, also with ngspice's default options; the same behind 10 mohm ran to the end.
* the macro alone with the four pins switching into 1 Mohm loads: ran past the key.
* tmctl on a supply of its own, joined to the macro by ground alone: still stopped at the first
  edge, so the stop came from the shared time step and not from any coupling.
* without cshunt, each of these stopped as well, some a few clocks later: trtol = 7,
  reltol = 1e-3, abstol = 1e-11 or 1e-10, chgtol = 1e-12, itl4 = 100, a step limit of 2 ns or
  10 ns, the trapezoidal rule, KLU, pivrel = 0.1, gmin = 1e-10, and selft = 0 on the extracted
  HBTs (whose default self-heating gave a NaN in the temperature limiting function). Gear of
  first order was too slow to reach the first clock.
* cshunt = 1 fF: the schematic ran to the end; the extraction stopped at 43.8 us.
* cshunt = 5 fF: the extraction ran to the end at tt and fast (also with trtol = 3, which took a
  quarter fewer time points), and stopped at slow at 42.3 us, with and without self-heating, and
  also with trtol = 3, abstol = 1e-10, KLU or cshunt = 10 or 20 fF.
* cshunt = 50 fF ran to the end at slow, but the core never came up: the kick fired to the end
  and va stayed at 0. A capacitance this large changes the circuit, so it was dropped. Whether
  the start-up's nanoamp nodes alone cause this was not run.

First fix: the tester's deck feeds the supply through 10 mohm and sets cshunt = 5 fF and
trtol = 3. It changes no DC reading, and the readings of the procedure are DC. In the sign-off run
on a clean clone at d0d88fe the procedure still ran to the end at fast only: tt stopped at 42.4 us
and slow at 42.3 us.

Cause: a narrower look at the stops showed each one 3.4 to 4.2 ns into a 10 ns ramp of a tester
input, just before the pin's kit buffer switches its fan-out (clk drives 27 flip-flops). ngspice
had doubled its step after the ramp's breakpoint, Newton failed on the next step, and every retry
failed down to the minimum step. The HBT that the log names is only the first device of its kind
in the matrix; the analog side was at rest.

Fix: the tester's edges are 1 ns (tools/tester_pattern.tcl), which a tester gives as well, so the
buffer has switched before ngspice lengthens its step. With the 10 mohm feed, cshunt and trtol
unchanged, `signoff sim signoff/trema_ip.toml tester --corner C -j 1` ran to the end at all three
corners: entered 1, pad within 0.058 mV at tt, 0.240 mV at slow and 0.088 mV at fast, in 14, 15
and 17 CPU minutes. In the next clean CI run (0a4f22e), beside the macro's configuration, the run
at fast had not finished after signoff's default 30 minutes and was stopped; the bench now has
45 minutes, and in the clean CI run at 0bbb3b2 the three runs took 25, 26 and 32 minutes and gave
the same figures.

In a probe copy that entered test mode at 44.3 us, the measurement read entered = 0: its first
row held en = 2.5e-46 V against vdd = -6.7e-55 V, which a level taken as a fraction of the supply
calls a 1, so entry was set at 0 s and the real entry counted as leaving. The measurement
now reads a logic level only where the supply is within 90 % of its highest value in the run,
with known-answer cases of tiny first-row values of either sign in tests/test_measure.tcl.

testinputs stalled at slow, 105 C on the extraction
---------------------------------------------------

Once the cells were drawn, xschem wrote their devices in the order of the drawings, and the
matrix of every run was ordered anew. In the next sign-off run, testinputs at slow, 105 C crawled
from the start of the supply ramp (singular matrix at the base nodes of extracted HBT units, and
"the temperature limiting function received NaN") and was stopped by signoff after 30 minutes.
signoff writes each extracted npn13G2 without selft, so the kit's self-heating is on there. A copy
of the deck with selft = 0 on the 290 extracted units ran to the end in under 90 s, and the same
bench on the schematic met the row with 0.174 mV.

The row stands in signoff/pending with a reason that starts with "tool:", `make standin` holds the
schematic run to the row's 5 mV in CI, and the bench ends the stalled run at its time limit. A limit
of 5 minutes was tried, because the clean CI run at d0d88fe showed the stalled run holding a core
to the end of the group; in the next clean CI run (at 0a4f22e, with the tester's three runs beside
the macro's) it also cut off the run at tt, 105 C, whose row the pending key then hid. That run
alone (`signoff sim signoff/trema.toml testinputs --corner tt --at temp=105 -j 1`) met the row
with 0.081 mV in 4 min 38 s, and the other healthy runs took 145 to 181 s in the CI run, so the
limit became 15 minutes. In the clean CI run at 0bbb3b2 the run at tt, 105 C took 465 s, with the
cores oversubscribed. Since `make test` shares the cores out between the configurations, the limit
is 7 minutes: alone, the run at tt, 105 C took 3.5 minutes and every other healthy run under one.

In the clean CI run at 4a49908, with the balancing capacitor on nd2, the 70 kohm zero resistor and
the trim switches' well on r4top, the run at slow, 105 C ran to the end and met the row with
0.18 mV. The cause of the stall was not found, so nothing says that the change mended it rather
than moved the matrix again. signoff then noted that nothing failed under the pending row, so the
row and ``make standin`` were dropped; should the stall come back, the row fails CI and the
'tool:' row with its stand-in has to return.

The model's supply term as one zero and one pole
------------------------------------------------

The model used to pass supply changes through a gain and a zero, whose derivative term grows
without bound as an edge gets faster. A 1 us step of 0.12 V moved VREF by about 13.6 mV in the
model against 4.1 mV on the transistors at tt. The first replacement was a bounded first-order
transfer, a zero and a pole fitted to the magnitude and phase of the ac run from vdd to vref
(1 Hz to 10 MHz). On the transistors' step run at tt (model bench, 1.20 to 1.08 V in 1 us and
back) it gave a largest difference of 2.49 mV against the 1.5 mV of the row model_step. A probe
outside the project then searched the first-order response's two values directly in time against
the same step run: the best pair (a high-frequency gain of 0.036 and a pole at 33 kHz) still
left 1.50 mV, because VREF on the transistors dips for 1.7 us after the edge and then rings
through the loop's resonance near 70 kHz, which a single pole cannot follow.

The model now reaches the static value through a resonant pair, with a high-frequency gain and a
peak term, fitted to the same ac run (doc/model.rst). On the same step run at tt it gives 0.91 mV.

Supply levels as transients
---------------------------

The model bench first took its supply levels from one transient a temperature: a 10 us ramp to
1.32 V, 50 us of settling, then each further level 5 us later and 35 us long, with the mean of the
last 10 us of each. On the circuit it agreed with the operating points within 10 uV and took a
third of their time. With the planted fault startup_replica_copies applied, the run at -40 C
(tt) reported "the temperature limiting function received NaN" at an extracted HBT unit and had
not reached 20 us of simulated time after 5 minutes, so the fault's run would have held its core
to signoff's time limit. Each level is now its own operating point from the circuit's start-up
(optran), as in the drift bench and the model bench before, which ran with that fault at every
corner.

Tester's procedure that no test program could follow
----------------------------------------------------

The datasheet's procedure read VREF without first setting trim3..0, so an unprogrammed part
(0000) read 576.9 mV at tt, the formula gave 16, limited to 15, and the part ended at 621.4 mV,
outside 582 to 618 mV. Nothing read VREF again after the write. The key had to change 25 ns
after a falling edge, which a 50 MHz clock cannot give, the 50 us power-up wait covered only a
10 us ramp, and the step rule of the datasheet differed from that of doc/tmctl.rst. The bench
ran a fixed code of 1000 on the controller's netlist before placement (70 cells), without the
hold repair and the clock tree of the routed netlist (127 cells).

Fix: the procedure sets trim3..0 to 1000 before power-up, counts every wait from an edge that
the tester drives, gives a set-up of 10 ns and a hold of 4 ns for clock periods of 20 ns to
1 us, writes the code computed from the first reading and verifies it at the end. The bench runs
it on the routed netlist, with the code formed in the deck from the tester's own average of the
pad and driven through the trim pins' buffers, and the measurement recomputes the code from the
first reading and holds the verify reading to 2 mV of 600 mV (row tester_trim).

VREF spread above its budget
----------------------------

The sign-off's 40 mismatch samples give VREF a sigma of 4.07 mV on the extracted core, inside the
design budget of 4.2 mV. ``make spread`` over 200 samples gives 4.83 mV (standard error
0.24 mV), so the 40-sample draw was a low one and the circuit misses its budget and the 4 mV goal,
while it meets the 6 mV limit. The breakdown on the extracted core (doc/mismatch.rst) puts the
HBT array at its own budget (3.26 against 3.3 mV) and the amplifier over its budget: the input
pair and the first-stage load give 2.82 mV together against 1.8 mV.

Fix: not made yet. A larger first-stage load in trema_amp is the first place to gain, but every
larger load tried so far broke the start-up ("Input pair headroom and first-stage load: tried,
not kept" above), so it waits for a start-up that tolerates it.

Cheaper model bench runs that moved its figures
-----------------------------------------------

The model bench's ngspice runs were made cheaper to bring CI under 30 minutes, and each change
was checked against the bench's figures and parameter files. Three of them were dropped:

* KLU on the transients (start-up, steps, falls and test mode): the 1 mV/us fall at tt ran for
  over 5 CPU minutes instead of 42 s and was stopped. The transients keep ngspice's default
  solver.
* The ac run's operating point from a 40 us start-up instead of 100 us: the supply fit moved its
  peak from 72 to 77 kHz at tt and model_step from 0.91 to 1.09 mV. The ac run keeps 100 us.
* The supply levels' start-up held to 30 us: VREF came out 65 uV short at slow, -40 C, 1.08 V,
  where 40 us stays within 1.6 uV of 60 us (15 uV at slow, 105 C, 1.32 V). The levels run to
  40 us.

Supply rejection at 10 kHz: the first stage's supply current
-------------------------------------------------------------

At fast, 1.08 V, 105 C the psrr bench gave 40.30 dB, 43.84 dB at DC and falling above 1 kHz.
Probe copies of the bench (extracted core) split VREF's response into its part in phase with the
supply, 5.7 mV/V at every frequency, and a part in quadrature that grew with frequency, 5.6 mV/V
at 10 kHz. vg followed vdd with a quadrature error of 0.12 % at 10 kHz. The quadrature part moved
with the capacitance of the first stage's nodes to vss, and hardly with that to vdd, each 50 fF
added in a probe at fast: nd1 to vss +8.8 mV/V, nd2 to vss -5.8 mV/V, nd2 to ntail -5.6 mV/V,
nd1 to vdd +0.5 mV/V. Supply ripple thus drives a current into each node's capacitance to the
quiet side, the two currents do not reach nd2 equally, and the difference is an error current
that the loop suppresses only by its gain at 10 kHz (about 8 at fast). Doubling the whole
amplifier (tail, load, second stage) left the quadrature at 5.8 mV/V, because the error current
grows with the load devices as the pair's transconductance does. Doubling the tail alone moved
nd1 70 mV below nd2 (a systematic offset of the first stage), so VREF fell to 587.6 mV at fast
and its supply slope rose to 16.4 mV/V.

Fix: a 50 fF MIM capacitor from nd2 to vss in trema_amp. On the psrr bench (extracted core) the
quadrature at 10 kHz is now -0.06 mV/V at slow and +0.17 mV/V at fast, and the rows are 61.8,
43.96 and 44.28 dB at tt, slow and fast. The capacitor costs 0.6 deg of the loop's phase margin
at ff_cold_high (48.2 deg), because the second pole sees it multiplied by the ratio of vg's load
to Cc; the zero resistor RZ at 70 kohm in place of 51.8 kohm gives 50.5 deg there and leaves the
rejection as it was (43.90 and 44.29 dB at slow and fast).

Supply current into the trim switches
-------------------------------------

In the same probes each block took its supply from a source of its own, so that the supply could
be moved under one block at a time. trema_trim alone gave 0.69 mV/V at DC and 0.8 + 1.5j mV/V at
10 kHz at fast: the switch PMOS sat in an n-well on vdd, whose junctions couple the supply into
the taps and vref.

Fix: the switch PMOS are in an n-well on r4top, the top of the R4 string and above every tap.
VREF's supply slope from two operating points (1.078 and 1.082 V) fell from 5.64 to 5.12 mV/V at
fast. The PMOS now have no body bias at the taps, so they conduct better at slow, -40 C.

Supply rejection at DC: the mirror's output conductance
-------------------------------------------------------

With the quadrature gone, the row is set by the slope at DC: -5.7 mV/V at slow and +6.1 mV/V at
fast (the ac run at 1 Hz). Probes with a 0 V source in each mirror leg's drain split it by leg.
A rising supply raises the VSD of every leg; the loop holds leg B's current, so VREF follows the
R4 leg's output conductance against leg B's. At fast (105 C) the R4 leg sits at the lower VSD
(r4top 0.62 V against va 0.44 V) and adds +7.2 mV/V against -5.1 mV/V from leg B; at slow
(-40 C) va is near 0.8 V, leg B sits at 0.30 V and gives -16.6 mV/V against +5.9 mV/V from the
R4 leg. The rest comes from the start-up's replica, the amplifier and the bias leg (about
1 mV/V together at fast).

Tried, not kept:

- Legs A and B as three series devices of 15 um (two fingers) and the R4 leg as six of 30 um
  (three fingers), each at the same W/L: slopes 4.25 and -4.39 mV/V at fast and slow (from two
  operating points), but VREF moved by -7 mV, because the finger widths of the two legs no
  longer match.
- Legs A and B as four series devices of 20 um and the R4 leg as eight of 40 um (10 um fingers
  throughout): 45.0 and 49.1 dB at DC at fast and slow in the ac probe, but the operating points
  at 1.078 and 1.082 V lost the working state at slow. The gate area on vg grows fourfold, so the
  second stage and the start-up would have to be reworked with it.
- The loop's bandwidth (Cc 1.2 pF in place of 2.4 pF): 42.05 dB at 10 kHz at fast in the probe
  against 41.56 dB, with the phase margin to be recovered.

Legs A and B cannot take a cascode at slow, -40 C, where their headroom row stands at 161.5 mV
against 150 mV. The rows at 43 dB are met; the design target of 46 dB stays a stretch row.

Spread of the ac figure at DC
-----------------------------

In the probes the ac response at 1 Hz changed when a capacitor was added in places where it
cannot change a DC response: 5.74 mV/V at fast without it, 6.63 mV/V with 50 fF from nd2 to vss,
5.93 mV/V with 50 fF on vref, 5.73 mV/V with 1e-21 F on nd2; the operating points of those runs
agreed within 2.4 uV, and the slope from two operating points stayed at 5.64 mV/V. With rshunt
left out the same two decks gave 6.36 and 5.98 mV/V, and KLU and the sparse solver agreed. The
cause was not found. The psrr figure therefore spreads by up to about 1 mV/V (about 1.5 dB near
44 dB) with changes that leave the circuit as it is, and the 43 dB rows keep margin above the
specification's 40 dB for it.
