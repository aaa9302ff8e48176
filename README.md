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

Every block is a hand-written SPICE subcircuit. The core, which holds
the array, its ring of erased dummy cells and the header's analog
devices, is drawn (`layout/core.py`), checked and extracted. A
real-number SystemVerilog model (`model/scrampkey_model.sv`) predicts
the read from block simulations, and a SystemVerilog sequencer
(`rtl/scrampkey_seq.sv`) powers the array up, reads the 256 bits and
shifts them out. The datasheet, `doc/datasheet.rst`, gives the pins,
the timing, every figure with the run that made it, and the runs made
outside the sign-off.

## 1 Block diagram

```
 VDD ──┬───────────────────────────────────────────────────┐
       │  EN ─► hdr_logic ─► header ◄─NB── hdr_bias        │
       │        (switch, Cm, pre-slew, clamp, ramp done)   │
       │             │ VDDA                                │
       │             ▼                                     │
 A[4:1] ─► rowdec ─► wldrv ─WL─► 16 x 16 6T array          │
       │                         + dummy ring (drawn core) │
 WLCLK, WE, A0, EN, DONE ─► ctrl  │ BL/BLB x 16, ring x 2  │
       │  PRE_N WLEN SAE WEN      ▼                        │
       │  SEL ERASE BLCLR WLS  precharge (x 18)            │
       │  RPRE_N RCLR          colmux 2:1 (x 8)            │
 D[7:0] ─► write_drv ───────► DL/DLB (x 8) ─► sense_amp ─► Q[7:0]
```

## 2 Use

A power-up readout at tt prints the 256-bit response of one mismatch
sample:

    make readout

The tests run the Python unit tests, then `signoff run` on every
configuration in `signoff/`, then print the core-minutes each bench took
and the pending list:

    make check

`make all` draws the core into `build/gds/core.gds` and types out the
array, the core's schematic, the top levels and the whole-macro decks
from their scripts. The runs outside the sign-off are make targets
(`board-ramp`, `energy-slow`, `ramp-200`, `offset-planted`,
`offset-complement`, `coupling-sensitivity`, `offset-neighbours`,
`array-powerup`, `key-reliability` and `done-crossings`), and the
datasheet gives their results.

## 3 Results

The table gives each row of the specification and the project's own
rows from the sign-off run of 152a699 (`.ci/run` on a clean clone,
SIGNOFF PASS core, SIGNOFF PASS scrampkey-crossings, SIGNOFF OPEN
scrampkey with only the listed reenable row failing). Rows that the specification states on the
extracted core run on the netlist that `signoff` extracts from `build/gds/core.gds`,
with the periphery on the schematic.

