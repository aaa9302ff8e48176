=======================================================================
failures.rst   Design failures met and how they were fixed
=======================================================================

Each entry gives the symptom, the cause and the fix. Block-level runs
were made with ``signoff sim`` on the block testbenches in
``benches/blocks``, whole-macro runs with the decks of ``benches``.

1. Header
=========

1.1 Non-physical node voltages
------------------------------

Symptom
   Inner header nodes reached 38 V between two devices of L = 20 um,
   and G and VDDA were kicked.
Cause
   The kit's nfet_01v8 model drives a node left floating between long
   channels to non-physical voltages.
Fix
   No long-channel device sits on a node that can float. Current limits
   are res_high_po resistors instead.

1.2 Gate kicked by charge sharing
---------------------------------

Symptom
   G jumped by 30 to 80 mV at the EN rise and at ramp done, and VDDA
   dipped by 3 to 29 mV.
Cause
   Channel charge of the current-limit switches, resistor parasitics and
   a fast pull of G at ramp done all couple into G, and through Cm into
   VDDA.
Fix
   Resistors sit on the G side of each switch, and the hold current is
   limited to about 3 uA, close to the starve current.

1.3 Ramp done fired in the middle of the ramp
---------------------------------------------

Symptom
   BEN fell 37 ns after the EN rise at ss_cold, during the ramp.
Cause
   An NMOS threshold detector on G switched near 0.4 V, too close to
   the Miller plateau of G at that corner (about 0.6 V).
Fix
   Ramp done is sensed by a PMOS replica about 400 times weaker than
   the switch, which conducts only once G is far below the plateau.

1.4 Standby leakage of the header
---------------------------------

Symptom
   3.5 nA from VDD with EN low.
Cause
   Off leakage of 0.15 um PMOS devices (about 0.3 nA/um at tt).
Fix
   L = 0.18 um on every PMOS that is off in standby, giving 0.19 nA.

2. Column path
==============

2.1 Sense offset followed the previous read
-------------------------------------------

Symptom
   15.7 mV of offset at tt with no mismatch.
Cause
   A NAND latch sat directly on the StrongARM outputs, and its
   state-dependent load unbalanced them.
Fix
   Equal buffer inverters feed a NOR latch. The offset is now 0.18 mV.

2.2 Sense offset sigma of 40 mV
-------------------------------

Symptom
   Offset sigma 40 mV against the 14 mV budget.
Cause
   Threshold mismatch of the small latch NMOS pair counted one to two
   times as much as the input pair.
Fix
   Input pair and latch NMOS both 8/0.3 um. Sigma is now 10 to 12 mV.

2.3 Data lines lifted above VDD
-------------------------------

Symptom
   DL and DLB sat 64 mV above VDD before the wordline rose.
Cause
   The PRE_N rise couples through the gate overlap of the precharge
   devices into the floating lines.
Fix
   Precharge and equaliser devices at minimum width. The lift is now
   30 to 45 mV.

3. Rows and control
===================

3.1 Erase standby leakage
-------------------------

Symptom
   ctrl and rowdec drew 12 nA at tt with EN low, against a 2 nA budget
   for the whole macro.
Cause
   pfet_01v8 off current at tt is 317 pA/um at L = 0.15 um, 3.5 pA/um
   at 0.18 um.
Fix
   L = 0.18 um on every PMOS that is off with a low drain while EN is
   low, in ctrl, rowdec, precharge and the data-line precharge of
   colmux. ctrl and rowdec now draw 0.48 nA.

4. Testbenches
==============

4.1 Ramp dip of 122 mV with the nominal array
---------------------------------------------

Symptom
   The ramp testbench at tt showed VDDA falling 122 mV below its peak
   at 106 ns, near VDDA = 1.25 V.
Cause
   A nominal run draws no mismatch, so all 256 identical cells stayed
   at their metastable point and flipped together, drawing a current
   pulse that no real array draws.
Fix
   The ramp deck gives each cell's Q-side pull-up a fixed threshold
   shift from a seeded normal distribution (sigma 40 mV) on top of its
   own delvto. The dip is 2.4 mV at tt.

4.2 False dip from trapezoidal ringing
--------------------------------------

Symptom
   With a 0.5 ns largest step, the ramp testbench showed VDDA dips of
   5 to 8 mV that alternated in sign from one time point to the next.
Cause
   The trapezoidal rule rings point to point on the supply currents.
Fix
   The ramp deck uses Gear integration. The same holds for the energy
   and standby decks, whose standby current read 3.4 nA from a current
   that swung by +-30 uA between time points.

4.3 Ramp dip from cells resolving late
--------------------------------------

Symptom
   With Gear integration the ramp still fell 11.5 mV at tt, near
   VDDA = 0.96 V, and 7.6 mV at ss_cold.
Cause
   Cells close to balance resolve late in the ramp and draw charge
   faster than the header switch answers at its low plateau current.
   The array alone gives VDDA about 1.3 pF.
Fix
   A 1.8 pF MIM reservoir on VDDA in the header. The dip is 0.5 to
   0.6 mV at tt, ss_cold and sf_hot.

4.4 Offset search lost in step noise
------------------------------------

Symptom
   At the 20 ns ramp end the search gave +6.1 mV in one run and
   -5.5 mV in the next, and the settled state changed sign with a
   shift of 1 uV.
Cause
   With a 0.5 ns largest step the decision of a cell near balance is
   set by the time-step sequence, and the ramp itself read 8 % long.
Fix
   The largest step is 1/400 of the target ramp. The settled state is
   then monotonic in the shift, and the search gives -0.16 mV at tt.
   The islew calibration also takes secant steps on the logarithm of
   the ramp, because three runs of a 1/islew guess missed 20 ns by 7 %.

4.5 Idle cells flipped by a time step
-------------------------------------

