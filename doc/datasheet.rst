=======================================================================
datasheet.rst   scrampkey 256-bit SRAM PUF macro, SKY130
=======================================================================

1. Description
==============

scrampkey is a 256-bit SRAM physical unclonable function for the
SkyWater SKY130 process (sky130A, 1.8 V devices). Its key is the
power-up state of a 16 x 16 array of point-symmetric 6T cells drawn
under the ordinary logic rules. The array has its own rail, VDDA, which
a slew-controlled PMOS header ramps from the chip supply in 20 to 200 ns
whatever the board does, so each cell decides under the same clean ramp
and its value follows its own device mismatch. The periphery is a small
SRAM on VDD: row decoder and wordline drivers, bitline precharge, a
two-to-one CMOS column mux, eight StrongARM sense amplifiers with
output latches, write drivers and a self-timed control block. A
synthesisable sequencer powers the array up, reads the 256 bits and
shifts them out, and a real-number model stands in for the macro in
logic simulation.

Every figure below names the run that made it and whether it comes
from the schematic, from the extracted core or from the model. Unless
a figure names another run, it comes from the sign-off run of commit
ae6a829 (``.ci/run`` on a clean clone, ``signoff run
signoff/scrampkey.toml``, SIGNOFF OPEN).

2. Block diagram
================

