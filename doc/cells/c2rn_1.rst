..  ====================================================================
..  c2rn_1.rst    datasheet of the C-element with reset c2rn_1
..  ====================================================================

=========================================
c2rn_1 C-element with reset datasheet
=========================================

1. Function
===========

c2rn_1 is the C-element c2_1 with an active-low reset RN. A PMOS stack
and an NMOS stack drive the state node X, an output inverter drives Y
from X, and a weak inverter from Y keeps X. While RN is low a reset
PMOS holds X high, so Y is low whatever A and B are, and a reset NMOS
in series with the NMOS stack keeps the stack from fighting it. While
RN is high the cell is c2_1. The FIFO's stage controllers and the
writers' acknowledge C-elements are c2rn_1, so that a pipeline powers
up empty.

The function is given in the table below.

==== === === ==========
RN   A   B   Y next
==== === === ==========
0    x   x   0
1    0   0   0
1    1   1   1
1    0   1   Y (holds)
1    1   0   Y (holds)
==== === === ==========

RN rising while A and B are both high sets Y, so Liberty has an arc
from RN to Y on each edge. The fall is taken at the slowest of the
three states with Y high, and the rise has the when A&B.

2. Pins
=======

The pins are listed in the order of the schematic's .subckt line.

====== ========= ======= ==========================================
pin    direction layer   place
====== ========= ======= ==========================================
A      input     li1     track 7 (x = 3.60 um), y 0.69 to 1.505 um
B      input     li1     track 8 (x = 4.08 um), y 0.35 to 1.93 um
RN     input     li1     track 9 (x = 4.56 um), y 0.90 to 1.93 um
Y      output    li1     track 0 (x = 0.24 um), y 0.27 to 3.06 um
VPWR   power     met1    top rail, 0.48 um wide
VGND   ground    met1    bottom rail, 0.48 um wide
====== ========= ======= ==========================================

A and RN each reach their track at two met1 track crossings (A at
y = 0.925 and 1.295 um, RN at 1.295 and 1.665 um), and B at four.

3. Devices
==========

c2rn_1 holds the devices of c2_1 with the same sizes and keepers, and
two reset devices. MPR pulls X high while RN is low. It must win
against the NMOS keeper chain at sf_n40C_1v60, where that keeper is
strongest against PMOS devices. At that corner a schematic-level
transient with A and B high gave no reset at all with MPR at the
least width of its bin (0.42 um), 715 ps from RN's fall to Y at half
VDD at 0.55 um, and 260 ps at 0.92 um, the P strip's height, which is
the width drawn. MNR lies at the VGND end of the NMOS stack, in series
with MNA and MNB, and cuts the stack during reset. It has the stack's
width, 0.83 um.

Only nfet_01v8 and pfet_01v8 are used. The kit's sky130hs cells use
nfet_01v8_lvt, which this library does not.

The N row runs Y, MNO, VGND, MNK7 to MNK1, X, MNA, MNB, MNR, VGND. The
P row runs Y, MPO, VPWR, MPK2, MPK1, X, MPA1, MPB1, VPWR, MPB2, MPA2,
X, MPA3, MPB3, VPWR, MPR, X. The output inverter and the keepers are
placed at the left edge, and the stack and the reset devices at the
right, so that the output, the first two keeper columns and the A, B
and RN gates run straight through both rows. Y is the left-hand edge
strip of both rows, because no second device on its net shares it. In
the P row the keeper, the three fingers and MPR are five paths from X
to VPWR in one strip, so one X strip must be an edge strip. It is
MPR's, at the right-hand edge. The other two P row X strips are inner
strips, between MPK1 and MPA1 and between MPA2 and MPA3, and the N
row's X strip lies between MNK1 and MNA. The folding follows the
notes' folding rule (the notes, section 4), as in c2_1.

The devices are listed in the table below, with the x extent of each
gate.

=============== ===== ============ ========================= ===============================================
device          type  W/L (um)     gate x (um), row          reason for its place
=============== ===== ============ ========================= ===============================================
MNO             nfet  0.50 / 0.15  0.40-0.55, N              output column, drain on the Y edge strip, source
                                                             on the VGND strip shared with the keeper
MNK7, MNK6      nfet  0.42 / 0.15  0.945-1.095, 1.305-1.455, keeper chain from the shared VGND strip; full
                                   N                         height Y columns, shared with MPK2 and MPK1,
                                                             0.055 um right of their place so that the X
                                                             contact on the output column clears them
