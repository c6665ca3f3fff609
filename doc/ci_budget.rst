.. =============================================================================
.. ci_budget.rst  measured CPU of each CI step
.. =============================================================================

=================
CI budget
=================

1. Run
======

.ci/run installs the package into .venv, builds the gm/ID tables and Pelgrom
coefficients with ``make lut``, runs the tests with ``make test``, sizes the
comparator with ``make comparator``, sizes the column's transfer paths,
capacitors and ladder from their packet tables with ``make column``,
characterises the column's sinks with ``make sinks``, builds
the comparator's netlist and layout with ``make layout``, runs ``signoff run
signoff/comparator.toml`` whole and compares the comparator sizer's
predictions with its figures through ``make predictions``. The figures below
come from one run of .ci/run on 2026-12-23 at commit c4b7bb5, which added the
sinks to CI, on a fresh clone of the repository, with an
empty HOME and under ``taskset -c 0,1``, so on 2 cores of this machine.
.ci/run measured each step with /usr/bin/time and printed the table at its
end. The run ended in SIGNOFF PASS and PREDICTIONS PASS.

2. Steps
========

The CPU of each step is in the following table. CPU is user and system time
of the step and all its children.

===========  =============  ==========  ==============================================
step         CPU            wall        contents
===========  =============  ==========  ==============================================
install      18.6 s         39 s        venv, pip, the package with numpy, scipy,
                                        matplotlib, Jinja2, click, klayout and pytest
lut          203.4 s        197 s       12 sweeps, 4 Monte Carlo runs of 200 draws,
                                        3 operating-point checks, 12 charts
tests        140.4 s        165 s       pytest, 420 tests, with Magic layout builds
                                        and extractions, ngspice runs of the noise
                                        bench, three Monte Carlo runs of 100 draws,
                                        short packet, ladder and sink runs
comparator   117.7 s        146 s       the sizer's search, two passes with a layout
                                        drawn and extracted after each
column       561.6 s        586 s       the column sizer: 24 screening tables, 3
                                        signal tables, 9 reference runs, 11 ladder
                                        runs, the leak sweep, the loop model and
                                        the core transient of 12 cycles
sinks        457.0 s        314 s       the sinks at three corners
build        2.8 s          3 s         netlist, Magic layout, guard-ring check
signoff      874.0 s        439 s       drc, lvs, pex and spec of the comparator
predictions  0.1 s          0 s         the prediction check
total        2375.6 s       1889 s      31 min 29 s from start to end
===========  =============  ==========  ==============================================

Several steps took more wall time than CPU, so the machine's other load
slowed this run. The CPU column is the measure of the budget.

Within the signoff step, signoff printed the wall time of each group, in the
following table. The spec group holds 40 offset samples at tt, the delay bench
at three corners and the noise bench at three corners.

=========  ==========
group      wall
=========  ==========
drc        3 s
lvs        1 s
pex        1 s
spec       439 s
=========  ==========

3. Against the plan
===================

The plan of the column allows 5 CPU-minutes for the lut step, 5 for the
comparator benches and 8 for DRC, LVS and extraction of both cells. The lut
step took 3.4 CPU-minutes. It held 2 371 100 operating points (doc/lut.rst).
The signoff step of the comparator took 14.6 CPU-minutes, nearly all of it
in the spec group, against 5.2 before the comparator sizer. The offset bench
evaluates for 25 ns (doc/comparator.rst section 6), which lengthens each of
its 40 runs. The comparator benches are therefore about 9 CPU-minutes over
their line of the plan, which the column's lines must absorb. The two sizers
took 2.0 and 9.4 CPU-minutes and the sinks 7.6, and none of them has a line
in the plan. The column sizer's packet tables run in CI at all three
corners. The column's linearity, conversion, mismatch, papercheck and fault
runs are not built yet, and their share of the 60 minutes is not measured.
The run above leaves 28 minutes of the bound.
