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
devices, is drawn (`layout/core.py`), checked and extracted. The
periphery stays on the schematic with junction areas and estimated wire
loads. A real-number SystemVerilog model (`model/scrampkey_model.sv`)
takes its parameters from block simulations at each corner and is held
to the extracted far-cell read, and a SystemVerilog sequencer
(`rtl/scrampkey_seq.sv`) powers the array up, reads the 256 bits and
shifts them out. The datasheet is `doc/datasheet.rst`.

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
while WLCLK is low, at least 2 ns before its rise. The first access
must wait for the header's ramp-done signal, which comes at most 259 ns
after the EN rise at the five corners (ramp bench, extracted core),
because the bitline precharge runs at full strength only from then on.
The sequencer waits 32 clocks.

## 3 Results

The figures below come from the sign-off run that `.ci/run` made on a
clean clone of commit ae6a829 (SIGNOFF OPEN, 49 minutes on 8 cores),
except where a paragraph names another run. The run before it, on
c45f61c, ended in SIGNOFF FAIL on ramp_monotonic at sf_hot (5.72 mV),
which the translated rows had raised (doc/failures.rst 7.4). The
datasheet (`doc/datasheet.rst`) gives the same figures with the model's
parameters at every corner.
Rows that the specification states on the extracted core run on the
netlist that `signoff` extracts from `build/gds/core.gds`, with the
periphery on the schematic. The whole-macro and cell rows run on the
schematic, as the specification states them.

| Row            | Limit            | Figure                          | Where                        | Netlist   | Status |
|----------------|------------------|---------------------------------|------------------------------|-----------|--------|
| function_tt    | 0 bits           | 0 bits, droop 15.5 and 15.8 mV  | tt, 2 samples                | schematic | met |
| psnm_hold      | 250 mV or more   | 517.9 mV                        | ss_hot, mean - 3 sigma of 40 | schematic | met |
| ones_fraction  | 0.3 to 0.7       | 0.453 to 0.516                  | 5 corners, 64 samples each   | schematic | met |
| energy         | 400 pJ or less   | 171.6 and 172.0 pJ              | tt, 2 samples                | schematic | met |
| energy_undecided (project) | 0 cells | 0 and 0                    | tt, 2 samples                | schematic | met |
| standby        | 5 nA (stretch)   | 2.81 nA                         | tt                           | schematic | met |
| function       | 0 bits           | 0 bits, droop 10.2 to 17.6 mV, no cell near balance | 5 corners, 2 samples each | schematic | met |
| far_cell_rw    | 0 bits           | 0 bits                          | 5 corners, 2 samples each    | extracted | met |
| access         | 8 ns or less     | 4.75 ns                         | ss_cold                      | extracted | met |
| ramp           | 20 to 200 ns     | 46.8 to 113.1 ns                | sf_hot to fs_cold            | extracted | met |
| ramp_monotonic | 5 mV or less     | 3.72 to 4.75 mV                 | ss_cold to sf_hot            | extracted | met |
| offset         | -3 to 3 mV       | -0.25 to +1.75 mV               | 5 corners, 20 and 200 ns ramps | extracted | met |
| coupling (core, project) | 100 % of 2 aF | 73.5 % (1.47 aF)       | one extraction               | extracted | met |
| reenable (project) | 0 bits       | 2, 1 (tt); 1, 0 (ss_cold)       | tt and ss_cold, 2 samples    | schematic | open, listed |
| reenable_written (project) | 0 cells | 0 in all four runs         | tt and ss_cold, 2 samples    | schematic | met |
| undecided      | 5 % (stretch)    | 5.14 to 6.45 % (estimate from .noise) | 5 corners             | model     | not met, listed |
| model_access   | 15 % or less     | 0.02 to 1.08 %                  | 5 corners                    | model against extracted | met |
| seq_bench      | 0 failures       | 0 of 910 checks                 | 5 model seeds                | RTL, model | met |
| seq_reset      | 0 outputs        | 0 unknown in 497 samples        | Icarus                       | RTL       | met |
| seq_setup, seq_hold | 0 ns or more | 3.688 ns (slow), 0.195 ns (fast) | 5 % derate                | routed layout | met |
| seq_route      | 0 violations     | 0                               | stock flow, sky130hd         | routed layout | met |

