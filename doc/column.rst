.. =============================================================================
.. column.rst  datasheet of the column converter as sized
.. =============================================================================

================
Column converter
================

1. Design
=========

The column converts the difference of a pixel's reset and image levels with
the gain-corrected, path-switched delta-sigma modulator of Yap and Baker
("Gain Error Correction for CMOS Image Sensor using Delta-Sigma Modulation",
section IV). This datasheet covers the column as the column sizer sizes it
and writes it, a transistor-level netlist of kit devices. It holds the two
signal paths, the reference path, the unit counts of the capacitors, the
resistor ladder, the switches, the buckets with their exchange and reset,
both comparators, the matched sinks, the local logic and the loop model.
Nothing of the column is drawn or signed off yet, so every figure here is a
prediction from schematic runs.

A signal path precharges its packet capacitor to VDD and then discharges it
through a transfer pfet whose gate holds the input. The pfet conducts until
its source nears the gate plus its threshold, so the packet is about
C (VDD - V_gate - Vth) and ends on a subthreshold tail. The transfer switch
sits between the capacitor and the pfet's source, and the pfet's n-well is
tied to that source (second review, case S3). The switch is a transmission
gate of an lvt nfet and a standard pfet of equal width. The lvt nfet stays on
up to a higher source voltage than a standard one, so the channel charges of
the two devices cancel over more of the input range.

The reference path is drawn like a signal path with twice the capacitor, M14
twice as wide as M5 and a transfer gate of twice the width. It delivers two
packets each cycle, the first with VREF1 on the gate of M14 and the second
with VREF2. After a decision of 1 the first goes to the bucket of the image
path and the second to the bucket of the reset path, so the bucket
difference moves by K = C_REF (VREF1 - VREF2). After a 0 both go to VSS. The
drain of M14 returns to VCM in PHI1 (third review, T3). The source of M14 is
tied to its gate while C_REF precharges, so every packet starts from the same
charge on that node (section 7.2).

The ladder is one res_xhigh_po string from VDD to VSS with taps at VREF1,
VREF2, VCM and the two preload taps VCM + d and VCM - d. Each tap carries
MiM decoupling against the kick of the reference packets.

The buckets are two MiM arrays behind an exchange crossbar. The crossbar
puts C_BUCKL on the node of M5 in the first half and on the node of M6 in
the second, so the loop state crosses the half switch with its sign
(second review, S1). Reset switches load the preload taps onto the plates
once at the start of a conversion. The main comparator decides the bucket
difference in PHI1, and a smaller common-mode comparator decides whether
the matched sinks fire in PHI3. The local logic makes every switch control
from the four Verilog phases.

The blocks of the column netlist are in the following table, each a
subcircuit from its own template in src/kakapo_sizer/templates.

=======================  ========================  ==================================================
subcircuit               template                  contents
=======================  ========================  ==================================================
column                   column.spice.j2           input select, the blocks below, the slt inverter
ladder                   column_paths.spice.j2     res_xhigh_po string and tap decoupling
signal_packet            column_paths.spice.j2     C_LEFT or C_RIGHT, precharge, transfer gate, M5
reference_packet         column_paths.spice.j2     C_REF, precharge, transfer gate, M14, source tie,
                                                   M15C, M15, M16C, M16, drain steering and drain
                                                   reset
buckets                  column_buckets.spice.j2   C_BUCKL, C_BUCKR, exchange crossbar, reset
comparator_main          comparator.spice.j2       StrongARM and SR latch sized for the loop
common_mode_comparator   comparator.spice.j2       the same with its input pair split
sinks                    column_sinks.spice.j2     two gain-boosted sinks and their replica
column_logic             column_logic.spice.j2     non-overlap, complements, steering, toggle
=======================  ========================  ==================================================

Every device is a kit device, every finger and every MiM unit is its own
instance, and no subcircuit carries an m= multiplier.

2. Phases
=========

A modulator cycle is four periods of the 20 MHz master clock. The column
control drives the four phases PHI1 to PHI4, one master period each, with
coinciding edges. The local logic delays the start of each phase by about
2 to 3 ns and ends it at once, so that switches on the same node never
meet and every transfer lasts at least 45 ns (section 13). The packet
tables of section 4 take 2.5 ns of non-overlap on either side of a phase,
so their transfers last 45 ns. The work of each phase is in the following
table.

=======  ============================================  ==========================================
phase    reference path and buckets                    signal paths and comparators
=======  ============================================  ==========================================
PHI1     C_REF precharges, the coarse line of VREF1    hold; both comparators decide
         on the gate of M14, source of M14 to its
         gate, drain to VCM
PHI2     first packet through M14 to a bucket node     C_LEFT and C_RIGHT precharge
         or to vss, VREF1 on the gate
PHI3     C_REF precharges, the coarse line of VREF2    transfer through M5 and M6; the sinks
         on the gate of M14, source of M14 to its      fire after a common-mode decision of 1
         gate
PHI4     second packet through M14 to a bucket node    hold
         or to vss, VREF2 on the gate
=======  ============================================  ==========================================

The gate of M14 charges from a coarse line through M15C in PHI1 and M16C
in PHI3, and holds its fine tap through M15 in PHI2 and M16 in PHI4, so
that a fine tap supplies only the coarse line's residue and the kick of the
transfer (section 17). Each switch is on in its own phase window, so the
gate floats for the non-overlap between them. In the column of this release
the coarse lines are the taps of the column's own ladder, and the shared
reference cell of section 17 is characterised beside it. The buckets are exchanged at the start of
PHI1 of the first cycle of the second half, while no packet moves, and the
comparators strobe only after the exchange has made.

3. Ports
========

The column command writes the whole column into build/column/column.spice,
the subcircuit column first and every subcircuit under it after it. The
ports of the column, which the Verilog of the next issue drives, are in the
following table.

===========  =========  ==========================================================
port         direction  function
===========  =========  ==========================================================
image_in     input      V_IMAGE of the pixel, 0.2 to 1.05 V
reset_in     input      V_RESET of the pixel, 1.0 to 1.05 V
phi1..phi4   input      the four phases, one master period each, edges coinciding
slt          input      high in the first half, low in the second; changes only
                        at the rising edge of phi1; high for all N cycles in
                        gain-only mode
reset        input      high while the buckets take their preload, at the start
                        of a conversion, with the phases held low; at least 301
                        master periods (section 12)
pedestal     input      high for the whole of a cycle that carries a pedestal
                        step; changes at the rising edge of phi1 (section 14)
decision     output     the decision in the frame of the bucket capacitors, to
                        be counted in PHI2 to PHI4
vdd, vss     supply     1.8 V and ground
===========  =========  ==========================================================

The figures of this datasheet hold only within the input ranges of the
table, the operating point of architecture section 2 and design review R6.
With V_RESET at 1.2 V the gates leave the window of 1.05 V that the packet
tables cover, and the column fails the INL row.

The ports of the signal path are in the following table.

===========  =========  ===============================================
port         direction  function
===========  =========  ===============================================
precharge_b  input      low precharges C_packet to vdd
transfer     input      high closes the transfer gate
transfer_b   input      complement of transfer
input        input      gate of M5, the image or reset level
bucket       inout      the bucket that the packet goes into
vdd          supply     1.8 V
vss          supply     ground
===========  =========  ===============================================

The ports of the reference path are in the following table.

=============================  =========  ===========================================
port                           direction  function
=============================  =========  ===========================================
precharge, precharge_b         input      high precharges C_REF and ties the source
                                          of M14 to its gate
transfer, transfer_b           input      high closes the transfer gate
first_coarse, first_coarse_b   input      high puts coarse1 on the gate of M14 (M15C)
first, first_b                 input      high puts VREF1 on the gate of M14 (M15)
second_coarse,                 input      high puts coarse2 on the gate of M14 (M16C)
second_coarse_b
second, second_b               input      high puts VREF2 on the gate of M14 (M16)
to_left                        input      high steers the drain to bucket_left
to_right                       input      high steers the drain to bucket_right
to_dump                        input      high steers the drain to vss
drain_reset                    input      high returns the drain to vcm
coarse1, coarse2               input      coarse lines of VREF1 and VREF2
vref1, vref2, vcm              input      fine taps
bucket_left, bucket_right      inout      the two bucket nodes
vdd, vss                       supply     1.8 V and ground
=============================  =========  ===========================================

The drain of M14 stays below 0.4 V, so the four switches on it are nfets
alone, without complements.

The ladder subcircuit has the ports vref1, vref2, vcm_high, vcm, vcm_low,
vdd and vss. The buckets subcircuit has the ports bucket_left,
bucket_right, straight, cross, reset, vcm_high, vcm_low and vss. The sinks
have fire, fire_b, select, select_b, bucket_left, bucket_right, vdd and vss,
and the ports of column_logic are those of the table of section 13.

4. Sizing
=========

4.1 Method
----------

``kakapo-sizer column`` sizes the part from packet tables that ngspice
measures at tt 27 C, ss 85 C and ff -40 C. The Python interface is
``size_column(ColumnSpec(...))`` in kakapo_sizer.column.sizer.
``make column-search`` runs the whole search with the following command.

::

    kakapo-sizer column --bits 10 --fs 0.8 --fclk 20e6 --mode gain-offset

CI and ``make column`` give the search's picks in its place, so that the
command measures the chosen design alone.

::

    kakapo-sizer column --bits 10 --fs 0.8 --fclk 20e6 --mode gain-offset \
        --m5-fingers 12 --transfer-gate 3 --ladder-current 4u \
        --switch-widths precharge=2,source_reset=8,gate=1,steer_n=0.5,exchange=2,reset=0.5

