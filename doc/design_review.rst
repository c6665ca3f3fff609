.. =============================================================================
.. design_review.rst  review findings of the column plan and their tests
.. =============================================================================

=============================
kakapo-sizer design review
=============================

1. Scope
========

This document carries the findings R1 to R10 of the design review of the
column plan, the cases S1 to S4 of the second review, the findings T1 to
T5 of the third, the findings U1, U2, U4 and U5 of the fourth and the
findings V1 to V5 of the fifth. Each row gives the failing case, its severity, the fix
in the plan and the test or run that covers it. This release builds the
comparator and sizes the column's transfer paths, capacitors and ladder
(doc/column.rst). A finding whose part is not built yet names its planned
test and says "not built yet". The project keeps such parts on
signoff/pending.

2. Findings of the first review
===============================

The findings and their state in this release are in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - finding
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - Steering the VREF1 and VREF2 packets to opposite buckets every cycle
       gives 601 counts/V against 1203, and every odd code is missing.
     - critical
     - One-sided feedback. After a 1 both packets go to the buckets, after
       a 0 both go to VSS.
     - Not built yet. Planned: the gain and missing-code rows at every
       corner, a unit test that the behavioural loop gives 1203.2 counts/V,
       and the model_agreement row.
   * - R2
     - The mirrored second half turns a preload of -K/4 into +K/4, so both
       halves start alike and 240 to 480 codes are lost.
     - critical
     - The same physical preload in both halves, d = K / (8 C_BUCK). The
       reset taps never follow SLT.
     - Not built yet. Planned: the missing-code and DNL rows, the loop model
       with the mirror, and an Icarus test that the reset tap select does
       not follow SLT.
   * - R3
     - The ladder tap behind 449 kOhm cannot charge the gate of M14 in a
       25 ns phase, and a floating gate on C_DUMMY moves K by 9 to 12 %.
     - critical
     - M14 near minimum size and driven through two phases, C_DUMMY
       dropped, 1 pF of MiM on each tap, a load that does not depend on the
       decision.
     - In part. The column sizer solves the ladder with a ngspice run of the
       drawn ladder and the switched gate of M14. With the specification's
       passive corners dVREF moves by up to 0.432 % between the three
       corners even at 4 uA, past 0.3 % (doc/column.rst section 7.4,
       kakapo:miss:column_ladder_prediction). The shared reference cell
       holds it within 0.03 % in its bench (doc/column.rst section 17).
       M14 is drawn like M5 (third review). The gain and INL rows are not
       built yet.
   * - R4
     - A gain reference computed from the drawn unit counts follows a halved
       C_REF, so the fault is never caught.
     - critical
     - The gain row is judged against the equation-12 value of the drawn
       unit counts and ladder ratio, as the locked row reads. The fault
       patch changes the unit count that the generators place, while the
       equation-12 value takes the counts that the sizer sized, so a halved
       C_REF moves the measured gain and not its reference.
     - Not built yet. Planned: the half_cref fault failing spec:gain and a
       unit test of the sizing.
   * - R5
     - signoff supplies the cells of a deck, so a deck cannot place the
       paper's 0.25 V source in series with a gate.
     - major
     - The papercheck and mismatch benches are commands that edit a copy of
       $SIGNOFF_NETLIST and print what they edited.
     - Not built yet. Planned: unit tests of the netlist edit, the
       papercheck rows and the static-switching fault.
   * - R6
     - A reset level of 0.9 V puts the image level at 0.1 V, and at ff 85 C
       and 1.62 V the buckets fall below the old VCM of 0.28 V.
     - major
     - V_RESET of 1.0 to 1.05 V, VCM of 0.22 V, the 1/VDD gain stated in the
       datasheet, and the crossing kept as a listed row.
     - In part. The comparator benches comparator_offset, comparator_delay
       and comparator_noise run at the input common mode of 0.22 V in
       ``signoff run signoff/comparator.toml``. The corner-crossing run is
       not built yet (kakapo:study:crossings).
   * - R7
     - The leak of the transfer pfets and sinks was 4 to 8 times the budget,
       which gives DNL down to -0.75 before mismatch.
     - major
     - A budget of 1e-3, L of 2 um or more for M5, M6 and M14, 6 pF buckets,
       gain-boosted sinks of at most 40 nS.
     - In part. The column sizer predicts the pfet leak of the bucket
       difference from its tables, and compares the signal part with a
       separate sweep of 11 bucket voltages. It sizes each bucket at
       18.3 pF to hold 4e-4 (doc/column.rst). The gain-boosted sinks leak at
       most 2.4e-4 against their 6e-4 while missing the 40 nS of the plan
       at ss_hot and ff_cold (doc/column.rst section 10). The linearity
       bench and the DNL, missing-code and offset rows are not built yet.
   * - R8
     - One bucket can take 291 fC in one cycle, 65 mV on 4.5 pF against a
       50 mV budget.
     - major
     - C_BUCK of 6 pF and the window recomputed to 0.15 to 0.29 V.
     - Not built yet. Planned: the conversion bench prints the lowest and
       highest bucket voltage at each corner for the datasheet.
   * - R9
     - The CI plan assumed 2.9 s for a comparator run against the 4 to 5 s
       that loading the models costs.
     - major
     - Several measurements a run, offset samples at tt only, each fault
       counted as a re-run of its row, measured CPU recorded per step.
     - The comparator part is built. The delay bench measures both
       polarities and the supply current in one run, and the offset bench
       searches the trip point inside one run per sample. The CPU of each
       CI step is in doc/ci_budget.rst. The column part is not built yet.
   * - R10
     - With one-sided feedback, a half with a negative offset clips at zero
       input and compresses the codes below about 2 mV.
     - minor
     - No pedestal. The width of the compressed region is measured and stated
       in the datasheet.
     - Not built yet. Planned: the mismatch study prints that width
       (kakapo:study:bottom_compression). Case S4 of section 3 showed that
       the compression misses the INL row, so the plan's "no pedestal" no
       longer stands.