Symptom
   The macro bench read two wrong bits at ss_cold, sample 1 (bit 3 at
   addresses 25 and 27). Both cells of column 7 had been written
   correctly and flipped together, with their wordlines low, in one
   0.43 ns time step as SAE rose in the read of another row.
Cause
   A step of the trapezoidal rule, with the largest step at 1 ns, let
   the bistable cells converge to their other state. No circuit path
   can flip a cell whose access devices are off in that time.
Fix
   Every whole-macro deck uses Gear integration. The same sample then
   reads with no error, as it does with the trapezoidal rule at a
   0.2 ns largest step.

4.6 Two power-ups of one sample differed
----------------------------------------

Symptom
   The reenable bench found 12 to 37 of 256 bits that differed between
   the first and the second power-up, at tt and ss_cold.
Cause
   A noiseless simulation repeats a power-up only if the time steps
   repeat. With 1 ns steps the cells within a few mV of balance settle
   by step noise, and the second ramp sees a different step history.
Fix
   Partial. A 0.1 ns breakpoint grid for 250 ns after each EN rise
   brought the count to 1 to 4 bits at tt and 5 to 8 at ss_cold, with
   the second ramp about 0.3 ns ahead of the first. The cause of that
   lead was the ring, which held its charge with EN low (design review
   D1). With the ring erased, the grid and the complement read-back
   are gone, the deck takes a 0.15 ns largest step and compares the
   storage nodes of every cell, and 0 and 1 bits differ at tt (two
   samples, schematic). The ring, G, NB, CL and X are equal at both EN
   rises, so the bit left is a cell within step noise of balance. The
   deck now writes the complement from the storage nodes without read
   cycles (0 and 1 bits at tt and at ss_cold in the sign-off run of
   b2d6953); the row stays listed.

4.7 Testbench cells counted in the macro supply
-----------------------------------------------

Symptom
   The standby current included 1.3 nA drawn by the testbench's own
   output load inverters.
Cause
   The load inverters and the data inverters of the reenable bench sat
   on the macro's VDD source.
Fix
   They have a supply of their own (vbench), so i(vdd) is the macro's
   current alone. The same change removes their share from the energy
   figure.

4.8 Sense amplifier leakage in standby
--------------------------------------

Symptom
   10.8 nA from VDD with EN low at tt, against the 2 nA budget.
Cause
   The static gates behind each StrongARM (buffers, NOR latch, output
   inverter) and the write driver's data inverter used 0.15 um PMOS,
   one of each pair off for the whole standby.
Fix
   Those PMOS are 0.18 um long. With the testbench cells on their own
   supply, the standby bench reads 2.43 nA at tt.

5. Drawn core and second pass
=============================

5.1 Erase release kicked VDDA below VSS
---------------------------------------

Symptom
   With the ramp bench driving rows and columns through the real
   periphery, VDDA fell to -20.3 mV at tt 0.5 ns after the EN rise
   (ramp bench, schematic).
Cause
   All 16 wordlines fell in about 0.1 ns at the erase release. The
   access devices injected their channel charge into the floating
   storage nodes (-0.28 V), which couple to VDDA faster than the 50 ohm
   clamp can answer.
Fix
   The wordline drivers return to a shared source WLS in ctrl. A
   minimum device lets the 16 wordlines fall over about 2 ns, and a
   wide device takes over about 4 ns after the EN rise, before BLCLR
   falls. The dip is 1.8 mV at tt, 2.4 mV at sf_hot and 2.5 mV at
   ss_cold (schematic), within the 5 mV limit and over the 1 mV budget.

5.2 Edge cells unbalanced by the ring
-------------------------------------

Symptom
   The first drawn array gave the 60 data cells next to the ring 12 to
   24 aF more coupling from QB than from Q to VDDA (extraction of the
   array alone).
Cause
   The ring cells had their inverter gates tied to VDDA, so the gate
   across each shared edge was VDDA instead of a neighbour's storage
   node.
Fix
   The ring cells are drawn and wired as bitcells and erased with the
   array: ring rows through their own wordline WLR, ring columns
   through the row wordlines onto bitlines at VSS. The worst imbalance
   of any cell is 0.13 aF on a moving net (coupling bench, extracted
   core).

5.3 Write droop blamed on bypass
--------------------------------

Symptom
   The macro bench with ``.options bypass=1`` ran 30 % faster but gave
   a VDDA droop of 110 to 112 mV against 13.8 to 14.7 mV without it
   (tt, two samples, schematic).
Cause
   The two runs were not made on the same netlist. The 110 mV came back
   without bypass once the ring columns were on the row wordlines, and
   was caused by them (5.6). bypass was not compared again.
Fix
   No deck uses bypass, so the comparison stays open.

5.4 A cell left at its metastable point
---------------------------------------

Symptom
   The energy bench with a 4 ns largest step drew 15.8 uA after the
   ramp in sample 2 and VDDA settled at 1.792 V. A readout at 1 MHz
   with a 50 ns step gave 44 nJ and a ones fraction of 0.94.
Cause
   With long steps Gear integration left a cell near balance at its
   metastable point, where it conducts from VDDA to VSS.
Fix
   Every deck keeps the 1 ns largest step. The lowest-clock readout is
   run at 10 MHz with that step. make energy-slow first ran without
   mismatch, so 180 exactly symmetric cells stayed at their metastable
   point and drew 0.51 mA; it now draws the mismatch of two samples
   (166.3 pJ each, tt, schematic).

5.5 Bitline precharge kicks the drawn VDDA
------------------------------------------

Symptom
   The ramp bench on the extracted core gave a dip of 14.9 mV at tt,
   from a 14.5 mV rise of VDDA 6.5 ns after the EN rise.
