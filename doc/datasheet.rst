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
152a699 (``.ci/run`` on a clean clone, ``signoff run
signoff/scrampkey.toml``, SIGNOFF OPEN). The plots are drawn by
``scripts/plot_curves.py`` from the same run.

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
VDDA rises in 47 to 113 ns (10 to 90 %) at the five corners and the
cells decide during the ramp. The header then latches "ramp done",
holds its gate at VSS and cuts the bias branch. Ramp done is a replica
of the header switch on its gate that must carry half the current of
a matched PMOS at full drive, so it follows the transistor corner, the
supply and the temperature, and comes after VDDA is within 1 % of VDD
at every crossing of the specification's ranges (section 10.5).

4.2 Readout
-----------

The first WLCLK may rise only after the header's ramp-done signal
(DONE inside the macro), t_done after the EN rise, because the bitline
precharge runs at full strength only from then on. VDDA is within 1 %
of VDD earlier, at t_ready, but a read between t_ready and t_done
starts from a weak precharge that no testbench covers. DONE is not a
pin, so the user waits t_done's maximum of 500 ns, as the sequencer
does with its 32 clocks. A read is one WLCLK pulse with WE low. The wordline opens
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
Access, WLCLK rise to Q, ss_cold       8 ns max     access row: 4.74 ns, extracted core
t_ready, EN rise to VDDA within 1 %    500 ns max   ramp bench: 82.3 to 186.2 ns, extracted core
t_done, EN rise to the first WLCLK     500 ns min   make ramp-200: 443.7 ns at ss_hot, extracted core
START hold after the clock edge        2.5 ns min   seq_flow minimum input delay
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
     - 0 bits, VDDA droop 35.3 and 33.7 mV
     - tt, 2
     - schematic
     - met
   * - function
     - 0 bits
     - 0 bits, droop 25.9 to 42.5 mV, no cell within 0.2 V of balance
     - 5 corners, 2 each
     - schematic
     - met
   * - far_cell_rw
     - 0 bits
     - 0 bits, write slack 9.59 to 9.80 ns, DONE 106.0 to 251.4 ns
     - 5 corners, 2 each
     - extracted
     - met
   * - access
     - 8 ns max
     - 4.74 ns
     - ss_cold
     - extracted
     - met
   * - ramp
     - 20 to 200 ns
     - 46.8 (sf_hot) to 113.2 ns (fs_cold), DONE 110.1 to 251.1 ns
     - 5 corners
     - extracted
     - met
   * - ramp_monotonic
     - 5 mV max
     - 3.74 to 4.72 mV
     - 5 corners
     - extracted
     - met
   * - offset
     - -3 to 3 mV
     - -0.25 mV at every point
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
     - 0.438 (ss_hot) to 0.484 (fs_cold)
     - 5 corners, 64 each
     - schematic
     - met
   * - energy
     - 400 pJ max
     - 174.2 and 174.2 pJ, 30.5 and 29.8 nA after the ramp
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
     - 2.78 nA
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
     - 0.84 (ss_hot) to 2.18 % (tt)
     - 5 corners
     - model
     - met
   * - model_split (project)
     - 7 min
     - 219.3 (ss_cold) and 226.1 (fs_cold)
     - ss_cold, fs_cold
     - model
     - met
   * - sense_reset (project)
     - 14 mV max
     - 0.81 and 1.19 mV
     - ss_cold, 2
     - extracted
     - met
   * - seq_bench
     - 0 failures
     - 0 of 1455 checks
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
     - 0.194 ns (fast corner)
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
     - 1 and 0 bits at tt, 0 and 1 at ss_cold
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
   * - done (crossings, project)
     - 500 ns max
     - 143.1 to 162.2 ns
     - ss, 1.6 V, low passives, -20 and 85 C, 2 each
     - extracted
     - met
   * - far_cell_rw (crossings, project)
     - 0 bits
     - 0 bits
     - ss, 1.6 V, low passives, -20 and 85 C, 2 each
     - extracted
     - met
   * - done_after_ready (crossings, project)
     - 0 ns min
     - 7.10 ns, ramp 19.0 ns
     - ff, 1.95 V, -20 C, low passives, 20 ns end
     - extracted
     - met

