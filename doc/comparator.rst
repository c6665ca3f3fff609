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

3. Sizes
========

The sizes are starting values in src/kakapo_sizer/comparator.py until the
sizer exists. They are in the following table. Widths are for one finger,
and all devices are the 1.8 V pfet_01v8 and nfet_01v8.

============  ========================  ==========  ==========  =======
group         devices                   W (um)      L (um)      fingers
============  ========================  ==========  ==========  =======
clock_p       clock inverter, PMOS      1.0         0.15        2
clock_n       clock inverter, NMOS      0.5         0.15        2
tail          tail switch               1.0         0.50        2
input         input pair, each side     8.0         1.00        4
cross         cross-coupled PMOS        2.0         0.15        1
latch         cross-coupled NMOS        1.0         0.15        1
reset         four reset switches       0.5         0.15        1
nor_p         SR latch, PMOS            2.0         0.15        1
nor_n         SR latch, NMOS            0.5         0.15        1
============  ========================  ==========  ==========  =======

The input pair sets the offset. With a pair of 6/1, ``signoff sim
signoff/comparator.toml comparator_offset --schematic --samples 40`` gave a
sigma of 3.67 mV, above the 3 mV row, so the pair grew to 32/1 a side in
four fingers. With the tail at 1/0.5, ``make signoff`` then gave a decision
time of 8.54 ns at ss_hot on the extracted netlist, so the tail was doubled
to 2/0.5.

4. Layout
=========

The layout is written as Magic Tcl by src/kakapo_sizer/layout and built by
``make layout`` into build/comparator. Its size is in the following table.
The width and height are the cell's bounds in the plan of that build, and the
area is signoff's figure comparator.area_um2 of the ``make signoff`` run of
section 5.

=================  ==========
quantity           value
=================  ==========
width              46.52 um
height             39.96 um
area               1858.9 um2
=================  ==========

The transistors come from the kit's device generators, one finger each. The
PMOS row and the NMOS row are mirror-symmetric about the cell's vertical
axis, with the outp side on the left and the outn side on the right. Every
net of one side has its twin at the mirror place. The input fingers of each
side sit together beside the axis, so the pair shares no centroid, and a
process gradient across the cell appears as offset. The pair was placed this
way so that no drain or gate wire of the pair crosses the axis.

Metal1 stubs join the devices to metal2 tracks in four channels, and metal3
risers join the channels. The cross-coupled nets latch_inp, latch_inn, outp
and outn must cross the axis, so each twin pair runs on two neighbouring
tracks between two shields of the channel's supply. Three n-tap columns in
the PMOS row and an n-tap strip above it hold the n-well. A closed ring of
substrate taps surrounds all devices, and an n-well ring with n-taps surrounds
that ring. ``kakapo-sizer guard-ring`` checks both rings on the GDS. Every
port is labelled on metal in the top cell.

5. Results
==========

The following table gives the three figures at each corner, on the netlist
that Magic extracted from the layout. They come from one run of ``make
signoff``, which is ``signoff run signoff/comparator.toml``, on 2026-12-22.
That run ended in SIGNOFF PASS, and the figures are copied from its
build/signoff/comparator/spec/values.csv.

=========================  =======  ==========  ===========  ========
figure                     tt       ss_hot      ff_cold      limit
=========================  =======  ==========  ===========  ========
offset sigma (mV)          1.761    not run     not run      3
decision time (ns)         5.490    6.159       4.938        10
input noise (uV rms)       127.6    143.9       106.6        300
=========================  =======  ==========  ===========  ========

The offset row takes 40 mismatch samples at tt only, as the specification
states. Their mean was 0.28 mV and their range -3.43 to 3.65 mV. The noise row
is a stretch row.

The same run printed more figures, which no row judges. They are in the
following table. The supply current is the average over one decision and its
reset at a 50 MHz clock. At the column's 5 MHz it is a tenth of that.

================================  =======  ==========  ===========
figure                            tt       ss_hot      ff_cold
================================  =======  ==========  ===========
supply current at 50 MHz (uA)     29.6     30.4        28.1
integration time (ns)             3.16     3.37        2.99
input pair gm (uS)                315      280         370
drain bias while integrating (V)  0.385    0.381       0.406
================================  =======  ==========  ===========

The rows hold the input common mode at 0.22 V. The ends of the bucket
window, 0.12 and 0.38 V, were run apart with signoff's ``--at cm=0.12,0.38``
on the extracted netlist. The decision time and noise come from ``signoff
sim signoff/comparator.toml comparator_delay comparator_noise --corner
tt,ss_hot,ff_cold --at cm=0.12,0.38``, the offset from ``signoff sim
signoff/comparator.toml comparator_offset --corner tt --samples 40 --at
cm=0.12,0.38``, both on 2026-12-22. No row judges these figures. They are in
the following table.

===========================  ===============  ===============  ===============
figure at cm 0.12 / 0.38 V   tt               ss_hot           ff_cold
===========================  ===============  ===============  ===============
offset sigma (mV)            1.92 / 1.60      not run          not run
decision time (ns)           5.48 / 6.05      6.26 / 6.44      4.80 / 5.93
input noise (uV rms)         125.5 / 126.8    not run          not run
===========================  ===============  ===============  ===============

The noise at tt comes from a second run of the noise bench alone, after the
bench was made to follow the cm parameter. The first run of the noise bench
above ignored it and printed the 0.22 V figures.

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

- The cell is 46.5 um wide. The column's stretch row asks for a pitch of
  15 um, so the column will need a narrower floor plan of this cell.
- At 5 MHz the cell draws about 3 uA, against the 0.4 uA that the column's
  current estimate gives each of its two comparators.
- Antenna and density rules are not run by signoff on this cell.
- Kickback onto the inputs, the offset at the ends of the bucket window, and
  the corner crossings of the plan are not measured yet.
