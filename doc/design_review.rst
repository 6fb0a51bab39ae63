..  ====================================================================
..  design_review.rst    review findings with their fixes and tests
..  ====================================================================

===============
Design review
===============

The plan of the library has been read for faults twice. The first design
review worked concrete cases through the plan and reported eleven
findings, R1 to R11, each of which was fixed in the plan. Issue 6 holds
five cases from a second review. The changes that followed are entered
in the Changes to the plan, whose numbered sections are cited here as
changes 1 to 8. Issue 8 holds the findings of a review of the first
release, which by its own account ran CI on two clean clones and
probed the tests and datasheets.
This document carries every finding and case with its fix and with the
test or run that covers it.

Most tests come with a later part of the plan's order of work (the
architecture plan, section 15). The last column of each table gives the
project's own key for the item in signoff/pending, which signoff leaves
alone, until its test is written.

1. Findings of the first review
===============================

The findings of the first review are listed below with their severity,
fix and covering test. Part is the step of the order of work that brings
the test.

+---------+---------------------------------+----------+---------------------------------+-----------------------------+------+-------------------+
| Finding | Failing case                    | Severity | Fix, or reason for none         | Test or run                 | Part | Pending key       |
+=========+=================================+==========+=================================+=============================+======+===================+
| R1      | A keeper that flipped at the    | high     | Corners sf_n40C_1v60,           | In force now: the ten       | 1, 4 | none              |
|         | seven planned corners still     |          | fs_n40C_1v60, sf_125C_1v95 and  | corners of                  |      |                   |
|         | held its state 20 ns after the  |          | fs_125C_1v95 are added, with sf | signoff/cells.toml, and     |      |                   |
|         | inputs changed at sf, -40 C,    |          | and fs as the kit labels them.  | signoff's logic check on    |      |                   |
|         | 1.60 V, where the NMOS is fast  |          | Change 8 adds fs_125C_1v60,     | c2_1 (section 1.1). Later:  |      |                   |
|         | and the PMOS slow. The plan     |          | where the PMOS keeper's fight   | the keeper study.           |      |                   |
|         | also had sf and fs swapped.     |          | binds. The keeper study sweeps  |                             |      |                   |
|         |                                 |          | the five processes at -40 C and |                             |      |                   |
|         |                                 |          | 125 C and at 1.60 V and 1.95 V, |                             |      |                   |
|         |                                 |          | and names the binding corner of |                             |      |                   |
|         |                                 |          | each fight.                     |                             |      |                   |
+---------+---------------------------------+----------+---------------------------------+-----------------------------+------+-------------------+
| R2      | With Ack_A the AND of the grant | high     | Ack_A is a C-element of x_A     | Token bench with a          | 11   | plan:review:R2    |
|         | and stage 0's acknowledge,      |          | (G_A and Ack0) and G_A, and R_A | zero-turnaround writer      |      |                   |
|         | Ack_A fell while G_A was still  |          | is Req_A or x_A. Change 3 makes | while the other writer      |      |                   |
|         | high. A writer that turns round |          | that C-element a c2rn_1.        | waits, at ff_n40C_1v95 and  |      |                   |
|         | faster than the OR, the mutex   |          |                                 | ss_125C_1v60.               |      |                   |
|         | and its filter raised Req_A     |          |                                 |                             |      |                   |
|         | again, so G_A never fell and    |          |                                 |                             |      |                   |
|         | stage 0 saw a runt request.     |          |                                 |                             |      |                   |
+---------+---------------------------------+----------+---------------------------------+-----------------------------+------+-------------------+
| R3      | With plain inverters in place   | high     | The limit is 5% of VDD. A       | In force now: the fault     | 6    | none              |
|         | of the mutex filter, both       |          | second row bounds every grant   | mutex_filter, which must    |      |                   |
|         | grants reached only 0.03 to     |          | while the latch outputs are     | fail mutual_exclusion in    |      |                   |
|         | 0.12 V at the balance point,    |          | within 0.5 V of each other. The | signoff's faults check.     |      |                   |
|         | under the old limit of 0.45 V,  |          | skew bisection has a fixed      |                             |      |                   |
|         | and a double grant showed only  |          | count that reaches 0.01 fs.     |                             |      |                   |
|         | at skews under 0.3 fs. The      |          | Both rows stand in              |                             |      |                   |
|         | filter fault could pass.        |          | signoff/cells.toml.             |                             |      |                   |
+---------+---------------------------------+----------+---------------------------------+-----------------------------+------+-------------------+
| R4      | lat_1 is transparent high and   | medium,  | Each stage has its own enable   | Latch hold row at           | 10   | plan:review:R4    |
|         | must close as the controller    | high at  | driver, and the acknowledge is  | ff_n40C_1v95.               |      |                   |
|         | output rises, but the plan had  | stage 0  | taken from the enable at the    |                             |      |                   |
|         | no inverse of that output. The  |          | far end of the bank.            |                             |      |                   |
|         | acknowledge also left before    |          |                                 |                             |      |                   |
|         | the far latch of the bank had   |          |                                 |                             |      |                   |
|         | closed, so a writer could       |          |                                 |                             |      |                   |
|         | change data into an open latch. |          |                                 |                             |      |                   |
+---------+---------------------------------+----------+---------------------------------+-----------------------------+------+-------------------+
| R5      | As a cell of the library        | high     | The macro is signed off in      | CI's budget, measured stage | 10   | plan:review:R5    |
|         | configuration, the 4x8 macro    |          | signoff/fifo.toml, of kind      | by stage (.ci/run prints    |      |                   |
|         | would go through Liberty, logic |          | analog, and is judged by its    | the time of each stage).    |      |                   |
|         | and arcs, about 2,000           |          | benches.                        |                             |      |                   |
|         | characterisation runs of 5 s at |          |                                 |                             |      |                   |
|         | each corner, far beyond CI's    |          |                                 |                             |      |                   |
|         | time limit.                     |          |                                 |                             |      |                   |
+---------+---------------------------------+----------+---------------------------------+-----------------------------+------+-------------------+
| R6      | OpenROAD's timing-driven        | medium   | Every instance is dont_touch,   | The final database's        | 3    | plan:review:R6    |
|         | placement removes buffers, its  |          | timing-driven placement is off, | instances and connections   |      |                   |
|         | repair unbuffers and resizes,   |          | and repair and port buffering   | compared with the xschem    |      |                   |
|         | and it buffers the ports, so    |          | are skipped.                    | netlist.                    |      |                   |
|         | the routed block loses its      |          |                                 |                             |      |                   |
|         | delay lines.                    |          |                                 |                             |      |                   |
+---------+---------------------------------+----------+---------------------------------+-----------------------------+------+-------------------+
| R7      | Every input vector of signoff's | medium   | mutex_1 has vectors of its own  | In force now: signoff's     | 6    | none              |
|         | logic check raises both mutex   |          | that never raise both requests  | logic check on mutex_1,     |      |                   |
|         | requests in one step. That is   |          | together. The balance point is  | with its own vectors.       |      |                   |
|         | the balance point, where        |          | judged by the two mutex rows,   |                             |      |                   |
|         | neither the statetable nor the  |          | and the datasheet says so.      |                             |      |                   |
|         | model names the winner.         |          |                                 |                             |      |                   |
+---------+---------------------------------+----------+---------------------------------+-----------------------------+------+-------------------+
| R8      | A keeper widened past the mark  | medium   | The keeper fault widens the     | Both entries of the keeper  | 4    | none              |
|         | but short of the largest ratio  |          | keeper to twice the mark and    | fault.                      |      |                   |
|         | that flips still flipped within |          | has two named entries, ratio    |                             |      |                   |
|         | the limit, so only the ratio    |          | and flip. lat_1 has no ratio    |                             |      |                   |
|         | row caught the fault. lat_1's   |          | row and has the shared-write    |                             |      |                   |
|         | ratio row measured nothing,     |          | row instead. The flip limit is  |                             |      |                   |
|         | because its keeper is cut while |          | now the slowdown of change 1,   |                             |      |                   |
|         | the latch is written.           |          | not the delay of the mark's own |                             |      |                   |
|         |                                 |          | keeper.                         |                             |      |                   |
+---------+---------------------------------+----------+---------------------------------+-----------------------------+------+-------------------+
| R9      | Without a maximum step, ngspice | medium   | The hold rows run with a        | The keeper-opened case of   | 4    | none              |
|         | stepped at TSTEP, so the hold   |          | maximum step of 10 ms. A listed | the hold bench.             |      |                   |
|         | run of 1 s would take weeks and |          | case with the keeper opened     |                             |      |                   |
|         | time out.                       |          | shows that the row can fail.    |                             |      |                   |
+---------+---------------------------------+----------+---------------------------------+-----------------------------+------+-------------------+
| R10     | The first stage's delay line    | medium   | The first stage and the body    | The delay-line fault entry. | 10   | plan:review:R10   |
|         | also covers the arbiter's       |          | stages have lines of their own, |                             |      |                   |
|         | select path, so one arrayed     |          | each the shortest that meets    |                             |      |                   |
|         | line leaves the body stages     |          | its margin. The fault is        |                             |      |                   |
|         | about two spare elements, and   |          | planted in the binding line,    |                             |      |                   |
|         | removing one there still        |          | and the other line is a listed  |                             |      |                   |
|         | passes.                         |          | case.                           |                             |      |                   |
+---------+---------------------------------+----------+---------------------------------+-----------------------------+------+-------------------+
| R11     | signoff requires that a pending | low      | Every planned cell is in        | The pending list that CI    | 1    | none, in force    |
|         | row with nothing failing under  |          | signoff/cells.toml from the     | prints. signoff/pending     |      |                   |
|         | it is removed, so a cell or     |          | start. Faults and studies not   | already holds rows for      |      |                   |
|         | fault not yet in the            |          | yet built are listed under the  | every cell not yet drawn.   |      |                   |
|         | configuration could not be      |          | project's own keys, plan:ITEM.  |                             |      |                   |
|         | listed as open.                 |          |                                 |                             |      |                   |
+---------+---------------------------------+----------+---------------------------------+-----------------------------+------+-------------------+