3. Cases of the second review
=============================

A second review of the plan raised four cases. Each was decided by the
shortest study that could decide it, because the column is not built yet.
The studies, their commands and their figures are in "Second review of the
column plan" (doc/studies/second_review.rst). The following table gives each
case that held, the rule that the column must now carry, and the row that
stays open on signoff/pending until the column shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - case
     - failing case
     - severity
     - rule for the column
     - covering test or run
   * - S1
     - The path switching turns a threshold difference of M5 and M6 of only
       0.42 mV, or a comparator offset of 3.75 mV, into a shift of half a
       step between the halves. Both halves then step at the same input and
       every other code is missing. The loop model lost 344 to 350 codes at
       0.42 mV, and 12 % of columns had DNL below -0.9 at 2 mV sigma.
     - critical
     - Carry the loop state across the half switch with its sign, by
       exchanging the two bucket capacitors, and reset once at the start of
       the conversion. The loop model then lost no code at any offset.
     - Netlist: the subcircuit buckets of column_buckets.spice.j2 holds
       the crossbar XMSTRAIGHTL, XMSTRAIGHTR, XMCROSSL and XMCROSSR, which
       the local logic switches from straight to cross at the half switch,
       and XMRESETL and XMRESETR, which the reset input closes once. The
       loop model carries the state across the swap, and the whole column
       transient of doc/column.rst section 9 crosses the half switch. The
       row stays open until the column is measured. Pending row
       column:spec:dnl/path_mismatch_interleave.
   * - S2
     - A sink threshold mismatch of 1.5 mV at under 0.1 V of overdrive is 2.5
       to 3 % of each sink packet, 37 counts a half at 0.8 V. One half clips
       at the top, and at 0 V one half clips at zero. The model gave a code
       6.2 LSB low at 0.8 V and 8 at 0 V.
     - critical
     - Exchange the two sinks between the buckets at every firing, so that
       their mismatch averages within each half. A node switched between the
       buckets stays below about 1 fF or is reset, since it leaks.
     - Netlist: the sinks subcircuit (column_sinks.spice.j2) steers each
       booster to one cascode gate by select, and the toggle of
       column_logic flips select after every firing. The loop model draws
       the sinks' pair mismatch and swaps it at each firing. The row stays
       open until the mismatch bench runs. Pending row
       column:spec:gain/sink_mismatch_clipping.
   * - S3
     - With the transfer switch at the pfet's drain, the channel charge of M5
       enters the bucket with the packet. A ngspice transient at tt gave 27.5 %
       more gain than equation 12. With the switch at the pfet's source the
       rise was 0.1 %, so the case holds only for that placement.
     - major
     - Put the transfer switch between the packet capacitor and the source of
       M5, M6 and M14, with each well tied to that node.
     - Netlist: XMTRN and XMTRP of signal_packet and reference_packet
       (column_paths.spice.j2) sit between the packet capacitor and the
       source of M5, M6 and M14, and each transfer pfet's body is its
       source. The tables give a gain within 0.60 % of the design value of
       1203.2 counts/V at three corners after the ladder solve, and 5.0 to
       6.2 % above equation 12 of the drawn ladder, past the gain row
       (doc/column.rst section 6). Pending row
       column:spec:gain/channel_charge.
   * - S4
     - The one-sided feedback cannot count below zero, so at zero input a
       column with 6 mV of M5 and M6 mismatch reads 4 to 5 codes and its INL
       is 3.4 LSB against 2. At 2 mV sigma 6.5 % of columns miss the INL row.
     - major
     - Add a whole-count pedestal of signal sense to each half, spread evenly
       over its cycles and larger than its 3-sigma offset, and subtract it
       in the counter. This replaces the "no pedestal" of R10. A pedestal
       put on the buckets at reset does not help.
     - Netlist: the pedestal input of the column and the steering of
       column_logic, which sends the reference pair in reverse after a 0 in
       a pedestal cycle and to vss after a 1 (doc/column.rst section 14).
       The loop model runs the same schedule and subtracts the count, and
       its mismatch samples include 0 V. Pending row
       column:spec:inl/dark_input_pedestal.

