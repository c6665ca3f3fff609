.. =============================================================================
.. comparator.rst  datasheet of the clocked comparator
.. =============================================================================

==========================
Clocked comparator
==========================

1. Design
=========

The comparator decides the sign of the bucket difference once each
modulator cycle. It is a StrongARM latch with a PMOS input pair, because the
bucket common mode lies between 0.12 and 0.38 V, below the range of an NMOS
pair. An SR latch of two NOR gates holds the decision while the StrongARM
resets.

While clk is low, the clock inverter holds clock_bar high. The tail is off,
and four NMOS switches pull drain_inp, drain_inn, latch_inp and latch_inn to
vss. When clk rises, clock_bar falls and the tail turns on. The input pair
integrates its differential current on the drain nodes until the
cross-coupled PMOS pair conducts, and the latch then regenerates. The side
whose input is lower in voltage carries more current and wins. outp goes high
when inp is above inn.

The netlist is written from the Jinja2 template
src/kakapo_sizer/templates/comparator.spice.j2. Every transistor is a kit
device, and each finger is its own instance, with no m= multiplier. The
cell has no ideal element.

2. Ports
========

The ports are in the following table, in the order of the subcircuit.

=======  =========  =====================================================
port     direction  function
=======  =========  =====================================================
inp      input      positive input, common mode 0.12 to 0.38 V
inn      input      negative input
clk      input      strobe, high evaluates, low resets
outp     output     high after a decision with inp above inn
outn     output     complement of outp
vdd      supply     1.8 V, also the n-well
vss      supply     ground, also the substrate taps
=======  =========  =====================================================

3. Sizing
=========

3.1 Method
----------

``kakapo-sizer comparator`` sizes the cell from the gm/ID tables and the
Pelgrom coefficients of ``kakapo-sizer lut`` (doc/lut.rst). The Python
interface is ``size_comparator(ComparatorSpec(...))`` in
kakapo_sizer.comparator_sizer. CI and ``make comparator`` run the command as
follows, with the input common mode of 0.22 V, an overdrive of 1 mV, a clock
of 5 MHz for the current and a noise figure of 300 uV by default.

::

    kakapo-sizer comparator --topology strongarm --sigma-os 3m --t-decide 10n --cload 15f

Every finger is 1 um wide, the reference width of the tables, so a device of
n fingers carries n times the table at tt. The search runs over the input
pair (L of 0.5 to 4 um, 2 to 32 fingers a side), the tail (L of 0.15 to
2 um, 1 to 8 fingers), the length of the cross-coupled pair and the latch
(0.15 or 0.25 um) and one or two fingers of the cross-coupled PMOS. The
clock inverter, the reset switches and the SR latch are single 1/0.15
fingers. Of the candidates whose predictions meet the offset and the
decision time with 30 % to spare, the sizer keeps the one of least supply
charge a decision. A candidate whose decision at tt takes more than half of
the offset bench's 25 ns of evaluation, less 30 %, is also passed over.

A small cell carries several times its device capacitance in wiring. The
sizer therefore sizes, draws the chosen cell with the layout generator,
extracts a flattened copy with every inner net labelled, adds that wiring to
each node and sizes again, until the same sizes come back. A longer latch
than 0.25 um is not searched. For a candidate with a 0.5 um latch (input 16
x 1/1, tail 1/0.5) the model missed ``signoff sim signoff/comparator.toml
comparator_delay comparator_offset --schematic`` of 2026-12-22 by 48 % in
decision time and 33 % in offset.

3.2 Model
---------

The equations are in the following table, each evaluated from the tables at
its corner. The sizer prints each with its symbols bound to values, and
writes them to build/comparator/sizing.txt.

