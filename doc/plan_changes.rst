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

1. Flip limit
=============

The plan set the keeper mark as the largest ratio that flips within the
flip limit, and the flip limit as the flip delay of a keeper at the mark.
Each was defined by the other, so any keeper that flips could be signed
off.

The flip limit is now fixed first and does not depend on the keeper. The
figure is the flip slowdown, which is the input-to-Y delay of a flip
against the keeper divided by the same delay with the keeper removed,
at the same corner, input slew and load. It must be at most 1.5 at every
corner. The keeper study then sets the ratio mark as the largest
keeper-to-stack ratio whose slowdown meets 1.5 at the binding corner,
less a stated guard. Until the study is written, the keeper ratio row
holds the notes' quarter rule (the notes, section 10) as its limit. The
shared-write row of lat_1 uses the same slowdown, with the latch's
keeper removed.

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
case that powers up with one request already high.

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
delay lines are sized from that result.

6. Cell supply pins
===================

Row cells have the supply pins VPWR and VGND only. Their N-well and
substrate are tied by the tap cell, which is the only cell with well
ties, so the cells carry no VPB or VNB pins.