The core (array, dummy ring and the header's analog devices) is drawn
and extracted. The periphery, the header's logic and its bias are
schematic leaves.

::

   VDD ──┬──────────────────────────────────────────────────┐
         │  EN ─► hdr_logic ─► header ◄─NB── hdr_bias       │
         │        (switch, Cm, pre-slew, clamp, ramp done)  │
         │             │ VDDA                               │
         │             ▼                                    │
   A[4:1] ─► rowdec ─► wldrv ─WL─► 16 x 16 6T array         │
         │                         + dummy ring (drawn core)│
   WLCLK, WE, A0, EN, DONE ─► ctrl  │ BL/BLB x 16, ring x 2 │
         │  PRE_N WLEN SAE WEN      ▼                       │
         │  SEL ERASE BLCLR WLS  precharge (x 18)           │
         │  RPRE_N RCLR          colmux 2:1 (x 8)           │
   D[7:0] ─► write_drv ───────► DL/DLB (x 8) ─► sense_amp ─► Q[7:0]

   clk, rst_n, START ─► scrampkey_seq ─► EN, WLCLK, A, WE, D
                              ▲  └──────► SOUT, SOUT_VALID, DONE
                              └── Q[7:0]

3. Pins
=======

The macro has one supply and CMOS-level inputs, driven by the
sequencer's standard cells.

========  =========  ==========================================================
Pin       Direction  Function
========  =========  ==========================================================
VDD       in         supply, 1.6 to 1.95 V
VSS       in         ground
EN        in         high: ramp VDDA and hold it; low: cut bias, clamp, erase
WLCLK     in         high: wordline on, precharge off; low: precharge
A[4:0]    in         A[4:1] row, A[0] column half
WE        in         high at the WLCLK rise: write D
D[7:0]    in         write data
Q[7:0]    out        read data, held until the next read
========  =========  ==========================================================

Bit i of a word is column 2i + A[0]. Key bit 8a + i is bit i of the
word at address a.

The sequencer has the pins below.

=================  =========  =================================================
Pin                Direction  Function
=================  =========  =================================================
clk                in         clock, up to 50 MHz
rst_n              in         asynchronous reset, active low
START              in         starts a power-up and readout
Q[7:0]             in         macro read data
EN, WLCLK, A[4:0]  out        macro controls
WE, D[7:0]         out        held low, the sequencer only reads
SOUT               out        key bit, address 0 bit 0 first
SOUT_VALID         out        high while SOUT carries a key bit
DONE               out        readout finished and array erased
=================  =========  =================================================

4. Operation and timing
=======================

4.1 Power-up
------------

While EN is low every wordline is high and every bitline is held at
VSS, so both storage nodes of each cell are emptied through the access
devices, and the header's clamp holds VDDA at VSS. When EN rises the
wordlines fall first. A pre-slew then takes the header's gate to the
edge of conduction while the clamp still holds VDDA, and only then
does the clamp release and the starve current start the Miller ramp.
VDDA rises in 46 to 113 ns (10 to 90 %) at the five corners and the
cells decide during the ramp. The header then latches "ramp done",
holds its gate at VSS and cuts the bias branch.

4.2 Readout
-----------

The first WLCLK may rise t_ready after EN, the time until VDDA is within
1 % of VDD. A read is one WLCLK pulse with WE low. The wordline opens
while WLCLK is high, the self-timed SAE fires the sense amplifiers once
the bitlines have split, and Q follows and holds until the next read.
A write is the same pulse with WE high. The bitlines are precharged
while WLCLK is low.

4.3 Power-down
--------------

EN low erases the array. It must stay low for at least t_off before the
next power-up and while VDD ramps, because a stored level that is not
erased would return as the next key.

4.4 Timing
----------

The macro's timing is given in the table below. The limits are the
ones that the testbenches and the model hold the pins to.

=====================================  ===========  =============================================
Parameter                              Value        Source
=====================================  ===========  =============================================
Cycle, WLCLK high                      20, 10 ns    every whole-macro bench
A, WE, D setup before the WLCLK rise   2 ns min     model violation check
A, WE, D hold after the WLCLK fall     8 ns min     model violation check
Access, WLCLK rise to Q, ss_cold       8 ns max     access row: 4.75 ns, extracted core
t_ready, EN rise to VDDA within 1 %    500 ns max   ramp bench: 81.3 to 185.0 ns, extracted core
t_off, EN low before the next EN rise  200 ns min   reenable bench
=====================================  ===========  =============================================

The sequencer raises EN on START, waits 32 clocks (the first WLCLK
rises 660 ns after EN at 50 MHz), reads the 32 words in order, one
every 8 clocks, and shifts each word out on SOUT while the next is
addressed. A changes midway between two WLCLK pulses, with 70 ns of
hold and 80 ns of setup. After the last bit it drops EN, keeps it low
for 12 clocks (at least 240 ns) and raises DONE. Its asynchronous reset
holds EN low and enters the same wait, and START is taken only after
it. A readout from START to DONE takes about 6.0 us at 50 MHz.

5. Electrical characteristics
=============================

The table below gives every row of the specification and the
project's own rows, with the sign-off run's figure. Limits are the
specification's. "Extracted" runs use the netlist that sign-off
extracts from the drawn core, with the periphery on the schematic.
Where a row runs several samples or corners, the figure gives the
range.

.. list-table::
   :header-rows: 1
   :widths: 17 13 26 18 12 14

   * - Row
     - Limit
     - Figure
     - Corners, samples
     - Netlist
     - Status
   * - function_tt
     - 0 bits
     - 0 bits, VDDA droop 15.5 and 15.8 mV
     - tt, 2
     - schematic
     - met
   * - function
     - 0 bits
     - 0 bits, droop 10.2 to 17.6 mV, no cell within 0.2 V of balance
     - 5 corners, 2 each
     - schematic
     - met
   * - far_cell_rw
     - 0 bits
     - 0 bits, write slack 9.58 to 9.81 ns
     - 5 corners, 2 each
     - extracted
     - met
   * - access
     - 8 ns max
     - 4.75 ns
     - ss_cold
     - extracted
     - met
   * - ramp
     - 20 to 200 ns
     - 46.8 (sf_hot) to 113.1 ns (fs_cold)
     - 5 corners
     - extracted
     - met
   * - ramp_monotonic
     - 5 mV max
     - 3.72 to 4.75 mV
     - 5 corners
     - extracted
     - met
   * - offset
     - -3 to 3 mV
     - -0.25 to +1.75 mV
     - 5 corners, 20 and 200 ns ramps
     - extracted
     - met
   * - psnm_hold
     - 250 mV min
     - PSNM_noise mean - 3 sigma 517.9 mV
     - ss_hot, 40
     - schematic
     - met
   * - ones_fraction
     - 0.3 to 0.7
     - 0.453 (ss_hot) to 0.516 (sf_hot)
     - 5 corners, 64 each
     - schematic
     - met
   * - energy
     - 400 pJ max
     - 171.6 and 172.0 pJ, 30.8 and 29.4 nA after the ramp
     - tt, 2
     - schematic
     - met
   * - energy_undecided (project)
     - 0 cells
     - 0 and 0 cells within 0.2 V of balance at the first access
     - tt, 2
     - schematic
     - met
   * - standby (stretch)
     - 5 nA max
     - 2.81 nA
     - tt
     - schematic
     - met
   * - undecided (stretch)
     - 5 % max
     - 5.14 to 6.45 % (estimate)
     - 5 corners
     - model
     - not met
   * - model_access
     - 15 % max
     - 0.02 to 1.08 %
     - 5 corners
     - model
     - met
   * - seq_bench
     - 0 failures
     - 0 of 910 checks
     - 5 model seeds
     - model, RTL
     - met
   * - seq_reset
     - 0 outputs
     - 0 unknown in 497 samples
     - Icarus
     - RTL
     - met
   * - seq_setup
     - 0 ns min
     - 3.688 ns (slow corner)
     - slow and fast, 5 % derate
     - routed layout
     - met
   * - seq_hold
     - 0 ns min
     - 0.195 ns (fast corner)
     - slow and fast, 5 % derate
     - routed layout
     - met
   * - seq_route
     - 0 violations
     - 0 (DRC 0, antenna 0)
     - one route
     - routed layout
     - met
   * - reenable (project)
     - 0 bits
     - 2 and 1 bits at tt, 1 and 0 at ss_cold
     - tt and ss_cold, 2 each
     - schematic
     - not met
   * - reenable_written (project)
     - 0 cells
     - 0 cells in all four runs
     - tt and ss_cold, 2 each
     - schematic
     - met
   * - coupling (core, project)
     - 100 % of 2 aF
     - 73.5 % (1.47 aF)
     - one extraction
     - extracted
     - met

The whole-macro decks step at about a 400th of the fastest ramp from
the EN rise until DONE, so no cell is left at its balance point by the
simulation: the macro droop is a write's, and the supply current after
the ramp is the leakage of the array and periphery.

The figures of the whole read path at each corner come from the model
bench, which reads the far cell of each mux half on the extracted core
and builds the model's parameters from the blocks. They are listed
below. The access column is the extracted read of the model bench,
which stops after the first two reads that move Q7; the access row
runs the whole far-cell sequence and gives 4.75 ns at ss_cold.

=========  ========  =========  ===========  ============  ===========  ==========
Corner     t_wl      t_sae      I_read       C_BL          Model        Extracted
=========  ========  =========  ===========  ============  ===========  ==========
tt         0.78 ns   2.66 ns    89.0 uA      45.4 fF       3.11 ns      3.08 ns
ss_cold    1.15 ns   4.02 ns    59.0 uA      46.4 fF       4.77 ns      4.73 ns
ss_hot     1.12 ns   4.17 ns    52.8 uA      43.1 fF       4.89 ns      4.89 ns
fs_cold    0.95 ns   3.19 ns    64.5 uA      43.3 fF       3.81 ns      3.77 ns
sf_hot     0.72 ns   2.51 ns    102.8 uA     46.3 fF       2.90 ns      2.89 ns
=========  ========  =========  ===========  ============  ===========  ==========

.. image:: access.png
   :alt: Far-cell read access by corner, model beside the extracted core

6. Start-up statistics
======================

Each cell's power-up value is set by the mismatch of its four latch
devices. Over 64 mismatch power-ups of a cell with its row and column
loads (ones bench, schematic) the fraction of ones lies between 0.453
and 0.516 at the five corners.

.. image:: ones.png
   :alt: Fraction of ones by corner

The systematic offset of the nominal cell (row 15, column 14), the
pull-up threshold shift at which it flips with its extracted row and
column loads, lies between -0.25 and +1.75 mV at the five corners and both
ends of the ramp window (offset bench, extracted core). Rows are placed
by translation, so no storage node faces another cell's storage node:
the four nearest neighbours lift the nominal Q against QB by 0, 0, 1.47
and 1.47 aF. With those neighbours forced to one sigma of the offset
spread either way, the offset moves by no more than 0.25 mV at tt and at
the 20 ns end at ss_cold, against +9.4 and -5.4 mV on the mirrored rows
that the core had before (make offset-neighbours, section 10); at
the 200 ns end at ss_cold the forced runs lie 0.5 and 2.0 mV from the
seeded one, a point still open (section 9).

Over 16 mismatch power-ups of the whole extracted core at tt (make
array-powerup) the keys hold 44.1 to 57.8 % ones, adjacent bits
correlate by -0.029 along rows and +0.004 along columns, against a
standard error of about 0.016, and two keys differ in 49.8 % of their
bits on average.

The undecided estimate is the share of cells whose offset lies within
three times the integrated noise. It is an estimate from .noise, not a
count of flips: the offset spread comes from 200 cells with the kit's
mismatch at the VDDA where a cell near balance decides, and the noise
from .noise of the nominal cell at its symmetric point, forced by
.nodeset and checked to 1 uV, referred to the Q-side pull-up and
integrated up to a quarter of the positive pole's frequency.

=========  ==============  ============  ========  =============
Corner     Decision VDDA   Offset sigma  Noise     Undecided
=========  ==============  ============  ========  =============
tt         1.141 V         90.7 mV       2.17 mV   5.72 %
ss_cold    1.394 V         85.1 mV       1.87 mV   5.26 %
ss_hot     1.058 V         89.2 mV       2.38 mV   6.39 %
fs_cold    1.170 V         91.8 mV       1.97 mV   5.14 %
sf_hot     1.065 V         88.8 mV       2.39 mV   6.45 %
=========  ==============  ============  ========  =============

The cell is minimum size for the largest spread, and both the spread
and the noise scale with one over the square root of its area, so the
stretch row stays over its 5 %.

The hold butterfly of one mismatch sample at ss_hot (psnm bench,
schematic) is shown below. Over 40 samples PSNM_noise has a mean minus
three sigma of 517.9 mV.

.. image:: butterfly.png
   :alt: Hold butterfly at ss_hot

7. Layout
=========

The core (array, dummy ring and the header's analog devices) is one
leaf cell drawn by ``layout/core.py``. It measures 146.6 x 49.4 um,
7246 um2 (``build/gds/core.gds``). The cell is 4.85 x 2.19 um,
point-symmetric about its centre. Rows are placed by translation and
columns mirrored in x, so a storage node faces the taps and supply
contacts of the next row, each cell has its own bitline contact and
taps, and the surroundings of every cell are point-symmetric about its
centre too. A VSS poly line runs along every row edge, supply bars on
li1 and met1 along the tap bands, and the wordline poly runs up the
column edge between the gate ends of mirrored neighbours. The core
passes the kit's KLayout DRC deck and Magic's DRC with no error,
matches its schematic in LVS through Magic and netgen and meets its
coupling row with a worst Q/QB imbalance of 1.47 aF, 73.5 % of the
2 aF budget (``signoff run signoff/core.toml`` in the same CI run). The
extracted wires are 26.8 fF for a row wordline, 60.1 fF for WLR and
10.3 fF for a bitline, and the array schematic carries the same values.
The ramp at the five corners on the extracted core is shown after the
layout.

.. image:: core_layout.png
   :alt: Drawn core, array and ring on the left, header on the right

.. image:: ramp.png
   :alt: Array supply ramp at the five corners, extracted core

The sequencer goes through the stock OpenROAD flow on sky130hd with
CORNERS = slow fast (seq_flow bench): 316 cells, 2621 um2 of cells on a
6234 um2 die at 50 % utilisation, including 41 buffers of hold repair.
The minimum input delay on Q and START is 2.5 ns, the macro's shortest
access (Q cannot move before SAE, 2.51 ns after the WLCLK rise at
sf_hot). The host must therefore hold START for 2.5 ns after a clock
edge. With a zero minimum delay the same flow inserted 60 hold buffers
(run of 29fbbb4), so the constraint removes 19.

8. Model and sequencer
======================

8.1 Real-number model
---------------------

``model/scrampkey_model.sv`` has the macro's pins. At time 0 it draws
each cell's offset, in mV of Q-side pull-up threshold, from a normal
distribution of SIGMA_MV with its SEED. At each EN rise it adds the
systematic offset and a fresh noise draw of NOISE_MV to each cell, and
the cell powers up to 1 where the sum is positive. The systematic
offset is a fixed part plus a part in proportion to the slew of VDDA,
fitted through its values at the 20 ns and 200 ns ramp ends and taken
at RAMP_NS. A read gives Q after

   access = max(t_wl + C_BL V_SENSE / I_READ, t_sae) + t_sense + t_latch

where t_wl is the wordline delay, C_BL V_SENSE / I_READ the bitline's
development to a 100 mV sense threshold, t_sae the self-timed SAE
delay, and t_sense and t_latch the StrongARM and output latch delays.
It counts a violation, prints it and drives Q unknown for a WLCLK rise
before t_ready or while EN is low, for EN low for less than t_off
(the stored values are then kept), and for a change of A, WE or D
inside 2 ns before a WLCLK rise, while it is high or inside 8 ns after
its fall.

The model bench sets every parameter at its corner from block
simulations. A read of row 15 on the blocks' own netlists (ctrl,
rowdec, wordline drivers, two column pairs with precharge, mux, sense
amplifier and write driver) carries the extracted wire capacitance of
WL15 and of the two columns' bitlines and gives t_wl, t_sae, I_READ,
C_BL, t_sense and t_latch for both data values. The cell simulations
give SIGMA_MV and NOISE_MV as for the undecided estimate, and the
systematic offset at both ramp ends from a row of nominal cells with
the nominal cell's extracted coupling to VDDA (255.91 aF from Q,
256.40 aF from QB), each at its own threshold shift. RAMP_NS is the
ramp of the extracted read. The model then runs in Icarus, reads every
word, and times Q on its own pins. Its worst access is compared with
the worst extracted access of the same corner (section 5). The model's
systematic offset counts the nominal cell's own coupling to VDDA; the
neighbours' coupling, at most 1.47 aF on the translated rows, is left
out.

