=======================================================================
design_review.rst   Review findings, fixes and the runs that cover them
=======================================================================

1. Plan review
==============

The plan was reviewed before design work by reviewers who had no part
in it, working from the requirements and the plan alone. The table
below keeps each finding with its fix and the test or run that covers
it. "Not built yet" names the stage that adds the cover.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The kit's sf section is fast NMOS with slow PMOS, so the corner
       planned as the worst write was the easiest one.
     - high
     - Corners renamed: fs_cold (slow N, fast P, 1.6 V, -20 C) and
       sf_hot (fast N, slow P, 1.95 V, 85 C). Crossings add fs at
       1.95 V, 85 C and sf at 1.6 V.
     - far_rw prints write_slack_ns (wordline fall minus the cell flip)
       at every corner, fs_cold included. Crossing runs are not made
       yet (stage 2).
   * - R2
     - EN low clamps VDDA but leaves a stored 1 isolated, so a quick
       re-enable returns the previous or a written pattern as the key.
     - high
     - While EN is low every wordline is high and every bitline at VSS.
       EN must stay low for t_off (200 ns) and while VDD ramps.
     - reenable row (project's own): power-up, complement written, EN
       low for 200 ns, power-up again, differing bits = 0 at tt and
       ss_cold with two samples. Open: 0 and 1 bits differ at tt and
       0 and 1 at ss_cold in the sign-off runs of b2d6953, 80772b2 and
       ce405f9, with every
       cell holding the written complement before EN falls
       (reenable_written) and the ring and header nodes equal at both
       EN rises (finding D1). The board-ramp run (make board-ramp, VDD
       over 1 ms with EN low) keeps VDDA under 28.4 mV (section 5).
   * - R3
     - An NMOS-only column mux leaves DL/DLB at VDD - Vtn and fails a
       read after opposite data.
     - high
     - CMOS transmission-gate mux, DL/DLB precharged and equalised on
       PRE_N.
     - macro and far_rw print dl_pre_mv (largest DL/DLB distance from
       VDD at the WLCLK rise) and split_mv (DL minus DLB at SAE). far_rw
       reads opposite data on one DL pair.
   * - R4
     - The clamp releases while the header gate still falls about
       0.9 V, so Cm kicks VDDA below VSS and the dead time delays the
       ramp.
     - medium
     - Pre-slew of G to a replica-PMOS level while the clamp holds
       VDDA, then clamp release and the Miller ramp. t_ready under
       500 ns.
     - ramp bench prints ramp_ns, dip_mv, vdda_min_mv and tready_ns at
       every corner. The islew end points are run by the offset search.
       seq_bench fails a WLCLK rise less than 500 ns after EN; the
       sequencer's first rise comes 660 ns after it.
   * - R5
     - A plain deck cannot shift a pull-up of the flat extracted core,
       and replacing delvto drops the corner shift and the mismatch.
     - high
     - Command bench finds the pull-up by its nets in
       $SIGNOFF_NETLIST, adds the shift to the device's own delvto and
       sets islew from a ramp run and a correction.
     - tests/test_netlist.py on tests/cases/flat_core.spice. The
       planted +5 mV on the other pull-up is not run yet.
   * - R6
     - A 0.1 fF Q/QB coupling budget splits the nodes by about 25 mV
       early in the ramp.
     - high
     - Coupling budgets of 2 aF on nets that move in the ramp and
       10 aF on static nets.
     - Not built yet: the sensitivity run on the schematic offset
       bench and the coupling listing of the extracted core (stage 2).
   * - R7
     - CI time was undercounted.
     - high
     - Budget rewritten as runs times minutes.
     - CI prints its wall time and the core-minutes of each bench
       (scripts/bench_minutes.py).
   * - R8
     - The undecided budget of 3 % cannot hold, and .noise at the
       symmetric point needs care.
     - medium
     - Budget 10 %, stretch row printed unmet with its estimate.
     - tests/test_noise.py: an RC whose integrated noise is kT/C, a
       stage of gain -20 whose referred noise is its source resistor's,
       and failures for an operating point that is not symmetric to
       1 uV, in both orders, and for missing or garbled tables. The
       undecided bench prints the estimate at every corner.
   * - R9
     - The standby bench started the sense latches at their symmetric
       point, drawing crowbar current.
     - low
     - Every latch is set by a read before EN falls, and standby is
       read from a transient.
     - standby prints q0_v to q7_v and latch_off_rail_pct.
   * - R10
     - In the ones bench the header drives one cell, so VDDA kicks to
       about -0.8 V.
     - medium
     - VDDA loaded with the rest of the array as a MIM capacitor, and
       the pre-slew removes the kick.
     - ones prints vdda_min_mv and ramp_ns for every sample.

2. Second plan review
=====================

A second reading of the plan and the specification found the cases
below. Each was checked against the first-cut circuits where they
exist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At the EN rise the bitlines start to precharge while the
       wordlines are still high, so cells can latch before the ramp.
     - high
     - ctrl has a separate output BLCLR for the bitline pull-downs. It
       falls only after a delay line that is longer than the wordline
       fall at every corner, and PRE_N stays high until BLCLR is low.
     - Block testbench rowctrl_tb prints gap_ns (BLCLR fall minus the
       last wordline fall), at least 2.0 ns at every corner. The ones
       bench and the offset search drive the cell through the real
       ctrl, rowdec and wldrv.
   * - S2
     - The decoder has no address hold rule, so a sequencer that
       changes A with the WLCLK fall can open the next row onto swung
       bitlines.
     - medium
     - A, WE and D change only while WLCLK is low, with 2 ns of setup
       and 8 ns of hold in the testbenches.
     - tests/test_readout.py checks the testbench sequences. The
       model counts every change of A, WE or D inside 2 ns before a
       WLCLK rise, while it is high or inside 8 ns after its fall, and
       seq_bench fails on any such count.
   * - S3
     - A checkerboard writes only 00 or FF, so an address slip that
       aliases rows passes the macro bench.
     - high
     - The macro bench adds a second pass with a different word at
       every address and a different sequence on every data bit.
     - macro row; tests/test_readout.py shows that a decoder dropping
       A4 gives 16 wrong words in that pass.
   * - S4
     - The bias runs while EN is high, so a readout at a slow clock
       costs more than 400 pJ.
     - medium
     - The header latches "ramp done", holds its gate at VSS and drops
       BEN, which cuts the bias branch until EN falls.
     - energy row at the sequencer's pace; make energy-slow, the
       readout at the lowest clock (10 MHz), two mismatch samples at
       tt: 166.3 pJ each, 25 to 27 nA drawn once the ramp is done
       (schematic).
   * - S5
     - A short reset followed by START can re-enable the array before
       t_off.
     - medium
     - Reset must enter the t_off wait, and START is taken only when
       the count ends.
     - seq_bench resets the sequencer in the middle of a readout and
       raises START at once, and fails if EN is low for less than
       200 ns. The planted fault seq_reset_skips_off, where reset goes
       straight to the idle state, gives 25 failures.
   * - S6
     - The offset bench solved for Q = QB at one VDDA crossing, not for
       the shift at which the cell settles the other way.
     - medium
     - The search works on the settled state after the full ramp. It
       brackets the flip by +-20 mV and halves the bracket below
       0.5 mV.
     - offset row prints offset_mv and bracket_mv.

3. Changes to the plan
======================

The first cut changes the plan in the places below. Each came out of a
finding above or of a run, and is covered by the run named.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Change
     - Reason
     - Covered by
   * - header has a sixth port, BEN, which drives the EN input of
       hdr_bias
     - The header latches "ramp done", holds its gate at VSS and cuts
       the bias, so a slow readout does not pay for the bias (S4).
     - energy bench (energy_pj, idle_na)
   * - ctrl has a second erase output, BLCLR, for the bitline
       pull-downs in precharge
     - The bitlines must stay at VSS until every wordline is low after
       the EN rise (S1).
     - rowctrl_tb (gap_ns), ones bench
   * - A 1.8 pF MIM reservoir on VDDA in the header
     - Cells resolving late in the ramp dipped VDDA by 7 to 11 mV with
       the array's own 1.3 pF alone. The reservoir also lowers the
       write droop.
     - ramp bench (dip_mv), macro bench (vdda_droop_mv)
   * - rowdec outputs are active low and wldrv inverts them
     - One gate per row carries both the decode and the erase override.
     - rowctrl_tb, macro bench

4. Review of the first cut
==========================

A reviewer with no part in the first cut read it from the requirements,
the plan, the netlists and the benches. The findings are kept below
with the state reached on this version.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The dummy ring was never erased, so 68 ring nodes kept charge
       while EN was low and the second ramp ran ahead of the first.
     - high
     - Ring cells are bitcells erased with the array (ring rows on
       WLR, ring columns on the row wordlines with bitlines of their
       own, at VSS until DONE).
       The reenable deck has no breakpoint grid and no read cycles. It
       takes the storage nodes of every cell 235 ns after the first EN
       rise, puts the complement on D from its control block for 32
       write cycles, and compares the storage nodes after each EN rise,
       with a 0.15 ns largest step.
     - reenable prints ring_qb, g, nb, cl and x at each EN rise, equal
       at both rises, and differ_bits, at tt and ss_cold in the
       sign-off run; the reenable_written row (project's own) counts the
       cells that do not hold the complement before EN falls, and
       tests/test_reenable_count.py checks the data put on D and both
       counts against stand-in cells.
   * - D2
     - The offset bench could not run on the flat extracted core.
     - high
     - Device finder by nets in either channel order, cross-coupled
       pairs for the ring, and a deck on the core with the real
       periphery (benches/core_deck.py).
     - tests/test_netlist.py (the source-on-Q case X2 is found).
       The offset row in the sign-off runs of b2d6953 and 80772b2: -2.25 to
       -1.25 mV at seven points, three 20 ns points not set up
       (finding E6). The
       planted +5 mV on the QB-side pull-up moves it from -1.53 to
       -6.34 mV, by -4.81 mV, within 0.19 mV of -5 mV (make
       offset-planted, tt, 20 ns end, 0.0625 mV brackets). In the
       sign-off run of ce405f9, with the 5.6 uA bias (E6), all ten
       points run and lie between -1.75 and +0.25 mV, so the row is
       met.
   * - D3
     - CI cost 440 core-minutes.
     - high
     - Whole-macro benches wait 16 cycles (DONE at 253 ns at worst),
       the ramp bench stops 150 ns after DONE, the ones bench starts EN
       at 2 ns and stops once the cell has decided (733 time points
       against 1073 at tt). The offset search goes by the final states
       from the calibration's own shift-0 run (7 to 9 transients a
       point instead of 12) and stops a point that cannot be set up
       after two or three runs (doc/failures.rst 5.9). Device bypass in
       the decks at a 1 ns step (macro 1310 s to 1112 s at tt), not in
       those at a finer step or in standby (failures 5.10). The
       reenable deck writes the complement from the storage nodes
       without read cycles and ends at the second comparison (1415 ns
       instead of 2160 ns). The offset search runs the bracket ends
       only as far as the flip is not yet held (failures 5.12).
       Measured and not adopted: a larger Newton limit, PWL inputs
       without breakpoints, lumped load cells (failures 5.14).
     - .ci/run on a clean clone of b2d6953: 375 core-minutes (was 628),
       51 minutes on 8 cores; on 80772b2, the same benches: 448
       core-minutes, 62 minutes (ones 28 and 51 core-minutes in the
       two runs). Not met in either: macro 209 and 216 against 150,
       far_rw 28 and 34 against 20, energy 14 and 18 against 12, ramp
       7 and 9 against 5. On ce405f9, with all ten offset points
       running: 435 core-minutes, 60 minutes (macro 218, offset 65,
       reenable 43, ones 40, far_rw 36, energy 17, ramp 9); on 2a3a568
       (text only since): 417, 57 minutes. Listed as ci_budget in
       signoff/pending.
   * - D4
     - islew reached the 200 ns end through the reference resistor, so
       NB had not settled at the clamp release.
     - medium
     - islew scales the mirror diode W/L, first its width, then its
       length.
     - ramp prints nb_release_fraction (0.985 at tt on the schematic,
       0.983 to 0.995 over the corners on the extracted core); the
       offset search prints it at each end (0.886 at the 20 ns end, tt,
       extracted, with the first cut's 1.4 uA reference). The reference
       now carries 5.6 uA into a four-finger diode, so NB settles four
       times as fast (failures 5.8): 0.973 to 0.997 at the 20 ns end
       and 0.999 at the 200 ns end over the five corners (signoff sim
       of the offset bench, extracted core, before the sign-off run).
   * - D5
     - The ones bench used the trapezoidal rule with 0.5 ns steps.
     - medium
     - Gear and a 0.1 ns largest step, a 400th of the fastest ramp.
     - ones at every corner in the sign-off run (64 samples each,
       schematic).
   * - D6
     - The energy window ended at the EN fall.
     - low
     - Energy counts to the end of t_off.
     - energy at tt in the sign-off run (two samples, schematic, 1 ns
       largest step).

5. Corner crossings
===================

Each block's shortest bench was run once at the crossings of the plan
with benches/blocks/crossings.toml (schematic), first before the
periphery changes of section 6 and again on the version that ctrl's
DONE input, the ring bitline outputs RPRE_N and RCLR and the drawn G
wire load (28.8 fF) reached: header_tb, column_tb and rowctrl_tb at the
nominal point, psnm with 40 samples and column_offset_tb with 20
samples at each of the seven crossings. The table gives the second run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Result at seven crossings
     - Closest to budget
   * - header_tb
     - all pass but the bias budget
     - ramp 49.5 ns (ss transistors, low passives) to 79.8 ns (ff
       transistors, high passives) against 40 to 100 ns; bias 10.2 to
       17.5 uA until DONE against 6 uA, 2.9 to 8.2 uA of it in the
       ramp-done detector (listed as header_bias_budget); dip 0.39 to
       0.58 mV against 1 mV; droop 6.2 to 7.7 mV; t_ready 89.5 to
       133 ns; DONE 115 to 176 ns. With EN low the header draws 25.7 nA
       at fs 1.95 V 85 C and 20.9 nA at ff 1.6 V 85 C (standby is
       budgeted at tt only). Rerun on 152a699.
   * - column_tb
     - all pass, no read or write error
     - access estimate 3.62 ns at sf 1.6 V -20 C; write margin 576 mV
       or more
   * - rowctrl_tb
     - all pass, no control error
     - wordline path 0.98 ns at sf 1.6 V -20 C against 1.5 ns
   * - psnm
     - all pass
     - mean - 3 sigma 407 mV at sf 1.6 V 85 C (40 samples), against
       300 mV
   * - column_offset_tb
     - miss at sf 1.6 V, both temperatures
     - sigma 9.6 to 10.8 mV against 14 mV; at sf 1.6 V -20 C 7 to 12
       and at 85 C 1 to 12 of the 14 bisection steps of a sample end
       undecided 1.6 ns after SAE, the steps that come within a
       fraction of a mV of the offset (listed as
       crossing_sense_offset)

The board-ramp run (make board-ramp, VDD over 1 ms with EN low, tt,
schematic) keeps VDDA under 28.4 mV against 50 mV.

The ramp-done detector compares the header gate against a matched
PMOS reference (finding H1), and holds at these crossings:

* signoff/crossings.toml, in CI, on the extracted core: at ss, 1.6 V
  and low passives, -20 and 85 C, two mismatch samples each, DONE
  rises at 143.1 to 162.2 ns and the far cells write and read with 0
  errors; at ff, 1.95 V, -20 C, low passives and the 20 ns end (ramp
  19.0 ns), DONE comes 7.10 ns after t_ready (sign-off run of
  152a699).
* make done-crossings (benches/checks/done_crossings.toml, run on
  152a699) at every crossing of tt, ss and ff with 1.6 and 1.95 V, -20
  and 85 C and low and high passives: the ramp bench (extracted core,
  islew 1) puts DONE at 100.8 to 250.8 ns, 24.7 to 66.8 ns after
  t_ready, and header_tb (schematic) 20.1 to 51.5 ns after t_ready, with the gate
  at 79 to 271 mV as BEN falls. In 40 mismatch samples of header_tb at
  ss, 1.6 V, both temperatures and both passives DONE rises in every
  sample, at 113.6 to 223.2 ns and 17.8 ns or more after t_ready; at
  the 20 ns end (islew 3, ramps of 18.6 to 33.8 ns) at tt and ff,
  1.95 V, -20 C it comes 5.0 ns or more after t_ready.
* The same ramp runs put the dip over the 5 mV limit at 1.95 V: 5.10
  to 5.89 mV before the clamp releases at 10 of the 12 crossings there
  (5.82 mV at ff, 1.95 V, -20 C, high passives on the core before the
  repair), and 9.73 mV in the ramp at ss, 1.95 V, -20 C, low passives,
  at two thirds of VDD. At 1.6 V it is 3.74 to 4.20 mV. Both are
  listed as crossing_ramp_dip.

6. Review of the drawn core
===========================

The extracted benches and the first whole-macro runs on the new
periphery showed the findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The 32 bitlines precharged in 1 ns at power-up and kicked the
       drawn VDDA by 14.9 mV through 57 fF of wiring.
     - high
     - VDDA on met3 columns over the pull-ups (38 fF left), and the
       first precharge after the EN rise through a long PRE_N
       pull-down until DONE (doc/failures.rst 5.5).
     - ramp on the extracted core at all five corners, in the sign-off
       run; 3.4 mV at tt.
   * - E2
     - The ring columns shared the row wordlines with bitlines at VSS
       and drew about 0.4 mA from VDDA in every access (droop 104 to
       109 mV).
     - high
     - A bitline pair for each ring column, held at VSS by RCLR until
       DONE and precharged by RPRE_N after it (failures 5.6).
     - macro prints vdda_droop_mv at every corner; 1.1 mV for one read
       at tt on the ramp deck.
   * - E3
     - Before DONE the precharge is weak and the ring bitlines are at
       VSS, so an access then would read slowly and draw current.
     - medium
     - Reads start after DONE: the sequencer waits 32 clocks (640 ns at
       50 MHz), and the whole-macro benches wait 320 ns.
     - ramp prints done_ns at every corner (259 ns at worst, ss_hot,
       extracted, with the 5.6 uA bias; 253 ns before).
   * - E4
     - Q couples 69.6 aF to the Q of the cell below and QB 69.6 aF to
       the QB of the cell above, across the shared row edges. A cell's
       start-up then follows its neighbours' decisions.
     - medium
     - coupling.py now compares each storage node of another cell on
       its own, so the coupling row of signoff/core.toml shows it
       (68.15 aF against 2 aF) and stands in signoff/pending. A li1
       strip on VDDA along each row edge (layout/array.py) took it to
       26.93 aF; the rest passes the Q gate poly and the gap beside
       the bitline contact, which the strip does not cross (failures
       5.11), so the row stays listed. The offset row measures the
       nominal cell in one seeded neighbourhood.
     - make offset-complement: -6.41 mV with the seeded spread and
       +4.22 mV with the spread negated (tt, 20 ns end, extracted core
       before the ring bitlines moved), so about 5.3 mV followed the
       neighbours. With the strip: -0.72 mV (offset_base, 0.0625 mV
       bracket) and +1.25 mV negated (0.5 mV bracket), so about 2.0 mV
       follows the neighbours and the mean, +0.27 mV, estimates the
       systematic part (make offset-complement on this version).
   * - E5
     - The planted +5 mV on the QB-side pull-up moved the offset by
       -4.69 mV, against -5 mV within 0.3 mV.
     - low
     - Each search ended with a 0.31 mV bracket, so the difference of
       two searches was known to about 0.6 mV. offset.py takes
       --resolution-mv, and the two runs of make offset-planted search
       to 0.1 mV.
     - make offset-planted (tt, 20 ns end, extracted): -1.53 mV, and
       -6.34 mV with the plant, a shift of -4.81 mV, within 0.19 mV of
       -5 mV, each to a 0.0625 mV bracket. Run again on this version
       (row-edge strip, 5.6 uA bias): -0.72 and -5.66 mV, a shift of
       -4.94 mV, within 0.06 mV of -5 mV.
   * - E6
     - The 20 ns end of the ramp window could not be set up at fs_cold,
       ss_cold and ss_hot: a part of the ramp of about 20 ns does not
       scale with islew.
     - medium
     - The part was NB, still settling on the 1.4 uA reference when the
       clamp let go. The reference carries 5.6 uA into a diode of four
       fingers, so the starve current at each islew is unchanged and NB
       settles four times as fast (doc/failures.rst 5.8). The starve
       and bias current with EN high is then 8.62 uA at tt, over its
       6 uA budget for the 100 to 260 ns until DONE cuts it (listed as
       header_bias_budget).
     - offset at every corner: the 20 ns end is set up at islew 3.2
       (sf_hot) to 10.5 (ss_cold), inside the diode's range of 24, and
       all ten points run (signoff sim before the sign-off run, and the
       sign-off run). Before the fix, calibration stopped at 22.4 ns at
       fs_cold and asked for a diode past the model range at ss_cold
       and ss_hot; the search still stops with that reason where it
       happens (tests/test_offset.py covers both stops).


7. Second review of the drawn core
==================================

A reviewer with no part in the drawn core read it with its extracted
netlist and the waveforms of a full sign-off run, and ran the offset
search with forced neighbours. The rows below give the repairs and the
runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Mirrored rows put each Q beside the Q of the cell below
       (28.19 aF), so a cell's start-up follows its neighbours: with the
       four nearest facing pull-ups shifted by +60 mV the nominal cell's
       offset at tt is +6.75 mV at the 20 ns end and +5.75 mV at the
       200 ns end, and -3.75 mV with -60 mV.
     - high
     - Rows placed by translation, columns still mirrored in x, with a
       VSS poly line on every row edge, supply bars on li1 and met1
       along the tap bands and the wordline poly up the column edge
       (failures 7.1). The cell grew from 4.51 x 1.64 um to
       4.85 x 2.19 um.
     - Coupling row of signoff/core.toml: 1.47 aF worst, 73.5 % of the
       budget (SIGNOFF PASS core). make offset-neighbours before and
       after (README): forced figures +9.4 to -5.4 mV before, within
       0.25 mV of the seeded one after at tt and at ss_cold 20 ns; at
       ss_cold 200 ns one forced run lies 2.0 mV from it (listed as
       offset_neighbours). make array-powerup before and after: row and
       column correlations of adjacent bits +0.032 and +0.040 before,
       -0.029 and +0.004 after.
   * - F2
     - The coupling listing groups all wordlines, so an edge cell's
       couplings to WL14 and to WLR cancel, though the two do not fall
       together.
     - low
     - WLR is listed on its own (scrampkey/coupling.py). On the
       mirrored rows it showed 6.84 aF at the edge rows; on the
       translated rows it is no longer among the couplings of any cell.
     - tests/test_coupling.py (an edge-row cell), the coupling row.
   * - F3
     - The reenable row cannot reach 0 in a noiseless transient, because
       about one cell a sample lies within step noise of balance.
     - low
     - The row stays listed. The bench prints each differing cell's
       Q - QB at VDDA = VDD/2 in both power-ups, and the mean move of
       all cells' Q - QB there towards the written complement
       (residue_mv).
     - scrampkey:spec:reenable in the pending list. In the sign-off
       run of ae6a829 three of the four differing cells held the sign
       of the first power-up at half the supply (-5.4 then -6.2 mV,
       -15.1 then -15.4 mV, -3.8 then -3.9 mV) and were turned later in
       the ramp; the mean move towards the complement was -3.5 to
       +0.05 mV, so no residue of the written state shows.
   * - F4
     - Whole-macro benches at a 1 ns largest step leave cells at their
       balance point (sf_hot sample 1 of macro, 27.3 mV of droop).
     - medium
     - macro, energy and energy_slow step on a breakpoint grid of
       0.2 ns (a largest step of about 0.106 ns, a 400th of a 42 ns
       ramp) from the EN rise until DONE, without device bypass until
       DONE, and at 1 ns with bypass after it. Both print
       cells_undecided at the first access; energy_undecided is a
       project row with a limit of 0.
     - energy_undecided row: 0 in both samples; macro printed 0 cells
       at every corner and sample and a droop of 10.2 to 17.6 mV
       within the 20 mV budget, so macro_droop left the pending list;
       energy idle current 29.4 and 30.8 nA (sign-off run of ae6a829).
   * - F5
     - wldrv carries a 7 fF wordline wire estimate, a third of the drawn
       20.8 fF, and the extracted benches count it twice.
     - low
     - The wire moved from wldrv into the array's schematic at the
       drawn value, with the bitlines and WLR: 26.8 fF a wordline,
       60.1 fF WLR, 10.3 fF a bitline on the translated rows.
     - rowctrl_tb at ss_cold (wordline path 1.110 ns before, 1.167 ns
       after, against the 1.5 ns budget), the access row.

8. Review of the model, sequencer and translated rows
=====================================================

A reviewer with no part in them read the real-number model, the
undecided estimate, the sequencer with its flow, the planted faults,
the datasheet, the translated rows and the whole-macro step grid, and
ran the model bench and the ramp bench in a clone. The project's table
already uses F1 to F5, so these findings are G1 to G5. The rows below
give the repairs and the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The model's access repeated a transistor delay: t_sense and
       t_latch came from the same read-path run that gave the bitline,
       and the bitline term hid behind t_sae, so the model returned
       that run's own delay (3.11 against 3.1102 ns at tt) and no read
       failure could show in it.
     - high
     - The model predicts the read: split at SAE = min(VDD, I_read
       (t_sae - t_wl) / C_BL), access = t_sae + tau ln(V_swing / split)
       + t_0 + t_latch, Q unknown under 5 sigma_SA. t_wl and t_sae come
       from ctrl, rowdec and the wordline drivers alone, I_read from a
       DC run of the cell, C_BL from an AC run of the column's loads,
       tau and t_0 from the sense amplifier at two forced splits,
       sigma_SA from 48 mismatch copies of it.
     - model_access at the five corners: 0.82 (ss_hot) to 2.18 % (tt) in
       the sign-off run of 2b67957, against 0.02 to 1.08 % when it
       repeated the transistor delay.
   * - G2
     - The planted model fault (sense reset PMOS 4 um long) was caught
       only because the model could not see reset recovery, and no
       transistor row guarded the reset margin.
     - high
     - A model figure of its own, model_split (split at SAE over
       sigma_SA, at least 7 at ss_cold and fs_cold), with the planted
       fault sae_tap_early (SAE taken from the delay line's first tap,
       before the wordline). The sense reset margin is a transistor
       row, sense_reset: the far bit's reset residue below VDD as SAE
       rises in a read after opposite data, at most 14 mV at ss_cold,
       and sense_reset_long is aimed at it.
     - model_split 219.3 (ss_cold) and 226.1 (fs_cold); with
       sae_tap_early -65.3 and -59.4, caught. sense_reset 0.78 and 1.59
       mV; with sense_reset_long 850 and 872 mV, caught (sign-off run of
       2b67957). sense_reset_long also still fails model_access, 26.5 % at
       tt and 34.0 % at ss_cold (signoff sim on the model bench of
       276b0a9).
   * - G3
     - The offset bench stepped at ramp/400, 0.5 ns at the 200 ns end,
       and at ss_cold there the figure moved from -2.13 to +1.75 mV
       between runs with no change near the cell.
     - high
     - The largest step is min(ramp/400, 0.1 ns), and the search reruns
       both final bracket ends at half the step and fails if either
       decides otherwise.
     - offset at ss_cold, 200 ns end: +1.75 mV before, -0.25 mV after;
       make offset-neighbours there: +1.875, +1.375 and -1.625 mV
       before, -0.125, +0.125 and -0.125 mV after (signoff sim on
       29fbbb4 and b5152cc, extracted core). The offset row gives -0.25
       mV at all ten points in the sign-off run of 2b67957.
   * - G4
     - The datasheet let the first WLCLK rise at t_ready, before DONE,
       while the first precharge is weak.
     - medium
     - The first WLCLK may rise only after DONE. The model counts a
       WLCLK rise before T_DONE_NS (463.2 ns) as a violation and drives
       Q unknown, seq_tb checks its first pulse against DONE's 500 ns
       ceiling, and the datasheet's timing table gives t_done.
     - ramp prints done_ns at every corner; make ramp-200: 418.6 (tt),
       426.7 (ss_cold) and 463.2 ns (ss_hot) against 500 ns (2a8c498,
       extracted core); model_tb test of a first read before DONE;
       seq_bench 0 failures in 1455 checks.
   * - G5
     - The schematic array put each drawn wire load wholly on VSS,
       leaving out about 200 fF of coupling to VDDA.
     - medium
     - spice/make_array.py splits each wire at the extracted values:
       6.5 of 26.8 fF of a wordline, 13.4 of 60.1 fF of WLR and 2.72 of
       10.3 fF of a bitline to VDDA.
     - macro droop 15.5 and 15.8 mV at tt before, 33.9 and 34.4 mV after
       (signoff sim, decks of aa2cc6f), 0 bits, droop 25.6 to 40.3 mV, no cell within 0.2 V of balance in the sign-off run of
       2b67957, over the 20 mV budget and listed (failures 8.3); reenable
       2 and 1 bits at tt before, 1 and 1 after, 1 and 0 at ss_cold;
       ramp_monotonic on the extracted core unchanged, 3.72 to 4.75 mV.
   * - G6
     - Lower findings: two access figures in the datasheet, a seq_tb
       reset that fell while WLCLK was low, and 60 hold buffers from a
       zero minimum input delay on Q and START.
     - low
     - One access figure; seq_tb also resets 3 ns after a WLCLK rise
       and the model flags the change of A with the WLCLK fall
       (failures 8.6); the flow's minimum input delay on Q and START
       is 2.5 ns, the macro's shortest access.
     - seq_bench and seq_reset (29fbbb4: 1455 checks, 0 failures; 0
       unknown outputs); seq_flow: 41 hold buffers against 60, hold
       slack 0.194 ns at the fast corner.

9. Review of the corner crossings
=================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - At ss, 1.6 V, low passives DONE never rose: a fixed trip current
       on a poly resistor.
     - high
     - Replica against a matched reference, 2:1 mirror (failures 9.1).
     - crossings.toml rows; make done-crossings.