1.1 Runs in force for R1
------------------------

The ten corners of signoff/cells.toml are in force now, with sf as the
section of fast NMOS and slow PMOS, as the kit labels it. signoff's
logic check runs c2_1's extracted netlist at every corner. The results
below are from the CI run on a clean clone of commit 982e567.

+----------------------------------------+----------------------------------------------+
| Corners                                | c2_1, logic check                            |
+========================================+==============================================+
| ss_n40C_1v60, ff_125C_1v95,            | pass, 48 steps agree with the Verilog model  |
| sf_n40C_1v60, fs_n40C_1v60,            | at each corner                               |
| sf_125C_1v95, fs_125C_1v95,            |                                              |
| fs_125C_1v60                           |                                              |
+----------------------------------------+----------------------------------------------+
| tt_025C_1v80, ss_125C_1v60,            | pass, 19 steps agree with the Verilog model  |
| ff_n40C_1v95                           | and with the Liberty of the corner           |
+----------------------------------------+----------------------------------------------+

The keeper study, which names the binding corner of each fight, is not
written yet.

2. Cases of issue 6
===================

The five cases of issue 6 are listed below with the change each led to.
Every case held against the plan as it then stood. Cases 2 and 4 held on
reading the plan (sections 11 and 9.1), and cases 1, 3 and 5 also held
in simulation.