Cause
   The 32 bitlines precharge from VSS to VDD in about 1 ns while the
   clamp still holds VDDA, and the drawn VDDA rows crossed them with
   57 fF of coupling in all.
Fix
   Four attempts, each on the ramp bench at tt, extracted core:

   1. A weaker PRE_N pull-down everywhere (w 0.42, l 0.5 and 1.0) gave
      10.6 and 8.8 mV and slowed every precharge. Not adopted.
   2. VDDA runs on met3 along the columns over the pull-ups, joined
      only on the outer edges of the ring rows. The coupling fell to
      38 fF and the dip to 11.4 mV. Adopted.
   3. Bitlines held at VSS until DONE, then precharged with the header
      switch fully on, gave 22.1 mV. The switch does not hold VDDA as
      well as the clamp does. Not adopted.
   4. The first precharge after the EN rise runs through a long
      pull-down of PRE_N alone (w 0.42, l 4), and DONE adds the wide
      stack. The bitlines rise 10 to 12 ns after the EN rise, still
      under the clamp, and the dip is 3.2 mV at tt, set by the erase
      release. Adopted. At the five corners the dip is 2.6 to 3.3 mV,
      within the 5 mV limit and over the 1 mV budget.

   Reads must wait for DONE, which comes at 110 to 253 ns (sf_hot to
   ss_hot, extracted core). The whole-macro benches wait 320 ns.

5.6 Ring columns drew current at every access
---------------------------------------------

Symptom
   With the new precharge of 5.5 the macro bench read without error
   but VDDA fell 104 to 109 mV in every read and write cycle (tt, two
   samples, schematic), against the 20 mV budget.
Cause
   The ring columns share the row wordlines, and their bitlines were
   tied to VSS so that EN low erased them. Each access opened the two
   ring cells of the row onto VSS, and their pull-ups drew about
   0.4 mA from VDDA for the whole wordline pulse. Joining the four
   ring bitlines on one precharged net left 27 mV, because a ring cell
   then shorted its own nodes through its two access devices.
Fix
   Each ring column has its own bitline pair (RBL0, RBLB0, RBL1,
   RBLB1 on the drawn core), with a precharge cell of its own. ctrl
   holds them at VSS with RCLR until DONE and then precharges them with
   RPRE_N like a data column, so an access leaves them floating. The
   droop of a read is 1.1 mV at tt (ramp deck with one read added,
   schematic), and the ramp dip on the extracted core is 3.4 mV at tt.


5.7 Ramp dip from cells resolving together
------------------------------------------

Symptom
   After the ring change of 5.6 the ramp bench on the extracted core
   gave a dip of 21.9 mV at ss_cold, at VDDA = 1.25 V.
Cause
   With a 0.5 ns largest step, a ramp/200 at ss_cold, a few cells near
   balance stayed at their metastable point and then resolved in one
   step. The same deck with the EN rise moved from 2 to 20 ns gave
   3.8 mV, so the figure followed the step sequence.
Fix
   The ramp bench takes a 0.25 ns largest step, a 400th of the slowest
   ramp. The dip is then 2.6 to 3.5 mV at the five corners.

5.8 The 20 ns end out of reach at the slow corners
--------------------------------------------------

Symptom
   In the sign-off run the offset search could not set up the 20 ns
   end at fs_cold (22.4 ns after five calibration runs), and at ss_cold
   and ss_hot its fourth run failed because the mirror diode came out
   about 100 um long, past the kit's model range.
Cause
   The ramp has a part that islew does not scale, about 20 ns at the
   slow corners, so the a + b / islew fit asks for a very large islew.
   The kit's nfet_01v8 models end at a length of 20.2 um, islew 24 for
   the diode as drawn; the failing run asked for about 100 um.
Fix
   Runs of the extracted core at tt and ss_cold, outside sign-off,
   with the mirror at islew 6.55 and 20 and NB, G, CL and REL saved,
   found the part: NB charges from VSS at each EN rise on the 1.4 uA
   of the reference branch into about 60 fF, and at islew 20 it was
   still at 78 % of its final value when the clamp let go (tt), so the
   starve current, and the ramp, grew through the ramp whatever its
   final value. At ss_cold islew 6.55 and 20 gave 27.5 and 23.4 ns.
   The reference branch now carries 5.6 uA (res_high_po 190 um long,
   was 760 um) into a diode of four fingers, each as the first cut's
   one, so the starve current at each islew stays as it was and NB
   settles four times as fast. A first try with one finger four times
   wider made the default ramp 78 ns at tt and 137 ns at fs_cold,
   because the wide diode no longer matched the narrow fingers of the
   starve device; the four-finger diode keeps the first cut's match.
   With it the offset bench set up the 20 ns end at every corner, at
   islew 3.2 (sf_hot) to 10.5 (ss_cold), and all ten points lie
   between -1.75 and +0.25 mV (signoff sim of the offset bench at each
   corner, extracted core, before the sign-off run), so the offset row
   left the pending list. The default ramp is 46.3 to
   112.7 ns over the corners, the dip 2.77 to 3.70 mV and DONE at
   259 ns at worst (ss_hot), before the 320 ns wait of the benches
   (signoff sim of the ramp bench at each corner).

5.9 The offset search halved instead of interpolating
------------------------------------------------------

Symptom
   In the sign-off run of 92e03c9 every offset point took 11 or 12
   transients, and each search step split the bracket in half
   (shifts 0, 10, 5, 2.5, 1.25 mV, then 1.875 and 1.5625 mV).
Cause
   The search aimed a secant at the middle of the figures at the two
   bracket ends, because the figure (Q - QB at VDDA = VDD/2) does not
   cross the flip at zero: the cell flipped at figures from -0.6 to
   +9 mV depending on the point. With a linear figure and an unknown
   flip level that aim is the midpoint. The calibration also started
   at islew 1 at both ends, a run far from either target.
