..  ====================================================================
..  c2_1.rst    datasheet of the C-element c2_1
..  ====================================================================

==============================
c2_1 C-element datasheet
==============================

1. Function
===========

c2_1 is a static two-input Muller C-element with weak feedback. A PMOS
stack and an NMOS stack drive the state node X, an output inverter drives
Y from X, and a weak inverter from Y keeps X. Y rises when A and B are
both high, falls when both are low, and holds otherwise.

The function is given in the table below. At power-up with A and B
unequal the state is not defined, so a cell that must start at 0 is
c2rn_1.

=== === ==========
A   B   Y next
=== === ==========
0   0   0
1   1   1
0   1   Y (holds)
1   0   Y (holds)
=== === ==========

2. Pins
=======

The pins are listed in the order of the schematic's .subckt line.

====== ========= ======= ==========================================
pin    direction layer   place
====== ========= ======= ==========================================
A      input     li1     track 1 (x = 0.72 um), y 1.21 to 1.75 um
B      input     li1     track 0 (x = 0.24 um), y 1.21 to 1.75 um
Y      output    li1     track 8 (x = 4.08 um), y 0.27 to 3.075 um
VPWR   power     met1    top rail, 0.48 um wide
VGND   ground    met1    bottom rail, 0.48 um wide
====== ========= ======= ==========================================

3. Devices
==========

Every device has one finger. The N row is one diffusion strip in the
order VGND, B, A, X, keeper, VGND, output inverter, Y, so X is an inner
strip shared by the stack and the keeper. The PMOS keeper is short, so
the P row is split after the stack and the keeper sits on a second strip
beside the output inverter. The first P strip runs VPWR, B, A, X and the
second X, keeper, VPWR, output inverter, Y, so in the P row X is on two
edge strips, the right-hand end of the first and the left-hand end of
the second, joined in li1. Y is the right-hand edge strip of both rows,
because no second device on its net shares it.

The devices are listed in the table below, with the x extent of each
gate.

====== ===== ============ ================= ===============================================
device type  W/L (um)     gate x (um), row  reason for its place
====== ===== ============ ================= ===============================================
MNB    nfet  0.74 / 0.15  0.40-0.55, N      next to the VGND contact at the left edge
MNA    nfet  0.74 / 0.15  0.76-0.91, N      in series with MNB, drain on the shared X strip
MNK    nfet  0.42 / 2.00  1.41-3.41, N      between X and the second VGND contact
MNO    nfet  0.50 / 0.15  3.75-3.90, N      shares that VGND contact, drain on Y
MPB    pfet  1.25 / 0.15  0.40-0.55, P      same poly as MNB
MPA    pfet  1.25 / 0.15  0.76-0.91, P      same poly as MNA, drain on X
MPK    pfet  0.42 / 0.20  3.00-3.20, P      its poly runs down to MNK's gate, both on Y
MPO    pfet  1.25 / 0.15  3.75-3.90, P      same poly as MNO
====== ===== ============ ================= ===============================================

The output inverter has the sizes of inv_1, so c2_1 drives like inv_1.

4. Keeper
=========

The keeper is provisional. It is sized by the notes' quarter rule (the
notes, section 10), with strength taken as the drain current at the
fight, the state node at VDD/2. The keeper study sets the final size.

The two series PMOS devices of the stack are weak in this kit, so the
NMOS keeper that fights them needs a length of 2 um at the least width
of a model bin (0.42 um) to come near a quarter. The PMOS keeper is
short.

The ratios are given in the table below, from
``benches/run.sh benches/c2_1_keeper_ratio.sp`` on the schematic netlist,
at tt and, as a second run, at sf, -40 C, 1.60 V, where the PMOS stack
is weakest against the NMOS keeper.

================================== ========================= ==========================
fight                              tt, 25 C, 1.80 V          sf, -40 C, 1.60 V
================================== ========================= ==========================
NMOS keeper against PMOS stack     25.5 / 89.9 uA = 0.284    26.8 / 42.7 uA = 0.629
PMOS keeper against NMOS stack     46.5 / 187.0 uA = 0.249   19.5 / 179.9 uA = 0.109
================================== ========================= ==========================

The NMOS keeper is a little over a quarter at tt. In the CI run on a
clean clone of commit 982e567, signoff's check logic drove c2_1's
extracted netlist through its input steps at all ten corners, sf,
-40 C, 1.60 V among them, and the cell followed its Verilog model at
each, and its Liberty at the three Liberty corners.

5. Area
=======

The cell is nine sites, 4.32 um by 3.33 um (14.39 um2). The C-element
that users build from the kit today is sky130hs's maj3_1, 12.79 um2, so
c2_1 is 12% larger. The goal of six sites (9.59 um2) is not met, because
the NMOS keeper alone takes 2 um of the row. The goal stands as an open
row of the pending list until the keeper study has set the keeper.

6. Timing and energy
====================

The C-element that users build from the kit today is maj3_1 with its
output X fed back to B or to C, so that X follows the two remaining
inputs when they agree. X then carries the fed-back pin as well as the
load, 4.87 fF for B or 5.39 fF for C in the kit's Liberty.

The figures are read from the committed Liberty, tt_025C_1v80, made by
``make libs`` at commit 4fae3ca, and from the kit's sky130hs Liberty at
the same corner. ``tclsh char/compare.tcl`` interpolates both at the
kit's reference point, an input slew of 0.059 ns and a load of 0.009 pF,
adds the fed-back pin to the load of maj3_1, and writes the table below.

Each edge is given at the slowest arc from an input that users drive. For
maj3_1 both wirings are tried, each with its own fed-back pin on X, and
the arcs of the fed-back pin itself are left out, because that pin only
follows X. The slowest maj3_1 rise is C to X and the slowest fall A to
X, both with B fed back. The cycle energy is the supply energy of one
cycle in which both inputs rise and then fall, with the C V^2 of the
cell's own output load counted once.

.. include:: c2_1_timing.rst

c2_1 is 3% faster than maj3_1 on the rise (165.2 ps against 170.1 ps)
and 21% slower on the fall (270.7 ps against 224.2 ps). Over a cycle it
draws 103.48 fJ against 108.40 fJ for maj3_1, with 9 fF on Y and 9 fF
plus the fed-back pin on X. The charge of the input pins comes from
their drivers and is not in these sums, and the input pins of c2_1 are
the smaller ones (3.05 fF for A and 2.88 fF for B in the committed
Liberty, against 5.35 fF for A and 4.87 fF or 5.39 fF for the other
input of maj3_1). The Y fall of c2_1 is the PMOS stack lifting X
against the NMOS keeper, the weaker side of the fight, which is where
the keeper study has most to gain.

Note that the two cells are not built from the same devices. Every NMOS
gate of the kit's maj3_1 lies under the lvtn layer in the kit's GDS, so
it is an nfet_01v8_lvt, while this library uses nfet_01v8 only. At the
same width, an NMOS device of this library therefore pulls down more
slowly than the kit's.

The kit's delays were also worked out from the nearest grid points of
its tables, by a bilinear interpolation written into
``tests/compare.test``, which gives 170.09 ps rise and 224.25 ps fall for
maj3_1 with B fed back (13.87 fF on X). The test holds the script's
figures to these within 0.5 ps. The reference point lies on the grid of
our Liberty, so c2_1's own delays are table entries, 165.22 ps and
270.67 ps, which the test also checks, together with c2_1's cycle energy
summed from the table entries. The choice of wiring and arc, the
fed-back pin's load and the cycle sum of maj3_1 are checked against
figures worked out for a small stub Liberty, with the pin capacitances
given in both orders.