Each pick must be one of its search's candidates, or the command ends with a
message and writes nothing. With picks, step 2 screens one pair, step 3 runs
one level of switches with the series pairs at twice their width, and step 6
tries one ladder current. Every table of the chosen design, the ladder
solve, the reset, the loop model and the whole transient run as in the
search. The equations in sizing.txt name the picks that were given. The
whole search took 19.7 CPU-minutes in the run of ``make column-search``
named in section 6, against 7.6 for the picks in the CI run that
doc/ci_budget.rst names. CI gives the picks to
keep a margin in its 60-minute bound (doc/ci_budget.rst).

It reads the main comparator's and the common-mode comparator's predictions
and the sinks' record, from build/comparator_main, build/comparator_cm and
build/sinks unless --comparator, --common-mode or --sinks names others. The
main comparator must be sized for at most 4 mV and 15 ns and predict at
most 15 ns at every corner (section 15.1). The
common-mode comparator's check of section 15, common_mode.json beside its
predictions, must stand with every limit met. The
command writes sizes.toml, predictions.json, sizing.txt (the equations
with their values and the switch table), tables.json (every measured
table), column_paths.spice and the whole column.spice into build/column. A bad --bits, --fs, --fclk or --mode,
a value that does not parse, a missing lut, a missing or garbled
prediction, common-mode check or sinks' record, or an unknown kit ends the command with a
message and writes nothing there, as does a pick off its search. --bits runs from 6 to 10,
because a leak of 1e-3 a cycle forgets the bucket state within about 1000
cycles. --fs runs from 0.2 to 0.8 V. --fclk may not leave a transfer under
45 ns, so it may not exceed 20 MHz.

The sizer works in the following steps.

1. Area. M5 and M6 of 4, 8, 12 or 16 fingers of 1/1 um are weighed against
   the top of a half (third review, T4). The threshold sigma of the pair
   follows from the lut's A_VT. A candidate is kept when a half at full
   scale and the top of the gain row still holds its 3-sigma offset and a
   pedestal of the next whole count above it.
2. Screen. A signal table at one bucket voltage (0.25 V) for each kept M5
   and each transfer gate of 2, 3, 4 or 6 um at L = 0.15 um, at the three
   corners. The sizer keeps the candidate whose worst bow over the corners
   is least. A candidate within 1 LSB at every corner would be preferred,
   the larger M5 first, but none is.
3. Switches. Every other switch of the paths and the buckets is sized for
   settling within its phase at ss_hot on the chosen paths (section 11).
4. Tables. For the chosen paths, the signal table over 18 gates from 0.2 to
   1.05 V and 5 bucket voltages from 0.12 to 0.38 V, and whole-cycle
   reference runs with both buckets at 0.25 V and with the image bucket
   0.1 V above and below the reset bucket. Each reference run
   holds 2 settling cycles and the decision pattern 1 0 1 1 1 0 0 1 0 1 1 0,
   with the gate of M14 switching as in operation and 3.5 fF on the source
   and 1 fF on the drain of M14 for the wiring that layout will add.
5. Bucket. Each bucket is made large enough that the transfer leak stays
   within its share of 4e-4, and never smaller than the 6 pF that the ripple
   needs.
6. Ladder. The reference runs with ideal taps give the gain error of each
   corner, and the sizer aims K at tt so that the three errors are centred.
   The middle segment is then scaled until a whole-cycle run with the drawn
   ladder and the switched M14 gives that K at tt. The gain of each corner
   comes from K in a run of the drawn ladder at that corner. The sizer takes
   the first ladder current of 2, 3 or 4 uA whose dVREF at the transfer ends
   stays within 0.3 % of its value at tt at the other corners.
7. Reset. The reset of the chosen switch runs on the final buckets and the
   drawn ladder at each corner for its length.
8. Loop and netlist. The loop model predicts the rows at each corner with
   mismatch draws (section 8). The whole netlist is written and run at
   tt, ss_hot and ff_cold against the loop model of each (section 9).

Every ngspice run of the column loads the specification's corners from the
kit's continuous models: tt with nominal passives, ss at 85 C with high
resistors and capacitors, ff at -40 C with low ones, as in
signoff/column.limits.toml. The kit's ``.lib ss`` and ``.lib ff`` keep the
passives nominal, so part 1 of the sizer ran its ss_hot and ff_cold tables
without the passive corners. The figures of this datasheet come from runs
with them.

4.2 Equations
-------------

Equation 12 of Yap and Baker, as section 3.3 of the architecture reads it,
gives the gain G = N (C_LEFT + C_RIGHT) / (2 C_REF dVREF) counts/V. The
specification places full scale at 0.94 N, which gives the design value
G = 0.94 x 1024 / 0.8 V = 1203.2 counts/V, or dVREF = 425.53 mV for the
unit counts of section 5. The gain row judges the measured gain against
equation 12 of the drawn unit counts and ladder ratio, not against the
design value. The sizer solves the ladder so that the gains of the three
corners centre on 1203.2 counts/V, which puts dVREF above 425.53 mV
(section 7.1). A unit test reproduces 1203.2 counts/V within 0.2 % from
the unit counts and the resistances of a ladder drawn for 425.53 mV by
hand. A second test compares the step of a ngspice run of the drawn ladder
with its resistor ratio by hand. From the tables the sizer predicts at
each corner the figures in the following table.

===============  =====================================================================
figure           equation
===============  =====================================================================
slope            chord of the signal packet Q(V_gate) from 0.2 to 1.05 V at 0.25 V
K                mean of Q(VREF2) - Q(VREF1) over the decisions of 1 after settling
gain             G = N slope / K, K from the run of the drawn ladder, against
                 the design value of 1203.2 counts/V
gain, eq. 12     the same G against N (C_LEFT + C_RIGHT) / (2 C_REF dVREF),
                 dVREF the drawn ladder's unloaded ratio of VDD
dVREF error      VREF1 as the first transfer ends less VREF2 as the second
                 ends, of the drawn ladder, against its value at tt
headroom         N/2 - (0.94 N/2 x 1.03 + 3 sigma G/2 + pedestal) counts, per half
bow              largest distance of Q(V_gate) from its chord, over slope / G
window top       highest gate below which no 50 mV step is 1 % weaker than the chord
leak             a = (abs(dQ/dV_b) of a signal packet + 0.5 dK/dv) / C_BUCK, with
                 v the image bucket less the reset bucket, and K after half
                 the cycles
bucket span      VCM +/- half the largest charge of one cycle, +/- K / C_BUCK
current          (2 supply charges of a signal packet at mid-scale + the supply
                 charge of a reference cycle) / 200 ns + the ladder current
tail             what the end voltage still moves in the last 5 ns of a transfer
===============  =====================================================================

The supply charges are integrals of the VDD current over one cycle of each
bench, so the current is the precharge charge a cycle. A unit test compares
the supply charge of one signal packet at a gate of 0.6 V with the hand
figure C_packet (1.8 - 0.6 - 0.40) V within 25 %. The sizer compares the
leak of the tables at a gate of 0.6 V with a separate run of 11 bucket
voltages at that gate, and fails past 25 %.

5. Sizes
========

The sizes are those of the run named in section 6. The devices and units are
in the following table.

======================  =========================================  ===============
element                 size                                       value
======================  =========================================  ===============
M5, M6                  pfet_01v8_lvt, 12 fingers of 1/1 um        12 um2 each
M14                     pfet_01v8_lvt, 24 fingers of 1/1 um        24 um2
transfer gate, signal   nfet_01v8_lvt 3/0.15 and pfet_01v8 3/0.15
transfer gate, ref.     two fingers of each of the above
C_LEFT, C_RIGHT         2 cap_mim_m3_1 units of 5 x 5 um           106.09 fF each
C_REF                   4 units                                    212.18 fF
C_BUCKL, C_BUCKR        345 units each                             18.301 pF each
tap decoupling          19 units on each of the five taps          1.008 pF each
input select            nfet_01v8 and pfet_01v8 1/0.15 each
======================  =========================================  ===============

The other switches, sized in section 11, are in the following table. Each
has L = 0.15 um.

==============================  ================  ==========
switch                          device            width
==============================  ================  ==========
precharge, each path            pfet_01v8         2 um
source tie of M14               nfet_01v8         2 x 4 um
M15, M16                        nfet_01v8 and     1 um each
                                pfet_01v8
drain steering and reset of     nfet_01v8         0.5 um each
M14, four
bucket exchange, four           nfet_01v8         2 um
bucket reset, two               nfet_01v8         0.5 um
==============================  ================  ==========

The ladder runs at 4 uA. Its segments are in the following table, each
piece a res_xhigh_po body and the pieces in series. The voltage of a
segment is its unloaded share of VDD.

===============  =========  =========  ======  ============  ========
segment          voltage    width um   pieces  length um     bodies
===============  =========  =========  ======  ============  ========
vdd_vref1        847.5 mV   2.85       6       49.410        1
vref1_vref2      449.2 mV   2.85       4       39.270        1
vref2_vcm_high   283.2 mV   2.85       2       49.535        1
vcm_high_vcm     0.616 mV   5.73       1       1.660         4
vcm_vcm_low      0.616 mV   5.73       1       1.660         4
vcm_low_vss      218.8 mV   2.85       2       38.245        1
===============  =========  =========  ======  ============  ========

With M14 switching, the source of M14 gives charge to the taps every cycle
and lifts them. The mean of VREF1 is then 0.967 V and of VCM 0.228 V at tt,
and dVREF at the transfer ends is 445.6 mV, 4.7 % above the 425.53 mV of
the design value. The slope of a signal packet carries the channel charge
of its transfer gate while K does not (section 7.1), and the gate of M14
ends each transfer 0.3 % of dVREF off its tap (section 11). Equation 12
with the unit counts and the drawn ratio of 449.2 mV gives 1139.7
counts/V. It takes the drawn ratio, so it is one value for every corner.

