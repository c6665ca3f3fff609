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
                                                   M15, M16, drain steering and drain reset
buckets                  column_buckets.spice.j2   C_BUCKL, C_BUCKR, exchange crossbar, reset
comparator               comparator.spice.j2       the signed-off StrongARM and SR latch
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
PHI1     C_REF precharges, VREF1 on the gate of M14,   hold; both comparators decide
         source of M14 to its gate, drain to VCM
PHI2     first packet through M14 to a bucket node     C_LEFT and C_RIGHT precharge
         or to vss
PHI3     C_REF precharges, VREF2 on the gate of M14,   transfer through M5 and M6; the sinks
         source of M14 to its gate                     fire after a common-mode decision of 1
PHI4     second packet through M14 to a bucket node    hold
         or to vss
=======  ============================================  ==========================================

The gate of M14 is driven through M15 for the whole of PHI1 and PHI2 and
through M16 for PHI3 and PHI4. The buckets are exchanged at the start of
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
image_in     input      V_IMAGE of the pixel
reset_in     input      V_RESET of the pixel
phi1..phi4   input      the four phases, one master period each, edges coinciding
slt          input      high in the first half, low in the second; changes only
                        at the rising edge of phi1; high for all N cycles in
                        gain-only mode
reset        input      high while the buckets take their preload, at the start
                        of a conversion, with the phases held low; at least 474
                        master periods (section 12)
pedestal     input      high for the whole of a cycle that carries a pedestal
                        step; changes at the rising edge of phi1 (section 14)
decision     output     the decision in the frame of the bucket capacitors, to
                        be counted in PHI2 to PHI4
vdd, vss     supply     1.8 V and ground
===========  =========  ==========================================================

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
first, first_b                 input      high puts VREF1 on the gate of M14 (M15)
second, second_b               input      high puts VREF2 on the gate of M14 (M16)
to_left                        input      high steers the drain to bucket_left
to_right                       input      high steers the drain to bucket_right
to_dump                        input      high steers the drain to vss
drain_reset                    input      high returns the drain to vcm
vref1, vref2, vcm              input      ladder taps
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
``size_column(ColumnSpec(...))`` in kakapo_sizer.column.sizer. CI and
``make column`` run the following command.

::

    kakapo-sizer column --bits 10 --fs 0.8 --fclk 20e6 --mode gain-offset

It reads the comparator's and the common-mode comparator's predictions and
the sinks' record, from build/comparator, build/comparator_cm and
build/sinks unless --comparator, --common-mode or --sinks names others. The
command writes sizes.toml, predictions.json, sizing.txt (the equations
with their values and the switch table), tables.json (every measured
table), column_paths.spice and the whole column.spice into build/column. A bad --bits, --fs, --fclk or --mode,
a value that does not parse, a missing lut, a missing or garbled
prediction or sinks' record, or an unknown kit ends the command with a
message and writes nothing there. --bits runs from 6 to 10,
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
   mismatch draws (section 8). The whole netlist is written and run at tt
   against the loop model (section 9).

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
specification places full scale at 0.94 N, so G = 0.94 x 1024 / 0.8 V =
1203.2 counts/V and dVREF = 425.53 mV for the unit counts of section 5. A
unit test reproduces 1203.2 counts/V within 0.2 % from the unit counts and
the resistances of the drawn ladder by hand. A second test compares the
step of a ngspice run of the drawn ladder with its resistor ratio by hand.
From the tables the sizer
predicts at each corner the figures in the following table.

===============  =====================================================================
figure           equation
===============  =====================================================================
slope            chord of the signal packet Q(V_gate) from 0.2 to 1.05 V at 0.25 V
K                mean of Q(VREF2) - Q(VREF1) over the decisions of 1 after settling
gain             G = N slope / K, K from the run of the drawn ladder
dVREF error      VREF1 as the first transfer ends less VREF2 as the second
                 ends, of the drawn ladder, against its value at tt
