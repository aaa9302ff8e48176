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

The table lists each row of the specification with its figure from the
named run. All figures come from the schematic. Rows that the
specification states on an extracted layout are not signed off until
the core is drawn, and stand in `signoff/pending`.

RESULTS_TABLE

## 4 Use

A power-up readout at tt prints the 256-bit response of one mismatch
sample:

    make readout

The tests run the Python unit tests, then `signoff run` on every
configuration in `signoff/`, then print the minutes each bench took and
the pending list:

    make check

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