=============  ==========================================================================
figure         equation
=============  ==========================================================================
tail           I_tail(VSD = VDD - V_tail) = 2 I_input(VSG = V_tail - V_cm), for V_tail
rest           the tail floats in reset until I_pair(V_rest) = C_tail / ((gm/ID) t_reset)
clock          t_clock = C_clock (VDD/2) / I_clock_n
tail rise      t_tail = (C_tail + (4/3) C_gg,input) (V_tail - V_rest) / I_mean
kick           V_kick = min(0.4 C_gg,input (V_tail - V_rest) / C_drain, 0.55 V)
integration    t_int = t_tail + C_drain (V_on + V_kick) / (I_T/2)
gains          A_1 = (gm/ID)_input V_on, A_2 = (gm/ID)_cross V_tn
second stage   t_2 = C_latch V_tn / (I_T/2)
regeneration   t_regen = C_latch (VDD/2 - V_tn) / I_late + tau ln((VDD/2) / (V_od A_1 A_2))
SR latch       t_SR = C_out (VDD/2) (1 / I_nor_n + 1 / I_nor_p)
decision       t_decide = t_clock + t_int + t_2 + t_regen + t_SR
offset         sigma_os^2 = sigma_pair^2 + (sigma_cross / A_1)^2 + (sigma_latch / (A_1 A_2))^2
noise          v_n^2 = 4 k T gamma / (gm_input T_n), gamma = 2/3, T_n to latch at VDD/4
charge         Q = VDD (C_clock + 2 C_drain + C_latch + C_out) + C_tail (VDD - V_rest)
               + 2 integral of C_gg,input from V_rest - V_cm to VDD - V_cm
=============  ==========================================================================

V_on is the threshold of the cross-coupled PMOS with its body at VDD, V_tn
that of the latch NMOS, and I_late what the input pair still carries when
its drains sit V_on + V_tn above ground. sigma_pair comes from
``Coefficients.sigma_offset`` with A_VT, A_beta and their correlation at the
pair's gm/ID. The last term of the charge is the inversion charge of both
input channels, which the supply forms in every evaluation and which the
reset returns to ground. For the sized cell it is 151 fC of the 652 fC at
tt.

3.3 Sizes
---------

The sizes of the CI run of section 5 are in the following table. Its sizer
took two passes of sizing and extraction. Widths are for one finger. All
devices are pfet_01v8 and nfet_01v8.

============  ========================  ==========  ==========  =======
group         devices                   W (um)      L (um)      fingers
============  ========================  ==========  ==========  =======
clock_p       clock inverter, PMOS      1           0.15        1
clock_n       clock inverter, NMOS      1           0.15        1
tail          tail switch               1           0.25        1
input         input pair, each side     1           1           18
cross         cross-coupled PMOS        1           0.25        2
latch         cross-coupled NMOS        1           0.25        1
reset         four reset switches       1           0.15        1
nor_p         SR latch, PMOS            1           0.15        1
nor_n         SR latch, NMOS            1           0.15        1
============  ========================  ==========  ==========  =======

3.4 One point by hand
---------------------

The offset at tt is checked here by hand from the coefficients of the lut
run. The input pair is 18 x 1/1 um a side, 18 um2. A_VT of pfet_01v8 is
7.97 mV um for the difference of a pair, so sigma_VT = 7.97 / sqrt(18) =
1.879 mV. A_beta is 0.170 % um, or 0.0401 % for 18 um2, which is 0.044 mV at
the pair's gm/ID of 9.17. With the correlation of -0.99 the two add almost
linearly to 1.923 mV, as the sizer printed. The cross-coupled pair is 2 x
1/0.25 um, so 7.97 / sqrt(0.5) = 11.27 mV, divided by A_1 = 9.17 x 0.990 V =
9.08 gives 1.241 mV. The latch is 1/0.25 um, 5.75 / sqrt(0.25) = 11.50 mV,
divided by A_1 A_2 = 64.16 gives 0.179 mV. The sum is sqrt(1.923^2 + 1.241^2
+ 0.179^2) = 2.296 mV. Signoff measured 2.388 mV over 40 samples. Reading
the coefficients as those of one device would scale the whole prediction
by sqrt(2) to 3.25 mV, 1.36 times the measurement, and a factor of 2 in
variance would do the same. Both fall outside the 30 % of the prediction
check.