8.2 Sequencer
-------------

``rtl/scrampkey_seq.sv`` is synthesisable SystemVerilog with two
parameters, WAIT_CYCLES (32) and OFF_CYCLES (12). WLCLK is made of a
register on each clock edge, so it is high for half a clock. The
sequencer only reads, so WE and D are held low.

The self-checking testbench (seq_bench) runs the sequencer around the
model with five model seeds. It checks the 256 bits on SOUT against
the model's key in order, 32 WLCLK pulses a readout in address order,
the first pulse at least 500 ns after EN, EN low for at least 200 ns
after every fall, DONE, and the model's violation count. A reset in
the middle of a readout is followed at once by START. The reset test
(seq_reset, Icarus) starts with every input unknown and fails on any
unknown output after reset.

8.3 Planted faults
------------------

Each planted fault is a patch that sign-off applies to a copy of the
project before it reruns the row named. The four below were all
caught in the sign-off run.

========================  =====================================  =========================================
Fault                     Slip                                   Result
========================  =====================================  =========================================
bias_resistor_short       starve reference typed 19 um for 190   ramp row missed
wlr_via_missing           via of the ring wordline left out      LVS of the core fails
sense_reset_long          sense amplifier reset PMOS 4 um long   model_access 17.2 to 27.4 % at 5 corners
seq_reset_skips_off       reset skips the t_off wait             seq_bench 25 failures
========================  =====================================  =========================================

