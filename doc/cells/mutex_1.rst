..  ====================================================================
..  mutex_1.rst    datasheet of the two-way mutex mutex_1
..  ====================================================================

===============================
mutex_1 two-way mutex datasheet
===============================

1. Function
===========

mutex_1 grants one of two requests at a time. Two cross-coupled NAND2
gates form a latch on the requests R1 and R2, with outputs latch1 and
latch2. Each grant has a Seitz filter, an inverter of its own latch
output whose PMOS source is the other latch output, so that the grant
can rise only once the latch outputs have separated by more than a
PMOS threshold. Two inverters after each filter drive the grant pin,
so that the grant's load never hangs on the latch. The FIFO's writer
arbiter and the block's front end use mutex_1 to give the first
pipeline stage to one writer at a time.

The function is given in the table below. A request that rises while
the other grant is high waits, and is granted when the other request
falls (a hand-over).

==== ==== ============== ==============
R1   R2   G1, G2 before  G1, G2 next
==== ==== ============== ==============
0    0    any            0, 0
1    0    any            1, 0
0    1    any            0, 1
1    1    1, 0           1, 0 (holds)
1    1    0, 1           0, 1 (holds)
1    1    0, 0           one of them
==== ==== ============== ==============

The last row is the balance point, where both requests rose together
and the latch settles to either side after a time that grows without
bound as the requests come closer. Neither the Liberty statetable nor
the Verilog model can name the winner there. The statetable gives X for
both grants, and the model holds both grants unknown until a request
falls. signoff's logic check is therefore given vectors that never
raise both requests in one step, and the balance point is judged by the
mutual exclusion and unresolved grant rows of section 4.

2. Pins
=======

The pins are listed in the order of the schematic's .subckt line.

====== ========= ======= ==========================================
pin    direction layer   place
====== ========= ======= ==========================================
R1     input     li1     track 6 (x = 3.12 um), y 0.35 to 2.25 um
R2     input     li1     track 10 (x = 5.04 um), y 0.35 to 2.25 um
G1     output    li1     track 0 (x = 0.24 um), y 0.27 to 3.06 um
G2     output    li1     track 16 (x = 7.92 um), y 0.27 to 3.06 um
VPWR   power     met1    top rail, 0.48 um wide
VGND   ground    met1    bottom rail, 0.48 um wide
====== ========= ======= ==========================================

The met1 bars that carry the latch outputs across the cell are
obstructions in the LEF, so R1 and R2 are reached from met1 only at
y = 0.555, 0.925 and 1.295 um, below the bars.

3. Devices
==========

Half 2 is the mirror image of half 1 about the cell's centre line at
x = 4.08 um, because an asymmetry between the halves biases the
arbitration. Only nfet_01v8 and pfet_01v8 are used, with L = 0.15 um
and one finger each. The kit's sky130hs cells use nfet_01v8_lvt, which
this library does not. The devices of half 1 are listed in the table
below. Half 2 holds the same with 1 and 2 exchanged.

====== ===== ======== ========= ========= ========= ===================
device type  W (um)   drain     gate      source    gate x (um)
====== ===== ======== ========= ========= ========= ===================
MPO1   pfet  1.25     G1        drive1    VPWR      0.40-0.55
MNO1   nfet  0.50     G1        drive1    VGND      0.40-0.55
MPB1   pfet  0.42     drive1    filter1   VPWR      0.945-1.095
MNB1   nfet  0.42     drive1    filter1   VGND      0.945-1.095
MPF1   pfet  0.84     filter1   latch1    latch2    1.945-2.095
MNF1   nfet  0.42     filter1   latch1    VGND      1.945-2.095
MP1R   pfet  0.65     latch1    R1        VPWR      2.895-3.045
MN1R   nfet  0.65     latch1    R1        stack1    2.895-3.045
MP1X   pfet  0.65     latch1    latch2    VPWR      3.525-3.675
MN1X   nfet  0.65     stack1    latch2    VGND      3.525-3.675
====== ===== ======== ========= ========= ========= ===================

The cross-coupled devices of both halves stand next to each other at
the centre, so that the crossing is short and both latch nodes see the
same surroundings. In each NAND the request device is next to the
output and the cross-coupled device next to VGND, so that the device
whose gate carries the regeneration has its source on the rail. The
filters lie between the latch and the drivers, and the output devices
at the cell edges with their grant pins. Each half's PMOS row needs
three diffusion strips, because the filter PMOS's source is the other
half's latch output.

The two latch outputs must cross the centre line, and an exact mirror
of a crossing would join them. They cross on two met1 bars of the same
shape at y = 1.795 um and 2.165 um, both over the N-well, and the rest
of the cell is mirrored exactly. The extracted wiring capacitance of
latch1 is 2.657 fF against 2.556 fF for latch2, and filter1, filter2,
drive1 and drive2 match within 0.002 fF. The two bars also put 0.885 fF
between latch1 and latch2.

