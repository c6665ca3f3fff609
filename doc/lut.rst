.. =============================================================================
.. lut.rst  datasheet of the gm/ID tables and Pelgrom coefficients
.. =============================================================================

==========================================
gm/ID tables and Pelgrom coefficients
==========================================

1. Design
=========

``kakapo-sizer lut`` measures the kit's MOS devices in ngspice and stores the
results for the comparator and column sizers. Each device and corner gets
one ngspice process on combined/sky130.lib.spice that holds every sweep, so
the models load once. The runs go in parallel, one thread each and one run
folder each. A second set of runs draws matched pairs from the kit's
mismatch models at tt_mm and fits the Pelgrom coefficients. Two checks close
the build. Any failure leaves build/lut as it was.

The command is typed as follows. CI runs it through ``make lut`` with the
four devices that the project uses at tt, ss and ff.

::

    kakapo-sizer lut --pdk sky130A --devices nfet_01v8,pfet_01v8,nfet_01v8_lvt,pfet_01v8_lvt --corners tt,ss,ff

The options are in the following table.

============  =====================================  ===============================
option        meaning                                default
============  =====================================  ===============================
--pdk         kit under PDK_ROOT, sky130 kits only   sky130A
--devices     1.8 V MOS devices, joined by commas    the four above
--corners     tt, ss, ff, sf or fs                   tt,ss,ff
--temp        one temperature for every corner, C    tt 27, ss 85, ff -40, others 27
--out         build folder                           build
-j            ngspice runs at once                   every core the process may use
--seed        seed of the Monte Carlo                11
============  =====================================  ===============================

Every subcircuit named ``[np]fet_01v8*`` in the kit's continuous models is
accepted. These are nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt,
pfet_01v8_hvt and nfet_01v8_esd. Another kit, an unknown device or corner,
a malformed list, a temperature outside -55 to 150 C, a failed ngspice run
and a failed check each end the command with a message and exit code 1.

2. Tables
=========

2.1 Grid
--------

Every table has the grid in the following table. Voltages are magnitudes
with the source as reference, so a p device is swept with negative gate,
drain and source-body voltages.

=============  ===============================================  ============
axis           values                                           points
=============  ===============================================  ============
VGS            0 to 1.8 V in 10 mV steps                        181
VDS            0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.9, 1.2, 1.5,     10
               1.8 V
VSB            0 to 0.6 V in 0.1 V steps, 0.8, 1.0, 1.2 V,       10
               reverse bias
L              0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2,    11, or 8 for
               3, 4 um, from the device's shortest              pfet_01v8_lvt
W              one finger of the reference width, 1 um          1
=============  ===============================================  ============

The shortest length and the reference width come from the kit's model bins.
pfet_01v8_lvt starts at 0.35 um. nfet_01v8_esd is binned only from 5.395 um
wide and 0.16 to 0.187 um long, so its tables are at W = 5.4 um and L = 0.16
and 0.18 um.

2.2 Contents
------------

Each device and corner is one compressed NumPy file, build/lut/DEVICE_CORNER.npz.
A temperature other than the corner's own is added to the name, as
pfet_01v8_lvt_ss_m40C.npz. The header names the kit, device, corner,
temperature, reference width and units. A table built for another kit,
device, corner or temperature is refused on load, and so is a file that is
missing, is not an archive, lacks a quantity or holds a value that is not a
finite number. The stored quantities are in the following table.

=========  ========  ==========================================================
name       unit      quantity
=========  ========  ==========================================================
id_w       A/um      drain current per width
gm_w       S/um      transconductance per width
gds_w      S/um      output conductance per width
gmb_w      S/um      body transconductance per width
cgg_w      F/um      gate capacitance per width, and cgs_w and cgd_w
cbd_w      F/um      drain junction capacitance per width, and cbs_w for the
                     source, with 0.29 um of diffusion as one contacted finger