+------+------------------------------------+----------+------------------------------------+--------------------------+--------------+
| Case | The case                           | Held for | Change to the plan                 | Run                      | Test or      |
|      |                                    | the plan |                                    |                          | pending key  |
+======+====================================+==========+====================================+==========================+==============+
| 1    | The keeper mark was the largest    | yes      | Change 1. The flip limit is a      | case1_flip.sp at         | none         |
|      | ratio that flips within the flip   |          | slowdown of at most 1.5 against    | tt_025C_1v80 and         |              |
|      | limit, and the flip limit was the  |          | the same cell with its keeper      | sf_n40C_1v60, and its    |              |
|      | flip delay of a keeper at the      |          | drains lifted off the state node,  | ratios at fs_125C_1v60   |              |
|      | mark. Each was defined by the      |          | at a stated slew and load. The     | (section 2.1)            |              |
|      | other, so any keeper that flips    |          | keeper study derives each          |                          |              |
|      | passed.                            |          | direction's mark from it at that   |                          |              |
|      |                                    |          | direction's binding corner.        |                          |              |
+------+------------------------------------+----------+------------------------------------+--------------------------+--------------+
| 2    | The routed block keeps the macro's | yes      | Change 5. The bundling margin and  | none, because the macro  | plan:case:2  |
|      | delay lines but places its netlist |          | token rows also run on the routed  | and the block are not    |              |
|      | freely, and its bundling is never  |          | block's extracted netlist, and the | built                    |              |
|      | run.                               |          | block's delay lines are sized from |                          |              |
|      |                                    |          | that run. The block has a          |                          |              |
|      |                                    |          | schematic of its own for the       |                          |              |
|      |                                    |          | netlist comparison.                |                          |              |
+------+------------------------------------+----------+------------------------------------+--------------------------+--------------+
| 3    | The writers' acknowledge           | yes      | Change 3. Ack_A and Ack_B are      | case3_powerup.sp at      | plan:case:3  |
|      | C-elements have no reset. A c2_1   |          | c2rn_1 cells on the pipeline's RN. | tt_025C_1v80 (section    |              |
|      | with inputs 0 and 1 at power-up    |          | The token bench adds a case that   | 2.2)                     |              |
|      | can hold either state, so a writer |          | powers up with one request high    |                          |              |
|      | that holds its request through     |          | and Ack_A's state node set high,   |                          |              |
|      | reset may see a first word         |          | and keeps the same case on a c2_1  |                          |              |
|      | acknowledged that stage 0 never    |          | acknowledge as a listed failing    |                          |              |
|      | stored.                            |          | case.                              |                          |              |
+------+------------------------------------+----------+------------------------------------+--------------------------+--------------+
| 4    | Nothing times the output word      | yes      | Change 4. The bundling row also    | none, because the macro  | plan:case:4  |
|      | against the output request at the  |          | holds at the output pins, with a   | is not built             |              |
|      | macro's pins, because the bundling |          | stated maximum data load and       |                          |              |
|      | row covers only the paths into     |          | minimum request load, and the      |                          |              |
|      | each stage.                        |          | output request has a delay line of |                          |              |
|      |                                    |          | its own.                           |                          |              |
+------+------------------------------------+----------+------------------------------------+--------------------------+--------------+
| 5    | A four-phase pipeline of simple    | yes      | Change 2. The macro keeps four     | case5_capacity.sp at     | plan:case:5  |
|      | C-element controllers holds a word |          | stages, and its datasheet states a | tt_025C_1v80 (section    |              |
|      | in every second stage, so the      |          | capacity of two words. The token   | 2.3)                     |              |
|      | four-stage FIFO takes only two     |          | bench adds a case that fills the   |                          |              |
|      | words while the reader waits.      |          | FIFO with the reader stalled and   |                          |              |
|      |                                    |          | expects exactly two. The case's    |                          |              |
|      |                                    |          | other fix, eight stages, was not   |                          |              |
|      |                                    |          | taken.                             |                          |              |
+------+------------------------------------+----------+------------------------------------+--------------------------+--------------+

Cases 1, 3 and 5 were simulated at tt_025C_1v80, and case 1 also at
sf_n40C_1v60 and fs_125C_1v60, on the schematic netlists in
build/netlist/. The decks are in benches/cases/, and
benches/cases/run.sh runs one of them at one corner, in one ngspice
process with one thread, and prints its figures. Cases 2 and 4 need the
FIFO macro, which is not built, so no simulation was run for them.

2.1 Case 1, flip slowdown against keeper width
----------------------------------------------

The NMOS keeper of c2_1 is simulated as drawn (0.42/2.0), twice as wide
and four times as wide. Each copy has two references beside it. The
keeper-removed reference has both keepers deleted. The lifted reference,
which change 1 now uses, keeps the same keepers with their drains moved
to their sources, so that they load Y but do not fight the stacks. The
inputs ramp in 60 ps from 20% to 80%, and Y is loaded with 5 fF. Every
copy starts with Y low, and a flip that has not happened 20 ns after its
edge counts as no flip. Slowdown is the input-to-Y delay over that of a
reference, taken at the worse of the two edges. Ratio is the NMOS
keeper's drain current over the PMOS stack's with the state node at
VDD/2, on separate devices of the schematic's sizes.

