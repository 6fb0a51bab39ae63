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
A      input     li1     track 6 (x = 3.12 um), y 1.76 to 2.86 um
B      input     li1     track 7 (x = 3.60 um), y 1.42 to 2.86 um
Y      output    li1     track 9 (x = 4.56 um), y 0.27 to 3.06 um
VPWR   power     met1    top rail, 0.48 um wide
VGND   ground    met1    bottom rail, 0.48 um wide
====== ========= ======= ==========================================

3. Devices
==========

The PMOS stack is folded into three fingers. Each finger is a series
pair of a B device and an A device with an uncontacted middle node of
its own (pm1, pm2, pm3), so the schematic draws three chains. Both
keepers are chains of minimum-length devices from X to their rails,
gated by Y: seven NMOS devices and two PMOS devices. Every device has
one finger.

The N row runs VGND, MNK7 to MNK1, X, MNA, MNB, VGND, MNO, Y. The P row
runs VPWR, MPK2, MPK1, X, MPA1, MPB1, VPWR, MPB2, MPA2, X, MPA3, MPB3,
VPWR, MPO, Y. Each keeper chain starts on a rail contact of its own at
the left edge and ends on an X strip that it shares with a stack. X is
on inner strips only: the N row's X strip between MNK1 and MNA, and the
two P row X strips between MPK1 and MPA1 and between MPA2 and MPA3. Y is
the right-hand edge strip of both rows, because no second device on its
net shares it. The folding follows the notes' folding rule (the notes,
section 4) with three fingers, and the finger pairs put both X strips
inside the row.

The devices are listed in the table below, with the x extent of each
gate.

=============== ===== ============ ========================= ===============================================
device          type  W/L (um)     gate x (um), row          reason for its place
=============== ===== ============ ========================= ===============================================
MNK7, MNK6      nfet  0.42 / 0.15  0.40-0.55, 0.76-0.91, N   keeper chain from its own VGND contact; full
                                                             height Y columns, shared with MPK2 and MPK1
MNK5 to MNK1    nfet  0.42 / 0.15  1.12 to 2.71, N           rest of the chain, joined by a poly run on top;
                                                             MNK1's drain on the X strip
MNA             nfet  0.83 / 0.15  3.05-3.20, N              A column, drain on the X strip
MNB             nfet  0.83 / 0.15  3.41-3.56, N              B column, source on the VGND strip
MNO             nfet  0.50 / 0.15  4.09-4.24, N              X column, shares that VGND strip
MPK2, MPK1      pfet  0.42 / 0.15  0.40-0.55, 0.76-0.91, P   keeper chain from its own VPWR contact to the
                                                             first X strip, on the Y columns
MPA1, MPB1      pfet  0.92 / 0.15  1.30-1.45, 1.66-1.81, P   first finger, above the N keeper
MPB2, MPA2      pfet  0.92 / 0.15  2.09-2.24, 2.45-2.60, P   second finger, shares MPB1's VPWR strip
MPA3, MPB3      pfet  0.92 / 0.15  3.05-3.20, 3.41-3.56, P   third finger, on the A and B columns
MPO             pfet  1.25 / 0.15  4.09-4.24, P              X column, drain on Y
=============== ===== ============ ========================= ===============================================

The inner PMOS fingers stop in the middle of the cell. A poly run joins
MPA1 and MPA2 to the A column, and a poly pad between MPB1 and MPB2
takes a contact whose li run reaches the B column. The output inverter
has the sizes of inv_1, so c2_1 drives like inv_1.

4. Keeper
=========

The keeper is sized by the keeper study (the c2_1 keeper sizing study).
Both keepers are inverters from Y that fight the stacks, and each
direction of the fight is judged by its own ratio row at the corner
that binds it. The study found that no keeper meets the flip limit at
sf_n40C_1v60 against a one-finger PMOS stack, so the stack is folded
and the keepers are series chains, whose small drain on X adds less
capacitance to the fight than a long-channel device.