The whole-macro decks step at about a 400th of the fastest ramp from
the EN rise until DONE, so no cell is left at its balance point by the
simulation: the macro droop is a write's, and the supply current after
the ramp is the leakage of the array and periphery.

The figures of the whole read path at each corner come from the model
bench, whose parameters come from block runs of their own (section
8.1), beside the far-cell read on the extracted core that it is
compared with. They are listed below. The extracted column is the
model bench's own far-cell read, which stops after the first two
reads that move Q7; the access row runs the whole far-cell sequence and
gives 4.74 ns at ss_cold. The predicted split is clamped at VDD at
every corner, because the read current would develop 5 to 8 V by SAE.

=========  =======  =======  ========  =======  =======  ========  =======  =========
Corner     t_wl     t_sae    I_read    C_BL     tau      sigma_SA  Model    Extracted
=========  =======  =======  ========  =======  =======  ========  =======  =========
tt         0.80 ns  2.66 ns  130.7 uA  31.1 fF  9.7 ps   8.19 mV   3.14 ns  3.08 ns
ss_cold    1.17 ns  4.02 ns  80.9 uA   31.8 fF  13.6 ps  7.30 mV   4.82 ns  4.74 ns
ss_hot     1.14 ns  4.17 ns  68.2 uA   32.0 fF  14.3 ps  7.41 mV   4.93 ns  4.89 ns
fs_cold    0.97 ns  3.19 ns  84.1 uA   32.0 fF  12.8 ps  7.08 mV   3.84 ns  3.78 ns
sf_hot     0.73 ns  2.51 ns  163.9 uA  30.5 fF  9.1 ps   9.15 mV   2.93 ns  2.89 ns
=========  =======  =======  ========  =======  =======  ========  =======  =========

.. image:: access.png
   :alt: Far-cell read access by corner, model beside the extracted core

6. Start-up statistics
======================

Each cell's power-up value is set by the mismatch of its four latch
devices. Over 64 mismatch power-ups of a cell with its row and column
loads (ones bench, schematic) the fraction of ones lies between 0.438
and 0.484 at the five corners.

.. image:: ones.png
   :alt: Fraction of ones by corner

The systematic offset of the nominal cell (row 15, column 14), the
pull-up threshold shift at which it flips with its extracted row and
column loads, is -0.25 mV at the five corners and both ends of the ramp
window (offset bench, extracted core). The search steps at most
0.1 ns until the cell has decided and reruns both final bracket ends
at half the step, and fails if either decides otherwise. Rows are
placed by translation, so no storage node faces another cell's
storage node: the four nearest neighbours lift the nominal Q against
QB by 0, 0, 1.47 and 1.47 aF. With those neighbours forced to one
sigma of the offset spread either way, the offset moves by no more
than 0.25 mV, against +9.4 and -5.4 mV on the mirrored rows that the
core had before (make offset-neighbours, section 10.2).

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
leaf cell drawn by ``layout/core.py``. It measures 162.5 x 49.9 um,
8112 um2 (``build/gds/core.gds``). The cell is 4.85 x 2.19 um,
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
at RAMP_NS. A read is a prediction from the blocks' own parameters:

   split   = min(VDD, I_READ (t_sae - t_wl) / C_BL)
   access  = t_sae + tau ln(VDD / split) + t_0 + t_latch

where t_wl is the wordline delay and t_sae the self-timed SAE delay,
both from the WLCLK rise, I_READ the cell's read current, C_BL the
bitline's capacitance, tau the StrongARM's regeneration time constant
and t_0 its delay at a full split, and t_latch the output latch's delay
for each data value. Q is unknown when the split is under K_SIGMA (5)
times the sense amplifier's offset sigma, where about one amplifier in
1.7 million would decide against its input. The model counts a
violation, prints it and drives Q unknown for a WLCLK rise before
T_DONE_NS (500 ns) after the EN rise or while EN is low, for EN low for
less than t_off (the stored values are then kept), and for a change of
A, WE or D inside 2 ns before a WLCLK rise, while it is high or with
its fall.