6. Predicted figures
====================

The figures of sections 5, 6, 8, 9, 11, 12, 13, 16 and 17 come from the
runs of ``make column``, ``make logic``, ``make reference`` and ``make
current`` on this machine on 2026-12-23 at commit 848de9c, with up to 6
ngspice runs at once, after the gate of M14 took its drive in two steps
(section 2). Section 15.1 comes from the run at commit da49f22, and the
screen of candidates from ``make column-search`` at commit 1b08c7d. Before
the two-step drive the gate was held on its tap through the load phase and
the transfer. Its fine switch now closes with the transfer, which moved K
of the ideal-tap runs by +0.30 % at tt and +0.85 % at ff_cold and cut the
reference path's dK/dv from 10.81 to 6.66 fF at tt. The bucket came down
from 401 to 345 units, and the corner spread of the gain grew from -0.06
to +0.08 % to -0.50 to +0.60 %. A fine switch that closes before the
transfer would restore the earlier K, and is left to the linearity work.
A run of ``make column`` at commit f2dca64 on 2026-12-24 gave the same
figures of sections 5, 6 and 8 to the printed digit. The segment table of
section 5 comes from it, and the gains against equation 12 of sections 6
and 8 are computed by hand from its figures. The predictions of the tables
at each corner are in the following table.

=====================  ==========  ==========  ==========  ===================
figure                 tt          ss_hot      ff_cold     limit
=====================  ==========  ==========  ==========  ===================
gain against 1203.2    +0.06 %     +0.60 %     -0.50 %
gain against eq. 12    +5.63 %     +6.21 %     +5.04 %     +/-3 % (gain row)
bow                    1.59 LSB    1.50 LSB    2.24 LSB    2 LSB (INL row)
window top             1.05 V      1.05 V      0.20 V      1.05 V
dQ/dV_b, signal        2.38 fF     2.56 fF     2.12 fF
dK/dv, reference       6.66 fF     9.49 fF     5.25 fF
leak a                 3.12e-4     3.99e-4     2.60e-4     4e-4 (pfet share)
bucket span            0.206 to    0.203 to    0.208 to
                       0.234 V     0.237 V     0.232 V
K, drawn ladder        95.18 fC    108.69 fC   82.63 fC
dVREF, drawn ladder    445.6 mV    443.7 mV    447.4 mV
dVREF error            0           -0.432 %    +0.402 %    0.3 %
VREF1, VCM             0.967,      0.968,      0.967,
                       0.228 V     0.230 V     0.227 V
packet current         2.72 uA     3.18 uA     2.23 uA
packets and ladder     6.72 uA     7.18 uA     6.23 uA     10 uA (whole column)
tail, last 5 ns        9.2 LSB     10.2 LSB    8.0 LSB
=====================  ==========  ==========  ==========  ===================

K and the slopes move with the MiM corner, since both scale with the unit,
and the gain does not. The headroom at the top of a half for each M5 is in
the following table. Only 12 and 16 fingers hold the offset, and the
screen ran those two.

==========  ============  ==========  ==========
M5          sigma of VT   pedestal    headroom
==========  ============  ==========  ==========
4 x 1/1     7.50 mV       14          -11.25
8 x 1/1     5.30 mV       10          -3.28
12 x 1/1    4.33 mV       8           +0.47
16 x 1/1    3.75 mV       7           +2.52
==========  ============  ==========  ==========

The bow of each screened candidate, worst over the three corners, is in the
following table.

==========  ==========  ==========  ==========  ==========
M5          gate 2 um   gate 3 um   gate 4 um   gate 6 um
==========  ==========  ==========  ==========  ==========
12 x 1/1    2.63 LSB    2.15 LSB    2.87 LSB    4.38 LSB
16 x 1/1    2.56 LSB    2.35 LSB    3.24 LSB    5.39 LSB
==========  ==========  ==========  ==========  ==========

The separate leak run gave 2.419 fF of abs(dQ/dV_b) at a gate of 0.6 V, against
2.419 fF from the tables. The threshold sigma of M5 against M6 is
A_VT / sqrt(W L) = 14.99 mV um / sqrt(12 um2) = 4.33 mV, or 2.60 counts of
a half. The sigma of the gain from the capacitors and the ladder is
0.201 %, of which 0.065 % is the MiM ratio and 0.190 % the ladder ratio,
against the 0.5 % of the gain spread row.

The two gains are those of section 4.2, and the gain row judges the one
against equation 12. The column command judges its gain prediction against
1203.2 counts/V, so its list of predictions past a limit leaves the gain
out.

Three predictions lie past a limit, and each stands on signoff/pending as a
kakapo:miss row. The gain lies 5.0 to 6.2 % above equation 12 of the drawn
ladder, past the 3 % of the gain row at every corner, because the ladder
was solved for the design value with the channel charge of the transfer
gate in the signal slope (section 7.1, kakapo:miss:column_gain_prediction).
The bow at ff_cold is 2.24 LSB against the 2 LSB of the INL row, and no
screened candidate stays under 2 LSB at every corner. The drawn ladder
misses its 0.3 % at 4 uA, the largest current the sizer tries (section
7.4). The whole column with its own ladder draws more than the current row,
and with the reference cell's share in its place it is forecast within it
(section 16).

7. Findings of the sizing
=========================

7.1 Transfer switch and bow
---------------------------

The transfer gate sets the linearity, not M5. With M5 of 12 x 1/1 um the
sized gate bows 1.48 LSB at tt, and an ideal 1 kOhm switch in its place
bows 0.66 LSB (studies/column_paths.py, run on 2026-12-23, before the
passive corners). When the gate opens at the end of a transfer, its
channel charge splits between the packet capacitor and the source node.
The next precharge refills the capacitor, so that share adds to the
packet, and it depends on the end voltage. Its slope changes where one of
the two devices turns off. A gate of equal lvt nfet and pfet widths
cancels most of it over the window at tt and ss_hot. At ff_cold with low
capacitors the same gate bows 2.24 LSB, and the slope of the first 50 mV
step lies more than 1 % off the chord, so the window top of that corner
reads 0.20 V. The same charge raises the slope of a signal packet to
111.9 fF on a 106.1 fF capacitor at tt, 5.5 % above C_LEFT, while K carries
no such share. The ladder is solved for the design value, so the gain lies
5.6 % above equation 12 of the drawn ladder at tt (section 6).

7.2 Source of M14
-----------------

The source node of M14 floats between packets. With it left floating, the
first packet after a 0 started from a different charge than the first
packet after a 1, because the drain comes back to VCM from VSS instead of
from the bucket. K after a 0 was 1.9 % smaller than in a run of ones
(studies/column_paths.py, run on 2026-12-23). Through the density of zeros
this bends the transfer curve by several LSB. Tying the source to VSS in
the load phases removes the memory, but K is then 39 % larger than with the
source tied to the gate, through the gate to well capacitance of M14. Tying
it to the gate of M14, which M15 or M16 then holds, removes the memory. K
then varies by at most 0.03 fC over the pattern. The charge that the source
gives up goes into the taps every cycle whatever the decision and lifts
them (section 5), and the ladder solve includes it.

7.3 Leak and buckets
--------------------

The loop state is the difference of the two buckets, so the leak is what a
cycle takes off that difference. A signal packet loses 2.1 to 2.6 fF of
charge per volt of its own bucket, through the drain of M5. K grows by 5.3
to 9.5 fF per volt of the state after a decision of 1. Most of that is the
drain node of M14, which carries its charge from the image bucket into the
reset bucket each cycle and is reset to VCM before the image bucket takes
it again. The node holds the drains of 24 fingers, four switches and 1 fF
of wiring, far above the 1 fF of architecture section 3.4. The four
switches are nfets of 0.5 um, the narrowest of section 11, because a pfet
passes nothing below 0.4 V and every um there is leak.

On the 6 pF of the plan the worst corner would leak 1.4e-3, more than three
times the pfet share of 4e-4. A pfet cascode between M5 and the bucket
would need its gate below VSS, because M5 ends near 0.6 V of source at the
lowest gate of 0.2 V. The sizer therefore takes the larger bucket, 345
units of 53 fF on each side, about 9 100 um2 of MiM each against the
3000 um2 of the plan. Resetting the drain of M14 to VCM in PHI3 as well and
shared drain diffusions in M14 would each cut it.

7.4 Ladder
----------

With the passive corners of the specification the drawn ladder misses its
0.3 % at every current that the sizer tries. At 4 uA dVREF at the transfer
ends moves -0.432 % at ss_hot and +0.402 % at ff_cold against tt. The
switched gate and source of M14 load the middle segment, and their share
moves with the resistor and capacitor corners, which now move together
against the transistors. Part 1 of the sizer, run without the passive
corners, held 0.231 % at 3 uA. The shared reference cell of section 17,
with buffered coarse lines, holds the line within 0.03 % at every corner
in its bench. The column netlist does not take its references from the
cell yet, so the miss of its own ladder stands as
kakapo:miss:column_ladder_prediction.

7.5 Headroom
------------

The third review's T4 is closed by larger M5 and M6, not by full scale at
0.92 N or a faster path switch. Full scale at 0.92 N would change the
specification's gain of 1203.2 counts/V, and a faster path switch would
cost an exchange and its charge injection at every swap. With the lut's
A_VT of 14.99 mV um only M5 and M6 of 12 um2 or more keep headroom at the
top of a half, and 12 fingers leave 0.47 counts at the top of the gain row
by the budget of section 4.2. The predicted gain lies within 0.60 % of
the design value of 1203.2 counts/V at every corner (section 6), so the
margin at the predicted gain is about 12 counts. The loop model of section
8 leaves 14 to 20 decisions of 0 in the fuller half at 0.8 V in the worst
of its 30 samples. The larger M5 costs only area and the channel charge of
its gate, which the tables include.