Two sizes differ from the study's recommendation. The study gave the
PMOS fingers 0.84 um and the NMOS stack 0.74 um, and netlisted the
folded stack as one pair of three-finger devices with a shared middle
node, which gave ratio_n 0.381 at sf_n40C_1v60. Drawn as three separate
chains, as the cell is, the same sizes give 0.3969 on both the
schematic and the extracted netlist, at the mark of 0.397. The PMOS
fingers were therefore widened to 0.92 um, the widest that keeps the A
contact 0.235 um from the P diffusion. The NMOS stack was then widened
to 0.83 um, the widest that keeps the X strip 0.075 um from the A poly
run, which took the rise at the reference point from 176.9 ps to
167.3 ps.

The rows are given in the table below, from ``signoff run
signoff/cells.toml --only spec`` on the extracted netlist. Each row
holds at every corner that it names.

============================= ==================== ========= ===================
row                           worst figure         limit     corner
============================= ==================== ========= ===================
keeper_ratio_n_c2_1           0.362                0.397     sf_n40C_1v60
keeper_ratio_p_c2_1           0.255                0.542     fs_125C_1v60
flip_c2_1                     1.340                1.5       sf_n40C_1v60, worst
hold_c2_1                     0.41% of VDD         10%       ff_125C_1v95, worst
keeper_current_n_c2_1         13.95 uA             2.0 uA    ss_125C_1v60, least
keeper_current_p_c2_1         12.03 uA             2.0 uA    sf_n40C_1v60, least
============================= ==================== ========= ===================

The keeper current rows give each keeper a floor of four times the
cell's largest standby current (0.51 uA at ff_125C_1v95), because a
PMOS keeper that is cut or turned off passes both ratio rows and, with
the folded stack's leakage holding X high at 125 C, the hold row too.

The faults keeper_widened_ratio and keeper_widened_flip make the NMOS
keeper about twice its mark strong (ratio_n 0.787), keeper_opened lifts
both keeper chains off their rails, and keeper_p_opened lifts the PMOS
chain alone. signoff's faults check plants each in a copy and requires
the ratio, flip, hold and PMOS keeper current rows to fail.

The flip reference lifts each keeper's drain together with its share of
the X strip it shares with a stack, so the reference's X carries a
little less junction capacitance than the cell's. Kept on X, that share
gives 1.311 at sf_n40C_1v60 against the row's 1.340, so the row's figure
errs on the slow side.

5. Area
=======

The cell is ten sites, 4.80 um by 3.33 um (15.98 um2). The C-element
that users build from the kit today is sky130hs's maj3_1, 12.79 um2, so
c2_1 is 25% larger. The N row sets the width: its VGND contact, seven
series keeper gates, the X strip, the stack, the shared VGND strip, the
output gate and the Y strip take 4.39 um at the drawing's pitches, more
than nine sites (4.32 um). The goal of six sites (9.59 um2) stands as an
open row of the pending list, with that reason.

6. Timing and energy
====================

The C-element that users build from the kit today is maj3_1 with its
output X fed back to B or to C, so that X follows the two remaining
inputs when they agree. X then carries the fed-back pin as well as the
load, 4.87 fF for B or 5.39 fF for C in the kit's Liberty.

The figures are read from the committed Liberty, tt_025C_1v80, made by
``make views`` for the final keeper (the commit that adds it), and from the kit's sky130hs Liberty at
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

c2_1 is 2% faster than maj3_1 on the rise (167.3 ps against 170.1 ps)
and 13% faster on the fall (194.7 ps against 224.2 ps), so it meets the
aim of being no slower than maj3_1 as users build it on either edge.
Over a cycle it draws 107.59 fJ against 108.40 fJ for maj3_1, with 9 fF
on Y and 9 fF plus the fed-back pin on X. The charge of the input pins
comes from their drivers and is not in these sums. The folded PMOS
stack makes the input pins of c2_1 the larger ones (5.79 fF for A and
5.86 fF for B in the committed Liberty, against 5.35 fF for A and
4.87 fF or 5.39 fF for the other input of maj3_1). The provisional
keeper gave 165.2 ps and 270.7 ps, so the final keeper gives up 2.1 ps
on the rise for 76.0 ps on the fall.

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
our Liberty, so c2_1's own delays are table entries, 167.29 ps and
194.74 ps, which the test also checks, together with c2_1's cycle energy
summed from the table entries. The choice of wiring and arc, the
fed-back pin's load and the cycle sum of maj3_1 are checked against
figures worked out for a small stub Liberty, with the pin capacitances
given in both orders.