headroom         N/2 - (0.94 N/2 x 1.03 + 3 sigma G/2 + pedestal) counts
bow              largest distance of Q(V_gate) from its chord, over slope / G
window top       highest gate below which no 50 mV step is 1 % weaker than the chord
leak             a = (|dQ/dV_b| of a signal packet + 0.5 dK/dv) / C_BUCK, with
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
precharge               pfet_01v8 1/0.15
source reset of M14     nfet_01v8 1/0.15, source to gate
M15, M16, steering      nfet_01v8 and pfet_01v8 1/0.15 each        provisional
C_LEFT, C_RIGHT         2 cap_mim_m3_1 units of 5 x 5 um           106.09 fF each
C_REF                   4 units                                    212.18 fF
C_BUCKL, C_BUCKR        414 units each                             21.961 pF each
tap decoupling          19 units on each of the five taps          1.008 pF each
======================  =========================================  ===============

The switches marked provisional are sized in part 2 for settling at
ss_hot. The ladder runs at 3 uA. Its segments are in the following table,
each piece a res_xhigh_po body and the pieces in series. The voltage of a
segment is its unloaded share of VDD.

===============  =========  =========  ======  ============  ========
segment          voltage    width um   pieces  length um     bodies
===============  =========  =========  ======  ============  ========
vdd_vref1        846.2 mV   2.85       8       49.410        1
vref1_vref2      445.2 mV   2.85       5       41.585        1
vref2_vcm_high   289.0 mV   2.85       3       44.990        1
vcm_high_vcm     0.511 mV   5.73       1       1.850         4
vcm_vcm_low      0.511 mV   5.73       1       1.850         4
vcm_low_vss      218.5 mV   2.85       3       34.005        1
===============  =========  =========  ======  ============  ========

Unloaded, the taps lie at VREF1 = 0.954 V, VREF2 = 0.509 V and
VCM = 0.219 V, with the preload taps 0.511 mV either side of VCM,
d = K / (8 C_BUCK) from the K of equation 12. With M14 switching, the source
of M14 gives charge to the taps every cycle and lifts them. The mean of
VREF1 is then 0.969 V and of VCM 0.228 V at tt. dVREF at the transfer ends
is 442.2 mV, 3.9 % above the 425.5 mV of equation 12, because the slope of
a signal packet carries the channel charge of its transfer gate while K
does not (section 7.1).

6. Predicted figures
====================

The figures of this section come from the column step of the CI run of
2026-12-23 that doc/ci_budget.rst records, on 2 cores. The same command run
on this machine with 6 ngspice runs at once gave the same figures. The
predictions at each corner are in the following table.

=====================  ==========  ==========  ==========  ===================
figure                 tt          ss_hot      ff_cold     limit
=====================  ==========  ==========  ==========  ===================
gain error             -0.08 %     +0.08 %     +0.16 %     +/-3 % (gain row)
bow                    1.48 LSB    1.27 LSB    1.62 LSB    2 LSB (INL row)
window top             1.05 V      1.05 V      1.05 V      1.05 V
dQ/dV_b, signal        2.37 fF     2.21 fF     2.40 fF
dK/dv, reference       12.01 fF    13.11 fF    11.05 fF
leak a                 3.81e-4     3.99e-4     3.61e-4     4e-4 (pfet share)
bucket span            0.208 to    0.208 to    0.208 to
                       0.232 V     0.232 V     0.232 V
K, drawn ladder        94.90 fC    95.08 fC    94.29 fC
K range over pattern   0.013 %     0.011 %     0.015 %
dVREF, drawn ladder    442.2 mV    441.5 mV    443.2 mV
dVREF error            0           -0.169 %    +0.231 %    0.3 %
VREF1, VCM             0.969,      0.967,      0.972,
                       0.228 V     0.228 V     0.228 V
packet current         2.70 uA     2.77 uA     2.54 uA
packets and ladder     5.70 uA     5.77 uA     5.54 uA     10 uA (whole column)
tail, last 5 ns        9.2 LSB     10.0 LSB    8.1 LSB
=====================  ==========  ==========  ==========  ===================