vth        V         the model's threshold at the operating point
vdsat      V         the model's saturation voltage
gm_id      1/V       gm/ID
gds_id     1/V       gds/ID
gm_gds               intrinsic gain
ft         Hz        gm / (2 pi Cgg)
vt_cc      V         VGS at 100 nA x W/L, for each L, VDS and VSB
=========  ========  ==========================================================

2.3 Lookup
----------

``Table.look(quantity, l, vds, vsb, vgs=... | gm_id=... | id_w=...)`` gives
a quantity at one gate voltage, gm/ID or current density, and
``look("vgs", ...)`` gives the inverse. The lookup interpolates the
logarithm of positive quantities, linearly across VDS and VSB and by a
monotone cubic along VGS. An inverse lookup uses the strictly monotone run
of gm/ID or current that ends at VGS = 1.8 V. ``Table.threshold`` gives
vt_cc. ``open_table`` in kakapo_sizer.lut.build opens a built table by
device and corner.

A request outside the grid is refused with the grid's bounds and is never
extrapolated. The length must be one of the grid's lengths. The kit bins
its models by length, and a length between two grid points is not safe to
interpolate. The study lut_length_interpolation.py of ``make studies``
predicts each inner length of the pfet_01v8_lvt table at tt from its two
neighbours, at VDS = 0.9 V and VSB = 0. Over VGS of 0.3 to 1.2 V the drain
current missed by 36 % at 0.75 um, by 22 % at 1.5 um and by 61 % at 2 um.
Only 3 um, between 2 and 4 um, stayed within 8 %.

The tables hold one finger of the reference width. ngspice bins a device of
several fingers by the width of one finger, so at tt a device of n fingers
of 1 um carries n times the table. A single finger 2 um wide is another
bin. The study finger_width.sp of ``make studies`` gives 2 and 4 times the
current of one finger for two and four fingers of pfet_01v8_lvt, and 0.770
times twice that current for one finger 2 um wide, at tt, L = 1 um, VGS =
0.54 V and VDS = 0.5 V. At ss and ff the kit scales its corner shift of the threshold with
the total width, so even fingers of 1 um do not add exactly there. Section
4.1 gives this deviation for two fingers.

3. Pelgrom coefficients
=======================

3.1 Method
----------

The coefficients give the sigma of the difference of a matched pair, as in
the following equations. One device alone has 1/sqrt(2) of each. The same
statement stands in src/kakapo_sizer/lut/pelgrom.py.

::

    sigma(VT1 - VT2)              = A_VT   / sqrt(W L)
    sigma((beta1 - beta2) / beta) = A_beta / sqrt(W L)

One ngspice process a device holds four matched pairs, of 1, 2.25, 4 and
16 um2 as squares, at tt_mm and 27 C with VDS = 0.9 V. Each of 200 draws
resets the circuit, which draws fresh mismatch, and sweeps the gate. The
seed is set by ``setseed``, so the same seed gives the same coefficients,
which a test checks. Two benches are read from each sweep. The first is the
gate voltage at 100 nA x W/L. The second is the current at a gate 0.5 V
above the mean of the first. The two benches are solved together for the
VT and beta differences of each draw. The coefficients are least-squares
fits of sigma against 1/sqrt(W L) through the origin.

The kit draws one random threshold shift a device and no beta mismatch.
The beta term therefore measures how the model's current at strong
inversion moves with that shift beyond gm/ID, and it is fully correlated
with the VT term. The build reports the correlation, and
``Coefficients.sigma_offset(w, l, gm_id)`` combines both terms for a pair
at a given gm/ID.

3.2 Results
-----------

The coefficients of the four devices are in the following table. They come
from the lut step of .ci/run on a fresh clone on 2026-12-22, on 2 cores
(taskset -c 0,1), seed 11, the run that also signed off the sized comparator
(doc/ci_budget.rst). A_VT,cc is the fit of the threshold at 100 nA x
W/L alone, which is the offset of a pair at that current density.

