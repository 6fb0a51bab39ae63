<!-- ==================================================================
     README.md    throughfifo self-timed cell library for SKY130
     ================================================================== -->

# throughfifo

throughfifo is a standard-cell library for self-timed front ends on
SKY130 (sky130A). It holds Muller C-elements, a two-way mutex and a
transparent latch, with the inverter, buffer, tie, tap and fill cells
that its own row template needs. The rows are 3.33 um high on the
0.48 um site of the kit's high-speed library (sky130hs). A micropipeline
FIFO macro is tiled from these cells by Tcl, and a small OpenROAD block
places and routes every row cell.

Every cell is drawn twice and apart. The xschem schematic is the
reference for LVS, and the layout is written by a Magic Tcl script that
reads the row template in tech/template.tcl. LEF comes from the layout,
and Liberty from the project's own ngspice runs on the extracted netlist.

## 1. Set-up and use

The two commands below set up a fresh machine. The first builds every
cell and signs off the library, and the second builds what the tests
read (netlists, extracted netlists and the routed block) and runs them.

    make signoff
    make test

The build needs the tools and kits of the project's machine: Magic,
xschem, ngspice, Netgen, KLayout, the sky130A kit under PDK_ROOT and
OpenROAD-flow-scripts under FLOW_HOME. CI (.ci/run) installs the Debian
packages it uses, checks for the rest, and runs both commands' steps.

## 2. Sign-off

The project is signed off by `signoff`, the sign-off command installed
on the project's machine. The project needs it and writes none of the
checks that it makes. Its last line decides, and only SIGNOFF PASS is
signed off. While the library is being built the last line is SIGNOFF
OPEN, which means that everything that fails is on the pending list,
signoff/pending. CI prints that list before it runs signoff.

The configuration is signoff/cells.toml. It lists every cell of the
library from the start, so a cell that is not drawn yet fails and stands
on the pending list.

A second configuration, signoff/reference.toml, holds the characteriser
to the kit's own tables. The characteriser runs three sky130hd cells
(inv_1, buf_2 and maj3_1) from their extracted kit layouts at
tt_025C_1v80, and signoff's reference check bounds the median error of
their delays and slews against the kit's Liberty at 10%. `make signoff`
and CI run it ahead of the library. The Liberty of these cells stays in
build/reference.

## 3. Cells

The cells drawn so far are listed in the table below, with their areas
against the kit's sky130hs cells.

| cell   | sites | area (um2) | kit cell and area (um2) | datasheet            |
|--------|-------|------------|-------------------------|----------------------|
| inv_1  | 2     | 3.20       | inv_1, 4.80             | doc/cells/inv_1.rst  |
| c2_1   | 10    | 15.98      | maj3_1, 12.79           | doc/cells/c2_1.rst   |
| c2rn_1 | 11    | 17.58      | none with reset; maj3_1 and and2_1, 20.78 | doc/cells/c2rn_1.rst |
| mutex_1 | 17   | 27.17      | none; two nand2_1 and two buf_1, no filter, 22.38 | doc/cells/mutex_1.rst |
| lat_1  | 10    | 15.98      | dlxtp_1, 25.57          | doc/cells/lat_1.rst  |
| tap    | 1     | 1.60       | tapvpwrvgnd_1, 1.60     | doc/cells/tap.rst    |
| fill_1 to fill_8 | 1 to 8 | 1.60 to 12.79 | fill_1 to fill_8 | doc/cells/fill.rst |

Liberty is written at tt_025C_1v80, ss_125C_1v60 and ff_n40C_1v95 by the
project's characteriser (char/), and committed in lib/ with the timed
Verilog models in verilog/. The routed block is described in
doc/block.rst, the plan's changes in doc/plan_changes.rst and the review
table in doc/design_review.rst. The keeper of every C-element follows
the keeper sizing study in doc/keeper_study.rst, which `make study`
runs again (about 16 minutes with three jobs; it is not part of CI).

## 4. CI stages

The time of each CI stage on this machine (8 cores) is given in the
table below, from a run of `HOME=$(mktemp -d) bash .ci/run` on a clean
clone of commit f59777c, with nothing else running.

