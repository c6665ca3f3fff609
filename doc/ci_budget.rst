.. =============================================================================
.. ci_budget.rst  measured CPU of each CI step
.. =============================================================================

=================
CI budget
=================

1. Run
======

.ci/run installs the package into .venv, builds the gm/ID tables and Pelgrom
coefficients with ``make lut`` and runs the tests with ``make test``. The
blocks step then runs ``make -j2 comparator comparator_cm comparator_main
sinks``, which sizes the three comparators and characterises the column's
sinks side by side. ``make column`` sizes the column from its packet
tables with the searches' picks, writes the whole column netlist and runs
it at three corners (doc/column.rst section 4.1). ``make logic`` checks the
local logic at three corners with the gates of that netlist as its loads,
``make reference`` sizes the shared reference cell and runs it loaded by 16
of the column's reference paths at three corners (doc/column.rst section
17), and ``make current`` compares the column's current part by part with
the transients. ``make layout``
builds the comparator's netlist and layout, ``signoff run
signoff/comparator.toml`` runs whole, and ``make predictions`` compares the
comparator sizer's predictions with its figures.

The figures below come from one run of .ci/run on 2026-12-23 at commit
1f9bb81, on a fresh clone of the repository, with an empty HOME and under
``taskset -c 0,1``, so on 2 cores of this machine. Other ngspice runs used
the other 6 cores at the time. .ci/run measured each step with
/usr/bin/time and printed the table at its end. The run ended in SIGNOFF
PASS and PREDICTIONS PASS, with 856 tests passed, and exited with 0. The
commit after it seeds the reference cell's Monte Carlo and changes no
run's length.

2. Steps
========

The CPU of each step is in the following table. CPU is user and system time
of the step and all its children.

===========  =============  ==========  ==============================================
step         CPU            wall        contents
===========  =============  ==========  ==============================================
install      22.2 s         26 s        venv, pip, the package with numpy, scipy,
                                        matplotlib, Jinja2, click, klayout and pytest
lut          187.0 s        102 s       12 sweeps, 4 Monte Carlo runs of 200 draws,
                                        3 operating-point checks, 12 charts
tests        659.5 s        396 s       pytest, 856 tests, with Magic layout builds
                                        and extractions, ngspice runs of the noise
                                        bench, three Monte Carlo runs of 100 draws,
                                        short packet, ladder, switch and sink runs,
                                        and the reference cell's bench at tt and
                                        ff_cold with the planted coarse fault
blocks       708.2 s        356 s       the three comparator sizers with their
                                        layouts, the common-mode check at three
                                        corners and the sinks at three corners
column       515.2 s        368 s       the column sizer with picks: 3 screening
                                        tables, one switch level with its series
                                        copies and the resets, 3 signal tables,
                                        9 reference runs, the leak sweep, the
                                        ladder solve and corners, the loop model
                                        with its offset budget, and the whole
                                        column transients of 12 cycles at three
                                        corners
logic        87.2 s         44 s        the logic at three corners with its loads,
                                        at a largest step of 0.2 ns
reference    726.4 s        558 s       the reference cell: two solve passes at tt
                                        and ss_hot and ff_cold, each 16 reference
                                        paths over 16 to 24 cycles, 30 mismatch
                                        draws and the reset at three corners
current      0.6 s          1 s         the current part by part
build        1.5 s          1 s         netlist, Magic layout, guard-ring check
signoff      622.4 s        313 s       drc, lvs, pex and spec of the comparator
predictions  0.1 s          1 s         the prediction check
total        3530.3 s       2166 s      36 min 6 s from start to end
===========  =============  ==========  ==============================================

The whole column transients ran side by side on the 2 cores, three runs on
two cores. Their CPU of transient analysis, as ngspice's rusage printed it
in that run, is in the following table. It leaves out the loading of the
models, 4 to 5 s a run, and covers 2 reset cycles and 12 conversion cycles
at a 0.2 ns largest step. The conversion and mismatch benches of the
specification are to be planned from the figure of a cycle.

=======  ===========  ============
corner   transient    a cycle
=======  ===========  ============
tt       75.2 s       5.37 s
ss_hot   77.0 s       5.50 s
ff_cold  95.1 s       6.79 s
=======  ===========  ============

At 5.9 s a cycle, the mean of the three, the specification's five levels
at N = 64 at three corners would take about 1.6 CPU-hours before
extraction, so those benches need a faster column first (architecture
section 9). The run at commit e4d5752 took 8.2 s a cycle, before the gate
of M14 took its drive in two steps and the buckets came down to 345 units.

Within the signoff step, signoff printed the wall time of each group, in the
following table. The spec group holds 40 offset samples at tt, the delay bench
at three corners and the noise bench at three corners.

=========  ==========
group      wall
=========  ==========
drc        3 s
lvs        1 s
pex        1 s
spec       312 s
=========  ==========

3. Whole column search
======================

The packet tables of the chosen column run in CI at all three corners.
The search over M5, the transfer gate, the switch widths and the ladder
current ran once, outside CI, with the following command.

::

    taskset -c 2-7 /usr/bin/time -f "%U %S %e" make column-search

Its CPU is in the following table.