In the first stimulus, which this case asked for, A and B are one node
and rise and fall together. One stack then always drives the state node,
so the keeper-removed cell never floats during the measurement. The
figures below come from these runs::

    benches/cases/run.sh benches/cases/case1_flip.sp
    benches/cases/run.sh benches/cases/case1_flip.sp sf -40 1.60

+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| Corner       | Cell               | Ratio | Rise (ps) | Fall (ps) | Over      | Over      | Old rule | 1.5 over  | 1.5 over  |
|              |                    |       |           |           | removed   | lifted    |          | removed   | lifted    |
+==============+====================+=======+===========+===========+===========+===========+==========+===========+===========+
| tt_025C_1v80 | keeper removed     |       | 84.5      | 116.6     |           |           |          |           |           |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| tt_025C_1v80 | 0.42/2.0 lifted    |       | 107.0     | 149.9     |           |           |          |           |           |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| tt_025C_1v80 | 0.84/2.0 lifted    |       | 124.6     | 179.1     |           |           |          |           |           |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| tt_025C_1v80 | 1.68/2.0 lifted    |       | 162.4     | 236.4     |           |           |          |           |           |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| tt_025C_1v80 | 0.42/2.0, as drawn | 0.28  | 120.5     | 207.7     | 1.78      | 1.39      | accepts  | rejects   | accepts   |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| tt_025C_1v80 | 0.84/2.0           | 0.60  | 142.2     | 359.3     | 3.08      | 2.01      | accepts  | rejects   | rejects   |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| tt_025C_1v80 | 1.68/2.0           | 1.26  | 189.4     | no flip   |           |           | rejects  | rejects   | rejects   |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| sf_n40C_1v60 | keeper removed     |       | 103.5     | 152.4     |           |           |          |           |           |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| sf_n40C_1v60 | 0.42/2.0 lifted    |       | 138.2     | 184.3     |           |           |          |           |           |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| sf_n40C_1v60 | 0.84/2.0 lifted    |       | 164.9     | 211.5     |           |           |          |           |           |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| sf_n40C_1v60 | 1.68/2.0 lifted    |       | 222.5     | 264.1     |           |           |          |           |           |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| sf_n40C_1v60 | 0.42/2.0, as drawn | 0.63  | 148.7     | 375.2     | 2.46      | 2.04      | accepts  | rejects   | rejects   |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| sf_n40C_1v60 | 0.84/2.0           | 1.29  | 180.1     | no flip   |           |           | rejects  | rejects   | rejects   |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+
| sf_n40C_1v60 | 1.68/2.0           | 2.69  | 248.3     | no flip   |           |           | rejects  | rejects   | rejects   |
+--------------+--------------------+-------+-----------+-----------+-----------+-----------+----------+-----------+-----------+

In the second stimulus, which follows change 1, B settles 1 ns before A
on both edges and the delay is taken from A. The state node of the
references floats for that 1 ns only. The same two runs give these
figures.

+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| Corner       | Cell               | Rise (ps) | Fall (ps) | Over      | Over      | 1.5 over  |
|              |                    |           |           | removed   | lifted    | lifted    |
+==============+====================+===========+===========+===========+===========+===========+
| tt_025C_1v80 | keeper removed     | 82.7      | 112.1     |           |           |           |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| tt_025C_1v80 | 0.42/2.0 lifted    | 105.2     | 145.5     |           |           |           |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| tt_025C_1v80 | 0.84/2.0 lifted    | 122.9     | 174.7     |           |           |           |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| tt_025C_1v80 | 1.68/2.0 lifted    | 160.7     | 232.0     |           |           |           |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| tt_025C_1v80 | 0.42/2.0, as drawn | 115.5     | 198.4     | 1.77      | 1.36      | accepts   |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| tt_025C_1v80 | 0.84/2.0           | 137.2     | 349.1     | 3.11      | 2.00      | rejects   |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| tt_025C_1v80 | 1.68/2.0           | 184.2     | no flip   |           |           | rejects   |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| sf_n40C_1v60 | keeper removed     | 99.2      | 152.2     |           |           |           |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| sf_n40C_1v60 | 0.42/2.0 lifted    | 134.0     | 184.3     |           |           |           |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| sf_n40C_1v60 | 0.84/2.0 lifted    | 160.7     | 211.6     |           |           |           |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| sf_n40C_1v60 | 1.68/2.0 lifted    | 218.3     | 264.1     |           |           |           |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| sf_n40C_1v60 | 0.42/2.0, as drawn | 142.7     | 366.6     | 2.41      | 1.99      | rejects   |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| sf_n40C_1v60 | 0.84/2.0           | 174.2     | no flip   |           |           | rejects   |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+
| sf_n40C_1v60 | 1.68/2.0           | 242.3     | no flip   |           |           | rejects   |
+--------------+--------------------+-----------+-----------+-----------+-----------+-----------+

The ratios of both keepers at the corners that bind them are listed
below. The third corner comes from::

    benches/cases/run.sh benches/cases/case1_flip.sp fs 125 1.60

+----------------+----------------------------+----------------------------+
| Corner         | NMOS keeper 0.42/2.0       | PMOS keeper 0.42/0.20      |
|                | against the PMOS stack     | against the NMOS stack     |
+================+============================+============================+
| tt_025C_1v80   | 0.28                       | 0.25                       |
+----------------+----------------------------+----------------------------+
| sf_n40C_1v60   | 0.63                       | 0.11                       |
+----------------+----------------------------+----------------------------+
| fs_125C_1v60   | 0.16                       | 0.45                       |
+----------------+----------------------------+----------------------------+

