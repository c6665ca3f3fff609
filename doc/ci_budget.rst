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
comparator with ``make comparator``, builds its netlist and layout with
``make layout``, runs ``signoff run signoff/comparator.toml`` whole and
compares the sizer's predictions with its figures through ``make
predictions``. The figures below come from one run of .ci/run on 2026-12-22
after the comparator sizer was added, on a fresh clone of the repository,
with an empty HOME and under ``taskset -c 0,1``, so on 2 cores of this
machine.
.ci/run measured each step with /usr/bin/time and printed the table at its
end. The run ended in SIGNOFF PASS.

2. Steps
========

The CPU of each step is in the following table. CPU is user and system time
of the step and all its children.

===========  =============  ==========  ==============================================
step         CPU            wall        contents
===========  =============  ==========  ==============================================
install      18.7 s         19 s        venv, pip, the package with numpy, scipy,
                                        matplotlib, Jinja2, click, klayout and pytest
lut          210.1 s        115 s       12 sweeps, 4 Monte Carlo runs of 200 draws,
                                        3 operating-point checks, 12 charts
tests        60.5 s         48 s        pytest, with Magic layout builds and
                                        extractions, one ngspice run of the noise
                                        bench and three Monte Carlo runs of 100 draws
comparator   128.9 s        129 s       the sizer's search, two passes with a layout
                                        drawn and extracted after each
build        2.3 s          2 s         netlist, Magic layout, guard-ring check
signoff      883.7 s        444 s       drc, lvs, pex and spec of the comparator
predictions  0.1 s          0 s         the prediction check
total        1304.3 s       757 s       12 min 37 s from start to end
===========  =============  ==========  ==============================================

Within the signoff step, signoff printed the wall time of each group, in the
following table. The spec group holds 40 offset samples at tt, the delay bench
at three corners and the noise bench at three corners.

=========  ==========
group      wall
=========  ==========
drc        4 s
lvs        3 s
pex        3 s
spec       443 s
=========  ==========

3. Against the plan
===================

The plan of the column allows 5 CPU-minutes for the lut step, 5 for the
comparator benches and 8 for DRC, LVS and extraction of both cells. The lut
step took 3.5 CPU-minutes. It held 2 371 100 operating points, 11 380 a
CPU-second of ngspice and Python (doc/lut.rst). The signoff step of the
comparator took 14.7 CPU-minutes, nearly all of it in the spec group, against
5.2 before the sizer. The offset bench now evaluates for 25 ns instead of
10 ns (doc/comparator.rst section 6), which lengthens each of its 40 runs.
The comparator benches
are therefore about 10 CPU-minutes over their line of the plan, which the
column's lines must absorb. The sizer's 2.1 CPU-minutes have no line in the
plan. The column's linearity, conversion, mismatch, papercheck and fault
runs are not built yet, and their share of the 60 minutes is not measured.