The noise at tt is checked the same way. 4 k T gamma at 300.15 K with gamma
of 2/3 is 1.105e-20 J. With the sizer's gm of 238.2 uS and T_n of 4.226 ns,
v_n = sqrt(1.105e-20 / (238.2e-6 x 4.226e-9)) = 104.8 uV. The noise bench
itself found gm of 237.5 uS and an integration time of 4.645 ns.

4. Layout
=========

The layout is written as Magic Tcl by src/kakapo_sizer/layout and built by
``make layout`` into build/comparator from the sizes in
build/comparator/sizes.toml. Its size is in the following table, against
the starting cell of the previous release. The width and height are the
bounds of the plan, and the area is signoff's figure comparator.area_um2,
both from the CI run of section 5.

=================  ============  ===============
quantity           sized cell    starting cell
=================  ============  ===============
width              13.64 um      46.52 um
height             125.97 um     39.96 um
area               1718.2 um2    1858.9 um2
=================  ============  ===============

The cell is drawn narrow and tall for the column's 15 um pitch. The
transistors come from the kit's device generators, one finger each, in
rows that are mirror-symmetric about the vertical axis and filled outward
from it up to the pitch. Each row has a channel of metal2 tracks above and
below it, and metal3 risers join the channels. The input rows come in
pairs, the second being the first with the two sides swapped, so the
centroids of XMINP and XMINN coincide for any even count. A finger that is
its own mirror, such as the tail and the clock inverter, sits in a row of
its own at an end of the stack, where no twin net reaches. Where twin nets
cross the axis, the twin on the near track changes from one channel to the
next, and the stubs of both run to the outer edge of the far track. A
flattened extraction with every net labelled then gives every twin pair
the same capacitance to every other net within 1 % or 0.02 fF, which
tests/test_layout.py checks. Before this, the sized cell had 0.3 fF more on
drain_inn than on drain_inp and a systematic offset of +1.22 mV, above the
1 mV overdrive of the decision-time bench. After it, the systematic offset
with mismatch off was -0.015 mV. Both figures come from signoff's own
offset deck of the extracted cell, run with ngspice and MC_MM_SWITCH at 0 on
2026-12-22.

Horizontal n-tap strips keep every p-diffusion within 10 um of an n-tap. A
closed ring of substrate taps surrounds all devices, and an n-well ring with
n-taps surrounds that ring. ``kakapo-sizer guard-ring`` checks both rings on
the GDS. Every port is labelled on metal in the top cell. Metal2 and metal3
run over the rings to 0.15 um from the cell edge, so an abutting cell keeps
0.15 um clear.

5. Results
==========

5.1 Sign-off
------------

The following table gives the three figures at each corner, on the netlist
that Magic extracted from the layout of the sized cell. They come from the
signoff step of .ci/run on a fresh clone on 2026-12-22 (doc/ci_budget.rst),
which runs ``signoff run signoff/comparator.toml`` after ``make comparator``
and ``make layout``. That run ended in SIGNOFF PASS, and the figures are
copied from its build/signoff/comparator/spec/values.csv. A run of the same
commands in the working tree the same day gave the same figures.

=========================  =======  ==========  ===========  ========
figure                     tt       ss_hot      ff_cold      limit
=========================  =======  ==========  ===========  ========
offset sigma (mV)          2.388    not run     not run      3
decision time (ns)         6.747    7.440       6.104        10
input noise (uV rms)       126.5    147.3       103.0        300
=========================  =======  ==========  ===========  ========

The offset row takes 40 mismatch samples at tt only, as the specification
states. The noise row is a stretch row.

5.2 Predictions against ngspice
-------------------------------