The headroom at the top of a half for each M5 is in the following table.
Only 12 and 16 fingers hold the offset, and the screen ran those two.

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
12 x 1/1    2.14 LSB    1.62 LSB    2.29 LSB    3.55 LSB
16 x 1/1    2.11 LSB    1.84 LSB    2.63 LSB    4.20 LSB
==========  ==========  ==========  ==========  ==========

The separate leak run gave 2.412 fF of |dQ/dV_b| at a gate of 0.6 V, against
2.412 fF from the tables. The threshold sigma of M5 against M6 is
A_VT / sqrt(W L) = 14.99 mV um / sqrt(12 um2) = 4.33 mV, or 2.60 counts of a
half. The sigma of the gain from the capacitors and the ladder is 0.177 %, of which
0.065 % is the MiM ratio and 0.165 % the ladder ratio, against the 0.5 % of
the gain spread row.

No prediction lies past the limit of its row. The bow is a prediction of
the INL row from the signal path alone.

7. Findings of the sizing
=========================

7.1 Transfer switch and bow
---------------------------

The transfer gate sets the linearity, not M5. With M5 of 12 x 1/1 um the
sized gate bows 1.48 LSB at tt, and an ideal 1 kOhm switch in its place
bows 0.66 LSB (studies/column_paths.py, run on 2026-12-23). When the gate
opens at the end of a transfer, its channel charge splits between the
packet capacitor and the source node. The next precharge refills the
capacitor, so that share adds to the packet, and it depends on the end
voltage. Its slope changes where one of the two devices turns off. A gate of
equal lvt nfet and pfet widths cancels most of it over the window. The best
candidate misses the 1 LSB that this sizer allots to the bow, half of the
INL row, and leaves 0.38 LSB of the INL row for everything else at ff_cold.
The same charge raises the slope of a signal packet to 111 fF on a 106 fF
capacitor, which is why dVREF is solved 3.9 % above equation 12.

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
then varies by 0.01 % over the pattern and lies 1.9 % above C_REF dVREF
with ideal taps at the dVREF of equation 12. The charge that the source
gives up goes into the taps every cycle whatever the decision. It lifts
VREF1 by about 15 mV and VCM by about 9 mV (section 5), and the ladder solve
includes it.

7.3 Leak and buckets
--------------------

The loop state is the difference of the two buckets, so the leak is what a
cycle takes off that difference. A signal packet loses 2.2 to 2.4 fF of
charge per volt of its own bucket, through the drain of M5. K grows by 11.0
to 13.1 fF per volt of the state after a decision of 1. Most of that is the
drain node of M14, which carries its charge from the image bucket into the
reset bucket each cycle and is reset to VCM before the image bucket takes
it again. The rest is the drain of M14 itself. The node holds the drains of
24 fingers, four switches and 1 fF of wiring, far above the 1 fF of
architecture section 3.4. The four switches are nfets alone, because a pfet
passes nothing below 0.4 V and only adds capacitance there.

On the 6 pF of the plan the worst corner would leak 1.5e-3, nearly four
times the pfet share of 4e-4. A pfet cascode between M5 and the bucket
would need its gate below VSS, because M5 ends near 0.6 V of source at the
lowest gate of 0.2 V. The sizer therefore takes the larger bucket, 414 units
of 53 fF on each side, about 11 000 um2 of MiM each against the 3000 um2 of
the plan. Resetting the drain of M14 to VCM in PHI3 as well, shared drain
diffusions in M14 and smaller switches on that node would each cut it. Part
2 sizes those switches.

7.4 Ladder
----------

With M14 of 24 fingers, a ladder of 2 uA moved dVREF by -0.303 % at ss_hot
and +0.335 % at ff_cold against tt, past the 0.3 % limit. The switched gate
and source of M14 load the middle segment, and their share moves with the
resistor and capacitor corners. At 3 uA the error is 0.231 % at worst. The
tile's buffered VREF lines of architecture section 3.7 are not needed for
this figure, but the extra 1 uA counts against the current row.

