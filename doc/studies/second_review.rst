.. =============================================================================
.. second_review.rst  four cases of the second plan review
.. =============================================================================

Second review of the column plan
================================

1. Loop as planned and normal operation
---------------------------------------

The column of "kakapo-sizer architecture" (sections 2, 3.2 to 3.5, 4.2, 4.3
and 8.2) is not built yet. Each case of the second review is therefore
decided by the shortest study that can decide it. Cases 1 and 4 use a numpy
model of the first-order loop with two halves, the method of section 3.4.
Case 3 uses one ngspice transient of single devices at tt. Case 2 is a hand
calculation with one ngspice DC sweep for gm/ID, checked again in the loop
model.

The studies and their commands are in the following table. ``make studies``
runs all three in build/studies, where a copy of the kit's spinit with
``set num_threads=1`` serves as .spiceinit, and writes each output there as
a .txt file. Both decks load the kit with
``.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt``.

=====================  ================================================================  =======
study                  command                                                           CPU
=====================  ================================================================  =======
loop model             ``OMP_NUM_THREADS=1 python3 half_interleave.py``                   189 s
packet channel charge  ``ngspice -b packet_channel_charge.sp``                            5 s
sink gm/ID             ``ngspice -b sink_gm_over_id.sp``                                  5 s
=====================  ================================================================  =======

The model works in units of one feedback step K = C_REF dVREF. Its constants
are in the following table. The gain is 1203.3 counts/V rather than the
1203.2 of section 3.3 because the model takes the rounded capacitor values.

====================  ================  ==========================================
quantity              value             note
====================  ================  ==========================================
C_LEFT, C_RIGHT       106 fF            section 3.3
C_REF                 212 fF            section 3.3
dVREF                 0.4255 V          section 3.3
K                     90.21 fC          C_REF dVREF
C_BUCK                6 pF              each side
K / C_BUCK            15.03 mV          one step on the bucket difference
N                     1024              two halves of 512
gain                  1203.3 counts/V   equation 12, 601.6 counts/V a half
LSB                   0.8311 mV         1 / gain
preload               +K/4 and -K/4     first and second frame, one physical tap
inputs                30805             0 to 0.8 V, 32 to a code
====================  ================  ==========================================

Each cycle the comparator decides on the state, one K leaves after a 1, and
the packet difference of the inputs arrives. In the first half the state is
the bucket difference V_BUCKL - V_BUCKR and the input is C (Vin - dVth), with
dVth = abs(Vth,M5) - abs(Vth,M6). In the second half the frame is mirrored,
the input is C (Vin + dVth), and the comparator offset and every bucket-side
charge change sign, as the path switching of section 3.5 makes them. DNL is
taken from the code transition levels against the nominal LSB. INL is taken
against the straight line through the first and last transitions, as section
8.2 defines it. The model has no noise, and the leak is zero unless a table
says otherwise.

The variants of the loop are in the following table.

==============  ===================================================  ===================================================
variant         at the half switch                                   pedestal
==============  ===================================================  ===================================================
plan            both buckets reset to the same physical preload      none
carry           buckets exchange nodes, state kept with its sign     none
pedestal        as plan                                              5 counts a half, spread evenly over the cycles
carry+pedestal  as carry                                             as pedestal
reset pedestal  as plan                                              5 counts a half, put on the buckets at each reset
==============  ===================================================  ===================================================

The carry variant resets the buckets once, at the start of the conversion.
Each pedestal has signal sense in both halves, and the counter subtracts 10.

Without offsets the loop behaves as section 3.4 states. The following table
gives the nominal figures of the run.

==============  =======  =======  =======  ===========  =============
variant         missing  DNL min  INL max  code at 0 V  code at 0.8 V
==============  =======  =======  =======  ===========  =============
plan            0        0.00     0.03     1            962
carry           0        0.00     0.03     1            962
==============  =======  =======  =======  ===========  =============

2. Case 1, M5/M6 mismatch and the half-step interleave
------------------------------------------------------

2.1 Mechanism
~~~~~~~~~~~~~