9. What stays open
==================

The rows and budgets below are not met. Each stands in
``signoff/pending`` with its figure and the attempts made.

=========================  =====================================================
Item                       State
=========================  =====================================================
reenable (project row)     2 and 1 bits differ at tt, 1 and 0 at ss_cold, against
                           0; the differing cells keep their sign at half the
                           supply and are turned later in the ramp (F3)
offset_neighbours          at ss_cold, 200 ns end, the forced-neighbour runs lie
                           0.5 and 2.0 mV from the seeded one, cause not traced
undecided (stretch)        5.14 to 6.45 % against 5 %, an estimate
header bias budget         8.62 uA at tt against 6 uA
crossing sense offset      undecided search trials at sf 1.6 V, reads correct
CI budget                  within 380 core-minutes, five benches over their lines
=========================  =====================================================

10. Runs outside the sign-off
=============================

The runs below are make targets, run with ``signoff sim`` outside the
sign-off on the version they name.

10.1 Readout at the lowest clock and the slow end of the ramp
-------------------------------------------------------------

The readout at the lowest clock, 10 MHz, takes 166.3 pJ in both
mismatch samples of ``make energy-slow`` (tt, schematic, run on the
decks of b2d6953, before the bias change of failures 5.8 and the
breakpoint grid), with 25 to 27 nA drawn once the ramp is done. At the
200 ns end of the ramp window (islew 0.3213, tt, extracted core,
``make ramp-200`` run before the rows were translated) the ramp is
199.6 ns, t_ready 284.8 ns against the 500 ns budget, the dip 3.57 mV,
and DONE comes at 417.4 ns, inside the sequencer's 640 ns wait.