4. Further findings of the studies
==================================

The studies of section 3 showed four more points in the plan. They are
listed here for the column issue. The first was run since by the lut
command, and the others were not studied further.

- The lut command's Monte Carlo (doc/lut.rst, the lut step of .ci/run on
  2026-12-22, seed 11, 200 draws an area) gives pfet_01v8_lvt an A_VT of
  14.99 mV um for the difference of a pair, so a 2/2 pair has 7.50 mV of
  threshold sigma and a 4/1 pair the same. This replaces the 7.7 mV that was
  read from the model text. At that sigma the pedestal of S4 needs about
  14 counts, and the 6 % headroom at the top no longer holds (third review,
  T4).
- The end voltage of a packet follows the gate at 0.944 V/V for M5 and
  0.910 V/V for M14, which puts the gain 3.8 % above equation 12, outside
  the 3 % row. This comes from gate levels of 1.0 and 0.6 V only.
- With the +K/4 preload the code at zero input is 1, not 0.
- The linearity bench draws no mismatch samples, so it cannot show S1, S2
  or S4. The mismatch bench must carry them.

5. Findings of the third review
===============================

The third review read the revised transfer path: transfer pfets of
L = 1 um, M14 drawn like M5, transfers of at least 45 ns, the state carried
across the half switch, the sinks exchanged, the transfer switch at the pfet
source and a pedestal. Its findings and their state in this release are in
the following table. The column sizer's runs are those of doc/column.rst
section 6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - finding
     - failing case
     - severity
     - fix
     - covering test or run
   * - T1
     - The gate of M14 switches every cycle, so its floating source carries
       C_s (E1 - E2) from one reference packet into the next. For 8/1 on
       212 fF with 3.5 fF on the node, K is 90.59 fC in operation against
       88.20 fC from static tables, 2.6 % of gain. The C_REF = C_LEFT option
       was 3.6 to 3.7 % low at every corner.
     - major
     - The option is dropped. Reference tables come from whole cycles with
       the gate switching and the node's wiring, the ladder is solved from
       that K at each corner, and the node is kept small. The sizer also
       ties the source of M14 to its gate in the load phases, because left
       floating it made K after a 0 1.9 % smaller than in a run of ones.
     - In part. The column sizer's whole-cycle reference runs at three
       corners, with 3.5 fF of wiring on the source, give K within 0.04 %
       over the pattern and a gain within 0.60 % of the design value of
       1203.2 counts/V after the ladder solve (doc/column.rst section 6).
       studies/column_paths.py shows the memory with the source floating.
       The gain row is not built yet.
   * - T2
     - Raising the gates of M14 to 0.77 and 1.20 V cuts K by 1.8 to 2.0 %
       and shifts the curve by 6.6 to 12 LSB. Raising M5 puts its gate at
       1.25 to 1.30 V in the second half, and gain-offset mode shifts by
       -4.6 to -10.8 LSB against 4.
     - major
     - The papercheck rows run the polarity that lowers the gate. The
       raising polarity is run too, printed under its own names, and listed
       as a kakapo:miss row where it misses.
     - Not built yet. Rule for the papercheck bench: the 0.25 V source
       lowers the gate of M5 or M14, and the raising polarity is printed
       apart and never judged by the papercheck rows. The reviewer's
       figure for the lowering polarity, 0.15 to 0.29 % of K, is not borne
       out by the column as sized. A 0.25 V source in series with the gate
       of M14 moves the slope past the 0.5 % of the papercheck row in both
       polarities (kakapo:miss:column_papercheck_m14).
   * - T3
     - After a 0 the drain of M14 is left at 0 V, and at the next 1 it takes
       C_D x 0.22 V from the bucket once a run of ones. With 1 fF this is an
       INL of 1.74 LSB in the loop model, 3.1 LSB at 2.5 fF.
     - major
     - The drain is reset to VCM in PHI1, not in PHI3, and counts against
       the 1 fF rule.
     - In part. The reference path resets the drain in PHI1, and the
       sizer's reference runs carry 1 fF on it with runs of ones and zeros.
       K varies by at most 0.04 % over the pattern at the three corners.
       The drain switches are the narrowest nfets, 0.5 um. The
       model_agreement and INL rows are not built yet.
   * - T4
     - A half needs 481.3 counts at 0.8 V. A 4/1 pair at 3 sigma with a
       pedestal of 13 needs 506.9, so a gain above +1.06 % clips the top.
     - major
     - The column sizer closes the budget with the lut's A_VT and its loop
       model, by full scale at 0.92 N, a larger M5 and M6, or a faster path
       switch.
     - Closed in the sizer by larger M5 and M6 (doc/column.rst section
       7.5). The sizer keeps only M5 and M6 whose 3-sigma offset and
       pedestal fit the top of a half at +3 % of gain, with the lut's A_VT,
       and chose 12 um2, 4.33 mV of threshold sigma, which leaves 0.47
       counts. Its loop model leaves 17 to 18 decisions of 0 in the fuller
       half at 0.8 V in the worst of 30 mismatch samples at each corner.
       The mismatch bench is not built yet.
   * - T5
     - The slope of a 4/1 packet falls 1 % by 1.0 V at tt. Over 0.25 to
       1.05 V it bows 1.5 LSB at tt and 1.8 at ss, and at ss -40 C 5.8 LSB.
     - minor
     - The top of the gate window is set from the packet tables. The ss
       -40 C crossing is run and listed with its INL.
     - In part. With the specification's passive corners the sizer's
       tables find no step 1 % below the chord up to 1.05 V at tt and
       ss_hot, but at ff_cold the first step from 0.2 V is. They predict a
       bow of 1.50 to 2.24 LSB over 0.2 to 1.05 V, past the INL row at
       ff_cold (kakapo:miss:column_inl_prediction). The crossing is not run
       (kakapo:study:crossings).