``kakapo-sizer predictions`` reads build/comparator/predictions.json and
signoff's report and values, and compares each prediction with its
measurement. The charge a decision is measured as the delay bench's supply
current over one 20 ns period. A prediction more than 30 % off must stand
on signoff/pending as a kakapo:prediction row, and a row under which nothing
misses fails the check. The results of the run of section 5.1 are in the
following table. Every prediction holds, so no such row stands.

=======================  ==========  ==========  =====  =====
prediction               predicted   ngspice     unit   ratio
=======================  ==========  ==========  =====  =====
offset sigma, tt         2.296       2.388       mV     0.961
decision time, tt        5.888       6.747       ns     0.873
decision time, ss_hot    6.269       7.440       ns     0.843
decision time, ff_cold   5.594       6.104       ns     0.917
input noise, tt          104.8       126.5       uV     0.828
input noise, ss_hot      121.8       147.3       uV     0.827
input noise, ff_cold     84.7        103.0       uV     0.823
charge, tt               652.1       613.5       fC     1.063
charge, ss_hot           681.2       625.9       fC     1.088
charge, ff_cold          615.8       591.4       fC     1.041
=======================  ==========  ==========  =====  =====

The model is fast by 8 to 16 % in decision time and low by 17 % in noise at
every corner. The noise bench weights flicker noise too, which the model
leaves out.

5.3 Current and size
--------------------

The sized cell draws 652 fC a decision at tt in the model, 3.26 uA at the
column's 5 MHz, against 3.0 uA for the starting cell and the 0.4 uA that the
column's current estimate gives each comparator. The offset row sets the
input area, and 18 um2 a side forms 151 fC of channel charge every
evaluation. The narrow floor plan adds 54 fF of wiring on each drain node,
67 fF on the tail and 58 fF on clock_bar. The aim of 0.4 uA is therefore not
met by this topology at this offset. The column's offset is cancelled by
the path switching (architecture section 3.6), so a column comparator with
a looser offset than this cell's row is the way to the current budget.

6. Benches
==========

The benches are in benches/ and named by signoff/comparator.toml. All three
run at an input common mode of 0.22 V. The delay and noise benches strobe at
50 MHz. The offset bench evaluates for 25 ns. A bisection step can land
microvolts from the trip point, where the latch regenerates for far longer
than at 1 mV. With 10 ns of evaluation, a sized cell that decided in 7.8 ns
at 1 mV on the schematic left one of 40 samples undecided (``signoff sim
signoff/comparator.toml comparator_offset --schematic``, 2026-12-22). The
column strobes at 5 MHz, so the longer evaluation is the column's own case.

=================  =====================================================================
bench              method
=================  =====================================================================
comparator_offset  two bisections in one run of 11 steps each over ±30 mV, one rising
                   from outp low and one falling from outp high; offset_mv is their mean;
                   25 ns of evaluation and 10 ns of reset
comparator_delay   15 fF on each output, ±1 mV, latch first set the other way; both
                   polarities in one run, t_decide_ns is the later one
comparator_noise   a transient of the whole cell gives the integration time and drain
                   bias, then .noise on a copy of the tail and input pair; the input
                   noise is weighted by sinc squared over the integration time
=================  =====================================================================

The noise figure is computed by the project, not by signoff. The test
tests/test_noise_bench.py runs the bench at tt on the schematic and compares
it with the thermal noise of the pair, 2 x 4kT gamma / gm over a noise
bandwidth of 1 / (2 T_int) with gamma of 0.75. The measured figure must lie
between 0.9 and 1.45 times that value, which a factor of 2 in power or in
amplitude leaves.

7. Limits of this release
=========================

The following points are known and not mended in this release.

- At 5 MHz the cell draws about 3.3 uA, against the 0.4 uA that the
  column's current estimate gives each of its two comparators (section 5.3).
- The model of section 3.2 covers latches of 0.15 and 0.25 um only.
- Antenna and density rules are not run by signoff on this cell.
- Kickback onto the inputs, the offset at the ends of the bucket window, and
  the corner crossings of the plan are not measured on the sized cell.