==================  =============  ==========  ==============================================
run                 CPU            wall        contents
==================  =============  ==========  ==============================================
column search       1179.4 s       571 s       24 screening tables, 5 switch levels with
                                               their series copies, the ladder at 2, 3
                                               and 4 uA, and all that the picks run,
                                               on 6 cores at commit 1b08c7d
==================  =============  ==========  ==============================================

It chose the design that the picks give. The CI run at commit c416da8,
before the main comparator of this release, wrote the same sizes.toml,
column.spice and column_paths.spice, compared byte for byte. Its sizing.txt differs from the search's in three ways. It lists
only the switch candidates that it ran. The figures of its one switch
level at ss_hot differ slightly, such as an exchange load of 6870.4 fF
against 6868.5 fF. Its reset rows come from the final buckets, which
commit f0ff5ed brought in after the search ran. In CI the search would add
about 720 CPU seconds, about 6 minutes on 2 cores at the speed of this
run at c416da8. An earlier CI run on 2026-12-23, on the machine of an
earlier try, ran the lut step at 483 s CPU against 226 s in that run. At that speed the run
with the whole search would take about 70 minutes. CI therefore gives the
picks.

4. Against the plan
===================

The plan of the column allows 5 CPU-minutes for the lut step, 5 for the
comparator benches and 8 for DRC, LVS and extraction of both cells. The lut
step took 3.1 CPU-minutes. It held 2 371 100 operating points (doc/lut.rst).
The signoff step of the comparator took 10.4 CPU-minutes, nearly all of it
in the spec group. The offset bench evaluates for 25 ns (doc/comparator.rst
section 6), which lengthens each of its 40 runs. The comparator benches are
therefore about 5 CPU-minutes over their line of the plan, which the
column's lines must absorb. The blocks step took 11.8 CPU-minutes, the
column step 8.6, the logic step 1.5 and the reference cell 12.1, and none
has a line in the plan. The tests took 11.0 CPU-minutes, of which the
reference cell's planted fault, two 16-column runs, took about 7.6. The
column's linearity, conversion, mismatch, papercheck and fault runs are
not built yet, and their share of the 60 minutes is not measured. The run
above leaves 24 minutes of the bound.

5. Column sign-off benches
==========================

The column's sign-off benches are not built. Their counts follow from the
locked rows of signoff/column.limits.toml, as architecture section 9
counts them, so that the speed study of the Verilog control measures
against fixed counts. The gain_spread and offset rows take 30 samples at
each of tt, ss_hot and ff_cold. A fault simulates its row alone, so the
static path-switching fault re-runs the offset row. The current row reads
five input levels, and model_agreement names no corner, so the conversion
bench runs at every corner. The counts of the benches as first planned,
each on the whole column, are in the following table.

==========================  ======================  =====  ======  ==============
bench                       form                    runs   cycles  whole column
                                                                   cycles
==========================  ======================  =====  ======  ==============
conversion                  5 levels, N = 64        3      64      960
mismatch                    2 levels, N = 16        90     32      2880
fault static_path_switching the offset row alone    90     32      2880
papercheck                  3 levels, N = 16        12     48      576
fault half_cref             the gain row alone,     none   none    none
                            the linearity bench's
                            packet tables
==========================  ======================  =====  ======  ==============

The whole column transient of section 2 ran at 7.45 to 8.83 s of CPU a
cycle on the schematic, 8.2 s in the mean. At that speed the 960 cycles
of the conversion bench alone take 131 CPU-minutes, and the four benches
of the table 997 CPU-minutes.

The share of CI that the column has is in the following table. CI holds
120 minutes on 2 cores, and a machine half as fast must still end inside
that limit, so the whole run stays under about 100 CPU-minutes here
(architecture section 9). The run of section 1 took 58.8 CPU-minutes
without any of the column's sign-off. It grew by 7.9 CPU-minutes against
the run at e4d5752 that the fifth review counted, for the reference cell
and its fault test. The lines of the column's DRC, LVS,
extraction, linearity bench, its two comparators' benches and the LVS and
DRC faults are the plan's, not measured, since none of them is built.

==========================================  ==============
part                                        CPU-minutes
==========================================  ==============
the whole run, at most                      100
the run of section 1, measured              58.8
the column's DRC, LVS, extraction,          about 24
linearity bench, comparator benches and
layout faults, planned
whole column cycles                         about 17
==========================================  ==============

About 17 CPU-minutes cannot hold the forms of the first table at 5.9 s a
cycle. The plan therefore changes the forms and keeps the rows, samples
and corners. The conversion bench alone runs the whole extracted column,
its 960 cycles at about 1.5 s a cycle, which is 24 CPU-minutes, more than
the 17 that are left. Either the extracted column reaches about 1.0 s a
cycle, or the reference cell's runs come down, for example with fewer
settling cycles from the lines of an earlier run. The
mismatch bench and the static path-switching fault run each of their 90
samples on the extracted subcells that mismatch moves, a few cycles of a
few dozen devices each, with SLT and SLB from path_switch.v in d_cosim.
The papercheck bench runs in the same subcell form. The speed study of
the Verilog control measures each of these forms on the schematic and
writes its runs, cycles and CPU here before the benches are built.