Each half of the planned loop is a first-order loop of its own, so its count
is a staircase in Vin with a step of 2 LSB. The preloads of +K/4 and -K/4 put
the two staircases half a step apart, and their sum steps by 1 LSB. An offset
that changes sign between the halves moves the two staircases apart by twice
its size. With dVth = 0.42 mV the shift is 2 x 0.42 mV x 601.6 /V = 0.505 of a
step, so the odd codes shrink to 0.01 LSB. A comparator offset moves the
threshold by V_os C_BUCK / K in each frame with opposite signs, which is
2 x 3.75 mV / 15.03 mV = 0.499 of a step at 3.75 mV.

2.2 Single columns
~~~~~~~~~~~~~~~~~~

The run gives the following figures for single columns without leak.

======================  ===============================  ===============================
offset                  plan (missing, DNL min, INL)     carry (missing, DNL min, INL)
======================  ===============================  ===============================
none                    0, 0.00, 0.03                    0, 0.00, 0.03
M5/M6 +0.42 mV          350, -1.00, 0.98                 0, 0.00, 0.03
M5/M6 -0.42 mV          344, -1.00, 1.01                 0, 0.00, 0.03
comparator +3.75 mV     448, -1.00, 1.02                 0, 0.00, 0.03
comparator -3.75 mV     441, -1.00, 1.01                 0, 0.00, 0.03
M5/M6 +6 mV             0, -0.44, 3.42                   0, 0.00, 0.03
M5/M6 -6 mV             0, -0.44, 3.42                   0, 0.00, 3.48
======================  ===============================  ===============================

The sweep has 32 points to a code, so an odd code of 0.01 LSB is counted as
present only where a point happens to fall inside it. The INL of the rows at
6 mV comes from the bottom of the range (case 4).

2.3 Columns
~~~~~~~~~~~

Two draws of 200 columns each were run. Seed 11 draws dVth at the plan's
2 mV sigma (drawn sigma 1.84 mV, largest 5.14 mV) with no comparator offset.
Seed 12 draws dVth at the kit's 7.7 mV sigma (section 6.1) with a comparator
offset of 3 mV sigma (drawn 7.26 mV, largest 20.11 mV, comparator 3.12 mV).
The following table gives the share of columns that fail.

==============  ==================  ==================  ========================
variant         DNL below -0.9      missing codes       worst DNL
==============  ==================  ==================  ========================
plan            0.120 and 0.120     0.035 and 0.030     -1.00 and -1.00
carry           0.000 and 0.000     0.000 and 0.000     0.00 and 0.00
pedestal        0.120 and 0.120     0.035 and 0.030     -1.00 and -1.00
carry+pedestal  0.000 and 0.000     0.000 and 0.000     0.00 and 0.00
==============  ==================  ==================  ========================

Each cell gives seed 11 first and seed 12 second.

2.4 With leak
~~~~~~~~~~~~~

The carry keeps its benefit at the leak budget of section 4.3. The
following table gives the smallest DNL at a leak of 1e-3 a cycle.

==============  =======  ===========  ===========
variant         none     M5/M6 +6 mV  M5/M6 -6 mV
==============  =======  ===========  ===========
plan            -0.25    -0.53        -0.78
carry           -0.09    -0.06        -0.12
carry+pedestal  -0.09    -0.06        -0.03
==============  =======  ===========  ===========

2.5 Verdict
~~~~~~~~~~~

The case holds. A threshold difference of 0.42 mV or a comparator offset of
3.75 mV turns the half-step interleave into a whole step, and the odd codes
vanish. At 2 mV sigma 12.0 % of 200 columns have DNL below -0.9, against the
case's estimate of about 10 %, which is the share for a random phase. The
statement of section 3.6 that a 3 mV comparator offset moves the code by less
than 0.2 LSB holds for the offset, but the same offset moves the two halves
2 x 3 mV / 15.03 mV = 0.40 step apart. The sink mismatch of case 2 moves them
73.9 counts apart at 0.8 V. The suggested fix, the state carried with its sign, gives no
missing code and DNL 0.00 at every offset tested and in both draws.

2.6 Rule
~~~~~~~~

The loop state crosses the half switch with its sign. At the switch the two
bucket capacitors exchange nodes and are not reset, and the only reset, with
the preload, is at the start of the conversion. Two halves that start from
separate resets cannot hold a half-step interleave, because the path
switching gives each offset opposite signs in the two halves.