Under the old rule a keeper taken as the mark sets the flip limit to its
own delay, so the rule accepts every keeper that flips. It accepts the
0.84/2.0 keeper at tt_025C_1v80 with a slowdown of 3.08 over the
keeper-removed cell. The two wider keepers fail the old rule only where
they no longer flip, which for 1.68/2.0 happens at tt_025C_1v80 already.
A slowdown of at most 1.5 rejects both wider keepers at both corners,
over either reference and in either stimulus.

The keeper as drawn fails the same limit over the keeper-removed cell at
both corners (1.78 and 2.46 in the first stimulus). Over its lifted
reference it meets the limit at tt_025C_1v80 (1.39 in the first stimulus
and 1.36 in the second) and fails it at sf_n40C_1v60 (2.04 and 1.99). On
the schematic netlist, c2_1 as drawn would therefore fail flip_c2_1 at
sf_n40C_1v60. Its ratios at the binding corners, 0.63 for the NMOS
keeper at sf_n40C_1v60 and 0.45 for the PMOS keeper at fs_125C_1v60, are
also above the 0.25 that keeper_ratio_n_c2_1 and keeper_ratio_p_c2_1
hold until the keeper study sets the marks. The rows are judged on the
extracted netlist, which these runs do not use.

2.2 Case 3, held state with unequal inputs
------------------------------------------

Two copies of c2_1 have A at 0 and B at VDD, one started with Y low and
one with Y high. The operating points start from node sets that are
released once a solution is found, so both are DC solutions of the cell.
A transient of 20 ns from initial conditions then shows each state held.
A third copy, on a supply that ramps from 0 in 1 us with B tied to that
supply, shows where the cell settles by itself at this corner. The
figures come from::

    benches/cases/run.sh benches/cases/case3_powerup.sp

+------------------------+--------------------------+--------------------------+----------------------------+
| Copy                   | Y at the operating point | X at the operating point | Y at the end               |
+========================+==========================+==========================+============================+
| started low            | 0.6 uV                   | 1.80 V                   | at most 0.6 uV over 20 ns  |
+------------------------+--------------------------+--------------------------+----------------------------+
| started high           | 1.80 V                   | 2.6 uV                   | at least 1.80 V over 20 ns |
+------------------------+--------------------------+--------------------------+----------------------------+
| supply ramped in 1 us  |                          |                          | 0.6 uV at 2 us             |
+------------------------+--------------------------+--------------------------+----------------------------+

Both states hold, so the value that a c2_1 with unequal inputs takes at
power-up is not set by its logic. On the ramped supply it settled low at
tt_025C_1v80, as change 3 expects at most corners. Other corners and
ramps were not simulated.

2.3 Case 5, words taken with the reader stalled
-----------------------------------------------

Four c2_1 controllers form the pipeline. Each C-element takes the
request from the left and, through inv_1, the acknowledge from the
right. The last stage's inv_1 takes the reader's acknowledge, which is
held low. The writer is a B-source that raises its request when c0 is
low and lowers it when c0 is high, through 1 kOhm and 20 fF. It starts
at 200 ps from a reset state with every controller output at 0 (set by
``.ic``), and the run lasts 20 ns. The figures come from::

    benches/cases/run.sh benches/cases/case5_capacity.sp

+----------------------------------------------+----------------------+
| Figure                                       | Value                |
+==============================================+======================+
| requests raised by the writer                | 3                    |
+----------------------------------------------+----------------------+
| words acknowledged (rising edges of c0)      | 2                    |
+----------------------------------------------+----------------------+
| last rise of the acknowledge                 | 978.5 ps             |
+----------------------------------------------+----------------------+
| edges on c0 to c3 after 10 ns                | none                 |
+----------------------------------------------+----------------------+
| c0, c1, c2, c3 at 20 ns                      | 0, 1.80, 0, 1.80 V   |
+----------------------------------------------+----------------------+
| writer's request at 20 ns                    | 1.80 V               |
+----------------------------------------------+----------------------+

The third request is not acknowledged within the run. The two words
stand in stages 1 and 3, one in every second stage, as change 2 states.
The run has bare controllers without latches or enable drivers, and c2_1
in place of the macro's c2rn_1.

3. Review of the plan changes
=============================