MNK5 to MNK1    nfet  0.42 / 0.15  1.665 to 3.255, N         rest of the chain, joined by a poly run on top;
                                                             MNK1's drain on the X strip
MNA             nfet  0.83 / 0.15  3.595-3.745, N            A column, drain on the X strip
MNB             nfet  0.83 / 0.15  3.955-4.105, N            B column
MNR             nfet  0.83 / 0.15  4.435-4.585, N            RN column at the VGND end of the stack, source
                                                             on the edge VGND strip; 0.12 um right of its
                                                             place to clear the B contact
MPO             pfet  1.25 / 0.15  0.40-0.55, P              output column, drain on the Y edge strip, source
                                                             on the VPWR strip shared with the keeper
MPK2, MPK1      pfet  0.42 / 0.15  0.945-1.095, 1.305-1.455, keeper chain from the shared VPWR strip to the
                                   P                         first X strip, on the Y columns; the keeper's Y
                                                             contact lies between them
MPA1, MPB1      pfet  0.92 / 0.15  1.795-1.945, 2.155-2.305, first finger, from the first X strip to the
                                   P                         middle VPWR strip
MPB2, MPA2      pfet  0.92 / 0.15  2.80-2.95, 3.16-3.31, P   second finger, shares the middle VPWR strip,
                                                             which takes the row's slack
MPA3, MPB3      pfet  0.92 / 0.15  3.595-3.745, 3.955-4.105, third finger, shares the second X strip; on the
                                   P                         A and B columns
MPR             pfet  0.92 / 0.15  4.435-4.585, P            RN column, source on the last VPWR strip, drain
                                                             on the X edge strip
=============== ===== ============ ========================= ===============================================

The inner fingers stop in the middle of the cell. A poly run under
them joins MPA1 and MPA2 to the A column, and a poly pad between MPB1
and MPB2 takes a contact whose li run reaches the B column. A takes
its contact on the left of its column, B and RN on the right of
theirs. Y reaches the keeper gates through a contact on a poly pad
that joins the two full keeper columns below the P row. X is wired on
li. The N row's X strip runs left over the keeper chain to the output
column's X contact and the first P row X strip, and a run under the P
row joins the three P row X strips.

4. Keeper and reset
===================

The keepers are c2_1's, sized by the keeper study, and the rows of
c2_1 hold for c2rn_1 with RN high. MNR in series weakens the NMOS stack
against the PMOS keeper, which raises keeper_ratio_p from c2_1's 0.255
to 0.371 at fs_125C_1v60, against the mark of 0.542. The PMOS stack is
c2_1's, so keeper_ratio_n is unchanged.

The reset row reads Y 5 ns after RN falls through VDD/2 and keeps the
largest Y from then on, while the inputs step through each of the
twelve changes between the four input pairs. It starts from Y high
with A and B at 11, 10 and 01, and from Y low with 00, 01 and 10, each
with 2.5 fF and 238.1 fF on Y, the lightest and heaviest loads of the
Liberty tables. The slowest reset is from Y high at the heavy load.
RN must therefore stay low for at least 5 ns, which is the reset pulse
width that the library states.

The rows are given in the table below, from ``signoff run
signoff/cells.toml`` on the extracted netlist, in the CI run of commit
9b4e3d1. Each row holds at every corner that it names.

============================= ==================== ========= ===================
row                           worst figure         limit     corner
============================= ==================== ========= ===================
keeper_ratio_n_c2rn_1         0.362                0.397     sf_n40C_1v60
keeper_ratio_p_c2rn_1         0.371                0.542     fs_125C_1v60
flip_c2rn_1                   1.342                1.5       sf_n40C_1v60, worst
hold_c2rn_1                   0.55% of VDD         10%       ff_125C_1v95, worst
reset_c2rn_1                  2.95% of VDD         10%       ss_125C_1v60, worst
keeper_current_n_c2rn_1       13.95 uA             2.0 uA    ss_125C_1v60, least
keeper_current_p_c2rn_1       12.03 uA             2.0 uA    sf_n40C_1v60, least
============================= ==================== ========= ===================

The slowest reset in the same run took 3.93 ns from RN's fall through
VDD/2 to Y under 10% of VDD, from Y high with the heavy load at
ss_125C_1v60, inside the stated 5 ns. With the light load the slowest
took 0.38 ns, at sf_n40C_1v60.