3. Case 2, sink mismatch at the ends of the range
-------------------------------------------------

3.1 Hand calculation
~~~~~~~~~~~~~~~~~~~~

The sinks fire together and on average remove what flows into each bucket,
so a sink current mismatch e leaves e times that charge on the bucket
difference each cycle. The calculation takes V_RESET = 1.0 V and
abs(Vth) = 0.40 V for both transfer devices, as section 3.2 gives at tt. It
runs in the steps of the following table.

====  ==============================================  =============================================  ===================
step  quantity                                        expression                                     value
====  ==============================================  =============================================  ===================
1     duty at 0.8 V                                   962.6 / 1024                                   0.940
2     image packet at 0.8 V                           106 fF x (1.8 - 0.2 - 0.40) V                  127.2 fC
3     VREF1 packets at 0.8 V, each cycle              0.940 x 212 fF x (1.8 - 0.95 - 0.40) V         89.7 fC
4     inflow to the image-path bucket                 127.2 fC + 89.7 fC                             216.9 fC
5     inflow to the reset-path bucket                 42.4 fC + 0.940 x 185.6 fC                     216.9 fC
6     gm/ID at 0.05, 0.08 and 0.10 V overdrive        ngspice, nfet_01v8 5/2, Vds 0.2 V              20.1, 18.0, 16.5 /V
7     e for 1.5 mV of threshold mismatch              gm/ID x 1.5 mV                                 3.0, 2.7, 2.5 %
8     error a cycle at 0.8 V, e = 3.0 %               0.030 x 216.9 fC                               6.51 fC
9     error a half                                    512 x 6.51 fC / 90.21 fC                       36.9 counts
10    count needed by the gaining half                481.3 + 36.9                                   518.2 of 512
11    code at 0.8 V                                   512 + 481.3 - 36.9 against 962.6               956.4, 6.2 LSB low
12    largest error a cycle without clipping          (1 - 0.940) x 90.21 fC                         5.41 fC, e < 2.49 %
13    inflow to each bucket at 0 V                    106 fF x (1.8 - 1.0 - 0.40) V                  42.4 fC
14    error a cycle at 0 V, e = 3.0 %                 0.030 x 42.4 fC                                1.27 fC
15    count of the gaining half at 0 V                512 x 1.27 fC / 90.21 fC                       7.2, the other 0
16    end of the clipped region                       e x 42.4 fC / (106 fF - e x 218.1 fF)          12.8 mV at 3.0 %
17    e for a clipped region of 1 LSB                 step 16 set to 0.831 mV                        0.21 %
====  ==============================================  =============================================  ===================

Step 16 uses the inflow to each bucket, 42.4 fC + 218.1 fF x Vin, from steps
2 to 5 and 13. The 1.5 mV of the case is one sigma for a pair of 10 um2 of
nfet_01v8 gate, since the kit's matching constant for that device is
3.356 mV um and a pair carries sqrt(2 / 10) of it. The same 5/2 device at
the 10 uA of the reviewed sink runs at 0.19 V overdrive with a gm/ID of
10.3 /V (ngspice), which gives e = 1.5 % and a clipped region of 6.2 mV at
the bottom.

3.2 Model check
~~~~~~~~~~~~~~~

The loop model applies the error of step 8 as a bucket-side charge each
cycle, scaled with Vin as in step 16. The following table gives the result
without leak. The nominal codes are 1 at 0 V and 962 at 0.8 V.

=====================  ====  =======  =======  =======  ===========  =============
variant                e     missing  DNL min  INL max  code at 0 V  code at 0.8 V
=====================  ====  =======  =======  =======  ===========  =============
plan                   +3 %  12       -1.00    6.85     8            956
plan                   -3 %  7        -1.00    7.76     8            955
carry                  +3 %  0        0.00     6.72     8            963
carry                  -3 %  0        0.00     5.50     1            956
plan, sinks exchanged  +3 %  0        -0.28    0.30     1            962
plan, sinks exchanged  -3 %  0        -0.28    0.26     1            962
=====================  ====  =======  =======  =======  ===========  =============