6. Findings of the fourth review
================================

The fourth review read the plan after it was revised from the sized
column's figures, with the column's datasheet beside it. Its findings are
in the following table. The review graded none of them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - finding
     - failing case
     - severity
     - fix
     - covering test or run
   * - U1
     - The 1.6 uA comparator line fits only a 5 mV comparator, whose 3-sigma
       alone takes 3.3 LSB of the 4 LSB offset row, and the table was set
       at tt while ss_hot draws more.
     - not graded
     - Architecture section 4.4 gives tt and ss_hot and binds at ss_hot, the
       main comparator is priced at 4 mV and 15 ns, and the logic and the
       references carry the cut.
     - In part. ``kakapo-sizer current`` reads every part at the three
       corners and lists each budget line past its limit at ss_hot as
       budget:current, with tests in tests/test_column_current.py just
       inside and just past the logic's 2.5 uA line. With the reference
       cell's share in place of the column's ladder the column is forecast
       at 8.20, 8.44 and 8.20 uA (doc/column.rst section 16). At ss_hot the
       cell's share, 0.88 uA, the main comparator, 2.26 uA, the
       common-mode comparator, 0.652 uA, and the logic, 3.06 uA, pass their
       lines. The cell's and the logic's stand as kakapo:miss rows. The
       whole column has not run on the cell.
   * - U2
     - A loop comparator under the old name is replaced by the signed-off
       3 mV cell in every column bench. Under a new name the linearity
       bench still takes its offset and noise from the 3 mV cell's benches.
     - not graded
     - The column's comparator has its own name, comparator_main, its own
       sign-off subcell and benches, and the loop model takes its figures
       from them.
     - In part. ``make comparator_main`` sizes it with the comparator
       command under its own name (doc/column.rst section 15.1). The column
       netlist instantiates comparator_main, and the column command takes
       its offset and its noise at each corner from
       build/comparator_main. Tests in tests/test_column_sizer.py and
       tests/test_column_cell.py find the cell in the netlist, and tests in
       tests/test_column_predict.py refuse a comparator sized looser than
       the column's 4 mV and 15 ns. Its layout, sign-off subcell and
       benches are not built yet, since the column is not drawn.
   * - U4
     - A 1 uA per-column string has four times the resistance, moves dVREF
       about four times as far and stretches the reset from 347 to about
       1400 master periods at ss_hot, while the tile's buffered lines were
       deferred to the next release.
     - not graded
     - A shared reference cell of this release with fine taps and buffered
       coarse lines, coarse-then-fine charging of M14's gate node and the
       bucket plates, its current divided by 16 counted a column, and the
       reset held to at most 512 master periods.
     - In part. ``kakapo-sizer reference`` sizes the cell and runs it
       loaded by 16 of the column's reference paths at three corners
       (doc/column.rst section 17). dVREF at the transfer ends moves
       -0.007 % and +0.029 % against tt, the reset of 16 columns' plates
       takes 315, 428 and 210 master periods, dVREF has a sigma of 0.116 %
       over 30 samples at tt, and the share a column is 0.955, 0.881 and
       1.059 uA. The gate of M14 takes its coarse line and then its fine
       tap. The preload taps are buffered, since a string tap could not
       settle 16 columns' plates in 512 periods, so the plates reset in
       one step. Tests in tests/test_column_reference.py hold each limit
       just inside and past, and the planted fault
       tests/faults/coarse_not_stepped.patch moves the line past 0.3 %.
       The column netlist does not take its references from the cell yet.
   * - U5
     - In a cycle where slt changes the strobe rises up to 12.6 ns after
       PHI1, and the decision must be latched by about 28 ns into it, so
       about 15 ns remain, not 28.
     - not graded
     - The loop comparator is sized for 15 ns at ss_hot with the logic's
       real input load.
     - The comparator command sizes it for 15 ns at its slowest corner
       with a 10 fF load. The column command refuses a comparator whose
       predicted decision time passes 15 ns at any corner, and the current
       step refuses one sized for less than the raw input capacitance that
       the logic check measures (tests in tests/test_column_predict.py and
       tests/test_column_current.py). The whole column transients at the
       three corners cross the half switch. Their count of decisions of 1
       in each half equals the loop model's at every corner. At tt and
       ss_hot every decision falls in the model's cycle. At ff_cold four
       decisions come out of order, in cycles 2, 3, 9 and 12
       (doc/column.rst section 9). The comparison holds the count of each
       half and of the whole conversion within one decision, and counts
       and prints each decision out of order without judging it. Unit
       tests in tests/test_column_cell.py hold a half one decision off and
       two decisions off while the whole count agrees, and a case of four
       decisions out of order that passes.


