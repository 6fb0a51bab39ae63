..  ====================================================================
..  plan_changes.rst    changes to the plan adopted by the project
..  ====================================================================

=====================
Changes to the plan
=====================

The library follows the plan of the architecture document. The changes
below were adopted after a second reading of the plan and of the
specification. Each is entered in the review table (design_review.rst)
with the test or run that covers it.

1. Flip limit and keeper mark
=============================

The plan set the keeper mark as the largest ratio that flips within the
flip limit, and the flip limit as the flip delay of a keeper at the mark.
Each was defined by the other, so any keeper that flips could be signed
off.

The flip limit is now fixed first and does not depend on the keeper. The
figure is the flip slowdown, which is the input-to-Y delay of a flip
against the keeper divided by the same delay of a reference cell, at
the same corner. The reference is the same cell with the keeper's drains
lifted off the state node and its gates left on Y, so that the
reference carries the keeper's gate load and differs only by the fight.
The bench conditions are stated once, in the table below.

================== =====================================================
condition          value
================== =====================================================
switching input    a straight ramp of 60 ps from 20% to 80%
side inputs        settled 1 ns before the switching input
load on Y          5 fF
edges              Y rising and Y falling, each measured
figure             the larger slowdown of the two edges
limit              at most 1.5 at every corner
================== =====================================================

The side-input lead is short because the reference cell has no keeper
to hold its state node, which drifts by leakage at 125 C.

The keeper ratio is judged per direction of the fight, each at its own
binding corner. The NMOS keeper against the PMOS stack binds at
sf_n40C_1v60, and the PMOS keeper against the NMOS stack binds at
fs_125C_1v60 (item 8). The keeper study sets each direction's mark as
the largest ratio whose slowdown meets 1.5 at that corner, less a stated
guard. Until the study is written, each ratio row holds the notes'
quarter rule (the notes, section 10) as its limit. The shared-write row
of lat_1 uses the same slowdown, with the latch's keeper drains lifted
in the reference.

2. Capacity of the FIFO
=======================

A four-phase pipeline of simple C-element controllers holds one word in
every second stage, because a stage can only take a new word after its
successor has returned to zero. The macro of four stages therefore
holds two words, and a writer that writes a third word before the
reader starts waits for the reader. The macro keeps four stages. Its
datasheet states the capacity in words, and the token bench adds a case
that fills the FIFO with the reader stalled and expects exactly two
words to be taken.

3. Reset of the writers' acknowledge
====================================

Ack_A and Ack_B are c2rn_1 cells on the pipeline's RN, not c2_1. A
c2_1 with inputs 0 and 1 at power-up holds an arbitrary state, so a
writer that holds its request high through reset could see its first
word acknowledged before stage 0 has stored it. The token bench adds a
case that powers up with one request already high and Ack_A's state
node set high by an initial condition, because a lone c2_1 settles low
at most corners by itself and would pass the case without the fix. The
same case on a c2_1 acknowledge is kept as a listed failing case.

4. Bundling at the output pins
==============================

The bundling margin row also holds at the macro's output pins. The data
pins are loaded with a stated maximum load and the output request with a
stated minimum load, and the output request has a delay line of its own
that meets the margin.

5. Bundling in the routed block
===============================

The routed block places the FIFO's netlist freely, so its data and
request wires are no longer matched. The bundling margin and token rows
are run on the routed block's extracted netlist too, and the block's
delay lines are sized from that result. The block therefore has a
schematic of its own, which the netlist comparison of the routed
database uses, so that a block line longer than the macro's is no
difference. The sizing is repeated at most three times after placement.

6. Cell supply pins
===================

Row cells have the supply pins VPWR and VGND only. Their N-well and
substrate are tied by the tap cell, which is the only cell with well
ties, so the cells carry no VPB or VNB pins.

7. Acknowledge polarity in the pipeline
=======================================

The plan gives each stage an inverter on the acknowledge from the next
stage, and takes that acknowledge from the far-end enable, which is
already the inverse of the next stage's controller output. Read
together, that is two inversions, and from reset no word ever enters.

There is exactly one inversion between a stage's controller output C_i
and the acknowledge input of the controller before it, and the far-end
enable of stage i is that inversion. The acknowledge to the arbiter,
Ack0, is C_0 with its true sense, taken by an inverter from the far-end
enable of stage 0, so that it still rises only after every latch of the
stage has closed.

8. Corner fs_125C_1v60
======================

The PMOS keeper against the NMOS stack has its largest ratio at fs,
125 C, 1.60 V, which is not among the nine corners. The corner
fs_125C_1v60 is added to the library's configuration, without Liberty,
and the keeper ratio of that direction is judged there.

