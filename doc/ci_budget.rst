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
blocks step then runs ``make -j2 comparator comparator_cm sinks logic``,
which sizes the comparator and the common-mode comparator, characterises the
column's sinks and checks its local logic side by side. ``make column``
sizes the column from its packet tables with the searches' picks and writes
the whole column netlist (doc/column.rst section 4.1). ``make layout``
builds the comparator's netlist and layout, ``signoff run
signoff/comparator.toml`` runs whole, and ``make predictions`` compares the
comparator sizer's predictions with its figures.

The figures below come from one run of .ci/run on 2026-12-23 at commit
c416da8, on a fresh clone of the repository, with an empty HOME and under
``taskset -c 0,1``, so on 2 cores of this machine. No other ngspice,
Magic or sizer run used the machine at the time. .ci/run measured each step with /usr/bin/time and
printed the table at its end. The run ended in SIGNOFF PASS and
PREDICTIONS PASS, with 723 tests passed, and exited with 0.

2. Steps
========

The CPU of each step is in the following table. CPU is user and system time
of the step and all its children.

===========  =============  ==========  ==============================================
step         CPU            wall        contents
===========  =============  ==========  ==============================================
install      20.4 s         23 s        venv, pip, the package with numpy, scipy,
                                        matplotlib, Jinja2, click, klayout and pytest
lut          225.6 s        120 s       12 sweeps, 4 Monte Carlo runs of 200 draws,
                                        3 operating-point checks, 12 charts
tests        143.4 s        132 s       pytest, 723 tests, with Magic layout builds
                                        and extractions, ngspice runs of the noise
                                        bench, three Monte Carlo runs of 100 draws,
                                        short packet, ladder, switch and sink runs
blocks       988.6 s        504 s       both comparator sizers with their layouts,
                                        the common-mode check at three corners, the
                                        sinks and the logic at three corners
column       455.6 s        367 s       the column sizer with picks: 3 screening
                                        tables, one switch level with its series
                                        copies and the resets, 3 signal tables,
                                        9 reference runs, the leak sweep, the
                                        ladder solve and corners, the loop model,
                                        and the whole column transient of 12 cycles
build        2.3 s          2 s         netlist, Magic layout, guard-ring check
signoff      888.5 s        447 s       drc, lvs, pex and spec of the comparator
predictions  0.1 s          0 s         the prediction check
total        2724.5 s       1595 s      26 min 35 s from start to end
===========  =============  ==========  ==============================================

Within the signoff step, signoff printed the wall time of each group, in the
following table. The spec group holds 40 offset samples at tt, the delay bench
at three corners and the noise bench at three corners.

=========  ==========
group      wall
=========  ==========
drc        4 s
lvs        1 s
pex        1 s
spec       446 s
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

It chose the design that the picks give. The CI run of section 1 wrote the
same sizes.toml, column.spice and column_paths.spice, compared byte for
byte. Its sizing.txt differs from the search's in three ways. It lists
only the switch candidates that it ran. The figures of its one switch
level at ss_hot differ slightly, such as an exchange load of 6870.4 fF
against 6868.5 fF. Its reset rows come from the final buckets, which
commit f0ff5ed brought in after the search ran. In CI the search would add
about 720 CPU seconds, about 6 minutes on 2 cores at the speed of this
run. An earlier CI run on 2026-12-23, on the machine of an earlier try,
ran the lut step at 483 s CPU against 226 s here. At that speed the run
with the whole search would take about 70 minutes. CI therefore gives the
picks.

4. Against the plan
===================

The plan of the column allows 5 CPU-minutes for the lut step, 5 for the
comparator benches and 8 for DRC, LVS and extraction of both cells. The lut
step took 3.8 CPU-minutes. It held 2 371 100 operating points (doc/lut.rst).
The signoff step of the comparator took 14.8 CPU-minutes, nearly all of it
in the spec group. The offset bench evaluates for 25 ns (doc/comparator.rst
section 6), which lengthens each of its 40 runs. The comparator benches are
therefore about 10 CPU-minutes over their line of the plan, which the
column's lines must absorb. The blocks step took 16.5 CPU-minutes and the
column step 7.6, and neither has a line in the plan. The column's
linearity, conversion, mismatch, papercheck and fault runs are not built
yet, and their share of the 60 minutes is not measured. The run above
leaves 33 minutes of the bound.