The whole-macro decks step on a 0.2 ns breakpoint grid from the EN
rise until DONE, a largest step of about 0.106 ns, without device
bypass until DONE (doc/failures.rst 7.3). No cell of any macro or
energy run lies within 0.2 V of balance at the first access, energy
draws 29.4 and 30.8 nA once the ramp is done, and the macro droop of
10.2 to 17.6 mV is a write's. With a 1 ns step and bypass, one energy
sample had held a cell at balance that drew 13.9 uA (180.4 pJ) and one
macro run a VDDA 27 mV under VDD before its first write. The energy
figures rose from 166 to 172 pJ with the drawn bitline and wordline
wires now in the array schematic (10.3 and 26.8 fF against 9 and
7 fF). The readout at the lowest clock, 10 MHz, takes 166.3 pJ in both
mismatch samples of `make energy-slow` (tt, schematic, run on b2d6953's
decks, before the bias change of failures 5.8 and the grid), with 25 to
27 nA drawn once the ramp is done. At the 200 ns end
of the ramp window (islew 0.3213, tt, extracted core, `make ramp-200`
run before the rows were translated) the ramp is 199.6 ns, t_ready
284.8 ns against the 500 ns budget, the dip 3.57 mV, and DONE comes at
417.4 ns, inside the sequencer's 640 ns wait.

The reenable row stays open. Its bench prints each differing cell's
Q - QB at VDDA = VDD/2 in both power-ups: three of the four cells that
differed in the run of ae6a829 held the first power-up's sign at half
the supply in the second power-up too (-5.4 then -6.2 mV, -15.1 then
-15.4 mV, -3.8 then -3.9 mV) and were turned later in the ramp, and the
mean move of all cells towards the written complement there is -3.5 to
+0.05 mV, so no residue of the written state shows.

The offset row is the threshold shift at which the nominal cell (row
15, column 14) flips, with every other cell given a seeded stand-in
spread; the search ends on a 0.5 mV bracket. The starve reference
carries 5.6 uA into a four-finger mirror diode, so NB settles before
the clamp lets go and the 20 ns end of the ramp window is set up at
every corner (islew 3.2 at sf_hot to 11.0 at ss_cold, against 24 at
the kit's longest diode; doc/failures.rst 5.8). Each corner's
calibration starts from its own ramp fit, so it settles in one run.
The figures lie between -0.25 and +0.25 mV except at ss_cold, 200 ns
end, with +1.75 mV, where the cell is within 0.2 mV of balance at half
the supply and decides later in the ramp (see offset_neighbours below).
The runs before the rows were translated (`make offset-planted`,
`offset-complement`, `coupling-sensitivity`) are not repeated on this
version: on the mirrored rows the planted +5 mV on the QB-side pull-up
moved the offset by -4.94 mV, and the schematic gave 0.25 mV per aF of
extra coupling from Q to VDDA.

The drawn core is shown below (`doc/core_layout.png`, rendered by
`scripts/plot_layout.py` from `build/gds/core.gds`). It has no DRC error
under the kit's KLayout deck and Magic, matches its schematic in LVS
and meets its coupling row (`signoff run signoff/core.toml`, SIGNOFF
PASS on 8549c30 and in the run of this section). Rows are placed by
translation and columns mirrored in x, so a storage node faces the
taps and supply contacts of the next row rather than another cell's
storage node, and each cell carries its own bitline contact and taps.
A VSS poly line on every row edge, supply bars on li1 and met1 along
the tap bands and the wordline poly up the column edge shield the rest.
The worst Q/QB imbalance is 1.47 aF, 73.5 % of the 2 aF budget, from Q
to the x neighbour's Q. The mirrored rows gave 26.93 aF, and the cell
grew from 4.51 x 1.64 um to 4.85 x 2.19 um (doc/failures.rst 7.1).

The runs below were made with `signoff sim` outside the sign-off,
before the change on the core of 1501cfb and after it on the core of
8549c30 (extracted core, schematic periphery). `make offset-neighbours`
runs the offset search at 0.25 mV resolution with the seeded stand-in
spread, and with the four nearest neighbours forced to one sigma of
the cell's offset spread (90.7 mV at tt, 85.1 mV at ss_cold, from the
undecided bench of the sign-off run of d892d12). Each neighbour is
forced on the pull-up whose node lifts the nominal Q against QB through
the extracted capacitance, favouring that node high (+) or low (-). The
offsets in mV are:

| Corner, ramp end | Seeded, before | +1 sigma, before | -1 sigma, before | Seeded, after | +1 sigma, after | -1 sigma, after |
|------------------|----------------|------------------|------------------|---------------|-----------------|-----------------|
| tt, 20 ns        | -0.63          | +9.41            | -4.63            | -0.13         | +0.13           | -0.13           |
| tt, 200 ns       | -0.88          | +8.09            | -4.38            | +0.13         | +0.38           | -0.13           |
| ss_cold, 20 ns   | -1.38          | +9.59            | -5.38            | -0.13         | +0.13           | -0.13           |
| ss_cold, 200 ns  | -0.88          | +7.88            | -1.63            | -2.13         | -1.63           | -0.13           |

Before the change the neighbours lifted the nominal Q by 43.7 aF (the
cell below and the ring cell above) and 13.9 aF (each x neighbour);
after it by 0, 0, 1.47 and 1.47 aF. At ss_cold, 200 ns end, the forced
figures lie 0.5 and 2.0 mV from the seeded one, in the order opposite to
the neighbours' push, with the nominal cell within 0.2 mV of balance at
half the supply in every trial; that point is listed in the pending
list as offset_neighbours, its cause not traced.

