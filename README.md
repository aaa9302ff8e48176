# scrampkey

scrampkey is a 256-bit SRAM physical unclonable function (PUF) macro for
the SkyWater SKY130 process (sky130A, 1.8 V devices). Its key is the
power-up state of a 16 x 16 array of point-symmetric 6T cells. The array
sits on its own rail, VDDA, which a slew-controlled PMOS header ramps
from the chip supply in 20 to 200 ns whatever the board does, so every
cell decides under the same clean ramp and its value follows its own
mismatch. The periphery is a small SRAM on VDD: a row decoder with
wordline drivers, bitline precharge, a two-to-one CMOS column mux, eight
StrongARM sense amplifiers with output latches, write drivers and a
self-timed control block.

The macro is a first cut on transistors. Every block is a hand-written
SPICE subcircuit simulated on the schematic with junction areas and
estimated wire loads. The array is not drawn yet, and the real-number
model, the sequencer and the datasheet are still to come.

## 1 Block diagram

```
 VDD ──┬───────────────────────────────────────────────────┐
       │  EN ─► header ◄─NB── hdr_bias ◄─ BEN              │
       │        (switch, Cm, pre-slew, clamp, ramp done)   │
       │             │ VDDA                                │
       │             ▼                                     │
 A[4:1] ─► rowdec ─► wldrv ─WL─► 16 x 16 6T array          │
       │                         + dummy ring              │
 WLCLK, WE, A0, EN ─► ctrl        │ BL/BLB x 16            │
       │  PRE_N WLEN SAE WEN      ▼                        │
       │  SEL ERASE BLCLR     precharge (x 16)             │
       │                      colmux 2:1 (x 8)             │
 D[7:0] ─► write_drv ───────► DL/DLB (x 8) ─► sense_amp ─► Q[7:0]
```

## 2 Pins

The macro has one supply and CMOS-level inputs.

| Pin    | Direction | Function                                                   |
|--------|-----------|------------------------------------------------------------|
| VDD    | in        | supply, 1.6 to 1.95 V                                      |
| VSS    | in        | ground                                                     |
| EN     | in        | high: ramp VDDA and hold it; low: cut bias, clamp, erase   |
| WLCLK  | in        | high: wordline on, precharge off; low: precharge           |
| A[4:0] | in        | A[4:1] row, A[0] column half                               |
| WE     | in        | high with WLCLK: write D                                   |
| D[7:0] | in        | write data                                                 |
| Q[7:0] | out       | read data, held until the next read                        |

Bit i of a word is column 2i + A0. EN must stay low for at least 200 ns
(t_off) between power-ups and while VDD ramps. A, WE and D change only
while WLCLK is low, at least 2 ns before its rise.

## 3 Results

The figures below come from `signoff run signoff/scrampkey.toml` on this
tree, as `.ci/run` runs it, and every one is from the schematic. Rows
that the specification states on an extracted layout are met on the
schematic only and stand open in `signoff/pending` until the core is
drawn.

| Row            | Limit            | Figure                          | Where                        | Netlist   | Status |
|----------------|------------------|---------------------------------|------------------------------|-----------|--------|
| function_tt    | 0 bits           | 0 bits                          | tt, 2 samples                | schematic | met |
| function       | 0 bits           | 0 bits                          | 5 corners, 2 samples each    | schematic | met |
| far_cell_rw    | 0 bits           | 0 bits                          | 5 corners, 2 samples each    | schematic | open, needs extraction |
| access         | 8 ns or less     | 4.75 ns                         | ss_cold                      | schematic | open, needs extraction |
| ramp           | 20 to 200 ns     | 47.6 to 89.3 ns                 | sf_hot to ss_cold            | schematic | met |
| ramp_monotonic | 5 mV or less     | 0.62 mV                         | sf_hot (worst)               | schematic | met |
| offset         | -3 to 3 mV       | -0.16 to 0.16 mV (0.31 mV steps) | 5 corners, 20 and 200 ns ramps | schematic | open, needs extraction |
| psnm_hold      | 250 mV or more   | 518 mV                          | ss_hot, mean - 3 sigma of 40 | schematic | met |
| ones_fraction  | 0.3 to 0.7       | 0.42 to 0.56                    | 5 corners, 64 samples each   | schematic | met |
| energy         | 400 pJ or less   | 150 pJ                          | tt, 2 samples                | schematic | met |
| standby        | 5 nA (stretch)   | 2.43 nA                         | tt                           | schematic | met |
| undecided      | 5 % (stretch)    | not built                       |                              | model     | open |
| model_access   | 15 % or less     | not built                       |                              | model     | open |
| seq_bench, seq_reset, seq_setup, seq_hold, seq_route | see limits | not built |          | RTL, layout | open |
| reenable (project) | 0 bits       | 1 to 4 bits (tt), 5 to 8 (ss_cold) | tt and ss_cold, 2 samples    | schematic | open, listed |

The energy row counts one power-up and a readout paced at 50 MHz. Once
the ramp is done the header cuts its bias, and the macro then draws
28.5 nA at tt (energy bench, schematic), so by that current a readout
stays under 400 pJ down to a sequencer clock of about 60 kHz. This is
an estimate from the idle current and has not been run at that clock.

The ramp at the five corners and a hold butterfly, both from the same
run, are plotted below.

![Array supply ramp at the five corners](doc/ramp.png)

![Hold butterfly at ss_hot](doc/butterfly.png)

The reenable row is the project's own: two power-ups of one sample,
with the complement written between them and EN low for 200 ns, must
give the same 256 bits. They differ in 1 to 8 bits. The second ramp
runs about 0.3 ns ahead of the first at mid-ramp, which points at a
header node that does not return fully within t_off, and only cells
within about 1 mV of balance settle the other way. The row stays open.

## 4 Use

A power-up readout at tt prints the 256-bit response of one mismatch
sample:

    make readout

The tests run the Python unit tests, then `signoff run` on every
configuration in `signoff/`, then print the core-minutes each bench took
and the pending list:

    make check

On 8 cores the whole check took 70 minutes of wall time and 440
core-minutes, over the 30 minutes aimed at. The macro bench (200
core-minutes) and the reenable bench (126) take most of it.

`make netlists` and `make benches` type out the array, the top level
and the whole-macro decks from their scripts, and `make tables` writes
the gm/ID and delay tables that the devices were sized from into
`build/tables`.

## 5 Tools

The project needs ngspice 45 with the sky130A PDK under `$PDK_ROOT`,
Python 3.11 with the packages of `requirements.txt`, and `signoff`, the
sign-off command installed on the project's machines. signoff runs the
benches at every corner and mismatch sample and holds each figure to
the specification's limits. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason.

## 6 Layout of the repository

| Folder        | Contents                                                  |
|---------------|-----------------------------------------------------------|
| spice/        | one subcircuit per block, the array and the top level     |
| benches/      | sign-off testbenches and their measurement script         |
| benches/blocks| block testbenches used while designing                    |
| scrampkey/    | Python measurements (PSNM, ramp, energy, readout)         |
| sizing/       | gm/ID and delay table generator                           |
| signoff/      | sign-off configuration, locked limits and pending list    |
| doc/          | review table and failure log                              |
| tests/        | unit tests and their cases                                |
