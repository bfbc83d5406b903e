# TREMA

TREMA is a 600 mV current-summing bandgap reference, built as an analog hard macro on IHP SG13G2
for a microcontroller's ADC and brown-out comparator. It runs from a 1.08 to 1.32 V core supply over
-40 to 105 C on the kit's 1.2 V MOS, with npn13G2 HBTs, rppd resistors and MIM capacitors. A
production test mode routes VREF and three core nodes through a buffer to a pad.

A PTAT current (VT ln 8 across R1, from a 1:8 npn13G2 pair of 25 and 200 unit devices) is summed
with a CTAT current (VBE across R2). A PMOS mirror copies the sum into R4, so

    VREF = (R4 / R2) (VBE + (R2 / R1) VT ln 8)

An error amplifier with an NMOS input pair holds the two HBT nodes equal. Because the kit draws the
area of every npn13G2 instance on its own, Q1 and Q2 are made of 225 separate unit devices in a
common-centroid array with a dummy ring, so that the HBT area spread averages out.

```
              vdd
               |
      +--------+---------+-----------+----------+
      |        |         |           |          |
   [ trema_mirror: legs A, B, R4, bias on vg ]  [ trema_startup ]
      |        |         |           |            replica HBT on va
      va       vb      r4top       ibias          pulls vg down
      |        |         |           |
   [ trema_core: Q1 x25 || R2A, R1 + Q2 x200 || R2B, R4 taps 0..15, input pair ]
      |        |         |                  nd1, nd2, ntail
      +---> [ trema_amp: two stages, Miller ] ---> vg, nbias
                         |
                    [ trema_trim ] -- trim[3:0] --> vref
   vref, va, vb, vq2 --> [ trema_mux ] --> [ trema_buffer ] --> pad
                           sel[1:0], test_en        nbias
```

## Ports of trema_analog

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core supply and ground |
| vref | output | 600 mV reference. Load: MOS gates and at most 5 pF, no DC current. A switched-capacitor ADC input needs its own buffer, because the node's source resistance is about 340 kohm |
| trim3..trim0 | input | Static trim code, 1000 untrimmed, one code about 0.5 % of VREF |
| test_en | input | Test mode: mux and buffer on |
| sel1, sel0 | input | Mux input: 0 vref, 1 va (VBE1), 2 vb, 3 vq2 (VBE2) |
| pad | output | Buffered test node, high impedance when test_en is low |

The IP trema adds the test-mode controller tmctl, which is not built yet.

## Set-up

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice, xschem, Tcl with tcllib, GNU make and
`signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make run` | The whole circuit at typical: VREF after a supply ramp, the drift sweep and the supply current |
| `make test` | Builds every schematic and netlist, runs the unit tests, then `signoff run` on every configuration in signoff/ |

## Design

Leaf cells are listed in cells/ as SPICE device lists (one block a file, with the reason for each
size beside the device). `tools/spice2sch.tcl` types each list out as an xschem schematic
(cells/*.sch, generated), and xschem netlists the schematics into build/. The two levels above
them are hand-written SPICE in spice/. Benches are plain ngspice decks in benches/, and
`benches/measure.tcl` turns the waveforms that they write into figures.

Rows that are not met yet, and parts that are not built yet, are listed with their reasons in
signoff/pending, which `make test` prints after the sign-off.

## Results

RESULTS_TABLE