7.6 Gate window and tail
------------------------

At tt and ss_hot no 50 mV step of the signal table falls 1 % below the
chord's slope up to 1.05 V, so the whole input window of the specification
is used there (third review, T5). At ff_cold the first step does
(section 7.1). A transfer is still on its tail at 45 ns. Its end voltage
moves 6.7 to 8.5 mV in the last 5 ns, about 2 LSB a nanosecond of phase
length. Every packet sees the same phase length from the same clock, so
this moves the signal and reference slopes together.

8. Loop model
=============

The package holds the behavioural loop of the converter
(kakapo_sizer.column.loop). It converts with the packet of each path taken
from the signal table of its corner at a bucket of 0.25 V, K and the
reference pair from the run of the drawn ladder, and the leak of section 6.
Each cycle runs as the column does. Both comparators decide on the state of
the last cycle. The reference pair goes to the buckets when the decision
and the pedestal differ, reversed in a pedestal cycle (section 14). The
signal packets move, and the sinks fire when the common mode of the last
cycle lay above VCM, taking the charge of the sinks' record from each
bucket. Their pair difference acts on the state with the sign of select,
which toggles at each firing, and their slope acts as a leak at each
firing. The state crosses the half switch with its sign, and the
comparator and the paths are mirrored after the swap.

The column command runs it after sizing on a nominal column and on 30
columns of drawn mismatch, with inputs from 0 to 0.8 V at 8 points a code.
The draws, from seed 11, are in the following table.

=======================  ======================  ================================================
mismatch                 sigma                   source
=======================  ======================  ================================================
M5 against M6            4.33 mV                 the lut's A_VT over 12 um2
comparator offset        3.03 mV                 the main comparator's prediction
comparator noise         143, 166 and 116 uV     the same, each decision, tt, ss_hot, ff_cold
C_LEFT against C_RIGHT   0.091 %                 the kit's MiM coefficient
K                        0.201 %                 C_REF and the ladder, section 6
sinks, a firing          6.0, 5.5 and 7.5 fC     the sinks' record, tt, ss_hot, ff_cold
common-mode offset       4.53 mV                 the common-mode comparator's prediction
=======================  ======================  ================================================

The pedestal is 8 counts a half, the least whole count above the 3-sigma
offset of a half. The predictions at each corner are in the following
table. The offset is the shift of the first transition against the same
loop with ideal packets, and the spare decisions are the decisions of 0
left in the fuller half at 0.8 V in the worst sample.

======================  ==========  ==========  ==========  ===================
figure                  tt          ss_hot      ff_cold     limit
======================  ==========  ==========  ==========  ===================
gain against 1203.2     -0.03 %     +0.53 %     -0.60 %
gain against eq. 12     +5.53 %     +6.13 %     +4.93 %     +/-3 % (gain row)
INL, nominal            1.78 LSB    1.17 LSB    2.42 LSB
INL, worst sample       2.08 LSB    1.86 LSB    2.78 LSB    2 LSB
DNL, worst sample       -0.50 LSB   -0.50 LSB   -0.63 LSB   -0.9 LSB
missing codes           0           0           0           0
offset, nominal         +0.25 LSB   +0.25 LSB   +0.25 LSB
offset, mean + 3 sigma  1.84 LSB    1.68 LSB    2.10 LSB    4 LSB, 3 LSB budget
gain spread, sigma      0.200 %     0.197 %     0.199 %     0.5 %
spare decisions         17          14          20          at least 1
======================  ==========  ==========  ==========  ===================

The two gains are those of section 4.2 with the nominal loop's G.

The INL row is predicted to miss at tt and ff_cold, through the bow of
section 7.1, and stands as kakapo:miss:column_inl_prediction.
Transistor-level conversions of the whole column give a lower gain and a
larger bow at mid-scale than this loop model, past the 2 LSB of the model
agreement row, so the loop's INL is not a bound for the column. The whole
column transient of section 9 compares decisions over 12 cycles at one
input level, and cannot show a gain or a bow.

The offset stays within the 3 LSB that the loop may take of the 4 LSB
row, which leaves 1 LSB for layout. The column command lists a corner past
3 LSB as budget:loop_offset.

The offset budget of the column part by part is in the following table.
The loop model draws the same 30 columns from the same seed with one
mismatch source at a time, over the first 25 mV of the sweep, and gives
the mean plus three sigma of the offset in LSB. The row "none" holds the
nominal column with the comparator noise alone, and "all" draws every
source together. Over the shorter sweep the noise falls on other inputs,
so "all" lies within 0.04 LSB of the table above.

=======================  ==========  ==========  ==========
source                   tt          ss_hot      ff_cold
=======================  ==========  ==========  ==========
none                     0.25        0.25        0.25
M5 against M6            0.69        0.70        0.69
comparator offset        1.71        1.56        1.92
C_LEFT against C_RIGHT   0.32        0.32        0.36
K                        0.25        0.25        0.25
sinks                    0.37        0.39        0.80
common-mode offset       0.25        0.25        0.25
all                      1.83        1.68        2.09
=======================  ==========  ==========  ==========

The comparator offset is the only large part. It moves the code by
v_os C_BUCK / K, 0.19 LSB a mV here, and the path switching does not
cancel it. The M5 and M6 threshold and the capacitor ratio cancel across
the half switch to a few tenths of an LSB. K moves the gain, not the
offset. The sinks' part is largest at ff_cold, where the pair sigma of a
firing is largest. A unit test compares the comparator's part with the
drawn offsets times C_BUCK / K by hand. With the
state carried across the half switch, the comparator offset does not
cancel. The second half ends at the mirrored threshold, so the code moves
by the offset times C_BUCK / K. A unit test checks this against a hand
figure.

Unit tests compare the model with hand calculations of short conversions:
four cycles in each mode, a leak, a pedestal cycle after a 0 and after a 1,
firings on the common mode with the sinks exchanged at each, and the sink
slope as a leak.

9. Whole column transient
=========================

The column command runs the whole netlist at tt, ss_hot and ff_cold with
Verilog-like phases as PWL sources, coinciding edges, V_RESET = 1.0 V and
an input of 0.5 V. The three corners run side by side, one ngspice run
each. The phases are held for 2 cycles of reset with the plates started
near their preloads, then 6 cycles run in the first half, slt falls at
PHI1 and 6 cycles run in the second half. The pedestal input carries 2
steps in each half on the schedule of section 14. After each cycle the run
reads the decision, the firing of the sinks and both plates. The loop
model of the same corner runs the same 12 cycles from the plates and the
common mode measured at the end of the reset. The rule of the comparison
is in the following table. A decision that differs from the model's in
its own cycle is out of order. Each is counted and printed with its cycle
and is not judged, because a common mode within a few mV of VCM moves a
firing, and with it a decision, by a cycle while the counts hold.

==========================================  ==============================
figure, transient less model                limit
==========================================  ==============================
decisions of 1 in each half                 one
decisions of 1 over the conversion          one
firings of the sinks over the conversion    one
bucket difference after the last cycle      0.3 K
decisions out of order                      counted and printed
==========================================  ==============================

Unit tests show that a feedback of swapped sense, a K twice as large and
plates whose state changes sign at the half switch each fail it. They
also hold a half one decision off, which passes, and two decisions off,
which fails, while the count of the whole conversion agrees.

The results of the run named in section 6 are in the following table.

=======  =========  =========================  ==========  ===========
corner   line       cycles 1 to 12             last state  supply
=======  =========  =========================  ==========  ===========
tt       decisions  1 0 1 1 1 1 1 1 0 1 1 1    -0.053 K    11.24 uA
         model      1 0 1 1 1 1 1 1 0 1 1 1
         firings    1 0 0 0 1 1 0 1 0 1 1 1
         model      1 0 0 1 0 1 0 1 1 1 0 1
ss_hot   decisions  1 0 1 1 1 1 1 1 0 1 1 1    -0.202 K    11.56 uA
         model      1 0 1 1 1 1 1 1 0 1 1 1
         firings    0 1 1 0 1 1 0 1 1 1 1 1
         model      1 0 1 0 1 1 0 1 1 1 1 1
ff_cold  decisions  1 1 0 1 1 1 1 1 0 1 1 1    +0.142 K    11.14 uA
         model      1 0 1 1 1 1 1 1 0 1 1 1
         firings    0 1 0 1 0 1 0 0 1 0 1 0
         model      1 0 0 0 1 0 1 0 0 1 0 1
=======  =========  =========================  ==========  ===========

The counts of decisions agree in each half at every corner, and so do the
counts of firings. The last state is the difference of the plates less
the model's, in K. At tt and ss_hot no decision is out of order, including
the cycles on either side of the half switch. At ff_cold two decisions are
out of order, in cycles 2 and 3, which trade places with the model's, and
the firings follow a different order from the first cycle. The run at
commit 966ba4b, before the two-step drive of the gate of M14, had four
out of order at ff_cold, in cycles 2, 3, 9 and 12. The common mode sits within a few mV of VCM, where the
common-mode comparator's decision is marginal, so a small difference moves
a firing by a cycle while the count holds. The supply
is the mean current from vdd over the 12 cycles (section 16).

The CPU of the transient analysis, as ngspice's rusage prints it, is in
the following table. It excludes the loading of the models and covers the
2 reset cycles and the 12 conversion cycles at a 0.2 ns largest step, in
the run at commit 848de9c, with up to 6 ngspice runs at once.