Fix
   The search goes by the final states: the ends at +-20 mV, then
   shift 0, which the last calibration run supplies (it is the trial
   deck at shift 0, run to the 90 % point), then probes at 2, 4, 8 and
   16 mV towards the flip and halving to a 0.5 mV bracket. Calibration
   starts from the tt fit of the drawn core and stops when the fit
   puts the ramp floor above the target or asks for a diode past the
   kit's models (lmax 20.2 um for nfet_01v8; the sign-off run of
   b2d6953 still assumed 100 um, so at ss_cold its third run failed
   in ngspice). In that run the seven points that ran took 7 to 9
   transients (were 11 and 12), the three that cannot be set up 2 or
   3, and the bench 48 core-minutes (was 146; 66 in the run of 80772b2,
   which shared the machine differently). Repeated points moved by
   up to 0.4 mV, the resolution of the search against the step
   sequence and the 5 % ramp tolerance.

5.10 Device bypass that moved the ramp
--------------------------------------

Symptom
   With ``.options bypass=1`` the ones deck (0.1 ns largest step) put
   the VDDA 0.9 V point at 82 ns against 68 ns, and the standby deck
   read 3.63 nA against 2.70 nA at tt.
Cause
   Bypass keeps a device's last evaluation while its terminal voltages
   move less than the tolerance in a step. At a 0.1 ns step the
   header's slow nodes move that little every step, so the starve
   current stayed stale; in standby the leakage currents of the idle
   devices stayed at their last values.
Fix
   Bypass is used only in the decks at a 1 ns largest step (macro,
   far_rw, energy, energy_slow), where the macro ramp moved by 0.4 ns
   and its figures stayed within their resolution (make_benches.py).
   The ones, reenable and standby decks and the command benches keep
   every device evaluated.

5.11 Neighbour coupling hidden by the coupling listing
------------------------------------------------------

Symptom
   The coupling row of the core passed at 33 % of its budget while the
   offset search moved by about 5 mV when the neighbours' stand-in
   spread was negated (make offset-complement).
Cause
   coupling.py summed every other cell's storage nodes into one group.
   Each cell's Q couples 69.65 aF to the Q of the mirrored cell across
   its lower row edge and QB as much to the QB across the upper one,
   so the group balanced while each net was 68.15 aF out. The
   neighbours decide apart, so the nets do not move together.
Fix
   The listing compares each storage node on its own, and the row
   failed at 68.15 aF against 2 aF (listed). First attempt at the
   layout: a li1 strip on VDDA along each row edge, between the Q bar
   and the mirrored cell's, from 0.17 um past the bitline contact to
   the VDDA stub (layout/array.py). The worst imbalance fell to
   26.93 aF (Q to neighbour Q 28.19 aF against 1.26 aF from QB),
   zero DRC errors and an LVS match (signoff run signoff/core.toml).
   Magic extractions of a 3 x 4 block of cells outside sign-off put
   the rest on two paths the strip does not cross: the Q gate poly of
   the other inverter facing the mirrored cell's across the row edge
   (14.6 aF of it went with that poly removed) and the 0.17 um gap
   beside the bitline contact (7.3 aF, with the strip run through
   it). A met1 strip over the li1 one and a tap stretched under the
   poly ends changed nothing in those extractions, and neither is
   drawn. The row stays listed; meeting 2 aF needs a shield through
   the poly level as well, which the 1.64 um cell height does not
   leave room for.

5.12 Offset bracket ends run where they decided nothing
--------------------------------------------------------

Symptom
   Every offset point ran both ends of the +-20 mV bracket, two of its
   7 to 9 transients, though the shift-0 run of the calibration and
   the 2 mV probe already held the flip at every point of the sign-off
   runs (offsets -2.25 to -1.25 mV).
Cause
   The search ran the ends first to learn the state on each side.
Fix
   From the shift-0 run the search runs +2 mV, then +20 mV, then
   -20 mV, and stops at the first whose state differs; it fails as
   before where none does. The flip stays held within +-20 mV. At tt
   (signoff sim, extracted core drawn before the row-edge strip of
   5.11) both ends of the ramp window took 4 transients each (1
   calibration run and 3 trials) and gave -1.75 mV, inside the -2.25
   to -1.25 mV of the sign-off runs before. A flip below zero costs
   one transient more than before (tests/test_offset.py).

5.13 A VDDA droop of 27.3 mV before the first write
----------------------------------------------------

Symptom
   In the sign-off run of ce405f9 the macro bench printed a droop of
   27.3 mV at sf_hot sample 1, against the 20 mV budget; the other
   nine runs gave 9.8 to 15.0 mV. VDDA stood flat at 1.9231 V, 27 mV
   under VDD, from about 150 ns after the EN rise until the first write
   at 340 ns, and at 1.9500 V from then on. No write or read of that
   run moved VDDA by more than 15 mV. An earlier version printed
   30.6 mV at sf_hot sample 2 of the same bench.
Cause
   The run again to 335 ns with every storage node saved (outside
   sign-off) left xc6_3 with Q - QB = 2.9 mV and xc5_1 with 63 mV:
   two cells held at their metastable point by the noiseless simulation
   at the macro bench's 1 ns largest step (5.4), each conducting from
   VDDA to VSS through both inverters at 1.95 V and 85 C. The first
   write disturbs them and they resolve.
Fix
   None in the circuit: a real cell leaves that point within
   nanoseconds on its own noise. The bench keeps the 1 ns step for its
   cost; the droop figure of a run whose VDDA is already low before
   the first cycle names this artefact in the README. The energy bench
   shows the same artefact as 13.9 uA drawn after the ramp in sample 1.

5.14 CI cost levers that were measured and not taken
----------------------------------------------------

Symptom
   .ci/run took 435 core-minutes on ce405f9 against the 330 of the
   plan; the macro bench alone 218 against 150.
