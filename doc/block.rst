..  ====================================================================
..  block.rst    the routed OpenROAD block of the library
..  ====================================================================

============================
muller_pipeline routed block
============================

1. Design
=========

muller_pipeline is a four-stage Muller pipeline with two writers,
built from the library's drawn cells and placed and routed by
OpenROAD-flow-scripts on the library's own platform. Each stage is a
c2rn_1 whose inputs are the request from the left and the acknowledge
from the right, inverted by an inv_1, and a pair of inv_1 delays each
request between stages. The stages share the input reset_n, so the
pipeline powers up empty while reset_n is low. reset_n must stay low
for at least 5 ns, c2rn_1's reset pulse width, and must rise while the
requests and right_ack_a and right_ack_b are steady, because the
release of a c2rn_1 against a falling input is a race that no timing
check covers (the c2rn_1 datasheet, section 5). The output request
forks to two readers, and a c2_1 joins their acknowledges (right_ack_a
and right_ack_b). A lat_1 on stage 1's enable ack_n0 latches one data
bit (data_in to data_out), transparent while stage 1 is empty and
closed as its controller output rises. Its purpose is to show that the
row cells abut, tap,
fill and route in a real block, and it is the block that signoff's
check routed judges.

The writers (left_req_a, left_ack_a and left_req_b, left_ack_b) reach
stage 0 through mutex_1 and the arbiter of the plan's two-writer
section without its data select. The block's signals are given in the
table below, for writer A (B is its mirror).

=============== ===================================== ==================
signal          logic                                 cells
=============== ===================================== ==================
request_a       left_req_a or held_a                  req_inv_a,
                                                      held_inv_a,
                                                      idle_and_a,
                                                      request_or_a
grant_a         mutex_1 grant G1                      arbiter
held_a          grant_a and ack0                      hold_a
select_a        grant_a and left_req_a                select_and_a
left_req        select_a or select_b, stage 0's       select_inv_a,
                request                               select_inv_b,
                                                      stage_and, stage_or
left_ack_a      C-element of held_a and grant_a,      ack_a
                reset by reset_n
=============== ===================================== ==================

A grant is held until stage 0's output ack0 has fallen, so a writer
that turns round at once cannot raise its request while its grant is
still high. The library has no AND or OR gate yet, so each AND is a
c2rn_1 with A and B joined, whose output is RN and A, and each OR is
such an AND between inverters (plan change 11).

The platform is generated in build/platform by block/platform.tcl from
the row template (tech/template.tcl), the kit's sky130hs technology LEF
read where it lies, and the library's LEF, Liberty and GDS. Taps and
fillers are the library's tap and fill_1 to fill_8.

2. Netlist kept
===============

The flow must not change the netlist, so every instance and net is
dont_touch, timing-driven placement is off, and the repair steps and
port buffering are skipped. The library has no buffer yet, and two flow
steps that insist on one (the resizer's repair_design and the clock
tree step) are replaced through the flow's hooks by block/no_buffer.tcl,
which stops the run if a clock ever appears.

The final database is compared with the source netlist by
block/compare_netlist.tcl at the end of every ``make block``. Tap and
fill instances are the only extras allowed. The tests in
tests/block.test run the comparison on the routed database and on
patched copies of the netlist, with an instance removed, added, resized
or rewired, each of which must fail.

3. Timing loops
===============

The handshake loops are broken in block/constraint.sdc by disabling the
B to Y arc of stages 0 to 2. OpenSTA also cuts the remaining loops
through A to Y of stages 1 to 3 by itself, so the flow's timing reports
show no delay through those stages. The writers' front end adds loops
through the mutex (a grant, its held grant and its request) and through
each acknowledge, which are left to OpenSTA's own cuts. The floorplan
step reports 14 combinational loops in all. The block's timing is not
signed off here. The bundling of the FIFO in the block comes with the macro.

4. Figures
==========

The figures are given in the table below, from the CI run of
``HOME=$(mktemp -d) bash .ci/run`` on a clean clone of commit f59777c,
on 8 cores.

============================== ==============================
figure                         value
============================== ==============================
die                            49.92 um by 53.28 um
core                           40.32 um by 39.96 um, 1611 um2
rows                           12 rows of 84 sites
logic cells                    13 c2rn_1, 1 c2_1, 19 inv_1, 1 mutex_1,
                               1 lat_1, 348.4 um2
taps                           14, 22.4 um2
utilisation                    23%, taps included
wire length                    377 um (met1 171, met2 171, met3 33)
routing DRC and antenna        0 and 0
flow time                      7 s, by the flow's own log
============================== ==============================

The die is set by the 27 um pitch of the met4 and met5 stripes, so the
utilisation is low.