=======  ===========  ============
corner   transient    a cycle
=======  ===========  ============
tt       85.4 s       6.10 s
ss_hot   89.3 s       6.38 s
ff_cold  88.5 s       6.32 s
=======  ===========  ============

10. Matched sinks
=================

The template src/kakapo_sizer/templates/column_sinks.spice.j2 holds the
pair of common-mode sinks with their one replica branch, and
``kakapo-sizer sinks`` characterises them at the three corners into
build/sinks. When the common-mode comparator fires them, each sink takes a
charge of about 316 fC from one bucket in one 45 ns phase. The select input
swaps the buckets at every firing (second review, S2).

Each sink is a main nfet_01v8 of 48 fingers of 1/1 um biased from the
replica, with an nfet_01v8_lvt cascode of 4 x 1/0.15 on each bucket. A
booster, an nfet-mirrored pfet pair of 4/1 with a res_xhigh_po tail that
fire switches on, holds the cascode source at the replica's reference of
about 90 mV. Select steers the booster to one cascode gate and holds the
other at vss, so no node moves between the buckets. The replica is a
res_xhigh_po string of about 8 MOhm into a self-cascode, held by two MiM
capacitors of about 1.9 pF. Small MiM capacitors from fire and fire_b start
the booster near its working point and cancel the kick on the bias.

The figures of ``kakapo-sizer sinks`` run on this machine on 2026-12-23
with the sinks of commit a5a1c0e, with the passive corners, are in the
following table. Its bench fires the sinks in PHI2, where the column fires
them in PHI3. The pulse is the same 45 ns.

==================================  ==========  ==========  ==========  ============
figure                              tt          ss_hot      ff_cold     limit
==================================  ==========  ==========  ==========  ============
charge a firing at 0.22 V           316.5 fC    277.0 fC    373.3 fC
hand figure, 48 x replica x 45 ns   327.9 fC    293.2 fC    372.7 fC
dQ/dV_b at 0.2 V                    1.24 fF     -3.31 fF    4.33 fF
the same over 45 ns                 27.5 nS     -73.6 nS    96.1 nS     40 nS
output conductance while on         26.6 nS     46.7 nS     16.9 nS     40 nS
sigma of the pair difference        6.0 fC      5.5 fC      7.5 fC
exchange node                       0.51 fF     0.37 fF     0.67 fF     1 fF
static current                      0.152 uA    0.136 uA    0.173 uA
mean current at the firing rate     0.88 uA     0.95 uA     0.79 uA     1 uA
==================================  ==========  ==========  ==========  ============

The charge follows the replica's resistor, which the passive corners move
by about 12 % either way. The 40 nS of the plan is missed at ss_hot and
ff_cold, by the turn-on transient before the booster takes hold. The plan
set that figure for 6 pF buckets. At the firing rate of the loop model, at
most one a cycle, the worst dQ/dV_b of 4.33 fF on 18.30 pF is a leak of at
most 2.4e-4 a cycle, within the sinks' share of 6e-4. The loop model takes
the charge, the slope and the pair sigma of each corner from this record.
The sigma of the pair difference comes from the lut's Pelgrom
coefficients, not from a Monte Carlo.

11. Switches
============

The module kakapo_sizer.column.switches sizes every switch of the paths
and the buckets, other than the transfer gates of section 4, for settling
within its phase at ss_hot. Each candidate width, at L = 0.15 um, runs in
whole cycles of the chosen paths with the drawn ladder, the image gate at
0.2 V and the reset gate at 1.05 V. Copies of the paths in the same run
give K and the image packet at twice each series switch's width. The rule
of each switch is in the following table.

==============  =============================  ==================================================
switch          device                         rule at ss_hot
==============  =============================  ==================================================
precharge       pfet_01v8                      residue at the end of the phase times the node's
                                               load under 0.01 LSB
source tie      nfet_01v8                      the same, on the source of M14
M15, M16        nfet_01v8 and pfet_01v8        the narrowest candidate (below)
drain steering  nfet_01v8, four on the drain   the narrowest candidate (below)
exchange        nfet_01v8, four                K and the image packet within 0.01 LSB of their
                                               value at twice the width
reset           nfet_01v8, two                 R_on under 10 % of the tap's Thevenin resistance
==============  =============================  ==================================================

M15, M16 and the drain switches take the narrowest candidate whatever
their residue. What is left at the end of their phase is the same every
cycle, so it is a part of K that the packet tables measure and the ladder
solve takes in. Width costs more there. Wider gate switches load the
ladder, and 32 um moved dVREF by 1.8 % at ss_hot and ff_cold against tt in
a run of the switch sizing. Each um of drain switch adds about 1 fF to the
drain of M14, which is leak (section 7.3). The switch table below marks
both as missed against the settling rule, and they stay so. A miss of any
other switch at any corner is listed in sizing.txt among the predictions
past a limit, as budget:switch_settling.

The figures of each switch at ss_hot, from the run of section 6, are in
the following table. The residue is the voltage left across the switch at
the end of its phase, the peak the largest during it, and the injection
the charge that turning off puts on the node. The reset's residue is the
0.1 mV to which its length is set (section 12), not a measurement. Its row
and its rule come from the runs on the final buckets and the drawn ladder.

==============  ==========  ==========  ==========  ==========  ==========  ==========
switch          R_on        load        residue     peak        injection   junction
==============  ==========  ==========  ==========  ==========  ==========  ==========
precharge       1.94 kOhm   252.9 fF    2.2 uV      1321 mV     1.59 fC     1.30 fF
source tie      2.81 kOhm   57.3 fF     5.9 uV      313 mV      -19.5 fC    4.33 fF
M15, M16        16.7 kOhm   155.5 fF    1338 uV     577 mV      -15.2 fC    2.03 fF
drain steering  4.48 kOhm   14.7 fF     2556 uV     649 mV      -3.13 fC    1.42 fF
exchange        0.82 kOhm   bucket      496 uV      94 mV       0.83 fC     2.85 fF
reset           3.37 kOhm   bucket      0.1 mV      160 mV      -0.44 fC    0.36 fF
==============  ==========  ==========  ==========  ==========  ==========  ==========

Each rule's figure at ss_hot is in the following table, against its limit.

==============  ====================================  ==========  ==========  ==========
switch          figure                                value       limit       judged
==============  ====================================  ==========  ==========  ==========
precharge       residue charge                        0.0064 LSB  0.01 LSB    met
source tie      residue charge                        0.0040 LSB  0.01 LSB    met
M15, M16        gate against its tap                  0.32 %      0.01 %      missed
drain steering  K against twice the width             0.036 LSB   0.01 LSB    missed
exchange        K or packet against twice the width   0.0063 LSB  0.01 LSB    met
reset           R_on against the tap's resistance     6.1 %       10 %        met
==============  ====================================  ==========  ==========  ==========

The two misses are those of the narrowest rule above. M15 and M16 are now
judged over their own transfer phase, since M15C and M16C of the same
size charge the gate in the load phase. The gate lies 0.29 to 0.32 % of
dVREF off its tap at the three corners, and the drain
steering moves K by 0.036 LSB of a signal packet, 3 aC of the 109 fC of K. The exchange puts
0.83 and 0.71 fC on the two plates at the half switch at ss_hot, 1.2e-3 K
between them, in the sizing runs on the first buckets of about 6 pF,
before the leak set them to 345 units. The module compares R_on with the lut's table and each time
constant, peak, residue and injection with a hand figure in unit tests.
The input select takes single 1/0.15 um transmission gates, since the
gates of M5 and M6 change only at the half switch, two phases before the
next transfer. The sinks' exchange switches steer the boosters onto the
cascode gates and are part of the sinks' characterisation of section 10,
not of this table.

12. Buckets, exchange and reset
===============================

The template src/kakapo_sizer/templates/column_buckets.spice.j2 holds the
two bucket capacitors, the exchange crossbar and the reset. XMSTRAIGHTL and
XMSTRAIGHTR connect each plate to its own bucket node while straight is
high. XMCROSSL and XMCROSSR connect them the other way while cross is high.
XMRESETL puts plate_left on vcm_high and XMRESETR puts plate_right on
vcm_low while reset is high, whatever slt says, so the state starts at
+0.25 K (architecture section 3.4).

The taps sit behind the ladder, so the reset is long. Both plates settle
their common mode through one Thevenin resistance, since the preload taps
lie about 0.5 mV apart. The reset length that the column control must hold,
from runs of the chosen switch on the final buckets and the drawn ladder
from plates at 0.38 and 0.12 V to within 0.1 mV of their taps, is in the
following table with the hand figure of R_th (2 C_BUCK + 3 C_tap) ln(30 mV
/ 0.1 mV).

==============================  ==========  ==========  ==========
figure                          tt          ss_hot      ff_cold
==============================  ==========  ==========  ==========
tap Thevenin resistance         48.3 kOhm   55.5 kOhm   41.1 kOhm
reset in the run                11.28 us    15.05 us    8.19 us
hand figure                     10.96 us    14.57 us    7.99 us
master periods                  226         301         164
==============================  ==========  ==========  ==========

With the column's own ladder the column control holds reset for at least
301 master periods, 7.4 % of a conversion of 204.8 us. The reset switches
add 4 to 6 % to the tap resistance. On the shared reference cell the reset
of 16 columns' plates takes the lengths of section 17.

13. Local logic
===============

The template src/kakapo_sizer/templates/column_logic.spice.j2 holds the
subcircuit column_logic and its cells, static CMOS of 105 nfet_01v8 and 105
pfet_01v8 with every finger its own instance. It turns the four Verilog
phases, whose edges coincide, into the column's switch controls with their
non-overlap, and holds the complements, the decision gating, the pedestal
steering, the XOR for the half and the sinks' toggle.