The filter PMOS (0.84 um) is twice as wide as the filter NMOS, so a
grant rises quickly once its latch output has fallen. With its source
on VPWR the same pair is a plain inverter of its latch output, which
passes a grant whenever that output dips below its threshold, also
while both latch outputs are still together near the balance point
(section 6).

4. Arbitration
==============

The mutual exclusion and unresolved grant rows are judged by a sweep of
the request skew at every corner, on the extracted netlist. Both
requests rise as 100 ps ramps and stay high for a 20 ns run, with 5 fF
on each grant. The skew starts at 1 ns with either request first and
halves, both signs at each level, until both signs give the same
winner. A bisection of 26 steps then narrows the bracket to 0.01 fs or
less at the balance point. mutual_exclusion takes the highest voltage
that both grants reach at the same time over every run, and
unresolved_grant the highest grant while the latch outputs differ by
less than 0.5 V. Each is bounded at 5% of the corner's VDD. A run
that has not resolved at 20 ns still counts in both figures. A release
is not part of either row (section 5).

The resolution time constant tau is the slope of the grant delay, from
the winning request's 50% point to its grant's 50% point, against the
natural logarithm of the skew's distance from the balance point, over
the runs from 1e-15 to 1e-13 s away from it. The window T0 is
2 exp(intercept / tau), so that a request pair whose grant takes longer
than t_s to settle occurs at a rate of T0 f1 f2 exp(-t_s / tau) for
request rates f1 and f2.

The figures are given in the table below, from ``signoff run
signoff/cells.toml`` in the CI run of commit 1457141.

=============== ========= ============ ======== ============ ============ =====
corner          both (%)  unresolved   tau (ps) T0 (fs)      balance (fs) runs
                          (%)
=============== ========= ============ ======== ============ ============ =====
tt_025C_1v80    0.0070    0.0089       61.0     3.84e6       783.5        50
ss_125C_1v60    0.0089    0.0110       93.8     4.88e6       1151.4       48
ff_n40C_1v95    0.0058    0.0075       37.7     8.08e6       625.8        50
ss_n40C_1v60    0.0048    0.0066       570.4    1.62e4       842.2        50
ff_125C_1v95    0.0366    0.0380       37.9     1.04e7       726.7        50
sf_n40C_1v60    0.0052    0.0063       302.4    3.28e4       723.7        50
fs_n40C_1v60    0.0049    0.0066       187.7    1.22e5       790.8        50
sf_125C_1v95    0.0122    0.0135       44.8     1.18e7       812.8        50
fs_125C_1v95    0.0271    0.0292       44.0     1.89e7       863.7        50
fs_125C_1v60    0.0233    0.0251       69.8     9.64e6       1051.3       48
=============== ========= ============ ======== ============ ============ =====

The balance point lies 0.6 to 1.2 ps from zero skew at every corner,
with R2 later. A tie therefore goes to R2 unless R1 leads by that much.
The bias comes from the layout: the crossing bars couple R1 and R2
unequally to latch1 (0.245 fF against 0.181 fF). At the balance point
both grants stay below 0.04% of VDD at every corner, so the filter
holds both grants low for as long as the latch stays balanced.

tau on the extracted netlist is about twice that of the schematic
(61.0 ps against 31.8 ps at tt_025C_1v80 in runs of the sweep bench
with ``signoff sim`` with and without --schematic), because the
schematic has no junction or wiring capacitance and the crossing bars
add 0.885 fF between the latch outputs. A second calculation from the
small-signal parameters at the metastable point,
benches/mutex_1_tau.sp run with --schematic at tt_025C_1v80, gives
26.4 ps against the schematic sweep's 31.8 ps. tests/mutex.test holds
the two within 35%. tau grows steeply at 1.60 V and -40 C, where the
balanced latch outputs lie close to the devices' threshold, so the
settling time that a design allows must be taken at its slowest
corner.

The mean time between failures is MTBF = exp(t_s / tau) / (T0 f1 f2).
The table below gives the settling time for an MTBF of ten years, and
the MTBF for a settling time of 5 ns, both with f1 = f2 = 10 MHz, from
the figures above.

=============== ======== ======================== ====================
corner          tau (ps) t_s for ten years (ns)   MTBF at t_s = 5 ns
=============== ======== ======================== ====================
tt_025C_1v80    61.0     1.98                     1.1e30 s
ss_125C_1v60    93.8     3.06                     2.9e17 s
ff_n40C_1v95    37.7     1.25                     5.8e51 s
ss_n40C_1v60    570.4    15.38                    4.0 s
ff_125C_1v95    37.9     1.27                     1.9e51 s
sf_n40C_1v60    302.4    8.36                     4.6e3 s
fs_n40C_1v60    187.7    5.44                     3.1e7 s
sf_125C_1v95    44.8     1.50                     2.6e42 s
fs_125C_1v95    44.0     1.50                     1.1e43 s
fs_125C_1v60    69.8     2.33                     1.3e25 s
=============== ======== ======================== ====================

