..  ====================================================================
..  block.rst    the routed OpenROAD block of the library
..  ====================================================================

============================
muller_pipeline routed block
============================

1. Design
=========

muller_pipeline is a four-stage Muller pipeline built from the library's
drawn cells and placed and routed by OpenROAD-flow-scripts on the
library's own platform. Each stage is a c2rn_1 whose inputs are the
request from the left and the acknowledge from the right, inverted by an
inv_1, and a pair of inv_1 delays each request between stages. The
stages share the input reset_n, so the pipeline powers up empty while
reset_n is low. reset_n must stay low for at least 5 ns, c2rn_1's reset
pulse width, and must rise while left_req, right_ack_a and right_ack_b
are steady, because the release of a c2rn_1 against a falling input is
a race that no timing check covers (the c2rn_1 datasheet, section 5). The output request forks to two readers, and a c2_1
joins their acknowledges (right_ack_a and right_ack_b). Its purpose is
to show that the row cells abut, tap, fill and route in a real block,
and it is the block that signoff's check routed judges.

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
show no delay through those stages. The block's timing is not signed
off here. The bundling of the FIFO in the block comes with the macro.

4. Figures
==========

The figures are given in the table below, from the CI run of
``HOME=$(mktemp -d) bash .ci/run`` on a clean clone of commit 35ff490,
on 8 cores.

============================== ==============================
figure                         value
============================== ==============================
die                            49.92 um by 53.28 um
core                           40.32 um by 39.96 um, 1611 um2
rows                           12 rows of 84 sites
logic cells                    4 c2rn_1, 1 c2_1, 10 inv_1, 118.3 um2
taps                           14, 22.4 um2
utilisation                    8.7%, taps included
wire length                    166 um (met1 80, met2 65, met3 20)
routing DRC and antenna        0 and 0
flow time                      31 s
============================== ==============================

The die is set by the 27 um pitch of the met4 and met5 stripes, so the
utilisation is low.