One delay chain of two slow stages (nfet 0.42/2 um, pfet 0.84/2 um) delays
the OR of PHI1 and PHI3, so PHI1 and PHI3 start after its rise and PHI2 and
PHI4 after its fall, while every phase ends at once. The gates that make
each phase drive their switches themselves. One latch holds the tap of the
gate of M14, set in PHI1 and cleared in PHI3, and each tap turns on only
from that latch, so no switch of VREF1 is ever on with one of VREF2, even
at power-up. Each of the four switches of the gate is on in its own phase
window, the coarse switch in the load phase and the fine switch in the
transfer after it.
The exchange breaks on slt and makes after a chain of four stages. The
strobe of both comparators waits for slt through two further stages, so no
comparator decides on a node that is being exchanged. The XOR of decision
and pedestal is latched in PHI1 for the steering of PHI2 and PHI4, and one
complex gate steers each drain switch. The sinks' select is a toggle of two
latches whose slave copies in PHI4, after fire has fallen, and reset forces
it high. Every gate is of minimum size but the inverter and NAND of fire,
0.84 um wide, whose MiM kick capacitors in the sinks are the heaviest load.

The controls that the logic drives are in the following table.

=======================  =========================================================
output                   on during
=======================  =========================================================
precharge_b              PHI2, low, precharge of C_LEFT and C_RIGHT
transfer, transfer_b     PHI3, the transfer gates of M5 and M6
reference_precharge      PHI1 and PHI3, precharge of C_REF and the source tie
reference_transfer       PHI2 and PHI4, the transfer gate of M14
first_coarse             PHI1, coarse1 on the gate of M14 (M15C)
first                    PHI2, VREF1 on the gate of M14 (M15)
second_coarse            PHI3, coarse2 on the gate of M14 (M16C)
second                   PHI4, VREF2 on the gate of M14 (M16)
drain_reset              PHI1, the drain of M14 to VCM
strobe                   PHI1, both comparators, after the exchange has made
to_left, to_right,       PHI2 and PHI4, the drain of M14 to a bucket node or
to_dump                  to vss, by decision, pedestal and slt (section 14)
straight, cross          slt high, slt low, the bucket exchange
fire, fire_b             PHI3 of a cycle whose common-mode decision is 1
select, select_b         toggles after each firing, high after reset
decision                 the decision in the frame of the bucket capacitors
=======================  =========================================================

``kakapo-sizer logic`` checks the logic by ngspice at the three corners
into build/logic, with Verilog-like phases over 11 cycles. Each output
carries the loads that the whole column netlist hangs on it.
``--column`` names that netlist, build/column/column.spice by default,
and the command follows each output of column_logic down through the
subcircuits to every MOS gate and MiM plate on it, and hangs the same kit
devices on the output in the bench. Their sources and drains sit at the
rail that gives the largest gate swing, so the load charge is an upper
bound. The decision output leaves the column for the counter, which is
taken as one minimum inverter. The stimulus covers a reset with the phases
held and running, both halves, every combination of slt, decision and
pedestal, five firings, one held off by reset and a select change forced
by reset right after a firing, phase edges of 0.1 and 0.5 ns, phases that
overlap by 0.3 ns, and slt and pedestal 0.3 ns off their edge. The check
compares every cycle's steering, decision, fire and select with values
computed in Python from the same stimulus, and fails past a limit. It
measures the length of a line from the last crossing of its turn-on, so a
glitch just after the turn-on shortens it, and judges the select change
that reset forces against fire with the gap limit. Unit tests hold a
crafted case of each.

The figures of the run named in section 6 are in the following table. A
gate is on above 0.9 V for an nfet and below it for a pfet. The current
is the supply charge a cycle at 5 MHz, averaged over the stimulus's 8
counted cycles, which hold one half switch and five firings.

===================================  ==========  ==========  ==========  ==========
figure at 0.9 V                      tt          ss_hot      ff_cold     limit
===================================  ==========  ==========  ==========  ==========
gap precharge/transfer               2.68 ns     3.16 ns     2.15 ns     1 ns
gap reference precharge/transfer     2.35 ns     2.98 ns     1.70 ns     1 ns
gap first_coarse/first               2.64 ns     3.47 ns     1.98 ns     1 ns
gap second_coarse/second             2.51 ns     3.25 ns     1.84 ns     1 ns
gap first/second_coarse              3.00 ns     3.55 ns     2.42 ns     1 ns
gap first_coarse/second              2.85 ns     3.41 ns     2.32 ns     1 ns
gap drain_reset/drain switch, least 2.59 ns     3.03 ns     2.04 ns     1 ns
gap straight/cross                   6.02 ns     7.49 ns     4.75 ns     1 ns
gap fire/select change               2.16 ns     2.79 ns     1.58 ns     1 ns
strobe after the exchange makes      2.29 ns     3.05 ns     1.70 ns     1 ns
transfer length                      46.16 ns    45.62 ns    46.72 ns    45 ns
reference transfer length            47.11 ns    46.34 ns    47.75 ns    45 ns
first length                         47.02 ns    46.19 ns    47.69 ns    45 ns
second length                        47.02 ns    46.22 ns    47.69 ns    45 ns
supply charge a cycle                589.7 fC    611.4 fC    565.9 fC
of it, into the loads                222.3 fC    233.4 fC    212.3 fC
of it, the logic itself              367.4 fC    378.0 fC    353.6 fC
current at 5 MHz                     2.95 uA     3.06 uA     2.83 uA     2.5 uA
raw input capacitance                3.21 fF     3.15 fF     3.27 fF
===================================  ==========  ==========  ==========  ==========

Every cycle matched its expected steering, decision, fire and select at
every corner, and every gap and length holds. The least gap to drain_reset
is that to to_left at ff_cold. The current misses the 2.5 uA line of
architecture section 4.4 at ss_hot, where the budget binds, and stands as
kakapo:miss:logic_current_budget. The switch gates and the sinks' kick
capacitors alone take 233 fC a cycle at ss_hot, 1.2 uA at 5 MHz, so the
fourth review's line of 0.8 uA could not be met by any logic. The
architecture sets the line at 2.5 uA from a floor of 225 fC, measured
before the coarse switches of M14 added theirs. The logic runs at a
largest step of 0.2 ns. At 0.5 ns an edge of the replica chain moved by up
to 0.07 ns, and the gap of drain_reset to to_left came to 1.53 times its
hand figure from the chain at tt, past the check's 1.5. The heaviest are
the sinks' MiM kick capacitors on fire and fire_b, 58 fC a cycle at tt,
the source tie of M14, 37 fC, and the transfer gates of M14, 51 fC. Of the
logic's own charge, 162 fC at tt goes into the phase chain, whose two
long-channel stages switch at every phase edge.

Four forms of the logic were run at tt with the same real loads, in
trial runs of ``kakapo-sizer logic`` on this machine on 2026-12-23 while
the logic of commit 4d31896 was drawn. The earlier logic is that of commit
e2cfe6a, and the two trial forms between them are not committed. They are
in the following table.

=========================================  ===============  ==========================
form                                       own charge, tt   result
=========================================  ===============  ==========================
logic of the earlier release               462 fC           676 fC a cycle in all
chain of 12 short stages of 0.42/0.5 um    403 fC           strobe 0.89 ns at ff_cold,
                                                            past its 1 ns
stages falling through res_xhigh_po        282 fC           dropped, see below
this logic                                 367 fC           every limit met
=========================================  ===============  ==========================

Short stages cost more charge than the two long-channel ones, because each
stage adds its own gate and junction charge at every edge. The resistor
stages drew least, but the kit's resistor model settled one stage at a
false operating point of several hundred volts below ground, at tt without
a solver option and at ff_cold even with one, so they are not used.

14. Pedestal and modes
======================

A decision of 1 removes one step K from the bucket difference, and a
decision of 0 removes nothing, so the loop cannot count below zero. Each
half therefore carries a pedestal of signal sense, a whole number P of
steps spread evenly over its cycles and larger than the 3-sigma offset of
a half (second review, S4). The counter subtracts P from each half.

The pedestal uses the reference pair of its cycle and needs no packet of
its own. In a pedestal cycle the logic steers the pair in reverse after a
0, the first packet to the reset bucket and the second to the image bucket,
which adds K. After a 1 it dumps both, which is the removal of the 1 and
the addition of the pedestal at once. In the frame of the bucket
capacitors a pedestal cycle thus changes the difference by K - d K, and the
count by d, whatever the decision. The steering rule is the following,
with d the decision and p the pedestal input of the cycle.

::

    e = d XOR p,  first packet to the image bucket if e and d, to the reset
    bucket if e and not d, to vss if not e; second packet the other way

The column control marks cycle i of a half of H cycles as a pedestal cycle
where floor((i + 1) P / H) > floor(i P / H). The loop model uses the same
schedule (loop.pedestal_cycles).

In gain-offset mode the conversion has two halves of N/2 cycles with the
half switch between them. In gain-only mode slt stays high for all N
cycles, the buckets are reset once and never exchanged, and the pedestal
is one of N cycles, the least whole count above the 3-sigma offset of the
whole conversion. The netlist is the same for both modes. The mode is an
input of the column control, which drives slt and the pedestal, and the
column command's --mode sets the pedestal and the loop predictions.

15. Comparators
===============

15.1 Main comparator
--------------------

The main comparator decides the bucket difference in PHI1. It is the
StrongARM with a PMOS input pair and an SR latch of the comparator
command, sized for the loop and rendered under its own name,
comparator_main, so that the column's netlist and loop model name it and
not the signed-off comparator of doc/comparator.rst (fourth review, U2).
``make comparator_main`` sizes it with the following command.