5. Hand-over
============

When R1 falls while R2 waits, G1 falls and G2 rises in the same
move, through separate output stages. Their edges overlap, so both
grants are briefly high together at a level that grows with the load.
The overlap was measured by the review's deck
tests/cases/review_mutex_1/handover.sp on a schematic-level netlist
with the cell's devices, at every corner. Both grants reached at most
0.03 V with no load, 0.30 to 0.53 V with 5 fF, and 0.56 to 1.09 V with
50 fF, the last at fs_125C_1v95. The overlap is stated here and not
mended. An interlock on the other grant pin was considered and not
drawn, because a static gate cannot hold the rising grant under 5% of
VDD until a loaded falling grant has fallen that far. A design must not decode the
two grants together during a hand-over. The FIFO's arbiter gates each
grant with its own writer's request, which has already fallen by then.
The mutual exclusion row judges arbitration only, and the overlap stays
on the pending list as review finding RM1.

6. Filter fault
===============

The fault mutex_filter moves the sources of MPF1 and MPF2 to VPWR in
schematic and layout, so that each filter is a plain inverter of the
filter's own sizes. signoff's faults check plants it in a copy and
requires the mutual exclusion row to fail. In the CI run of commit
1457141 the faulty cell, extracted from the patched layout, gave both
grants together at 100% of VDD at every corner where its sweep had
finished when this was read (nine of ten), and the unresolved grant
figure at 100% to 102%, so both rows fail by a factor of 20. The bench
run directly on a schematic-level netlist with the fault at
ff_125C_1v95 showed the double grant in 42 of 74 runs, all within about
15 fs of the balance point, which is why the sweep must reach 0.01 fs.

7. Area
=======

The cell is 17 sites, 8.16 um by 3.33 um (27.17 um2). The kit has no
mutex. Built from the kit's sky130hs cells, a latch of two nand2_1 with
two buf_1 on the grants takes 22.38 um2 and has no filter, because a
filter needs a PMOS whose source is the other latch output. mutex_1 is
21% larger than that pair. The width is set by the PMOS row, where each
half needs three diffusion strips, the latch PMOS use two drain strips
so that the request contact can leave its column, and the request
contact needs 0.21 um of clearance to the cross-coupled gate.

8. Timing and energy
====================

The figures in the table below are table entries of the committed
Liberty at tt_025C_1v80, at an input slew of 0.059 ns, with the other
request low.

============================= ========== ========== ==========
arc                           load (fF)  delay (ps) slew (ps)
============================= ========== ========== ==========
R1 to G1 rise                 2.5        213.4      29.5
R1 to G1 rise                 9.0        243.5      69.5
R1 to G1 rise                 238.1      1249.0     1558.5
R1 to G1 fall                 2.5        263.2      34.8
R1 to G1 fall                 9.0        298.8      69.7
R1 to G1 fall                 238.1      1290.6     1369.0
R1 to G2 rise, hand-over      9.0        372.2      69.4
============================= ========== ========== ==========

The hand-over arc R1 to G2 rise, with R2 high, takes 538.7 ps at
ss_125C_1v60 and 279.4 ps at ff_n40C_1v95 at the same point. The
input capacitance is 2.79 fF on R1 and 2.78 fF on R2. A grant cycle
(R1 rising and falling with R2 low) draws 57.34 fJ of internal energy
at 9 fF, or 86.50 fJ with the load's CV2. Leakage is 1.87 nW with both
requests low and 1.01 nW with one grant held at tt_025C_1v80, and
30.92 nW and 18.36 nW at ss_125C_1v60.

Liberty gives both moves of a hand-over (G1 falling and G2 rising) the
whole move's internal energy, so a power tool that adds both arcs counts
64.6 fJ twice at tt_025C_1v80 and 9 fF.

The extracted cell is about 50% slower than its schematic (243.5 ps
against 162.3 ps for R1 to G1 rise at 9 fF), from the wiring and
junction capacitance of the latch outputs and their crossing.

9. Hold
=======

hold_mutex_1 holds one grant for 1 s at the five 125 C corners, with a
10 ms maximum step, in four copies: G1 alone, G1 with R2 waiting, and
their mirrors. The latch and the output stages are static, so the grant
and latch levels move by less than 0.03% of VDD (0.025% at worst, at ff_125C_1v95, in the same CI run).