=============  ===========  ==========  ===========  ==============
device         A_VT         A_beta      correlation  A_VT,cc
=============  ===========  ==========  ===========  ==============
nfet_01v8      5.75 mV um   0.129 % um  -0.99        5.81 mV um
pfet_01v8      7.97 mV um   0.170 % um  -0.99        8.07 mV um
nfet_01v8_lvt  7.55 mV um   0.184 % um  -0.99        7.63 mV um
pfet_01v8_lvt  14.99 mV um  1.828 % um  +1.00        13.80 mV um
=============  ===========  ==========  ===========  ==============

The sigma of each area beside the fit is in the following table, from the
same run.

=============  ======  =========  ===========  ========  =============  ========
device         area    W/L        sigma dVT    fit       sigma dbeta    fit
=============  ======  =========  ===========  ========  =============  ========
nfet_01v8      1       1/1        5.96 mV      5.75 mV   0.130 %        0.129 %
nfet_01v8      2.25    1.5/1.5    3.90 mV      3.84 mV   0.088 %        0.086 %
nfet_01v8      4       2/2        2.53 mV      2.88 mV   0.059 %        0.064 %
nfet_01v8      16      4/4        1.13 mV      1.44 mV   0.032 %        0.032 %
pfet_01v8      1       1/1        7.77 mV      7.97 mV   0.149 %        0.170 %
pfet_01v8      2.25    1.5/1.5    5.70 mV      5.32 mV   0.130 %        0.113 %
pfet_01v8      4       2/2        3.92 mV      3.99 mV   0.098 %        0.085 %
pfet_01v8      16      4/4        1.92 mV      1.99 mV   0.056 %        0.042 %
nfet_01v8_lvt  1       1/1        7.53 mV      7.55 mV   0.166 %        0.184 %
nfet_01v8_lvt  2.25    1.5/1.5    5.00 mV      5.04 mV   0.133 %        0.123 %
nfet_01v8_lvt  4       2/2        3.89 mV      3.78 mV   0.107 %        0.092 %
nfet_01v8_lvt  16      4/4        1.86 mV      1.89 mV   0.058 %        0.046 %
pfet_01v8_lvt  1       1/1        14.98 mV     14.99 mV  1.824 %        1.828 %
pfet_01v8_lvt  2.25    1.5/1.5    9.90 mV      9.99 mV   1.203 %        1.219 %
pfet_01v8_lvt  4       2/2        7.68 mV      7.50 mV   0.939 %        0.914 %
pfet_01v8_lvt  16      4/4        3.69 mV      3.75 mV   0.468 %        0.457 %
=============  ======  =========  ===========  ========  =============  ========

nfet_01v8 falls faster than 1/sqrt(W L) from 4 um2 upwards, so its fit
lies 14 % and 27 % above the 4 and 16 um2 figures. The kit multiplies its
threshold mismatch for that device by width and length terms that reach
1.35 at 1 x 1 um and 1.04 at 4 x 4 um. A sizer that needs a large nfet_01v8
pair is therefore pessimistic by that much.

For pfet_01v8_lvt, the device of M5, M6 and M14, a 4/1 pair has 7.5 mV of
VT sigma and a 4/4 pair 3.75 mV. The plan's Monte Carlo gave 3.55 mV for
4/4 (architecture section 4.2).

4. Checks
=========

4.1 Operating point against the lookup
--------------------------------------

One ngspice process a corner, apart from the sweeps, runs an operating
point of each device at L = 1 um, VDS = 0.5 V, VSB = 0.15 V and VGS 93.7 mV
above the table's vt_cc. VDS, VSB and VGS all lie between grid points. The
lookup must give ID, gm and Cgg within 2 % of ngspice, and the build fails
otherwise. A second instance of two fingers is printed beside it and not
judged. The results of the same run are in the following table, as the
lookup's error against ngspice.