::

    kakapo-sizer comparator --topology strongarm --sigma-os 4m --t-decide 15n --cload 10f \
        --name comparator_main

The offset of 4 mV is the offset row's share (architecture section 3.6).
The decision time of 15 ns is what the strobe leaves of PHI1 at ss_hot in
a cycle where slt changes (fourth review, U5), and the sizer judges it at
its slowest corner. The load of 10 fF stands above the raw input of the
local logic, which the logic check measures at 3.06 to 3.27 fF (section
13). The current step refuses a comparator sized for less than that
input. The column command refuses one sized for more than 4 mV or 15 ns,
or whose predicted decision time passes 15 ns at any corner.

The sizer's figures from the command above, in the CI run at commit
e4d5752 that doc/ci_budget.rst names, are in the following table. The
run of the same command that the column runs of section 6 took gave the
same sizes and figures. The sizer predicts the offset at tt only.

==========================  ==========  ==========  ==========  ==========
figure                      tt          ss_hot      ff_cold     limit
==========================  ==========  ==========  ==========  ==========
offset sigma                3.03 mV                             4 mV
decision time               5.01 ns     5.45 ns     4.71 ns     15 ns
input noise, a decision     142.9 uV    165.6 uV    115.8 uV
charge a decision           435.6 fC    452.5 fC    414.2 fC
current at 5 MHz            2.18 uA     2.26 uA     2.07 uA     2.2 uA
==========================  ==========  ==========  ==========  ==========

It took 10 input fingers of 1/1 um a side, a tail of 1/0.25 um, two cross
fingers and one latch finger of 1/0.25 um, and is drawn 13.64 um wide and
88.57 um high for its wiring, against 3.26 uA for the 3 mV cell. The
offset sets its size and its charge, since the decision time lies far
under 15 ns. Its current at ss_hot passes the 2.2 uA budget line by
0.06 uA. The cell is not laid out in the column and has no sign-off
subcell or benches yet.

15.2 Common-mode comparator
---------------------------

The second comparator is the StrongARM of the signed-off comparator rendered
from the same template with its input pair split. On one side two halves
take bucket_left and bucket_right, and on the other the whole device takes
vcm, so it compares the mean of the buckets with VCM. Its sizes come from
the comparator command with a looser offset, a longer decision time
limit and the logic's lighter load, which ``make comparator_cm`` runs.

::

    kakapo-sizer comparator --topology strongarm --sigma-os 6m --t-decide 15n --cload 5f \
        --name comparator_cm --common-mode

The sizer took an input pair of 4 x 1/1 um pfet_01v8 a side, a tail of
1/1 um and the minimum latch, with a predicted offset sigma of 4.53 mV. The
--common-mode option checks the split form by ngspice at the three corners,
strobed at 5 MHz with 5 fF loads. Each run sweeps the common mode in 1 mV
steps about VCM with the bucket difference at -10, 0 and +10 mV. The
figures of the command run on this machine on 2026-12-23 at commit 9fc2d16
are in the following table.

======================================  ==========  ==========  ==========  ==========
figure                                  tt          ss_hot      ff_cold     limit
======================================  ==========  ==========  ==========  ==========
threshold shift over the differences    1 mV        1 mV        1 mV        2 mV
decision time, 1 mV or more             3.76 ns     4.20 ns     3.31 ns     15 ns
current at 5 MHz, decision changing     0.610 uA    0.652 uA    0.557 uA
======================================  ==========  ==========  ==========  ==========

The check takes its decision-time limit, overdrive and VCM from the
command's --t-decide, --overdrive and --cm, which are 15 ns, 1 mV and
0.22 V here. A test passes other values through.

The threshold is read in 1 mV steps, so the shift is one step. The
systematic threshold of 0.5 mV and three sigma of 4.53 mV add to 14.1 mV
against 15 mV. The threshold is the midpoint between the steps on either
side, so the true one may lie up to 0.5 mV farther from VCM. The budget is
then 14.6 mV, still under 15 mV. The sizer's equations for the charge and the decision time
lie 27 % below ngspice, inside the 30 % that the check allows. The split
form has no layout, and its offset is the sizer's prediction, not a Monte
Carlo result.

16. Current
===========

The current row holds the whole column averaged over a conversion at VDD.
``kakapo-sizer current`` reads every part's record, the whole column
transients of section 9 and the reference cell's record of section 17 into
build/current, and compares the sum of the parts with the transient at
each corner. The transients ran with the column's own 4 uA ladder, so the
step takes the ladder out of each and puts the cell's share a column in,
as the fourth review's U4 and architecture section 3.7 count it. The parts
and the transients of the runs named in section 6 are in the following
table, with the budget of architecture section 4.4 at ss_hot.

==================================  ==========  ==========  ==========  ==========
consumer                            tt          ss_hot      ff_cold     budget
==================================  ==========  ==========  ==========  ==========
packets                             2.72 uA     3.18 uA     2.23 uA     3.2 uA
reference cell, a column's share    0.96 uA     0.88 uA     1.06 uA     0.8 uA
main comparator                     2.18 uA     2.26 uA     2.07 uA     2.2 uA
common-mode comparator              0.61 uA     0.65 uA     0.56 uA     0.65 uA
sinks                               0.88 uA     0.95 uA     0.79 uA     0.95 uA
logic and switch drive              2.95 uA     3.06 uA     2.83 uA     2.5 uA
sum of the parts                    10.29 uA    10.98 uA    9.54 uA
transient, the column's own ladder  11.24 uA    11.56 uA    11.14 uA
transient, the cell's share         8.20 uA     8.44 uA     8.20 uA     10 uA
sum over transient                  1.256       1.302       1.163       0.85 to 1.15
==================================  ==========  ==========  ==========  ==========

The packets come from the packet tables (section 6), the reference cell
from its bench with its reset boost counted over a conversion (section
17), the main comparator from its predicted charge a decision at 5 MHz
(section 15.1), the common-mode comparator from its check with the
decision changing every cycle (section 15.2), the sinks from their record
at the loop's firing rate (section 10), and the logic from its check with
the real loads (section 13). Unit tests compare the main comparator's part
with its charge times the cycle rate by hand, and the transient with the
ladder swapped for the cell's share by hand.

With the cell's share the column draws 8.20, 8.44 and 8.20 uA, within the
10 uA row at every corner, so kakapo:miss:column_current_prediction is
dropped. The figure is a forecast. The column netlist still holds its own
ladder, and its whole transient has not run on the cell. At ss_hot four
lines pass their budget: the cell's share by 0.08 uA, the main comparator
by 0.06 uA, the common-mode comparator by 0.002 uA and the logic by
0.56 uA. The cell's and the logic's stand as
kakapo:miss:reference_current_budget and kakapo:miss:logic_current_budget.
The sum of the parts lies 26 %, 30 % and 16 % above the transient, past
the 15 % of the comparison, and stands as kakapo:miss:column_current_parts.
Each part errs high. The logic bench fires the sinks in 5 of its 8 counted
cycles with its loads at their largest gate swing, and both comparators
are counted with a decision that changes every cycle, where the
transient's main comparator decides 1 in 10 of 12 cycles. The current
step ends with a message only where the sum and the transient lie a
factor of 2 apart, or where the main comparator was sized for less load
than the logic's raw input.

17. Reference cell
==================

17.1 Design
-----------

A 16-column tile shares one reference cell (architecture section 3.7).
The template src/kakapo_sizer/templates/reference_cell.spice.j2 holds it,
and ``kakapo-sizer reference`` (``make reference``) sizes it for the
column's K at tt, runs it at the three corners loaded by 16 of the
column's reference paths, and writes build/reference. Its blocks are in
the following table.

=======================  ======================================================
block                    contents
=======================  ======================================================
precision string         res_xhigh_po from vdd through the fine taps vref1 and
                         vref2 to a tap vcm_ref and vss, 8 uA, bodies 5.73 um
                         wide
fine tap decoupling      8 MiM units of 20 x 20 um on each fine tap, 6.5 pF
coarse1                  five-transistor OTA of nfet_01v8 in unity gain, its
                         output the line, 2 uA tail, 9.7 pF of MiM
coarse2                  the same with an lvt nfet pair, 1 uA tail, and a
                         res_xhigh_po of 0.65 MOhm to vss that takes the charge
                         that the sources of M14 bring to the line
preload string           a pfet-input OTA drives vcm_high, senses vcm and holds
                         it on vcm_ref, and a string of 0.5 uA gives
                         vcm_low, so the preload is a resistor ratio
reset boost              32 uA more tail in the preload buffer while reset is
                         high, 4.9 pF of MiM on each preload tap
bias                     one res_xhigh_po of 2.4 MOhm into an nfet diode, 0.5 uA,
                         mirrored to every tail
=======================  ======================================================

The gate of M14 charges from coarse1 or coarse2 in the load phase, with
its source tied to it, and holds vref1 or vref2 through the transfer
(section 2). A fine tap therefore supplies only the residue of its coarse
line and the kick of the transfer. The coarse lines do not need precision.
An offset of 5 mV on them moved K by 0.01 % in a trial run of one
reference path on ideal taps. VCM and the preload taps are buffered
because the plates of 16 columns, 32 times 18.3 pF, must settle to 0.1 mV
within 512 master periods, which a string tap of about 24 kOhm cannot do
at this current. Only the difference of the preload taps is precise, and
it is the ratio of the preload string. The cell's ports are vref1, vref2,
coarse1, coarse2, vcm_high, vcm, vcm_low, reset, vdd and vss.

17.2 Bench and figures
----------------------