10.2 Offset with planted shifts and forced neighbours
-----------------------------------------------------

The runs before the rows were translated (``make offset-planted``,
``offset-complement``, ``coupling-sensitivity``) are not repeated on
the translated rows. On the mirrored rows the planted +5 mV on the
QB-side pull-up moved the offset by -4.94 mV, and the schematic gave
0.25 mV per aF of extra coupling from Q to VDDA.

``make offset-neighbours`` runs the offset search at 0.25 mV
resolution with the seeded stand-in spread, and with the four nearest
neighbours forced to one sigma of the cell's offset spread (90.7 mV at
tt, 85.1 mV at ss_cold, from the undecided bench of the sign-off run of
d892d12). Each neighbour is forced on the pull-up whose node lifts the
nominal Q against QB through the extracted capacitance, favouring that
node high (+) or low (-). The table gives the offsets in mV on the core
of 1501cfb (mirrored rows, before) and of 8549c30 (translated rows,
after), extracted core with the periphery on the schematic.

=================  ======  ========  ========  ======  ========  ========
Corner, ramp end   Seeded  +1 sigma  -1 sigma  Seeded  +1 sigma  -1 sigma
                   before  before    before    after   after     after
=================  ======  ========  ========  ======  ========  ========
tt, 20 ns          -0.63   +9.41     -4.63     -0.13   +0.13     -0.13
tt, 200 ns         -0.88   +8.09     -4.38     +0.13   +0.38     -0.13
ss_cold, 20 ns     -1.38   +9.59     -5.38     -0.13   +0.13     -0.13
ss_cold, 200 ns    -0.88   +7.88     -1.63     -2.13   -1.63     -0.13
=================  ======  ========  ========  ======  ========  ========