The model bench sets every parameter at its corner from a block run of
its own, and none of them from a run that holds a bitline, the sense
amplifier and the control together:

=============  ===============================================================
Parameter      Block run
=============  ===============================================================
t_wl, t_sae    ctrl, rowdec and the 16 wordline drivers, with the extracted
               WL15 wire and the gate loads of the eight column pairs
I_READ         DC run of the cell, wordline and bitlines at VDD, each data value
C_BL           AC run at VDD - 50 mV of column 14: extracted wire, 16 cells,
               precharge, mux, sense amplifier and write driver
tau, t_0       sense amplifier alone at forced splits of 100 mV and VDD
t_latch        the same run, SAE to Q for each data value
sigma_SA       48 mismatch copies of the sense amplifier, each bisected to 0.5 mV
SIGMA_MV,      cell simulations as for the undecided estimate, and the nominal
NOISE_MV,      cell's extracted coupling to VDDA (255.91 aF from Q, 256.40 aF
systematic     from QB) at both ramp ends
=============  ===============================================================

The model then runs in Icarus, reads every word, and times Q on its
own pins. Its worst access is compared with the worst far-cell access
of the extracted core at the same corner (model_access, section 5).
model_read is the same bench without the start-up and extracted runs.
It prints the predicted split over sigma_SA, held to at least 7 at
ss_cold and fs_cold by the project's model_split row, the budget of
100 mV over the 14 mV offset budget. The model's systematic offset
counts the nominal cell's own coupling to VDDA. The neighbours'
coupling, at most 1.47 aF on the translated rows, is left out.

8.2 Sequencer
-------------

``rtl/scrampkey_seq.sv`` is synthesisable SystemVerilog with two
parameters, WAIT_CYCLES (32) and OFF_CYCLES (12). WLCLK is made of a
register on each clock edge, so it is high for half a clock. The
sequencer only reads, so WE and D are held low.

The self-checking testbench (seq_bench) runs the sequencer around the
model with five model seeds. It checks the 256 bits on SOUT against
the model's key in order, 32 WLCLK pulses a readout in address order,
the first pulse no earlier than DONE's 500 ns ceiling after EN, EN low
for at least 200 ns after every fall, DONE, and the model's violation
count. It resets the sequencer twice in the middle of a readout, once
between reads and once 3 ns after a WLCLK rise, checks that EN and
WLCLK are low 1 ns later, and follows each reset at once with START.
The reset test (seq_reset, Icarus) starts with every input unknown and
fails on any unknown output after reset.

8.3 Planted faults
------------------

Each planted fault is a patch that sign-off applies to a copy of the
project before it reruns the row named. Every fault is aimed at a row
that holds a figure of its own block, so none is caught by the
agreement between the model and the transistors alone. The five below
were all caught in the sign-off run.

========================  =======================================  ============================================
Fault                     Slip                                     Result
========================  =======================================  ============================================
bias_resistor_short       starve reference typed 19 um for 190     ramp 12.0 ns (sf_hot), 15.6 ns (tt)
wlr_via_missing           via of the ring wordline left out        LVS of the core fails
sense_reset_long          sense amplifier reset PMOS 4 um long     sense_reset 862 and 876 mV at ss_cold
sae_tap_early             SAE taken from the delay line's first    model_split -65.3 (ss_cold), -59.4 (fs_cold)
                          tap, before the wordline rises
seq_reset_skips_off       reset skips the t_off wait               seq_bench 35 failures
========================  =======================================  ============================================

9. What stays open
==================

The rows and budgets below are not met. Each stands in
``signoff/pending`` with its figure and the attempts made.

=========================  =====================================================
Item                       State
=========================  =====================================================
reenable (project row)     1 and 0 bits differ at tt, 0 and 1 at ss_cold, against
                           0; the differing cells keep their sign at half the
                           supply and are turned later in the ramp (F3)