The bench loads the cell with 16 reference paths of the column netlist,
each with the wiring of section 4.1 on the source and drain of M14 and
bench buckets of 6 pF at VCM + 30 mV, every column steered by the decision
pattern of section 4.1. PWL phases drive the four gate switches in their
windows. Each run holds 12 settling cycles from the operating point, or 4
from the lines of an earlier run, then the 12 cycles of the pattern.
dVREF is VREF1 as the first transfer ends less VREF2 as the second ends,
and K comes from column 0. The solve scales the middle segment until K at
tt is the K of the column's own ladder at tt, 95.18 fC, within 0.03 %. It
took two passes, 98.63 and 95.19 fC. The reset run puts 16 columns'
plates at 0.38 and 0.12 V and closes the column's reset switches onto the
preload taps. The reset length is the time from which each plate stays
within 0.1 mV of its tap as the run leaves it. The mismatch run draws the
cell alone at its operating point 30 times at tt from seed 11.

The figures of the run named in section 6 are in the following table.

==================================  ==========  ==========  ==========  ============
figure                              tt          ss_hot      ff_cold     limit
==================================  ==========  ==========  ==========  ============
dVREF at the transfer ends          440.27 mV   440.24 mV   440.39 mV
dVREF against tt                    0           -0.007 %    +0.029 %    0.3 %
K of column 0                       95.19 fC    109.92 fC   81.33 fC
K with the column's own ladder      95.18 fC    108.69 fC   82.63 fC
gain with the cell, counts/V        1203.7      1197.0      1216.2
gain against 1203.2                 +0.04 %     -0.52 %     +1.08 %
gain against eq. 12 of the cell     +1.07 %     +0.51 %     +2.12 %     +/-3 %
fine charge a cycle into VREF1      218 fC      211 fC      246 fC
fine charge a cycle into VREF2      239 fC      237 fC      265 fC
mean VREF1, coarse1                 1.038,      1.048,      1.033,
                                    1.004 V     0.992 V     1.011 V
mean VREF2, coarse2                 0.598,      0.608,      0.593,
                                    0.606 V     0.627 V     0.590 V
mean VCM                            0.248 V     0.265 V     0.243 V
standing current                    13.36 uA    11.82 uA    15.46 uA
reset boost                         26.9 uA     24.0 uA     30.5 uA
boost over a conversion             1.92 uA     2.27 uA     1.49 uA
a column's share                    0.955 uA    0.881 uA    1.059 uA    0.8 uA
reset to 0.1 mV                     15.75 us    21.38 us    10.50 us
reset in master periods             315         428         210         512
==================================  ==========  ==========  ==========  ============

The line holds at every corner, 0.03 % at most against 0.3 %. The gain with
the cell is N slope / K with the slope of the column's tables and K of
column 0, and lies within 1.1 % of the design value of 1203.2 counts/V. The
drawn string of the cell gives 429.9 mV between its fine taps unloaded, so
equation 12 with the unit counts gives 1191.0 counts/V for it. The gain
with the cell lies 0.5 to 2.1 % above that value, within the gain row.
These two figures are computed by hand from the cell's netlist and the
table, after a run of ``make reference`` at commit f2dca64 on 2026-12-24
gave the figures of this section to the printed digit. The column does not
take its references from the cell yet.

The columns push about 14 fC a cycle into each fine tap. At tt this lifts
VREF1 by about 98 mV and VREF2 by about 88 mV above the unloaded string, so
dVREF at the transfer ends lies 10 mV above the unloaded 429.9 mV, and the
solve takes it in at tt. The share of a column passes the 0.8 uA line of
architecture section 4.4 by 0.08 uA at ss_hot and stands as
kakapo:miss:reference_current_budget. The reset boost, counted over a
conversion of 204.8 us and its reset, is 0.14 uA of it. The reset holds the
512 master periods at every corner.

The mismatch of the cell at tt is in the following table.

==================================  ==========  ==========  ==========
figure, 30 samples                  mean        sigma       limit
==================================  ==========  ==========  ==========
dVREF, unloaded                                 0.116 %     0.25 %
coarse1 against vref1               -1.89 mV    2.66 mV
coarse2 against vref2, unloaded     -116.0 mV   9.20 mV
VCM against vcm_ref                 -23.4 mV    2.40 mV
==================================  ==========  ==========  ==========

The sigma of dVREF, 0.116 %, with the capacitors' 0.065 % gives a gain
sigma of 0.132 %, against the 0.5 % of the gain spread row. The mismatch
figures come from a run of the mismatch deck, seeded with setseed, at
commit d4cd18d on the cell of the run named in section 6. The run at commit 848de9c seeded ngspice through rndseed, which
did not repeat its draws, and gave 0.157 % there and 0.136 % in a CI run
of the same code. The run
draws the cell without its load, so coarse2 sits far below vref2 there,
its resistor taking no columns' charge. The offsets of the coarse lines
reach dVREF only through the residue that the fine taps supply, about
50 fF times the offset a column, which the mismatch run does not
simulate. A hand bound is 16 columns x 50 fF x 3 x 2.66 mV x 5 MHz = 32 nA
into a tap of about 60 kOhm, 1.9 mV of lift, which the two taps share.

17.3 Attempts and findings
--------------------------

The transfer kicks the gate of M14. With the source tied to the gate in
the load phase, the source and the well rise by about 0.4 V during the
transfer while the gate holds its tap, and the gate takes 10 to 13 fC a
cycle from each fine tap (trial runs of one reference path on ideal taps
at the three corners). Sixteen columns bring about 1 uA into each fine
tap. A source tied to a level 0.3 V above the gate cut that to within
2 fC at every corner in the same trial runs, but M14 then conducts into
the drain reset for the whole load phase and needs two more buffered
lines, so the cell keeps the source tied to the gate and holds the lift
with the string's current and the coarse lines' accuracy.

The line was tried in the following forms, in trial runs of the bench on
this machine on 2026-12-23 before commit 848de9c, with the string solved
by hand rather than by the solve. They are in the following table.

==============================================  ==========  ==========
form                                            ss_hot      ff_cold
==============================================  ==========  ==========
6 uA string, coarse2 resistor of 2 uA           +0.12 %     -0.36 %
6 uA string, coarse2 resistor of 0.8 uA         +0.04 %     -0.34 %
9 uA string, coarse2 resistor of 0.8 uA         +0.05 %     +0.05 %
8 uA string, wide bodies, solved (above)        -0.007 %    +0.029 %
==============================================  ==========  ==========

With a resistor of 2 uA coarse2 sat 120 to 140 mV below vref2, and the
fine taps took a residue that moved with the corner. At 6 uA the lift of
the fine taps is largest at ff_cold, where the kick is largest, and the
line missed there.

17.4 Tests
----------

Unit tests in tests/test_column_reference.py hold each limit just inside
and just past, the line in either order of ss_hot and ff_cold, a missing
or garbled bench, reset, mismatch or column record, and the solve with a
stand-in bench. They compare the cell's standing current at its operating
point with the string, the bias and the tails by hand within 0.75 to 1.35
times, and the
offset sigma of coarse1 over 30 samples with the lut's A_VT of its pair
and mirror by hand within a factor of 1.6. The planted fault
tests/faults/coarse_not_stepped.patch drives the gate from its fine tap
through the load phase and the transfer, and leaves the coarse switches
open. The test applies it to a copy of the package and runs the bench at
tt and ff_cold, where the line must pass 0.3 %. A trial run of the whole
bench at three corners with the patch moved it by -1.78 % at ss_hot and
+1.78 % at ff_cold.

signoff/reference.toml holds the cell's own rows, the line, the spread
over 30 samples and the share, with the bench command
benches/reference_cell.py. ``signoff validate`` reads it. It has not run,
since the cell has no layout and each of its 30 samples is a 16-column
transient. CI does not run it.

18. Open points
===============

The following points are not sized or not checked.

- The column is not drawn. The wiring on the nodes of M14 is the fixed
  3.5 fF and 1 fF of section 4.1, not an extraction. Each bucket of
  18.30 pF is about 9 100 um2 of MiM, which sets the height of the column.
- Seven figures and cases miss their limits and stand as kakapo:miss
  rows. They are the gain row against equation 12 of the drawn ladder
  (section 6), the INL row at tt and ff_cold (section 8), the paper's
  check on M14 (design review, T2), the dVREF of the column's own ladder
  (section 7.4), the sum of the current's parts against the transient
  (section 16), the logic's 2.5 uA line (section 13) and the reference
  cell's 0.8 uA line (section 17).
- Transistor-level conversions of the whole column miss the model
  agreement row against the loop model (section 8).
- The column netlist still holds its own ladder, and its coarse lines are
  that ladder's taps. The reference cell is sized and run beside it with
  16 of the column's reference paths, and the current row is a forecast
  from the transients with the ladder swapped for the cell's share. The
  column's ports do not yet take the cell's fine taps, coarse lines and
  preload taps, and no whole column transient runs on the cell.
- The fine switch of M14's gate closes with the transfer (section 6). The
  reference cell is not drawn, and signoff/reference.toml has not run.
- No mismatch is drawn in the packet tables. The gain sigma of section 6
  is a hand figure from the kit's mismatch coefficients. The sinks' pair
  sigma and the offsets of both comparators are predictions, not Monte
  Carlo results.
- Neither comparator of the column nor the local logic has a layout in
  the column. The logic's bench loads are the switch gates of the
  schematic, without wiring.
- The Verilog of the column control, which drives slt, reset and the
  pedestal on the schedules of sections 12 and 14, is not written.
- The whole column transients run over 12 cycles at the three corners.
  The corner crossings and the ss -40 C bow of T5 are not run.
- Every column:spec row stays on signoff/pending until the column is
  measured after extraction.