Cause
   A macro run costs its 128 read and write cycles: on this machine,
   alone, the first 620 ns (power-up and 14 cycles) took 88 s, 11551
   Newton iterations at 7.6 ms each over 2626 time points with 495
   rejected. With eight runs sharing the machine in sign-off each run
   takes about twice as long as alone.
Fix
   Measured on that 620 ns window, tt, sample 1, on 2370584, and not
   taken:
   ``itl4=40`` gave the same 11551 iterations, so no time point is
   rejected for Newton failure and every rejection is a truncation
   error; B-source inputs, whose PWL sets no breakpoints, cut the time
   points by 30 % but the iterations by 7 % and the run by 6 %, for
   input edges no longer stepped through. Lumping the ones bench's 15
   row and 15 column load cells into one instance with ``m=15`` ran in
   3.4 s against 5.2 s, but the kit's transistor subcircuits take no
   multiplier (their ``mult`` scales only the mismatch), so the load
   was one cell (measured on the wordline charge, 1.17 fC against
   17.6 fC for fifteen), and it was dropped. The offset search saves
   its bracket ends (5.12). The row ci_budget stays listed.

6. Model, sequencer and start-up estimate
=========================================

6.1 The model bench's first read left Q where it was
----------------------------------------------------

Symptom
   The read path deck of the model bench gave no latch delay for the
   read of 0: Q7 never crossed VDD/2 after SAE.
Cause
   The output latch of the sense amplifier comes out of the operating
   point holding 0, so a read of 0 does not move it, and the crossing
   that times the latch is never reached.
Fix
   The deck starts each sense amplifier's latch on the other value
   with ``.ic`` on its inner nodes, so that both reads move Q.

6.2 Planted sizing slips that the model followed
------------------------------------------------

Symptom
   A planted slip in the read path is meant to move the model away
   from the extracted far-cell read, but four slips left the error
   under 15 % at tt: the StrongARM tail ten times too wide (6.6 %),
   the column select drivers 1 um and 2 um long (1.1 and 1.4 %), the
   DL precharge PMOS 4 um long (0.7 %), and the output or inner reset
   PMOS alone 2 to 8 um long (7.5 to 14.0 % at tt, 15.0 % at ss_cold).
Cause
   The model takes every delay from a read of the same blocks at the
   same corner, so a slip that changes a delay in the extracted read
   changes it in the model too. The read is self-timed and the
   bitlines swing fully before SAE, so the select and precharge slips
   changed neither.
Fix
   The planted fault is a slip that only a read following opposite
   data shows: all four reset PMOS of the sense amplifier 4 um long.
   The model's read starts fully reset, so it gives 3.39 ns at tt
   against 4.21 ns extracted, and the error is 15.5 to 25.7 % at the
   five corners (``signoff sim`` of the model bench on a patched copy,
   every corner). At 8 um the error was 43.6 % at tt, but at ss_cold
   the extracted read returned a wrong bit and the bench gave no
   figure; the sign-off fault check counts a row without a figure as
   an error, not as caught, and failed the first CI run of 977bbf8 on
   it. A read that returns a wrong bit still fails the bench.

6.3 Sequencer hold slack at the fast corner
-------------------------------------------

Symptom
   The first flow run ended with 0.092 ns of hold slack on a
   register-to-register path at the fast corner, with the 5 % derate.
Cause
   The flow repairs hold to HOLD_SLACK_MARGIN, which was 0.1 ns, and
   the derate takes part of it back.
Fix
   HOLD_SLACK_MARGIN of 0.2 ns. The routed block now has 0.195 ns of
   hold slack at the fast corner and 3.69 ns of setup slack at the slow
   one (seq_flow, ``signoff sim``).

6.4 The undecided estimate below the planned range
--------------------------------------------------

Symptom
   The estimate came out at 5.3 to 6.4 % at tt, ss_cold and sf_hot,
   against 9.6 to 14 % in the plan's budget.
Cause
   The offset spread is 85 to 91 mV, inside the plan's range, but the
   integrated noise referred to the Q-side pull-up is 1.9 to 2.4 mV,
   not the 3.4 mV that the plan took from a hand estimate. The bench
   takes .noise at the VDDA where a cell 1 mV from balance decides in
   a 60 ns ramp (1.07 to 1.39 V) and integrates it up to a quarter of
   the positive pole (130 to 190 MHz). Which of the hand estimate's
   assumptions differs was not traced.
Fix
   None needed: the row is a stretch row, still over its 5 % and
   listed with its estimate. The decision VDDA follows the ramp (about
   1.05 V at 200 ns and 1.3 V at 20 ns at tt), and the estimate uses
   the typical ramp only.

7. Drawn-core repairs
=====================

7.1 A start-up that followed the neighbours
-------------------------------------------

Symptom
   With the four nearest neighbours forced to one sigma of the cell's
   offset spread (90.7 mV at tt, 85.1 mV at ss_cold), each on the
   pull-up whose node lifts the nominal Q, the offset search on the
   extracted core gave +9.41 and +8.09 mV at tt (20 and 200 ns ends)
   and -4.63 and -4.38 mV with the sign turned, against -0.63 and
   -0.88 mV with the seeded spread (make offset-neighbours on the
   core of 1501cfb). At ss_cold the same runs gave +9.59 and +7.88,
   -5.38 and -1.63, against -1.38 and -0.88 mV.
Cause
   Rows were mirrored in y, so each Q faced the Q of the cell below
   across the shared row edge, and each QB the QB of the cell above.
   The extraction gave 43.7 aF of lift from the cell below and from
   the ring cell above, and 13.9 aF from each x neighbour, whose gate
   ends faced each other across the column edge (5.11).