`make array-powerup` powers up the whole extracted core at 16 mismatch
samples at tt, with the kit's mismatch and a largest step of 0.1 ns
until every cell has decided:

| Figure                              | Before          | After           |
|-------------------------------------|-----------------|-----------------|
| Ones fraction of the 16 keys        | 0.422 to 0.563  | 0.441 to 0.578  |
| Mean ones fraction                  | 0.496           | 0.507           |
| Correlation of adjacent bits, rows  | +0.032          | -0.029          |
| Correlation of adjacent bits, columns | +0.040        | +0.004          |
| Mean fractional Hamming distance    | 0.498           | 0.498           |

With 16 keys of 256 bits each correlation has a standard error of
about 0.016, so the figures before lie about two standard errors above
zero and those after within two of it.

![Drawn core: array with its ring on the left, header on the right](doc/core_layout.png)

The ramp at the five corners (extracted core), a hold butterfly
(schematic), the ones fraction by corner (schematic) and the far-cell
access by corner, the real-number model beside the extracted core of
the model bench, are plotted below by `scripts/plot_curves.py` from the
sign-off run of ae6a829.

![Array supply ramp at the five corners](doc/ramp.png)

![Hold butterfly at ss_hot](doc/butterfly.png)

![Ones fraction by corner](doc/ones.png)

![Far-cell access by corner, model beside extracted](doc/access.png)

The model takes every parameter from block simulations at its corner:
a read of row 15 on the blocks with the extracted wire loads of its
wordline and bitlines, the cell's offset spread from 200 mismatched
copies, its noise from .noise at the symmetric point, and its
systematic offset from the nominal cell's extracted coupling to VDDA
at both ramp ends. Against the far-cell read on the extracted core its
access is 0.02 to 1.08 % off at the five corners. The undecided row is
an estimate from .noise: 85 to 92 mV of offset spread against 1.9 to
2.4 mV of integrated noise gives 5.1 to 6.4 % of cells within three
times the noise, over the stretch limit of 5 % (doc/failures.rst 6.4).

The sequencer meets its bench, reset test and flow rows. Routed on
sky130hd by the stock OpenROAD flow, it has 335 cells, 3.69 ns of setup
slack at the slow corner and 0.195 ns of hold slack at the fast corner
with a 5 % derate, and no DRC or antenna violation.

## 4 Use

A power-up readout at tt prints the 256-bit response of one mismatch
sample:

    make readout

The tests run the Python unit tests, then `signoff run` on every
configuration in `signoff/`, then print the core-minutes each bench took
and the pending list:

    make check

`make gds` draws the core into `build/gds/core.gds`. `make netlists` and
`make benches` type out the array, the core's schematic, the top levels
and the whole-macro decks from their scripts, and `make tables` writes
the gm/ID and delay tables that the devices were sized from into
`build/tables`. The runs outside the sign-off are make targets:
`board-ramp`, `energy-slow`, `ramp-200`, `offset-planted`,
`offset-complement`, `coupling-sensitivity`, `offset-neighbours` and
`array-powerup`. The last two are described with their results in
section 3; `array-powerup` runs two samples at a time.

The whole check took 345.9 core-minutes in the run of ae6a829 (49
minutes on 8 cores, part of it shared with two runs outside CI),
within the 380 that the plan sets; the run of d892d12 took 303.8. In
the run of ae6a829: macro 175, offset 36, ones 35, reenable 27, far_rw
23, energy 14, model 12, ramp 6, seq_flow 2, undecided 2, the planted
faults 11 and the rest under 3. The macro bench's grid from the EN rise
until DONE costs about 7 % of a run alone (26.3 against 24.5 minutes for both samples at
tt); the rest of its rise over 134 and that of ones over 25 were not
traced to a cause. macro, ones, far_rw, energy and ramp are over their
own lines of the plan's table (150, 25, 20, 12 and 5). A run of this
size pinned to 2 cores would not fit the 120-minute limit (178 minutes
for 347.5 core-minutes earlier). The macro bench, 10 runs of 128 read
and write cycles, is the largest part (doc/failures.rst 5.14).

## 5 Tools

The project needs ngspice 45 with the sky130A PDK under `$PDK_ROOT`,
Magic, Netgen and KLayout, Icarus Verilog 13, OpenROAD-flow-scripts
under `$FLOW_HOME` with OpenROAD and Yosys, Python 3.11 with the
packages of `requirements.txt`, and `signoff`, the sign-off command installed on the
project's machines. signoff runs the benches at every corner and
mismatch sample and holds each figure to the specification's limits.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending` with its reason.

## 6 Layout of the repository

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