The findings of an independent review of the Changes to the plan are
entered in the table below. The review read the plan, its first review,
the changes and the configuration, and ran short ngspice decks on c2_1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending key
   * - C1
     - The flip reference with the keeper removed also drops the keeper's gates from Y, so a keeper made weak by length loads Y more and fails the flip row harder. A quarter keeper of 0.42/5.2 um gave a slowdown of 2.51 (Y rise) and 3.67 (Y fall) at tt, 1 fF.
     - high
     - The reference keeps the keeper's gates on Y and lifts its drains off the state node (change 1).
     - The keeper bench of the flip rows, with the keeper study (part 4).
     - none
   * - C2
     - The provisional c2_1 keeper fails its own rows: ratio 0.63 at sf_n40C_1v60 and 0.45 at fs_125C_1v60 against 0.25, and a slowdown of about 2 at sf_n40C_1v60.
     - high
     - None now. The keeper is provisional and the keeper study sets it. The rows stand open.
     - Spec rows keeper_ratio_n_c2_1, keeper_ratio_p_c2_1 and flip_c2_1 (part 4).
     - none
   * - C3
     - The slowdown was not defined in load, slew or edge. At fs_125C_1v95 the provisional keeper failed at 1 fF and passed at 20 fF, one edge passed where the other failed, and a 1 ns ramp made the reference delay negative.
     - medium
     - The bench conditions are stated once: a 60 ps ramp, 5 fF, side inputs 1 ns ahead, both edges, the larger slowdown (change 1).
     - The keeper bench (part 4).
     - none
   * - C4
     - A reference cell without a keeper cannot hold its state: at ff_125C_1v95 the state node drifted 0.33 V in 10 ns and Y flipped 58 ns after the side input.
     - medium
     - The side inputs lead by 1 ns only, so the drift stays in millivolts (change 1).
     - The keeper bench (part 4).
     - none
   * - C5
     - One limit at every corner against a single binding corner. The same keeper's ratio ran from 0.17 to 0.62 over the corners, and the PMOS keeper direction binds at fs, 125 C, 1.60 V, which was not a corner.
     - medium
     - Each direction's ratio is judged at its own binding corner, and fs_125C_1v60 is added (changes 1 and 8).
     - In force now: the corner and the two ratio rows of each C-element in signoff/cells.toml; c2_1's logic check passes at fs_125C_1v60. The bench comes in part 4.
     - none
   * - C6
     - The new power-up case cannot fail on the c2_1 acknowledge it replaces, because a lone c2_1 with A low and B on the supply settled low at every corner tried but fs_125C_1v95 with a 10 us ramp.
     - medium
     - The case sets Ack_A's state node high by an initial condition, and the c2_1 version is kept as a listed failing case (change 3).
     - The token bench (part 11).
     - plan:case:ack_c2_1_powerup
   * - C7
     - Read literally, the plan inverts the acknowledge twice between stages, so from reset no word enters, and at stage 0 Ack_A would rise on the grant.
     - low
     - Exactly one inversion between stages, the far-end enable; Ack0 is C_0 re-inverted from it (change 7).
     - The token bench of the macro (part 10).
     - plan:review:C7
   * - C8
     - Sizing the block's delay lines from the routed result conflicts with comparing the routed database with the FIFO's own netlist, which fails on any extra element.
     - low
     - The block has a schematic of its own for that comparison, and the sizing repeats at most three times (change 5).
     - The netlist comparison test of the block (part 3).
     - plan:review:C8

4. Review of the first release
==============================