The model confirms the code 6 to 7 LSB low at 0.8 V and 7 counts above the
nominal code at 0 V. It models the exchange as a change of sign every cycle.

3.3 Verdict
~~~~~~~~~~~

The case holds. The plan's sentence that sink mismatch is a bucket-side
error that the path switching cancels (sections 3.4 and 3.5) is true only
while each half counts between 0 and 512 without clipping. It does not
cover the ends of the range. At 0.8 V a sink mismatch above 2.49 % drives one
half into saturation, and at 0 V any mismatch leaves one half clipped at 0
over a region 0.40 mV wide for each 0.1 % of mismatch. The carry of case 1
rescues one end for each sign of the mismatch, not both. Exchanging the sinks
at every firing removes the error at both ends.

3.4 Rule
~~~~~~~~

The two sinks exchange buckets at every firing, so their mismatch alternates
and its sum over a half stays below one firing's difference. The node that
moves between the buckets is reset to VCM before it connects, or kept below
about 1 fF. A node of C_node that alternates between the buckets acts as a
leak of 2 C_node f / C_BUCK, which is 5.8e-4 for 2 fF at a firing rate f of
0.87 (216.9 fC a cycle over the 250 fC a firing of section 4.3), against the
sinks' share of 6e-4.

4. Case 3, channel charge of the transfer devices
-------------------------------------------------

4.1 Bench
~~~~~~~~~

One transient at tt and 27 C holds eight benches. Each has a packet
capacitor, an ideal precharge switch from 1.8 V, a pfet_01v8_lvt with its
well tied to its source, an ideal transfer switch of 1 kOhm and a 6 pF
bucket that starts at 0.22 V. The M5 benches use W/L 2/2 on 106 fF and the
M14 benches 0.7/0.35 on 212 fF, with the gate at 1.0 V or 0.6 V. The
transfer switch sits at the drain, where the drain floats up to the
precharged node and the channel fills from it, or at the source, where the
channel starts and ends each transfer at the same voltage. The cycle is
200 ns with a 45 ns precharge and a 45 ns transfer. The charge is read from
the bucket voltage over the second cycle, from the end of one precharge to
the end of the next, and the third cycle agrees within 0.01 fC for M5 and
0.5 fC for M14.

4.2 Results
~~~~~~~~~~~

The charge delivered in each bench is in the following table. The excess is
the charge beyond C (1.8 V - V_end), where V_end is the packet voltage at the
end of the transfer.

======  ======  ======  ===========  ========  ======================  ===========
device  switch  gate    charge       V_end     C (1.8 V - V_end)       excess
======  ======  ======  ===========  ========  ======================  ===========
M5      drain   1.0 V   38.88 fC     1.5023 V  31.55 fC                7.32 fC
M5      drain   0.6 V   90.73 fC     1.1227 V  71.80 fC                18.94 fC
M14     drain   1.0 V   109.12 fC    1.2922 V  107.66 fC               1.46 fC
M14     drain   0.6 V   187.22 fC    0.9277 V  184.93 fC               2.29 fC
M5      source  1.0 V   32.20 fC     1.4991 V  31.90 fC                0.30 fC
M5      source  0.6 V   72.32 fC     1.1214 V  71.94 fC                0.38 fC
M14     source  1.0 V   108.03 fC    1.2937 V  107.34 fC               0.69 fC
M14     source  0.6 V   185.25 fC    0.9298 V  184.49 fC               0.77 fC
======  ======  ======  ===========  ========  ======================  ===========

A charge that does not change with the gate is offset. The gain is the change
of charge between the two gate levels, which the following table compares with
the packet capacitor alone.

======  ======  ==========  =================  ======
device  switch  dQ          C dV_end           ratio
======  ======  ==========  =================  ======
M5      drain   51.86 fC    40.25 fC           1.289
M14     drain   78.10 fC    77.27 fC           1.011
M5      source  40.11 fC    40.03 fC           1.002
M14     source  77.22 fC    77.15 fC           1.001
======  ======  ==========  =================  ======

The converter gain follows the ratio of M5 to M14. It rises by 27.5 %
(1.289 / 1.011) with the switch at the drain and by 0.1 % (1.002 / 1.001)
with the switch at the source.