| Row            | Limit            | Figure                          | Where                        | Netlist   | Status |
|----------------|------------------|---------------------------------|------------------------------|-----------|--------|
| function_tt    | 0 bits           | 0 bits, droop 35.3 and 33.7 mV  | tt, 2 samples                | schematic | met |
| function       | 0 bits           | 0 bits, droop 25.9 to 42.5 mV, no cell near balance | 5 corners, 2 samples each    | schematic | met |
| far_cell_rw    | 0 bits           | 0 bits                          | 5 corners, 2 samples each    | extracted | met |
| access         | 8 ns or less     | 4.74 ns                         | ss_cold                      | extracted | met |
| ramp           | 20 to 200 ns     | 46.8 to 113.2 ns                | sf_hot to fs_cold            | extracted | met |
| ramp_monotonic | 5 mV or less     | 3.74 to 4.72 mV                 | ss_cold to tt                | extracted | met |
| offset         | -3 to 3 mV       | -0.25 mV at every point         | 5 corners, 20 and 200 ns ramps | extracted | met |
| psnm_hold      | 250 mV or more   | 517.9 mV                        | ss_hot, mean - 3 sigma of 40 | schematic | met |
| ones_fraction  | 0.3 to 0.7       | 0.438 to 0.484                  | 5 corners, 64 samples each   | schematic | met |
| energy         | 400 pJ or less   | 174.2 and 174.2 pJ              | tt, 2 samples                | schematic | met |
| energy_undecided (project) | 0 cells | 0 and 0                    | tt, 2 samples                | schematic | met |
| standby        | 5 nA (stretch)   | 2.78 nA                         | tt                           | schematic | met |
| undecided      | 5 % (stretch)    | 5.14 to 6.45 % (estimate from .noise) | 5 corners             | model     | not met, listed |
| model_access   | 15 % or less     | 0.84 to 2.18 %                  | 5 corners                    | model against extracted | met |
| model_split (project) | 7 or more | 219.3 and 226.1 sigma         | ss_cold, fs_cold             | model     | met |
| sense_reset (project) | 14 mV or less | 0.81 and 1.19 mV          | ss_cold, 2 samples           | extracted | met |
| reenable (project) | 0 bits       | 1, 0 (tt); 0, 1 (ss_cold)       | tt and ss_cold, 2 samples    | schematic | open, listed |
| reenable_written (project) | 0 cells | 0 in all four runs         | tt and ss_cold, 2 samples    | schematic | met |
| seq_bench      | 0 failures       | 0 of 1455 checks                | 5 model seeds                | RTL, model | met |
| seq_reset      | 0 outputs        | 0 unknown in 497 samples        | Icarus                       | RTL       | met |
| seq_setup, seq_hold | 0 ns or more | 3.688 ns (slow), 0.194 ns (fast) | 5 % derate                | routed layout | met |
| seq_route      | 0 violations     | 0                               | stock flow, sky130hd         | routed layout | met |
| coupling (core, project) | 100 % of 2 aF | 73.5 % (1.47 aF)       | one extraction               | extracted | met |
| done (crossings, project) | 500 ns or less | 143.1 to 162.2 ns   | ss, 1.6 V, low passives, -20 and 85 C, 2 samples | extracted | met |
| far_cell_rw (crossings, project) | 0 bits | 0 bits                 | ss, 1.6 V, low passives, -20 and 85 C, 2 samples | extracted | met |
| done_after_ready (crossings, project) | 0 ns or more | 7.10 ns  | ff, 1.95 V, -20 C, low passives, 20 ns end | extracted | met |

The five planted faults were caught. The run took 444.0 core-minutes
(63 minutes on this session's 8 cores, whose benches ran 1.4 to 3.2
times as long as on the machine of the run of 2b67957, 237.3) against
the 220 budgeted, so the budget stands in the pending list as
ci_budget. The VDDA droop and the ramp dip are over their design
budgets of 20 mV and 1 mV and are listed too, as is the ramp dip of
5.10 to 9.73 mV at the 1.95 V crossings outside the five corners.

## 4 Tools

The project needs ngspice 45 with the sky130A PDK under `$PDK_ROOT`,
Magic, Netgen and KLayout, Icarus Verilog 13, OpenROAD-flow-scripts
under `$FLOW_HOME` with OpenROAD and Yosys, Python 3.11 with the
packages of `requirements.txt`, and `signoff`, the sign-off command installed on the
project's machines. signoff runs the benches at every corner and
mismatch sample and holds each figure to the specification's limits.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending` with its reason.

## 5 Layout of the repository

| Folder        | Contents                                                  |
|---------------|-----------------------------------------------------------|
| spice/        | one subcircuit per block, the array, core and top levels  |
| layout/       | gdstk scripts of the bitcell, array, header and core      |
| benches/      | sign-off testbenches and their measurement scripts        |
| benches/blocks| block testbenches used while designing                    |
| benches/checks| runs outside the sign-off, as make targets                |
| benches/model, benches/seq | testbenches of the model and the sequencer   |
| model/        | real-number model of the macro                            |
| rtl/          | sequencer                                                 |
| flow/         | OpenROAD flow settings and constraints of the sequencer   |
| scrampkey/    | Python measurements (PSNM, ramp, energy, readout, coupling, noise, key statistics) and report readers |
| sizing/       | gm/ID and delay table generator                           |
| signoff/      | sign-off configurations, locked limits and pending list   |
| doc/          | datasheet, review table, failure log and plots            |
| tests/        | unit tests, their cases and the planted faults            |