Fix
   Rows are placed by translation, columns still mirrored in x, so a
   storage node faces the taps and supply contacts of the next row.
   Nothing is shared across a row edge any more, and the cell grew from
   4.51 x 1.64 um to 4.85 x 2.19 um. Translation alone left 19.93 aF
   (Q to the next row's Q through the gate poly), 12.60 aF to the
   x neighbour and 8.08 aF to WLR at the edge rows. A VSS poly line on
   every row edge, supply bars on li1 along the tap bands and the
   wordline poly run up the column edge took it to 3.39 aF, the rest
   coming from the met1 wordline of the row below through the gaps
   between contact pads; the supply bars drawn again on met1 close
   those gaps. The worst imbalance is 1.47 aF (73.5 % of the budget),
   a corner fringe from the Q gate poly to the x neighbour's Q li1
   about 2.5 um away, with no layer between li1 and poly to shield it.
   The wire loads grew: WL 20.8 to 26.8 fF, WLR 47.3 to 60.1 fF, a
   bitline 6.8 to 10.3 fF, and the core from 6943 to 7246 um2. The
   forced-neighbour runs after the change are in the README.

7.2 The forced-neighbour search lost the ring cell
--------------------------------------------------

Symptom
   On the translated rows the forced-neighbour search stopped with
   "the two ring cells on bl14 couple alike to the nominal cell".
Cause
   The ring cell above the nominal cell was told from the one at the
   far end of the column by its capacitance to the nominal cell, which
   the shields took to zero for both.
Fix
   Where neither ring-row cell of the column couples to the nominal
   cell, both are forced (tests/test_offset.py).

7.3 Cells held at balance by the whole-macro step
-------------------------------------------------

Symptom
   Energy sample 1 drew 13.9 uA once the ramp was done (180.4 pJ
   against 166.1 pJ), and macro at sf_hot sample 1 held VDDA 27 mV
   under VDD until the first write (5.13). The energy deck with the
   new count showed one cell at 30.6 mV of Q - QB at the first access.
Cause
   Gear at the 1 ns largest step damps the latch's unstable mode, so a
   cell that ends the ramp near its saddle point stays there. Device
   bypass adds to it: with bypass on, the energy deck on the grid still
   held a cell that decided without it.
Fix
   macro, energy and energy_slow carry a PWL source with a corner every
   0.2 ns from the EN rise over the 32-cycle wait (ngspice restarts at
   a tenth of the spacing after each corner, so the largest step there
   is about 0.106 ns, a 400th of a 42 ns ramp). The control block drops
   the corners left once DONE rises and sets bypass there, so the
   array decides without bypass and the cycles run with it. post.py
   fails a run whose step before DONE exceeds a 400th of its own ramp.
   Energy at tt: 166.4 and 166.7 pJ, 29.7 and 30.9 nA idle, no cell
   within 0.2 V of balance; macro at sf_hot: droop 14.85 and 14.96 mV,
   no cell within 0.2 V (signoff sim on the mirrored rows). Run in
   pairs, one run per core, the grid took macro at tt from 756 and
   713 s to 801 and 776 s and energy from 306 and 319 s to 366 and
   365 s. The grid decides 16 and 41 cells of the two energy samples,
   and 20 and 21 of macro at sf_hot, the other way from the 1 ns step;
   a 0.1 ns grid decided every energy cell as the 0.2 ns grid does.

7.4 The erase release kicked VDDA again on the translated rows
--------------------------------------------------------------

Symptom
   The first sign-off run on the translated rows (c45f61c) failed
   ramp_monotonic at sf_hot: 5.72 mV against 5 mV, VDDA 5.57 mV below
   VSS 4.8 ns after the EN rise, while the clamp still held it. The
   other corners gave 3.72 to 4.89 mV.
Cause
   The supply bars and shields of 7.1 doubled the wordlines' capacitance
   to VDDA (52.9 to 102.8 fF for the 16 rows, WLR 7.5 to 13.4 fF) and
   the wordlines' own load. At the erase release all wordlines fall
   through the minimum WLS device, which now takes about 4.5 ns at
   sf_hot, holding VDDA about 4.4 mV under VSS, and the wide WLS device
   came on with en_later while they were still 0.2 V up.
Fix
   The four delay stages ahead of en_later are 1.4 um long instead of
   1.0 um (spice/ctrl.sp), so the wide device comes on once the
   wordlines are low. First attempt, the minimum device halved as well
   and the stages 2.0 um long: 3.48 to 5.54 mV, because BLCLR and so
   the bitline precharge then fell close to the clamp release at tt
   and fs_cold. With 1.4 um alone the ramp bench gave 3.76 to 4.75 mV
   (signoff sim, extracted core, all five corners); the 4.75 mV at
   sf_hot is a dip after DONE, where the bias is cut. rowctrl_tb at
   ss_cold: 0 errors, BLCLR 11.7 ns after the EN rise instead of 8.9.

8. Model and review repairs
===========================

8.1 The model's access repeated the read-path run
-------------------------------------------------

Symptom
   The model's access at tt, 3.11 ns, was the read-path run's own
   delay, 3.1102 ns, and the planted long reset devices moved the
   model by 0.28 ns against 1.13 ns on the extracted core.
Cause
   t_sense and t_latch were timed from SAE on the same run that gave
   the bitline, and the bitline term (0.834 ns) hid behind t_sae
   (2.657 ns), so the model copied a transistor delay and no read
   failure could show in it.
Fix
   Every parameter comes from its own block run: t_wl and t_sae from
   ctrl, rowdec and the wordline drivers, I_read from a DC run of the
   cell (130.7 uA at tt, against 89 uA at the old run's sense
   threshold, when the wordline was not yet fully up), C_BL from an AC
   run of the column (31.1 fF, against 45 fF from the old transient
   slope), tau and t_0 from the sense amplifier at 100 mV and full
   splits (tau 9.7 ps at tt, 13.6 ps at ss_cold) and sigma_SA from 48
   mismatch copies (7.1 to 9.2 mV). model_access is 0.8 to 2.2 % at the
   five corners (signoff sim on ea5636a to 276b0a9).

8.2 One stage short did not move the split
------------------------------------------

Symptom
   A planted SAE delay line two stages short still gave a full split
   at ss_cold (t_sae 2.94 ns against t_wl 1.17 ns), and one stage
   short inverts SAE.
Cause
   The bitline develops 3.7 to 7 V worth of split by SAE at every
   corner, so the split is clamped at VDD and the row is blind to a
   small shift of SAE.
Fix
   The planted fault takes SAE from the first tap (0.98 ns, before
   the wordline rises), which gives a predicted split of -477 mV and a
   split over sigma of -65.3 at ss_cold and -59.4 at fs_cold against
   at least 7. A delay line two stages short still reads with a full
   split, so no row needs to catch it.

8.3 VDDA droop over its budget once the wires couple to VDDA
-------------------------------------------------------------

Symptom
   With the array's wordline and bitline wires split between VSS and
   VDDA at their extracted values, the macro's VDDA droop during a
   write rose from 15.5 and 15.8 mV to 34.4 and 33.9 mV at tt and from
   10.6 and 10.0 mV to 26.1 and 25.6 mV at ss_cold, against the 20 mV
   budget. Errors stayed at 0.
Cause
   About 200 fF of wire now couples into VDDA. Every access pulls VDDA
   down by about 17 mV through the wordline and bitline edges, and the
   cells that flip in a write add to it.
Fix
   Not made. It needs more VDDA reservoir or a faster recovery of the
   header, which changes the drawn core. Listed as vdda_droop_budget.

8.4 Loose tolerances moved the readout energy
----------------------------------------------

Symptom
   With reltol 2e-3, chgtol 1e-13 and trtol 10 after the first access,
   the energy readout read 174.4 and 174.6 pJ against 171.6 and
   172.0 pJ at the default tolerances (tt, schematic).
Cause
   The supply current is integrated over every read, and each read
   drew about 0.1 pJ more at the wider steps.
Fix
   The energy decks keep the default tolerances after the first
   access. The macro deck keeps them around every write and every read
   (8.7), where the droop and the split at SAE are taken, and post.py
   fails a run whose lowest VDDA or SAE rise falls outside those spans.

8.5 The offset at the 200 ns end followed the step sequence
------------------------------------------------------------

Symptom
   At ss_cold, 200 ns end, the offset moved between runs with no
   change near the cell: +1.75 mV on the row, +1.875, +1.375 and
   -1.625 mV in the neighbour runs (earlier -2.13, -1.63 and
   -0.13 mV), in the order against the neighbours' push. tt at the
   200 ns end read +0.25 against -0.25 mV.
Cause
   At a 400th of the ramp, 0.5 ns at the 200 ns end, the step sequence
   decides a cell that stays near balance until late in the ramp; at
   ss_cold it decides only once VDDA reaches 1.35 V.
Fix
   The largest step is min(ramp/400, 0.1 ns), and both final bracket
   ends are rerun at half the step. Every point then gives -0.25 mV,
   unchanged at half the step, and the forced-neighbour runs lie within
   0.125 mV of the seeded one (signoff sim on b5152cc and 894749a,
   extracted core). The bench's cost rose from 29.1 to 46.9
   core-minutes, about 60 % of the rise in the half-step reruns.

8.6 A reset while WLCLK was high passed the model unflagged
------------------------------------------------------------

Symptom
   With seq_tb resetting the sequencer 3 ns after a WLCLK rise, the
   model counted no violation, although the reset clears A in the
   same time step as it pulls WLCLK and EN low.
Cause
   The model checked a change of A, WE and D in one process and the
   WLCLK fall in another, so a change in the time step of the fall was
   seen as a change after it or before it, depending on process order.
   A check on the fall alone then flagged the sequencer's every last
   pulse (EN falling with WLCLK) and WLCLK's first move from unknown to
   0 at 5 ns.
Fix
   The model checks A, WE and D only while a cycle is open (EN high and
   not falling in this time step), counts a WLCLK fall only after a
   rise, and flags a change of A, WE or D in the time step of the fall;
   a read cut short by an EN fall drives Q unknown. Clearing A
   synchronously in the sequencer was tried first and dropped, because
   A was then unknown through reset while the clock was unknown (5
   unknown outputs in seq_reset). seq_bench gave 1455 checks and 0
   failures, seq_reset 0 unknown outputs in 497 samples, and the
   seq_reset_skips_off fault 35 failures (signoff sim at tt on 29fbbb4).

8.7 A held cell flipped across a loosened read
----------------------------------------------

Symptom
   The sign-off run of 51eab61 failed function at fs_cold, sample 2:
   bit 2 of address 11 read 0 after a 1 was written. The run on the
   same decks with the array of a31d970 gave 0 errors, and so did the
   deck of 89a64e0 (default tolerances throughout) with the split
   array, with the same droop (28.3 and 28.7 mV against 28.3 mV).
Cause
   The cell (row 5, column 5) flipped at 2464.7 ns, during the read of
   address 10, the other half of its own row. It was held at full
   levels (Q 1.590 V, QB -0.009 V at 2464.1 ns), and the next time
   point, about 0.6 ns later and across the SAE rise, put it in its
   other state. With reltol 2e-3, chgtol 1e-13 and trtol 10 the step
   across that read was not controlled, and Newton settled the latch on
   the wrong side. A latch at full levels cannot flip in 0.6 ns through
   the disturb that its wordline gives, so the flip is numerical.
Fix
   The macro deck returns to the default tolerances around every read,
   not only the first of each pass, as it does around every write, and
   the split at SAE is taken over every read again. post.py checks
   every read's SAE rise against those spans.

9. Ramp done at the corner crossings
====================================

9.1 DONE never rose with slow PMOS and low-sheet poly at 1.6 V
--------------------------------------------------------------

Symptom
   At ss, 1.6 V and low passives DONE did not rise at -20, 27 or
   85 C: with the header gate G held at VSS, Y settled at 0.72 to
   0.78 V, under the switching point of the gates that read it. In the
   crossings configuration (signoff run on 9025c3e's core) DONE did not
   rise at ss_low_cold sample 2 and ss_low_hot sample 2, and
   ss_low_cold sample 2 read 3 far-cell bits wrong, because without
   DONE the ring bitlines stay on the weak precharge pull-down and the
   bias branch stays on. The locked corners pair ss with high passives
   only, and the earlier crossing runs took low passives at 1.8 V,
   27 C alone, where DONE rose.
Cause
   Y was the current of the weak replica XDRP (0.42/2 on G) times a
   300 um poly resistor, a fixed trip current of about 3 uA. At G = 0
   the replica reaches it only with strong PMOS, a high supply or
   high-sheet poly: a DC sweep of G (scratch deck, not kept) put the
   trip at G = 0.02 to 0.15 V at 1.6 V and no trip at all at ss with
   low passives. The ramp at the
   20 ns end at 1.6 V leaves G only 0.2 V above VSS at 90 % of VDDA, so
   there is no room to move a fixed current threshold.
Fix
   A reference PMOS matched to the replica, with its gate at VSS while
   EN is high, feeds a 2:1 NMOS mirror whose output loads Y. Y rises
   once the replica carries half the reference's full-drive current,
   so both sides follow the PMOS corner, the supply and the
   temperature: BEN falls with G at 79 to 271 mV over the 24 crossings
   of make done-crossings, mismatch sigma 11 to 13 mV at ss, 1.6 V
   (header_tb on 152a699). BEN cuts
   the mirror's common source, so Y holds high on the replica once
   DONE has risen. The crossings configuration keeps the case as rows.

9.2 An NMOS cut in the reference let the NMOS set the trip
----------------------------------------------------------

Symptom
   The first mirror cut tripped at G = 0.30 V at ss, 1.6 V, -20 C and
   0.45 V at fs there, inside the Miller plateau of the fastest ramp,
   against 0.06 to 0.08 V at the other corners (DC sweep, scratch deck,
   not kept).
Cause
   The BEN switch sat between the reference and the mirror diode, with
   its source at the diode's 0.7 V. With slow NMOS at 1.6 V it had
   about 0.9 V of gate drive and limited the reference current, so the
   reference no longer matched the replica.
Fix
   The switch moved to the mirror's common source, where it has the
   full supply on its gate and both sides of the mirror share its drop.

9.3 A 2:3 mirror put DONE late
------------------------------

Symptom
   With a 2:3 mirror and both PMOS at L 4, DONE came at 184 ns at tt
   and 295 ns at ss_hot (150 and 259 ns before) and at 483 ns at the
   200 ns end at ss_hot, close to the 500 ns ceiling, although a DC
   sweep (scratch deck, not kept) put the trip at G = 0.16 V.
Cause
   The trip sat where G approaches VSS slowly, once the starve device
   leaves saturation, and Y moves on the small difference between the
   replica and the mirror: in the transient Y crossed half the supply
   only at G = 0.01 V. Two inverters on the comparison node, with the
   devices placed to keep its track short, changed DONE by under 8 ns.
Fix
   A 2:1 mirror moves the trip to G = 0.17 V and more in the same
   sweep, where G still falls at the starve current, and L 2 on both PMOS doubles the
   current that moves Y. On the core of 152a699 DONE is at 156.7 ns at
   tt and 250.8 ns at ss_hot (ramp bench), and 410.2 to 443.7 ns at the
   200 ns end (make ramp-200). The buffer was taken out. At the 20 ns
   end DONE still follows t_ready (section 10.5 of the datasheet).

9.4 Narrow fingers disagree between schematic and extraction
------------------------------------------------------------

Symptom
   A mirror diode drawn as one device with five 0.42 um fingers (w 2.1,
   nf 5, L 1) drew 5.7 uA at 0.8 V in the kit's continuous models where
   five separate 0.42 um devices draw 10.7 uA (scratch deck, not
   kept), and in a sweep run through signoff sim ngspice found no model
   for it at any corner.
Cause
   The models take w as the total width and do not see the narrow
   fingers, which the extraction returns as separate devices.
Fix
   The mirror is drawn as single devices of one size on both sides, so
   its ratio and currents are the same in the schematic and in the
   extraction.

9.5 The longer device row lifted VDDA before the clamp released
---------------------------------------------------------------

Symptom
   The first clean-clone run of the repaired core (0014d96) failed
   ramp_monotonic at sf_hot: 5.28 mV against 5 mV, 4.75 mV before.
   The dip came 1 ns after the pre-release peak of VDDA, 7.05 mV
   against 6.44 mV before.
Cause
   The mirror sat between the PMOS group and the starve device, so G's
   track, which runs to the starve device, grew from 28.9 to 37.6 fF,
   and the tracks to the east pins grew with the row (X from 10.7 to
   18.5 fF). G and X then moved later in the pre-slew, and the switch
   conducted longer into the clamp before it let go. Scaling the
   extracted capacitance of either net back to its old value in the
   deck of that run brought the dip under 4.7 mV.
Fix
   The starve device is first in the NMOS group again, with the mirror
   east of it: G's wire is 29.9 fF and X's 14.3 fF, and the ramp bench
   gives a dip of 3.74 to 4.72 mV at the five corners (4.67 mV at
   sf_hot, signoff sim on the reordered core). The schematic's G wire
   load is 29.9 fF.