By hand, the lvt model's toxe of 4.23 nm gives Cox = 3.9 x 8.854e-12 F/m /
4.23 nm = 8.16 fF/um2, so Cox W L is 32.7 fF for M5 and 2.0 fF for M14. For
M5 the case's Cox W L (1.8 V - V_end) is then 9.7 fC at 1.0 V and 22.1 fC at
0.6 V, against the 7.3 fC and 18.9 fC of excess in the run. The excess grows
by 29.0 fF times the gate step, 89 % of Cox W L, so C_LEFT acts as about
135 fF. For M14 the excess grows by 2.1 fF times the gate step. The effective
abs(Vth), V_end - V_gate, is 0.502 V and 0.523 V for M5 with the switch at
the drain.

4.3 Verdict
~~~~~~~~~~~

The case holds in part. The channel charge is counted, and raises the gain by
27.5 %, when the transfer switch sits at the drain and the channel fills
from the precharged node. It is not counted when the switch sits at the
source, where the gain moves by 0.1 %. The plan does not say where the
transfer switch sits (sections 3.1 and 3.2 name a precharge switch, the
capacitor and the pfet). The suggested fix, M14 with twice the gate and well
of M5, would give M14 about 65 fF of gate. Section 3.7 keeps M14 near
minimum because its switched gate loads the ladder, and names 12 fF as a
load that made the ladder useless, so the fix is not taken.

4.4 Rule
~~~~~~~~

The transfer switch of each packet sits between the packet capacitor and the
source of its transfer pfet, and the well is tied to that source node. The
channel and the well then start and end each transfer at the same voltage
and carry no net charge into the bucket. The packet tables of section 3.2
are taken over whole cycles, so that any charge that the channel or the well
carries appears in them.

5. Case 4, the bottom of the range without a pedestal
-----------------------------------------------------

5.1 Mechanism
~~~~~~~~~~~~~

At Vin = 0 a column with dVth = 6 mV feeds one half with +6 mV and the other
with -6 mV. The first half counts 512 x 106 fF x 6 mV / 90.21 fC = 3.6, and
the second cannot count below 0. The code therefore sits 3.6 counts above
the straight line at 0 V and follows half the slope up to 6 mV.

5.2 Single columns
~~~~~~~~~~~~~~~~~~

The following table gives the run's figures at 6 mV, where the nominal code
at 0 V is 1.

==============  ======  =======  =======  ===========
variant         dVth    DNL min  INL max  code at 0 V
==============  ======  =======  =======  ===========
plan            +6 mV   -0.44    3.42     5
plan            -6 mV   -0.44    3.42     4
carry           +6 mV   0.00     0.03     1
carry           -6 mV   0.00     3.48     4
pedestal        +6 mV   -0.44    0.44     1
pedestal        -6 mV   -0.44    0.44     1
carry+pedestal  +6 mV   0.00     0.02     1
carry+pedestal  -6 mV   0.00     0.03     1
reset pedestal  +6 mV   -0.44    3.42     5
reset pedestal  -6 mV   -0.44    3.42     4
==============  ======  =======  =======  ===========

At a leak of 1e-3 a cycle the largest INL at +6 mV and -6 mV is 3.51 and
2.77 for the plan, 1.26 and 2.64 with the carry, and 0.08 and 0.08 with the
carry and the pedestal. With the carry alone the bucket difference reaches
-67.2 mV at -6 mV. With the carry and the pedestal it stays between -15.0 mV
and +14.4 mV over the whole sweep, as it does without offsets (-15.0 mV to
+14.1 mV).

5.3 Columns
~~~~~~~~~~~

The draws of section 2.3 give the following shares of columns beyond the
2 LSB INL row.

==============  ================  ================  ========================
variant         INL above 2 LSB   worst INL         highest code at 0 V
==============  ================  ================  ========================
plan            0.065 and 0.660   3.34 and 11.30    4 and 13
carry           0.005 and 0.285   2.40 and 10.94    3 and 12
pedestal        0.000 and 0.105   1.00 and 6.38     1 and 8
carry+pedestal  0.000 and 0.045   0.03 and 6.01     1 and 7
==============  ================  ================  ========================

