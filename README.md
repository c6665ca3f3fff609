# kakapo-sizer

kakapo-sizer sizes, draws and characterises the column delta-sigma converter
of a machine-vision imager on SKY130. The converter is the gain-corrected,
path-switched modulator of Yap and Baker. Both reference packets pass
through M14, so its threshold cancels from the gain to first order only. In
the schematic column a 0.25 V source in series with the gate of M14 moves
the slope past the paper's check, in either polarity (doc/design_review.rst,
third review, T2). This release holds the lut command,
which measures the kit's MOS devices, the first cell, the clocked
comparator, sized from those tables and carried through Magic layout to
sign-off, and the column sizer, which sizes the transfer paths, capacitors,
ladder and switches from measured packet tables and writes the whole column
netlist at transistor level. The column is not drawn or signed off yet.

## Commands

The commands below do all the set-up on a fresh machine. Each makes a
Python environment in .venv on first use.

Build the comparator netlist and layout, and run its sign-off:

    make signoff

Build the gm/ID tables and Pelgrom coefficients of the four devices that
the project uses into build/lut (doc/lut.rst):

    make lut

Size the comparator from the tables into build/comparator
(doc/comparator.rst). `make signoff` runs this first, then draws the sized
cell, signs it off and compares the sizer's predictions with the sign-off
figures through `kakapo-sizer predictions`:

    make comparator

Size the column's main comparator for the loop and its common-mode
comparator, and characterise its matched sinks at tt, ss_hot and ff_cold,
into build/comparator_main, build/comparator_cm and build/sinks:

    make comparator_main comparator_cm sinks

Size the column from packet tables that ngspice measures at tt, ss_hot and
ff_cold, write its whole netlist and run it against the loop model, into
build/column (doc/column.rst). This needs the three steps above. `make
column` gives the column command the picks of the search and measures the
chosen design. `make column-search` runs every candidate of the search:

    make column
    make column-search

Check the column's local logic at the three corners, loaded by the switch
gates of the whole column netlist, into build/logic. Size the reference
cell that a 16-column tile shares for the column's K at tt, and run it
loaded by 16 of the column's reference paths at three corners, with its
Monte Carlo and the reset of 16 columns' buckets, into build/reference
(doc/column.rst section 17). Then compare the column's current part by part
with its whole-column transients, the column's own ladder replaced by the
cell's share, into build/current. All three need `make column`:

    make logic reference current

Run the tests:

    make test

`make layout`, `make drc`, `make lvs`, `make pex` and `make spec` run one
step each. The last four call `signoff run signoff/comparator.toml --only`
with that group. `make layout` also checks the guard ring of the GDS with
`kakapo-sizer guard-ring`. `make studies` runs the studies of
doc/studies in build/studies.

## Tools needed

| tool | use |
|---|---|
| `signoff` | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| Magic 8.3 | layout from the kit's device generators, extraction |
| netgen, KLayout | LVS and DRC, run by `signoff` |
| ngspice 45 | the lut sweeps and Monte Carlo, the comparator benches, the column's packet tables |
| Python 3.11 | the package, with numpy, scipy, matplotlib, Jinja2, click and the klayout module; pytest for tests |
| sky130A under `$PDK_ROOT` | models, Magic technology and device generators |

The verdict of `signoff run` is its last line. `SIGNOFF OPEN` means that
every failure stands on signoff/pending, which is not signed off.

## Layout of the repository

| folder | contents |
|---|---|
| src/kakapo_sizer | package, templates, Magic layout writer |
| benches | ngspice decks and bench commands named by signoff/comparator.toml |
| signoff | configuration, the locked limits copies, the pending list |
| tests | pytest tests, tests/cases (inputs written here), tests/fixtures, tests/faults |
| doc | comparator, column and lut datasheets, design review, CI budget |

The build writes into build/ only, and nothing there is committed.
