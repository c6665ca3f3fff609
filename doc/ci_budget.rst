.. =============================================================================
.. ci_budget.rst  measured CPU of each CI step
.. =============================================================================

=================
CI budget
=================

1. Run
======

.ci/run installs the package into .venv, builds the gm/ID tables and Pelgrom
coefficients with ``make lut``, runs the tests with ``make test``, builds
the comparator netlist and layout with ``make layout``, and runs
``signoff run signoff/comparator.toml`` whole. The figures below come from
one run of .ci/run on 2026-12-22 after the lut command was added, on a
fresh clone of the repository, with an empty HOME and under
``taskset -c 0,1``, so on 2 cores of this machine.
.ci/run measured each step with /usr/bin/time and printed the table at its
end. The run ended in SIGNOFF PASS.

2. Steps
========

The CPU of each step is in the following table. CPU is user and system time
of the step and all its children.

=========  =============  ==========  ==============================================
step       CPU            wall        contents
=========  =============  ==========  ==============================================
install    19.4 s         20 s        venv, pip, the package with numpy, scipy,
                                      matplotlib, Jinja2, click, klayout and pytest
lut        147.5 s        81 s        12 sweeps, 4 Monte Carlo runs of 200 draws,
                                      3 operating-point checks, 12 charts
tests      36.6 s         25 s        pytest, with one Magic layout build, one
                                      ngspice run of the noise bench and three
                                      Monte Carlo runs of 100 draws
build      1.5 s          1 s         netlist, Magic layout, guard-ring check
signoff    309.0 s        156 s       drc, lvs, pex and spec of the comparator
total      514.0 s        283 s       4 min 43 s from start to end
=========  =============  ==========  ==============================================

Within the signoff step, signoff printed the wall time of each group, in the
following table. The spec group holds 40 offset samples at tt, the delay bench
at three corners and the noise bench at three corners.

=========  ==========
group      wall
=========  ==========
drc        4 s
lvs        1 s
pex        1 s
spec       155 s
=========  ==========

3. Against the plan
===================

The plan of the column allows 5 CPU-minutes for the lut step, 5 for the
comparator benches and 8 for DRC, LVS and extraction of both cells. The lut
step took 2.5 CPU-minutes. It held 1 703 210 operating points, 11 670 a
CPU-second of ngspice and Python (doc/lut.rst). This run spent 5.2
CPU-minutes on the whole signoff step of the comparator. The CPU of the
spec group alone was not measured apart, but with drc, lvs and pex taking
6 s of wall time it is close to all of the 5.2 minutes, at or a little above
the 5 minutes planned for the comparator benches. The column's linearity,
conversion, mismatch, papercheck and fault runs are not built yet, and
their share of the 60 minutes is not measured.