9. Keeper marks by construction, and the widened-keeper fault
=============================================================

The plan gives each direction of the keeper fight one mark. The keeper
study found that the flip slowdown at a given ratio depends on how the
keeper and the stack are built, because a keeper's own capacitance on
the state node slows the flip as well as its current. A mark therefore
holds only for keepers built like those that found it. c2_1's marks
(0.397 for the NMOS keeper and 0.542 for the PMOS keeper) are those of
series keepers of minimum-length devices against a PMOS stack folded
into three fingers, and a later C-element takes them only with a keeper
of that construction, or runs the study's steps for its own.

c2_1's keepers are series chains of minimum-length devices, seven NMOS
and two PMOS, and no longer a long-channel device. The plan's
widened-keeper fault widens the binding keeper to twice the mark, and a
wider keeper device does not fit under the poly run that joins the
keeper gates in the drawn cell. The fault is planted instead by cutting
the binding NMOS keeper's chain from seven devices to three in both
schematic and layout, which takes its ratio to 0.787, about twice the
mark of 0.397. Its two entries, keeper_widened_ratio and
keeper_widened_flip, keep the plan's names and rows.

10. Reset of c2rn_1 and the block's reset
=========================================

The plan's reset row reads Y after RN has been low for a stated time.
That time is 5 ns from RN's fall through VDD/2, with Y loaded by the
heaviest load of the Liberty tables (238.1 fF), because a lighter load
resets in under 0.4 ns and would state a pulse width that a heavily
loaded cell does not meet. The datasheet gives 5 ns as c2rn_1's reset
pulse width.

RN rising while A and B are both high sets Y, so c2rn_1's Liberty has
an RN to Y arc on each edge, the rise with the when A&B. signoff's
Liberty check asks for no recovery or removal time of RN for this cell,
so none is characterised. The release of RN against a falling input is
a race, and the datasheet states that RN must rise while A and B are
steady.

The block's stage controllers are c2rn_1 on a shared input reset_n.
Because signoff's check routed needs every row cell in the block, the
block keeps a c2_1 as the join of two readers' acknowledges, to which
its output request forks.

A fault beyond the plan's table, reset_opened, lifts the reset PMOS's
drain off the state node and must fail the reset row, so that the row
is shown able to fail on the drawn cell.

11. mutex_1 circuit and the block's two writers
===============================================

mutex_1 is the plan's cross-coupled NAND latch with a Seitz filter on
each grant. Each filter is an inverter of its own latch output whose
PMOS source is the other latch output, so it pulls its grant up only
when the other output is higher by a PMOS threshold, and its NMOS holds
the grant low while both outputs are high or balanced. Two inverters
follow each filter and drive the grant pin. Without them a grant's load
would be charged from the other latch output through the filter PMOS,
and a heavy load could pull that output down far enough to flip the
latch back. In each NAND the request device sits next to the output and
the cross-coupled device next to VGND. The halves are drawn as mirror
images.

The plan's fault mutex_filter moves both filter PMOS sources to VPWR,
which makes each filter a plain inverter of the filter's own sizes. It
has one entry, against the mutual exclusion row.

The block's front end is the arbiter of section 9.2 without its data
select: two writers, mutex_1, the held grants x_A = G_A and Ack0, the
requests R_A = Req_A or x_A, the first-stage request (G_A and Req_A) or
(G_B and Req_B), and c2rn_1 acknowledges on reset_n. The library has no
AND or OR gate yet, so each AND is a c2rn_1 with A and B joined
(Y = RN and A) and each OR is such an AND between inverters. These
stand in until the arbiter's own combinational cells are drawn.

12. lat_1 circuit and the shared-write row
==========================================

lat_1 takes one enable G and makes its own inverse, because the FIFO
drives one enable per stage. D reaches the storage node through the
input transmission gate, so that the shared-write row's inv_1 writes
the storage node directly. A forward inverter makes the inverse of the
storage node, and the output inverter drives Q from it, so Q follows D
and the Q load never hangs on the storage loop. The keeper inverter
takes the same inverse, and the sustainer transmission gate closes its
output onto the storage node only while G is low. The cell has one
inverter more than the plan's list, the forward inverter, which Q = D
needs when D drives the input gate directly.

A write through the open gate with G already high never meets the
keeper, because the sustainer is off by then. The keeper fights only
when a latch reopens with D already at the other level, while G rises
and the sustainer turns off. The shared-write row's figure is therefore
the larger of two slowdowns against the lifted keeper, the D write with
G high and the reopen write with G rising, each with one inv_1 on the D
pins of eight latches.