7.5 Headroom
------------

The lut's A_VT of 14.99 mV um leaves only M5 and M6 of 12 um2 or more
with headroom at the top of a half, and 12 fingers leave 0.47 counts at the
top of the gain row. The predicted gain errors lie within 0.16 % of
equation 12, not 3 %, so the margin at the predicted gain is about 14
counts. The loop model of section 8 leaves at least 15 decisions of 0 in
the fuller half at 0.8 V over its 30 samples at every corner.

7.6 Gate window and tail
------------------------

No 50 mV step of the signal table falls 1 % below the chord's slope up to
1.05 V at any of the three corners, so the whole input window of the
specification is used (third review, T5). A transfer is still on its tail
at 45 ns. Its end voltage moves 6.8 to 8.3 mV in the last 5 ns, about 2 LSB
a nanosecond of phase length. Every packet sees the same phase length from
the same clock, so this moves the signal and reference slopes together.

8. Loop model
=============

The package holds the behavioural loop of the converter
(kakapo_sizer.column.loop), moved from the study of the second review. It
converts with the packet of each path taken from the tt, ss_hot or ff_cold
signal table at a bucket of 0.25 V, K from the run of the drawn ladder, and
the leak of section 6. It carries the state across the half switch with its
sign, mirrors the comparator and the paths after the swap, adds the pedestal
of each half in signal sense and subtracts it from the count. The column
command runs it after sizing on a nominal column and on 30 columns of drawn
mismatch, with inputs from 0 to 0.8 V at 8 points a code. The draws, from
seed 11, are in the following table.

=======================  ======================  ================================================
mismatch                 sigma                   source
=======================  ======================  ================================================
M5 against M6            4.33 mV                 the lut's A_VT over 12 um2
comparator offset        2.30 mV                 the comparator sizer's prediction
comparator noise         105, 122 and 85 uV      the same, each decision, tt, ss_hot, ff_cold
C_LEFT against C_RIGHT   0.091 %                 the kit's MiM coefficient
K                        0.177 %                 C_REF and the ladder, section 6
sinks                    9 fC a firing           3 % of 300 fC, until part 2 sizes the sinks
=======================  ======================  ================================================

The pedestal is 8 counts a half, the least whole count above the 3-sigma
offset of a half. The predictions of the same run as section 6 are in the
following table. The offset is the shift of the first transition against the
same loop with ideal packets, and the spare decisions are the decisions of 0
left in the fuller half at 0.8 V in the worst sample.

=====================  ==========  ==========  ==========  ===================
figure                 tt          ss_hot      ff_cold     limit
=====================  ==========  ==========  ==========  ===================
gain error, nominal    -0.16 %     +0.01 %     +0.07 %     +/-3 %
INL, nominal           1.69 LSB    1.13 LSB    1.71 LSB
INL, worst sample      1.76 LSB    1.24 LSB    1.88 LSB    2 LSB
DNL, worst sample      -0.13 LSB   -0.25 LSB   -0.13 LSB   -0.9 LSB
missing codes          0           0           0           0
offset, nominal        +0.25 LSB   +0.25 LSB   +0.25 LSB
offset, mean + 3 sigma 1.77 LSB    1.80 LSB    1.78 LSB    4 LSB
gain spread, sigma     0.135 %     0.135 %     0.137 %     0.5 %
spare decisions        16          15          15          at least 1
=====================  ==========  ==========  ==========  ===================

No predicted row misses its limit. The INL is the bow of section 7.1
through the loop, and it leaves 0.12 LSB of the INL row at ff_cold.

With the state carried across the half switch, the comparator offset does
not cancel. The second half ends at the mirrored threshold, so the code
moves by the offset times C_BUCK / K, 0.53 LSB for 2.30 mV on 21.96 pF. A
unit test checks this against a hand figure, and it is most of the offset
sigma of 0.50 LSB above. The larger bucket of section 7.3 raises it.

The loop model is compared with a hand calculation of a conversion of four
cycles in each mode, and with a ngspice transient of the column core of
section 9.