undecided (stretch)        5.14 to 6.45 % against 5 %, an estimate
header bias budget         14.29 uA at tt against 6 uA, until DONE
VDDA droop budget          25.9 to 42.5 mV during a write against 20 mV, once
                           the wires couple to VDDA (failures 8.3)
ramp dip budget            3.74 to 4.99 mV against 1 mV, limit 5 mV met
crossing ramp dip          5.10 to 9.73 mV at 11 of the 12 crossings at 1.95 V,
                           over the 5 mV limit of the corners
crossing sense offset      undecided search trials at sf 1.6 V, reads correct
CI budget                  444.0 core-minutes against 220 on this machine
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
breakpoint grid), with 25 to 27 nA drawn once the ramp is done.

``make ramp-200`` runs the ramp bench at the 200 ns end of the ramp
window (islew from each corner's ramp fit) at tt, ss_cold and ss_hot,
and holds DONE within 500 ns of the EN rise. The table gives its run on
152a699 (extracted core).

=========  ======  ========  ========  ========  =======
Corner     islew   Ramp      t_ready   t_done    Dip
=========  ======  ========  ========  ========  =======
tt         0.3205  200.5 ns  285.4 ns  433.8 ns  4.99 mV
ss_cold    0.5439  200.3 ns  307.4 ns  410.2 ns  3.74 mV
ss_hot     0.5228  200.6 ns  304.0 ns  443.7 ns  4.06 mV
=========  ======  ========  ========  ========  =======

The dip at this end comes before the clamp releases, and lies over
the 1 mV budget (section 9).

10.2 Offset with planted shifts and forced neighbours
-----------------------------------------------------

The runs before the rows were translated (``make offset-planted``,
``offset-complement``, ``coupling-sensitivity``) are not repeated on
the translated rows. On the mirrored rows the planted +5 mV on the
QB-side pull-up moved the offset by -4.94 mV, and the schematic gave
0.25 mV per aF of extra coupling from Q to VDDA.

``make offset-neighbours`` runs the offset search with the seeded
stand-in spread, and with the four nearest neighbours forced to one
sigma of the cell's offset spread (90.7 mV at tt, 85.1 mV at ss_cold,
from the undecided bench of the sign-off run of d892d12). Each
neighbour is forced on the pull-up whose node lifts the nominal Q
against QB through the extracted capacitance, favouring that node high
(+) or low (-). The table gives the offsets in mV on the core of
1501cfb (mirrored rows) and of 8549c30 (translated rows), extracted
core with the periphery on the schematic, at 0.25 mV resolution and a
largest step of a 400th of the ramp.

=================  ======  ========  ========  ======  ========  ========
Corner, ramp end   Seeded  +1 sigma  -1 sigma  Seeded  +1 sigma  -1 sigma
                   mirror  mirror    mirror    transl  transl    transl
=================  ======  ========  ========  ======  ========  ========
tt, 20 ns          -0.63   +9.41     -4.63     -0.13   +0.13     -0.13
tt, 200 ns         -0.88   +8.09     -4.38     +0.13   +0.38     -0.13
ss_cold, 20 ns     -1.38   +9.59     -5.38     -0.13   +0.13     -0.13
ss_cold, 200 ns    -0.88   +7.88     -1.63     -2.13   -1.63     -0.13
=================  ======  ========  ========  ======  ========  ========

Before the translation the neighbours lifted the nominal Q by 43.7 aF
(the cell below and the ring cell above) and 13.9 aF (each x
neighbour), after it by 0, 0, 1.47 and 1.47 aF. At ss_cold, 200 ns
end, the translated rows still gave figures 0.5 and 2.0 mV apart, in
the order against the neighbours' push, because a 0.5 ns step decided
a cell that stays near balance until VDDA reaches 1.35 V (failures
8.5). With the step capped at 0.1 ns and the bracket ends rerun at
half the step, that point gives a seeded -0.125 mV, +0.125 mV at +1
sigma and -0.125 mV at -1 sigma (b5152cc, against +1.875, +1.375 and
-1.625 mV with the step of 29fbbb4 in the same session), and the offset
row there went from +1.75 to -0.25 mV.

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
gives the bit error rate against each sample's enrolled key (the
enrolment run on 29fbbb4 and the range on 771a688, whose core and
periphery are the same; extracted core with the periphery on the
schematic).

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