7. Findings of the fifth review
===============================

The fifth review read the plan after its current budget was revised from
the measured logic and its sign-off benches from the measured speed of the
whole column transient, with the locked limits beside it. It ran no
simulation. None of its findings is built yet, because each concerns a
sign-off bench or the floorplan. The following table names the issue and
the run or test that will carry each. The review graded none of its
findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - finding
     - failing case
     - severity
     - fix
     - covering test or run
   * - V1
     - The locked gain_spread and offset rows take 30 samples at three
       corners, and a fault simulates its row alone, so sign-off makes 90
       mismatch runs and the static path-switching fault 90 more. On the
       whole column at 2 levels and N = 16 the two come to 5760 cycles,
       not 960.
     - not graded
     - Each sample runs on the extracted subcells that mismatch moves,
       with SLT and SLB from path_switch.v in d_cosim across both halves,
       and the loop model turns each half's measured packets into gain and
       offset. The static fault still reaches the offset row through
       path_switch.v.
     - Not built yet. The speed study of the Verilog control (issue 16)
       measures this form against the counts of doc/ci_budget.rst section
       5. The mismatch bench and the static_path_switching fault need
       signoff/column.toml and the extracted subcells, which no open issue
       builds yet.
   * - V2
     - 49.5 CPU-minutes measured plus 60 for the column is 63 minutes on
       2 cores, with no margin for a slower machine, and the speed of a
       cycle was taken before extraction.
     - not graded
     - The whole run stays under about 100 CPU-minutes. The column's DRC,
       LVS, extraction, linearity and subcell benches come out of it
       first, which leaves about 25 CPU-minutes of whole column cycles at
       a speed measured on the extracted netlist.
     - In part. doc/ci_budget.rst section 5 counts the sign-off benches
       from the locked rows beside this share. Each CI run records its
       CPU there. The speed on the extracted netlist waits for the layout
       of issue 18.
   * - V3
     - A residue-corrected code multiplies an error of the plates by
       1024 / N, so the 0.15 mV of gear or a 2 ns step is 2.1 LSB at
       N = 16.
     - not graded
     - A figure read from the plates needs about 7 uV at N = 16 and 28 uV
       at N = 64 for 0.1 LSB against a 0.1 ns reference run, and a solver
       setting that misses it is not used for that bench.
     - Not built yet. The d_cosim deck of issue 16 compares its
       residue-corrected code with the loop model within 0.5 LSB of
       N = 16, and its speed study judges each solver setting against a
       0.1 ns reference.
   * - V4
     - With five conversion levels at tt only, ss_hot and ff_cold have no
       model_error_lsb, while the locked current row names five levels.
     - not graded
     - The conversion bench runs five levels at N = 64 at every corner,
       960 cycles, and the extracted column must reach about 1.5 s a
       cycle.
     - Not built yet. The speed study of issue 16 measures a cycle on the
       schematic, the reference cell of issue 14 replaces the ladder, and
       the layout of issue 18 merges fingers and draws large bucket units.
       The conversion bench needs signoff/column.toml.
   * - V5
     - A once-a-cycle strobe or decision line across 1.4 mm of buckets is
       about 120 fF, 1.1 uA at 5 MHz, and loads a main comparator sized
       for 10 fF.
     - not graded
     - The logic, the switches, the ratio array and both comparators sit
       in one active end, the buckets in the passive end, and the
       extracted once-a-cycle wiring stays near 110 fF.
     - Not built yet. The floorplan of issues 17 and 18, and the
       comparison of the extracted wiring with the sizer's loads that
       issue 18 makes.