| stage                                           | time (s) |
|-------------------------------------------------|----------|
| install                                         | 0        |
| schematics, layouts, LEF                        | 2        |
| extraction, characterisation, Liberty, models   | 242      |
| kit cells against the kit's tables              | 47       |
| OpenROAD block                                  | 48       |
| tests                                           | 1092     |
| signoff run, kit cells                          | 7        |
| signoff run, library, faults included           | 852      |
| whole run                                       | 2290     |

The tests include tests/mutations.test, which plants each deliberate
bug of tests/faults (mutation_*.patch) in a copy of the project and
runs the test file that must catch it, up to JOBS copies at a time.
tests/mutex.test runs the mutex sweep on a behavioural stand-in and on
the schematic at tt_025C_1v80, and tests/write.test the shared write on
the schematic. signoff's faults check plants the keeper, reset and
mutex filter faults of the same folder and took 445 s of the last
stage, most of it the mutex sweep at ten corners on the faulty cell.
The spec check took 405 s, most of it the shared write and the mutex
sweep.

## 5. Characterisation time

Each cell is characterised at each corner by one ngspice process with
one thread. The runs go in parallel up to JOBS, which the Makefile takes
from make's -j, or from the core count without one. The time of each run
in the same CI run is given in the table below. The goal is at most
30 s for a cell at a corner.

| cell                     | tt_025C_1v80 (s) | ss_125C_1v60 (s) | ff_n40C_1v95 (s) |
|--------------------------|------------------|------------------|------------------|
| inv_1                    | 9.3              | 11.2             | 9.4              |
| c2_1                     | 32.5             | 33.2             | 34.7             |
| c2rn_1                   | 57.2             | 55.5             | 62.7             |
| mutex_1                  | 56.1             | 56.8             | 62.2             |
| lat_1                    | 152.0            | 165.8            | 173.7            |
| tap                      | 7.9              | 8.9              | 9.2              |
| fill_1, fill_2, fill_4, fill_8 | 7.3 to 9.2 | 8.0 to 12.0    | 8.2 to 10.1      |

With 30 runs on 8 cores the whole stage took 242 s, most of it lat_1.
c2_1, c2rn_1, mutex_1 and lat_1 miss the goal at every corner. lat_1
runs 2986 transients a corner, 2744 of them for the bisections of its
setup and hold, c2rn_1 432, mutex_1 407 and c2_1 214. Until commit
0d6ad6c the characteriser's decks did not set ngspice's thread count,
so each run used two threads, and in the CI run of commit 35ff490 the
same stage took 433 s for seven cells, with c2_1 at 285 s to 299 s a
corner. How much of that difference the thread count made, and how much
the machine's speed, which varied more than twofold within earlier
sessions, was not measured apart.

## 6. Characteriser against the kit's tables

In the same CI run, signoff's reference check gave a median error of
6.1% over the delays and slews of the three sky130hd cells, against its
limit of 10%. The median of the signed error of each table is given
below (positive where the characteriser is slower than the kit's
Liberty).

| cell   | cell_rise | cell_fall | rise_transition | fall_transition |
|--------|-----------|-----------|-----------------|-----------------|
| inv_1  | +26.1%    | -3.4%     | +30.1%          | -3.8%           |
| buf_2  | +4.7%     | +8.1%     | +11.0%          | +1.3%           |
| maj3_1 | +5.8%     | +4.8%     | +10.3%          | +0.2%           |

The rise of inv_1 is the one real difference. The kit's netlist and its
layout give inv_1 a pfet_01v8_hvt of 1.00/0.15 um. At a 0.01 ns input
and a 165 fF load the kit's table gives 949 ps and the characteriser
1243 ps. benches/kit_inv_1_rise.sp (run by benches/run.sh at tt) drives
two inverters of inv_1's sizes without wiring and gives 1233 ps with the
pfet_01v8_hvt and 923 ps with a pfet_01v8, so the kit's inv_1 tables
match a standard-threshold PMOS and not the device that its netlist
holds. buf_2 and maj3_1, whose output stages are also pfet_01v8_hvt,
agree within about 6% on the rise.