Before the change the neighbours lifted the nominal Q by 43.7 aF (the
cell below and the ring cell above) and 13.9 aF (each x neighbour),
after it by 0, 0, 1.47 and 1.47 aF.

10.3 Keys of the whole core
---------------------------

``make array-powerup`` powers up the whole extracted core at 16
mismatch samples at tt, with the kit's mismatch and a largest step of
0.1 ns until every cell has decided. The table compares the core of
1501cfb (before) with that of 8549c30 (after).

=====================================  ===============  ===============
Figure                                 Before           After
=====================================  ===============  ===============
Ones fraction of the 16 keys           0.422 to 0.563   0.441 to 0.578
Mean ones fraction                     0.496            0.507
Correlation of adjacent bits, rows     +0.032           -0.029
Correlation of adjacent bits, columns  +0.040           +0.004
Mean fractional Hamming distance       0.498            0.498
=====================================  ===============  ===============

With 16 keys of 256 bits each correlation has a standard error of
about 0.016, so the figures before lie about two standard errors above
zero and those after within two of it.

10.4 Key reliability over temperature and supply
------------------------------------------------

``make key-reliability`` powers up the whole extracted core at tt over
16 mismatch samples, first at 27 C and 1.8 V (the enrolled key), then
at -20 C and 85 C, each at 1.6 V and 1.95 V. The seed gives a sample
the same mismatch at every condition, so each sample stands for one
chip. The simulation has no noise, so a flip comes from the move of a
cell's balance point with temperature and supply alone. The table
gives the bit error rate against each sample's enrolled key (run on
771a688, extracted core with the periphery on the schematic).

==============  ===============  ============  ==========
Condition       BER, mean of 16  Worst sample  BER, worst
==============  ===============  ============  ==========
-20 C, 1.6 V    1.49 %           3             2.34 %
-20 C, 1.95 V   1.00 %           10            1.95 %
85 C, 1.6 V     0.51 %           3             1.17 %
85 C, 1.95 V    0.73 %           8             1.95 %
==============  ===============  ============  ==========

Over the four conditions 2 to 10 cells a sample flip at least once,
97 of the 4096 cells in all (2.37 %). The script prints each one by
row and column.