9. Column core
==============

The template src/kakapo_sizer/templates/column_core.spice.j2 joins the
sized paths into a core of the column for the first half. It holds the
input select of transmission gates driven by SLT and SLB, the two signal
paths, the reference path, the two buckets as MiM arrays, the signed-off
comparator strobed in PHI1 while no packet moves, and the decision gating.
The gating is static CMOS of single 1/0.15 um fingers. After a 1 it steers
the first reference packet to the image bucket in PHI2 and the second to
the reset bucket in PHI4, and after a 0 it steers both to vss. The sinks,
the bucket exchange, the reset with preload and the phase logic are not in
the core yet. The column command writes it as build/column/column_core.spice.

The column command runs the core at tt for 12 cycles with PWL phases, the
drawn ladder, an input of 0.5 V and the buckets started at their preloads.
It compares the decisions and the bucket difference after each cycle with
the loop model of the same corner over the same cycles. The check fails if
the count of decisions of 1 differs by more than one or the last state by
more than 0.3 K. Unit tests show that a feedback of swapped sense or a K
twice as large fails it. In the run of section 6 both gave 7 decisions of 1
in 12 cycles. The core made its ninth decision a 1 and its tenth a 0 where
the model made them the other way round, with the state 0.01 K from the
threshold, and the last states differ by 0.016 K.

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

The figures of the sinks step of the CI run of 2026-12-23 at commit c4b7bb5
are in the following table.

==================================  ==========  ==========  ==========  ============
figure                              tt          ss          ff          limit
==================================  ==========  ==========  ==========  ============
charge a firing at 0.20 V           316.1 fC    324.0 fC    306.6 fC
hand figure, 48 x replica x 45 ns   327.9 fC    334.9 fC    318.6 fC
dQ/dV_b at 0.2 V                    1.24 fF     -4.14 fF    4.11 fF
the same over 45 ns                 27.5 nS     -91.9 nS    91.4 nS     40 nS
output conductance while on         26.6 nS     57.8 nS     13.9 nS     40 nS
sigma of the pair difference        6.0 fC      6.5 fC      6.2 fC
exchange node                       0.51 fF     0.55 fF     0.46 fF     1 fF
static current                      0.152 uA    0.155 uA    0.148 uA
mean current at the firing rate     0.88 uA     0.94 uA     0.80 uA     1 uA
==================================  ==========  ==========  ==========  ============

The 40 nS of the plan is missed at ss and ff, by the turn-on transient
before the booster takes hold. The plan set that figure for 6 pF buckets.
At 0.71 firings a cycle on 21.96 pF the worst dQ/dV_b of 4.14 fF is a leak
of 1.3e-4 a cycle, within the sinks' share of 6e-4. The firing rate is the
common-mode inflow of the second review at 0.8 V over the charge a firing.
The sigma of the pair difference comes from the lut's Pelgrom coefficients,
not from a Monte Carlo. The loop model of section 8 still takes its fixed
9 fC for the sink mismatch, and the sinks are not in the column core.

11. Open points
===============

The following points are not sized or not checked in this part.

- The column is not drawn. The wiring on the nodes of M14 is the fixed
  3.5 fF and 1 fF of section 4.1, not an extraction. Each bucket of
  21.96 pF is about 11 000 um2 of MiM, which sets the height of the column.
- No mismatch is drawn in the packet tables. The gain sigma of section 6
  is a hand figure from the kit's mismatch coefficients.
- The switches other than the transfer gates are provisional 1/0.15 um
  devices.
- The current row holds the whole column. The packets and ladder take 5.5 to
  5.8 uA, which leaves 4.2 uA for two comparators, the sinks and the logic.
  The signed-off comparator alone draws 3.26 uA at 5 MHz (doc/comparator.rst).
- The sinks, the common-mode comparator and the switches are not in the
  loop model, which takes the sink mismatch as a fixed figure. The corner
  crossings and the ss -40 C bow of T5 are not run.
- Every column:spec row stays on signoff/pending until the column is
  measured after extraction.