=============  ======  ========  ========  ========  ==========================
device         corner  ID        gm        Cgg       two fingers, ID and gm
=============  ======  ========  ========  ========  ==========================
nfet_01v8      tt      -0.20 %   -0.38 %   +0.02 %   -0.2 %, -0.4 %
pfet_01v8      tt      -0.20 %   -0.37 %   +0.03 %   -0.2 %, -0.4 %
nfet_01v8_lvt  tt      -0.15 %   -0.28 %   +0.05 %   -0.2 %, -0.3 %
pfet_01v8_lvt  tt      -0.43 %   -0.59 %   -0.04 %   -0.4 %, -0.6 %
nfet_01v8      ss      -0.18 %   -0.33 %   +0.03 %   -4.2 %, -3.6 %
pfet_01v8      ss      -0.16 %   -0.31 %   +0.03 %   -1.8 %, -1.6 %
nfet_01v8_lvt  ss      -0.12 %   -0.23 %   +0.06 %   -3.1 %, -2.6 %
pfet_01v8_lvt  ss      -0.41 %   -0.57 %   -0.02 %   -4.5 %, -3.4 %
nfet_01v8      ff      -0.25 %   -0.50 %   +0.02 %   +4.8 %, +3.6 %
pfet_01v8      ff      -0.31 %   -0.45 %   +0.02 %   +1.8 %, +1.0 %
nfet_01v8_lvt  ff      -0.21 %   -0.35 %   +0.04 %   +3.4 %, +2.4 %
pfet_01v8_lvt  ff      -0.52 %   -0.64 %   -0.08 %   +4.5 %, +2.6 %
=============  ======  ========  ========  ========  ==========================

4.2 A_VT against a second computation
-------------------------------------

Each Monte Carlo run also holds a diode-connected pair of 4 um2 at 0.5 uA,
drawn in the same resets. The sigma of its VGS difference must lie within
20 % of the offset that the fitted coefficients give at the pair's gm/ID,
and the build fails otherwise. A factor of sqrt(2) between a device and a
pair is 41 % and fails this check both ways, which a test shows. The
results of the same run are in the following table.

=============  =====  =====  ============  ============  =====
device         W/L    gm/ID  diode pair    from the fit  ratio
=============  =====  =====  ============  ============  =====
nfet_01v8      2/2    19.5   2.57 mV       2.91 mV       0.883
pfet_01v8      2/2    13.0   4.03 mV       4.05 mV       0.994
nfet_01v8_lvt  2/2    19.5   3.66 mV       3.82 mV       0.956
pfet_01v8_lvt  2/2    10.7   6.28 mV       6.64 mV       0.945
=============  =====  =====  ============  ============  =====

A hand calculation from the kit's text gives a third figure for
pfet_01v8_lvt. models_global.spice sets sw_mm_vth0 for that device to
10.89 mV um for one device, and the subcircuit adds it to delvto without a
geometry factor, so a pair has sqrt(2) x 10.89 = 15.40 mV um. The fitted
A_VT of 14.99 mV um is 0.973 of that. A_VT,cc is lower, 13.80 mV um, because
the model's current at 100 nA x W/L moves by less than gm/ID times the
shift of vth0.

5. Charts
=========

The build writes one chart a table, build/lut/DEVICE_CORNER.png, at VDS =
0.9 V and VSB = 0, for L of 0.15, 0.35, 0.5, 1 and 4 um where the table
has them. The left panel is gm/ID against current density, which sets the
current of a sized device. The middle panel is gm/gds against gm/ID, whose
peak moves to higher gm/ID and rises with length, from about 25 at 0.5 um
to 240 at 4 um for pfet_01v8_lvt at tt. The right panel is fT against
gm/ID. At gm/ID of 15 it falls roughly as the inverse square of the
length, from about 0.9 GHz at
0.35 um to about 5 MHz at 4 um for pfet_01v8_lvt at tt. These figures are read from the pfet_01v8_lvt chart of the same run. The
charts are not committed.

6. CPU
======

The lut step of the same run took 210.1 s of CPU and 115 s of wall time on
2 cores, against 5 CPU-minutes in the plan. Of this, ngspice used 186.3 s
and Python 22.1 s, and the rest was the start of make and Python. The build
held 2 371 100 operating points, 11 380 a CPU-second. Each sweep process
holds 10 DC sweeps of 181 points over 110 instances (80 for pfet_01v8_lvt).