Each cell gives seed 11 (2 mV sigma) first and seed 12 (7.7 mV and a 3 mV
comparator) second.

5.4 Verdict
~~~~~~~~~~~

The case holds. At the plan's 2 mV sigma 6.5 % of 200 columns miss the 2 LSB
INL row at the bottom of the range, which the row includes. The carry of
case 1 helps only when the half with the negative input comes first, since
the second half then makes up the deficit. When it comes second, counts
already made cannot be taken back by one-sided feedback. A pedestal spread
over each half removes the compression. A pedestal put on the buckets at
reset does nothing, because the loop spends it in the first cycles, before
the negative input draws the state down. The case's 5 counts cover 3 sigma
only at the plan's 2 mV, and the seed-12 draw needs more (section 6.1).

5.5 Rule
~~~~~~~~

Each half receives the same signal-sense pedestal, spread evenly over its
cycles. It is a whole number of counts, larger than the 3-sigma sum of the
per-cycle offsets of a half (M5/M6 threshold, C_LEFT against C_RIGHT times
the common mode, and the sinks if they are not exchanged), and the counter
subtracts twice that number. Its charge must follow K, because an error in
it is an offset that the path switching does not cancel.

6. Findings outside the cases
-----------------------------

6.1 Threshold mismatch of M5 and M6
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's continuous models give a matching constant of 10.89 mV um per
device for pfet_01v8_lvt and state the mismatch between two devices as that
constant times sqrt(2 / area). For 4 um2 this is 7.7 mV, against the "about
2 mV" of section 4.2. This figure is read from the models and was not
checked with a Monte Carlo run. At 7.7 mV the 3-sigma offset of a half is
13.9 counts, so the pedestal of case 4 needs 14 counts. A half at 0.8 V with
a gain 3 % high would then need 481.3 x 1.03 + 14 + 13.9 = 523.6 counts in
512 cycles, and the 6 % headroom of section 2 does not hold. At 2 mV and a
pedestal of 5 the same sum is 504.3 counts, which fits.

6.2 Code at 0 V
~~~~~~~~~~~~~~~

With the preload at +K/4 in the first frame and the threshold at zero, the
first decision of the first half is a 1 at any input. The model's code at
0 V is therefore 1, not the 0 of section 2. This is an offset of one count.

6.3 End voltage against gate voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the packet run with the switch at the source, V_end moves 0.944 V per volt
of gate for M5 (2/2) and 0.910 V/V for M14 (0.7/0.35). Equation 12 takes
both as 1. Their ratio puts the gain 3.8 % above equation 12, outside the
3 % gain row. The run used gates of 1.0 V and 0.6 V, not VREF1, VREF2 and the
whole input range, and this was not studied further.

6.4 Linearity bench
~~~~~~~~~~~~~~~~~~~

The INL, DNL and missing-code rows of the column specification draw no
mismatch samples, so the linearity bench of section 8.2 cannot show cases 1,
2 and 4, which appear in mismatched columns. If it applies the comparator's
3 mV sigma as a fixed offset to the planned loop, the halves move 0.40 step
apart and the narrow codes are 2 x (0.5 - 0.40) = 0.2 LSB wide, a DNL of
-0.8.

6.5 Residue read
~~~~~~~~~~~~~~~~

The conversion, mismatch and papercheck benches of section 8.2 correct the
code with the residue read at the end of each half. With the state carried
across the switch (case 1), the residue is read once, at the end of the
conversion.

7. Not run
----------

The following were not run and carry no figure here.

* A transistor-level loop, any corner but tt, and any Monte Carlo run in
  ngspice.
* Noise in the loop model.
* The firing pattern of the common-mode loop. The model applies the mean
  sink error each cycle and models the exchange as a change of sign every
  cycle.
* A pedestal delivered in whole steps of K rather than spread evenly.
* The switches that exchange the buckets at the half switch, and their
  charge injection.
* The well-to-substrate junction of the transfer pfets, which the device
  model does not hold and the bench does not add.
* The drain node between M14 and its steering switches when the transfer
  switch sits at the source.
* Beta mismatch of the sinks and the offsets of their gain-boost amplifiers.
* The leak of a sink node switched between the buckets, which is a hand
  calculation only.