The flip row also takes RN released last, with A and B already high,
because that rise of Y fights the PMOS keeper through the three-device
NMOS stack. Its slowdown is largest at fs_125C_1v60, 1.237 in the same
run, below the row's worst flip.

The fault reset_opened lifts MPR's drain off X in schematic and
layout. signoff's faults check plants it in a copy and requires the
reset row to fail. tests/reset.test runs the reset deck on a
schematic-level netlist at sf_n40C_1v60 with MPR at 0.42 um, where Y
stays high, and at 0.485 um and 0.487 um, just past and just inside
the row's limit.

5. Reset pulse and release
==========================

RN must stay low for the stated 5 ns. A shorter pulse can leave the
cell as it was, because the keeper pulls X back once RN rises. With Y
held high by A high and B low and 9 fF on Y, a 160 ps pulse left Y
high at tt and 300 ps left it high at sf_n40C_1v60, and with 238.1 fF
at sf_n40C_1v60 a 900 ps pulse left Y high and 1000 ps reset it
(tests/cases/review_c2rn_1/rn_pulse.sp and rn_pulse_long.sp, run by
benches/run.sh).

RN rising while A and B are steady is safe. Y stays low, or rises
through the RN to Y arc when A and B are both high. RN rising while A
or B falls is a race between setting Y through the stack and holding
it low, and either level or a runt can result. With A and B high, 9 fF
on Y and A falling after RN crosses VDD/2, Y stayed low for A falling
within 128.5 ps at tt, 110 ps at sf_n40C_1v60 and 200 ps at
ss_125C_1v60, and rose for A falling later, with runts of up to 50% of
VDD at the boundary (tests/cases/review_c2rn_1/rn_release_race.sp and
rn_release_balance.sp). A design must raise RN while A and B are
steady, as the block does, where reset_n rises while every request
is low.

The Liberty gives neither a recovery or removal time nor a minimum
pulse width for RN, because signoff's Liberty check asks for none for
this cell, so static timing checks neither the pulse nor the release.
The Verilog model does not show either hazard. It resets Y at once for
any RN pulse, and after a release it follows the inputs with no
unknown, so a user's simulation can show a reset or a token that the
cell does not make. A pulse width could not be stated in Liberty
honestly in any case, because the reset time grows with the load on Y
(from 0.38 ns at 2.5 fF to 3.93 ns at 238.1 fF, the slowest corners of
the run in section 4) and Liberty's pulse width does not depend on the
output load.

6. Area
=======

The cell is eleven sites, 5.28 um by 3.33 um (17.58 um2), 10% larger
than c2_1 and 37% larger than the kit's sky130hs maj3_1 (12.79 um2).
The kit has no C-element with reset. Built from the kit, one needs
maj3_1 and a gate such as and2_1 (7.99 um2) in the loop, 20.78 um2 in
all, so c2rn_1 is 15% smaller than that pair.

The N row sets the width. Its Y contact, output gate, VGND strip,
seven series keeper gates, X strip, three stack gates and VGND strip
take 4.675 um at the drawing's pitches, and with half the diffusion
spacing to the cell edge 4.81 um, more than ten sites (4.80 um). The
two pushes in that row, 0.055 um for the output's X contact and
0.12 um for the B contact, take it to 4.985 um.

7. Timing and energy
====================

The figures are read from the committed Liberty, tt_025C_1v80, and
from the kit's sky130hs Liberty at the same corner, by
``tclsh char/compare.tcl`` at the kit's reference point (an input slew
of 0.059 ns and a load of 0.009 pF), in the same way as for c2_1. RN is
held high. maj3_1 has no reset, so it is the kit's C-element without
the second gate that a reset would add.

.. include:: c2rn_1_timing.rst

The RN arcs at the same point are table entries of the committed
Liberty, given in the table below.

=================== ========== ===============
arc                 delay (ps) transition (ps)
=================== ========== ===============
RN to Y fall        236.8      113.7
RN to Y rise, A&B   187.1      117.9
=================== ========== ===============

c2rn_1 rises 14% later than c2_1 (190.9 ps against 167.3 ps), because
its NMOS stack holds three devices in series, and falls 4% sooner
(187.9 ps against 194.7 ps). Against maj3_1 as users build a
C-element from it, c2rn_1 rises 12% later (190.9 ps against 170.1 ps)
and falls 16% sooner (187.9 ps against 224.2 ps), and draws 104.00 fJ
against 108.40 fJ over a cycle.