Issue 8 reports that its review of the first release ran CI twice on
clean clones, changed one line of product code at a time in a copy, and
read the datasheets against their runs. Its findings are entered in
the table below. F1 to
F9 follow the review's numbering. The planted mutations are patches in
tests/faults, each applied to a copy of the project by
tests/mutations.test, which requires a failed test in the named file.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending key
   * - F1
     - CI failed on one of two clean clones: under an empty HOME the netlist step logged a fontconfig cache error and a failed xschem temporary folder, which the log check matches.
     - high
     - Each xschem run has its own HOME, font cache and temporary folder (XSCHEM_TMP_DIR) in its run folder. The log check is unchanged.
     - Twenty runs of the netlist step from a fresh HOME, given in the issue's closing note. The old rule also passed twenty runs on this machine, so the runs show no failure of the new rule and do not reproduce the old one.
     - none
   * - F2
     - make test failed on a fresh clone, because the block test reads the routed database.
     - high
     - make test builds the netlists, the extracted netlists of the library's and the kit's cells and the block first.
     - make test on a fresh clone (CI's tests stage runs it).
     - none
   * - F3
     - Eleven one-line mutations survived the whole suite: in the Liberty writer (transition from delay, capacitance swapped, leakage summed), the characteriser (half of C V^2, least input energy, last rise capacitance), the bench runner (models forced to tt), the netlist comparison (removed port, database-only connection) and the template check (direction, followpins pitch and offset).
     - high
     - Tests against hand calculations and with unequal values in both orders; the template check now compares each track direction with the technology LEF and the followpins pitch and offset.
     - mutations-3.1 to 3.13, one a patch; the catching tests are char-6.2 to 6.6, liberty-1.7 to 1.11, corners-1.1 and 1.2, block-2.5, 2.6 and 3.6, template-2.21 to 2.26.
     - none
   * - F4
     - The Liberty writer took c2_1 data without its B to Y fall arc and with two of six leakage states, one of them negative, and wrote a negative cell leakage.
     - high
     - Arcs and leakage states are held to the cell table, and a negative leakage fails, each with its own message.
     - liberty-2.10 to 2.23.
     - none
   * - F5
     - The characteriser stopped on a negative 50% delay, which is a true figure at a slow input and a light load.
     - medium
     - A delay of any sign is written as measured; a missing, NaN or unparsed measure and a transition of zero or less still fail. A reference point outside the grid fails before any run, and a relative build path works.
     - char-3.9, 3.10, 3.15 to 3.19, char-1.8, 1.9, 1.14 to 1.16.
     - none
   * - F6
     - The characteriser was never held to a foundry's tables.
     - medium
     - signoff/reference.toml, of kind models with kit sky130hd, has the characteriser run sky130_fd_sc_hd__inv_1, buf_2 and maj3_1 at tt_025C_1v80 from their extracted kit layouts. Its reference check runs in CI.
     - signoff run signoff/reference.toml; char-8.1 to 8.6 and liberty-8.1 to 8.5 for the kit cells' decks and Liberty.
     - none
   * - F7
     - The maj3_1 comparison left out the pin that X is fed back to, so c2_1 read as slower on both edges.
     - medium
     - maj3_1 is loaded with the outside load plus its fed-back pin, for each wiring, and the slowest arc is kept; the energy per full cycle is given for both cells.
     - compare-1.2, 1.7, 2.1 to 2.17, 4.6.
     - none
   * - F8
     - Three small claims did not match their runs (4.38 against 4.41, a 20% allowance described as 15%, X on inner strips in both rows of c2_1).
     - low
     - Each claim now states what the run or the layout shows; the allowance is 15% against a measured 13.1%.
     - benches-3.5; the datasheets of inv_1 and c2_1.
     - none
   * - F9
     - The characteriser started one run a core whatever make's job count was.
     - low
     - char/run.tcl takes its count from JOBS, which the Makefile passes from -j, and fails on a count that is no whole number of 1 or more.
     - char-7.1 to 7.7.
     - none

5. Tests that came with the keeper study
========================================

The keeper study and c2_1's final keeper brought the tests that several
rows above name as later parts. Their pending keys are gone, and the
rows are covered as listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Row
     - Test or run now in force
   * - R1
     - The keeper study names the binding corners from its own runs: sf_n40C_1v60 for the NMOS keeper and fs_125C_1v60 for the PMOS keeper. The ratio rows of c2_1 are judged there, and the flip row at all ten corners.
   * - R8
     - The fault entries keeper_widened_ratio and keeper_widened_flip plant one patch that makes the NMOS keeper about twice its mark strong; signoff's faults check requires keeper_ratio_n_c2_1 and flip_c2_1 to fail.
   * - R9
     - hold_c2_1 runs for 1 s with a 10 ms maximum step at the five 125 C corners, and the fault entry keeper_opened requires it to fail with both keepers opened.
   * - C1, C3, C4
     - benches/keeper.tcl makes the reference cell from the extracted netlist with the keeper drains lifted, switches a 60 ps ramp with the side input settled 1 ns before, and loads Y with 5 fF; tests/keeper.test holds its netlist handling.
   * - C5
     - keeper_ratio_n_c2_1 and keeper_ratio_p_c2_1 hold the study's marks at their binding corners.
   * - Case 1
     - flip_c2_1 runs at every corner against the limit of 1.5.

6. Review of the keeper change
==============================

One independent review read the plan, the keeper study, change 9, the
drawn c2_1, its benches, rows and faults, and ran the project's keeper
and hold benches on the schematic, extracted and edited netlists. It
found no case in which a bad keeper or a bad cell passed the rows as
they stood, and the findings below, each shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending key
   * - K1
     - The datasheet and the study blamed extraction for ratio_n 0.3969 against the study's 0.381. The drawn schematic cut back to the study's sizes gives 0.396948 as three chains and 0.380565 as the study's pair of three-finger devices, and the drawn cell gives 0.361578 on both its schematic and extracted netlists.
     - medium
     - The claims are corrected in the datasheet (section 4) and the study (sections 8 and 9): the gap is the study's netlisting of the fold. The widened sizes stand, as the margin that the mark needs.
     - The review's runs of benches/keeper.tcl at sf_n40C_1v60 on the three netlists; the spec rows on the extracted netlist.
     - none
   * - K2
     - The flip reference lifts each keeper drain with its share of the X strip that it shares with a stack, so the reference's X loses some stack junction as well. Kept on X, that share gives 254.97 / 194.52 = 1.311 at sf_n40C_1v60 against the bench's 1.340.
     - low
     - None: the row's figure errs on the slow side, which can only fail a good cell, never pass a bad one. The datasheet says so.
     - The review's run with the junction areas kept on X.
     - none
   * - K3
     - Nothing bounded a keeper from below. The extracted cell with MPK2's gate on VPWR gave ratio_p 9.5e-5 and passed the flip and hold rows, because the folded stack's leakage holds X high at 125 C; only an error of the bench at 0 A stopped it at two corners.
     - low
     - Rows keeper_current_n_c2_1 and keeper_current_p_c2_1 give each keeper a floor of 2.0 uA at every corner, four times the cell's largest standby current. The bench now writes a keeper current within 1 nA of zero as zero for these rows, and still fails on one against its sense.
     - The fault keeper_p_opened, which lifts the PMOS chain off VPWR and must fail keeper_current_p_c2_1; keeper-3.13 to 3.15.
     - none


7. Review of c2rn_1
===================

One independent review read the plan and the change that adds c2rn_1
(its schematic, layout, model, Liberty, benches, rows, the characteriser
and writer changes, the comparison with maj3_1 and the block), rebuilt
it, and ran the reset, keeper, hold and block tests and its own decks on
the extracted netlist. Its decks and notes are kept in
tests/cases/review_c2rn_1. It found no broken cell that passes the rows,
no x or z case in which the model and the function disagree (192 start
and input combinations), and no power-up failure at seven corners, and
the findings below, each shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending key
   * - RS1
     - RN's minimum low time was stated in no view a user reads. With Y held high by A and B unequal, a 160 ps RN pulse at tt (9 fF) and a 900 ps pulse at sf_n40C_1v60 (238.1 fF) left Y high, while the Verilog model resets Y at once for any pulse.
     - medium
     - The datasheet (section 5) and the block's document state the 5 ns pulse width and the measured failures, and say that the model does not show them. No Liberty pulse width or model check is added, because signoff's Liberty check asks for none here and a pulse width that does not depend on the load on Y cannot be both safe and within 30% of the cell's own.
     - tests/cases/review_c2rn_1/rn_pulse.sp and rn_pulse_long.sp; race_model_tb.v for the model.
     - none
   * - RS2
     - RN rising while A falls with B high is a race. Y stayed low for A falling within 128.5 ps at tt, 110 ps at sf_n40C_1v60 and 200 ps at ss_125C_1v60 after RN rose (9 fF), with runts up to 50% of VDD, and the model shows Y high for every positive skew. Not reachable at power-up in the plan's pipeline or arbiter, but reachable when reset is asserted during a handshake.
     - low
     - The datasheet (section 5) gives the measured windows and the rule that RN rises while A and B are steady, and the block's document repeats it for reset_n. No recovery or removal time is characterised, because signoff's Liberty check does not ask for one for this cell (plan change 10).
     - tests/cases/review_c2rn_1/rn_release_race.sp and rn_release_balance.sp.
     - none
   * - RS3
     - The flip row left out the flip in which RN is released last with A and B high. Its slowdown was 1.229 at fs_125C_1v60 by the review's deck, against the row's 1.199 there.
     - low
     - The keeper bench takes -last PIN=rise|fall for a tied pin, released onto its tie level last and measured from its own edge, and c2rn_1's bench runs with -last RN=rise. The bench gives 1.237 for that case at fs_125C_1v60, within 1% of the review's deck.
     - keeper-2.7 to 2.11; mutation_keeper_last_trig_edge; flip_c2rn_1 at every corner.
     - none
   * - RS4
     - The block's document gave the figures of the c2_1 pipeline after the netlist had changed.
     - low
     - Section 4 of the block's document is taken again from the CI run of the commit that closes this review.
     - The CI run named there.
     - none

8. Review of mutex_1 and the block's two writers
================================================

One independent review read the plan and its change for mutex_1 and the
block's front end (plan change 11) while the cell was being drawn,
before it was merged into the library. It simulated the cell's devices at schematic level at the ten
corners, the plan's sweep at five ramp and load pairs, the filter fault
and the block's front end, at transistor level at tt_025C_1v80 and in
Icarus Verilog with the cells' models. Its decks and notes are kept in
tests/cases/review_mutex_1. It found no double grant and no unresolved
grant under the plan's sweep at any corner, ramp from 20 ps to 1.5 ns
or grant load up to 238 fF, a filter fault that both rows see at every
corner, and no lost, duplicated or runt request, deadlock or early
acknowledge in the block, with a zero-turnaround writer, both writers
together and a request raised during reset. It found the cases below,
each shown by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending key
   * - RM1
     - At a hand-over (R1 granted, R2 waiting, R1 falls) G1 falls and G2 rises together, so both grants are high at once: up to 0.03 V with no load, 0.30 to 0.53 V with 5 fF and 0.56 to 1.09 V with 50 fF (fs_125C_1v95), above VDD/2.
     - high
     - Not mended. An interlock on the other grant pin still lets the rising grant pass 5% of VDD before a loaded falling grant gets there, so no drawn fix meets the row's limit at a hand-over. The datasheet (section 5) states the overlap and that a design must not decode the two grants together during a hand-over. The block's and the FIFO's arbiter gate each grant with its own request, which has fallen by then, and the review's transistor-level run of the block counted every item at 0 to 100 fF.
     - tests/cases/review_mutex_1/handover.sp; frontend.sp for the block.
     - plan:review:RM1
   * - RM2
     - The plan's mutex rows pass while the hand-over of RM1 breaks exclusion, because the sweep only raises both requests. The rows also stated no ramp, load or run length.
     - high
     - The rows' own text in signoff/cells.toml now states the ramp (100 ps), the load (5 fF), the run (20 ns, both requests held) and that a hand-over is not part of them. The hand-over stays open as RM1.
     - tests/cases/review_mutex_1/sweep.sp and handover.sp.
     - plan:review:RM1
   * - RM3
     - Read as "any grant while the latch outputs differ by less than 0.5 V", the unresolved grant row fails a correct mutex on every release (1.60 to 1.99 V), because the latch outputs cross while the released grant is still falling.
     - medium
     - The sweep bench measures the row only in runs where both requests rise and stay high, from the start of the run to its end, and the row's text says that a release is not part of it.
     - tests/cases/review_mutex_1/handover.sp; mutex-1.7, mutex-1.8 and mutex-6.5 in tests/mutex.test for the bench.
     - none

9. Review of lat_1
==================

One independent review read the plan and its change for lat_1 (plan
change 12) while the cell was being drawn, before it was merged. It
simulated the cell's devices at schematic level: the shared write, the
hold at the five 125 C corners, G's edges with D steady and kickback
onto closed latches at the ten corners, G's shortest writing pulse and
setup and hold at three corners each. Its decks and notes are kept in
tests/cases/review_lat_1. It found no functional fault. A closed store
moved at most 4.3 mV under eight latches' D toggling, Q moved at most
0.09% of VDD at G's edges, store held within 0.05% of its rail over 1 s
while the lifted copy lost 65% to 100% (so the hold row can fail), and
hold was negative at every corner run. It found RL1 below. Issue 24
found the second case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Pending key
   * - RL1
     - The shared-write row wrote through the open gate with G already high, where the sustainer is off, so the write never met the keeper. The slowdown was 0.999 at tt and sf_n40C_1v60 whatever the keeper's size, even ten times wider. The keeper fights only when a latch reopens with D at the other level (1.104 to 1.233 over the ten corners).
     - medium
     - The row's figure is the larger of the D write and the reopen write, eight latches on one inv_1 each, against the keeper drains lifted (plan change 12). A keeper ten times wider still gave only 1.124 at tt in the reopen, because the 0.42 um sustainer limits the fight, so a widened keeper is no fault that the row can catch, and none is planted.
     - write-2.5 to write-5.5 in tests/write.test; mutation_write_reopen_left_out; tests/cases/review_lat_1/shared_write.sp and shared_reopen.sp.
     - none
   * - Issue 24
     - Setup and G's minimum pulse lay on the capture boundary, where Q settled up to 2.6 times late at tt.
     - high
     - Both searches take the 10% push-out criterion.
     - tests/lat_1_liberty.test; char-lat-4.8 to 4.14; mutation_char_pushout_doubled.
     - none