10.5 Ramp done at every crossing
--------------------------------

``make done-crossings`` runs the ramp bench on the extracted core at
islew 1 and header_tb on the header block (schematic) at every crossing of tt, ss
and ff transistors with 1.6 and 1.95 V, -20 and 85 C and low and high
passives, and header_tb with 40 mismatch samples where the replica has
the least drive and at the 20 ns end. The table gives its run on
152a699.

======================================================  ==================  ==================
Run                                                     EN rise to DONE     DONE after t_ready
======================================================  ==================  ==================
ramp, extracted core, 24 crossings                      100.8 to 250.8 ns   24.7 to 66.8 ns
header_tb, 24 crossings                                 97.6 to 213.0 ns    20.1 to 51.5 ns
header_tb, ss, 1.6 V, 4 crossings, 40 samples each      113.6 to 223.2 ns   17.8 ns or more
header_tb, islew 3, tt and ff, 1.95 V, -20 C, 3 x 40    45.5 to 78.5 ns     5.0 ns or more
======================================================  ==================  ==================

The header gate is at 79 to 271 mV as BEN falls (header_tb, 24
crossings). The same ramp runs put the dip below the running peak of
VDDA over the 5 mV of the ramp_monotonic row, which holds at the five
corners, at 11 of the 12 crossings at 1.95 V: 5.10 to 5.89 mV before
the clamp releases, and 9.73 mV in the ramp at ss, 1.95 V, -20 C, low
passives (section 9).

11. Sign-off run and its cost
=============================

``make check`` runs the unit tests and ``signoff run`` on every
configuration, then prints the minutes that each bench's runs took,
one core a run. The table gives them for the sign-off run of 152a699 on
this session's 8 cores (63 minutes 20 seconds of wall time). The
budget is 220 core-minutes, so that the run fits the 120-minute limit
on a 2-core machine. This run took 444.0, and the budget stands in the
pending list. The benches whose work did not change took 1.4 to 3.2
times as long as in the run of 2b67957 on an earlier machine (237.3
in all): psnm 0.6 against 0.3, seq_flow 2.4 against 1.7, ones 44.7
against 23.1, undecided 4.1 against 1.3. Three ramp runs at the lowest
priority shared the machine for its first 50 minutes. The crossings
configuration adds 11.7.

===================================  =====  ========
Bench or fault                       Runs   Core-min
===================================  =====  ========
access                               1      2.7
energy                               2      22.6
far_rw                               10     29.4
macro                                10     170.7
model                                5      17.7
model_read                           2      0.9
offset                               10     72.6
ones                                 320    44.7
psnm                                 40     0.6
ramp                                 5      7.2
reenable                             4      39.5
seq_bench                            1      0.0
seq_flow                             1      2.4
seq_reset                            1      0.0
standby                              1      1.9
undecided                            5      4.1
fault:bias_resistor_short/ramp       5      6.8
fault:sae_tap_early/model_read       2      1.2
fault:sense_reset_long/far_rw        2      7.5
fault:seq_reset_skips_off/seq_bench  1      0.0
crossings: far_rw                    4      10.5
crossings: ramp_fast                 1      1.2
total                                       444.0
===================================  =====  ========

The whole-macro decks step at about a 400th of the fastest ramp from
the EN rise until DONE, without device bypass until DONE. From the
first access on, the macro deck runs at reltol 2e-3, chgtol 1e-13 and
trtol 10 between accesses, and at the default tolerances from 0.2 ns
before every WLCLK rise until 2.2 ns after a write's and 4.5 ns after
a read's, where the droop and the split at SAE are taken (failures 8.7).
The reenable deck runs its complement writes at the loose tolerances
and both power-ups at the defaults. The energy decks keep the defaults.
The offset bench's cap of 0.1 ns on its step and its half-step reruns
raised its cost from 29.1 to 46.9 core-minutes (failures 8.5). No
check, corner or sample was dropped to lower the cost.
