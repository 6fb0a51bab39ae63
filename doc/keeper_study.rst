..  ====================================================================
..  keeper_study.rst    keeper sizing study of c2_1
..  ====================================================================

==============================
c2_1 keeper sizing study
==============================

1. Design question
==================

The state node X of c2_1 is kept by a weak inverter from Y (MPK, MNK)
that fights the PMOS stack (MPB, MPA) when X rises and the NMOS stack
(MNA, MNB) when X falls. A keeper that is too strong slows the flip or
stops it, and one that is too weak lets X droop and leaves it open to
noise. The drawn keeper (MNK 0.42/2.0, MPK 0.42/0.20) is provisional.
This study sets the limit that every keeper must meet, checks the two
rules of thumb against it, finds the largest keeper-to-stack ratio of
each direction that meets it, and compares keeper constructions for
the redrawn c2_1.

2. Definitions
==============

Every figure is taken on the schematic netlist of c2_1 with its
provisional keeper, kept as benches/c2_1_provisional.spice so that
the study can be run again after the cell is redrawn. The driver turns
the keeper and stack sizes into subckt parameters. The definitions are those of the keeper signoff bench,
which applies them to the extracted netlist.

================ ======================================================================
figure           definition
================ ======================================================================
ratio_n          drain current of the NMOS keeper over that of the PMOS stack, X held
                 at VDD/2 by a source, A = B = 0, Y held at VDD
ratio_p          drain current of the PMOS keeper over that of the NMOS stack, X at
                 VDD/2, A = B = VDD, Y held at 0
flip slowdown    input-to-Y delay (50% to 50%) of a flip against the keeper over the
                 same delay with the keeper drains moved to their own sources (gates
                 left on Y); a 60 ps ramp (20% to 80%) on the switching input, the side
                 input settled 1 ns before, 5 fF on Y; the larger over both edges and
                 over A and B as the switching input
limit            flip slowdown at most 1.5 at every point
hold droop       distance of X from its rail after 1 s at 125 C, A and B unequal (both
                 vectors), both states, maximum time step 10 ms, in percent of VDD;
                 the row's limit is 10%
noise margin     with A and B unequal (both stacks off), X driven by a DC source: the
                 trip point of the keeper loop (where the current that the loop draws
                 from the source changes sign) measured from the nearer rail, in percent
                 of VDD, and the largest current that the keeper sinks or sources on
                 each side before the trip point (held current, the smaller side)
================ ======================================================================

Each direction of the fight is named after its keeper. The NMOS keeper
fights the PMOS stack on the Y fall (X rises), and the PMOS keeper
fights the NMOS stack on the Y rise (X falls). A flip against the keeper
that has not crossed 50% of VDD 3.5 ns after the input counts as no
flip, an infinite slowdown.

3. Runs
=======

The study is run by ``make study``, which calls the driver
benches/study/study.tcl. The driver cuts every keeper variant from the
schematic netlist, turning each device's W, L and finger count into a
subckt parameter, and a series keeper into a chain of devices from X to
its rail. Every edit must match exactly one line of the netlist. The
lifted variant of each keeper has its drains on VGND and VPWR.

The twenty points are the five process sections of the kit's combined
models (tt, ss, ff, sf, fs) at -40 C and 125 C and at 1.60 V and 1.95 V.
Note that in this kit sf has the fast NMOS and the slow PMOS, and fs the
reverse. Each point has a static deck (ratios, noise margin and, at
125 C, the 1 s hold) and five flip decks of six keepers each, because a
single transient over every keeper runs many times longer than the same
flips in smaller decks. Every deck is one ngspice process with one
thread in its own folder under build/study/, JOBS at a time. A run
fails on an ngspice error line, a size outside the model bins or a
missing last line, and the tables fail on a missing or garbled figure.
A point at tt, 25 C, 1.80 V is run as well, outside the twenty, because
the rules of thumb are sized there.

Every figure below is from one run, ``JOBS=3 make study`` at commit
f4b7422, which took 16 min 3 s with three parallel jobs and wrote the
tables to build/study/report.txt. The energies are of the schematic
netlist and are not scaled.

4. Binding corners
==================

The corner that binds a direction is the point where the drawn keeper's
ratio of that direction is the largest. The NMOS keeper against the PMOS
stack binds at sf_n40C_1v60 (ratio_n 0.629), where the PMOS stack is
slow, the NMOS keeper fast and the supply low. The PMOS keeper against
the NMOS stack binds at fs_125C_1v60 (ratio_p 0.450). Both corners are
rows of the library's corner table. The worst Y-fall slowdown of every
keeper stepped lies at sf_n40C_1v60 as well, and the worst Y-rise
slowdown at fs_125C_1v60 or fs_125C_1v95.

The drawn keeper's figures at every point are given in the table below
(``make study``, report in build/study/report.txt). Droop is taken at
the 125 C points only.

============ ======= ======= ================ ================ ======= ======== =======
point        ratio_n ratio_p slowdown, Y rise slowdown, Y fall droop % margin % held uA
============ ======= ======= ================ ================ ======= ======== =======
tt_025C_1v80 0.284   0.249   1.143            1.424            -       49.7     23.0
tt_n40C_1v60 0.446   0.181   1.108            1.687            -       48.0     23.1
tt_n40C_1v95 0.398   0.209   1.121            1.523            -       47.6     37.1
tt_125C_1v60 0.188   0.327   1.185            1.342            0.05    46.4     12.6
tt_125C_1v95 0.185   0.325   1.187            1.326            0.06    48.1     18.7
ss_n40C_1v60 0.448   0.179   1.108            1.723            -       47.7     19.6
ss_n40C_1v95 0.379   0.209   1.123            1.524            -       47.7     31.9
ss_125C_1v60 0.180   0.324   1.189            1.343            0.01    46.2     10.7
ss_125C_1v95 0.174   0.323   1.192            1.316            0.01    47.7     15.9
ff_n40C_1v60 0.453   0.184   1.097            1.659            -       48.7     26.8
ff_n40C_1v95 0.426   0.210   1.115            1.541            -       47.5     42.1
ff_125C_1v60 0.198   0.326   1.176            1.344            0.23    46.6     14.4
ff_125C_1v95 0.198   0.323   1.181            1.342            0.29    48.8     21.0
sf_n40C_1v60 0.629   0.109   1.076            2.126            -       42.3     19.2
sf_n40C_1v95 0.510   0.146   1.093            1.678            -       43.0     37.0
sf_125C_1v60 0.232   0.230   1.144            1.409            0.01    48.2     12.6
sf_125C_1v95 0.219   0.247   1.152            1.376            0.02    47.5     18.4
fs_n40C_1v60 0.330   0.282   1.146            1.504            -       46.3     21.9
fs_n40C_1v95 0.318   0.286   1.154            1.430            -       47.8     36.4
fs_125C_1v60 0.156   0.450   1.239            1.292            0.16    40.9     12.3
fs_125C_1v95 0.159   0.417   1.236            1.284            0.17    43.7     18.6
============ ======= ======= ================ ================ ======= ======== =======

The drawn keeper fails the limit on the Y fall at nine points, worst
2.126 at sf_n40C_1v60. The Y rise passes everywhere, worst 1.239 at
fs_125C_1v60. Its hold droop is at most 0.29% of VDD (ff_125C_1v95),
far inside the 10% row, and its noise margin is at least 40.9% of VDD.

5. Rules of thumb
=================

Each rule is sized at tt, 25 C, 1.80 V with long-channel keepers of the
least width of a model bin (0.42 um). The driver steps the length over
a geometric grid (44 lengths from 0.15 um, ratio 1.12) in one ngspice
run and interpolates the length of the rule's ratio in log-log. The
quarter rule (the notes, section 10, "Optimisation of dynamic
circuits") gives MNK 0.42/2.29 and MPK 0.42/0.20, and the tenth rule
(the formula sheet, "domino gate (keeper ratio)") gives MNK 0.42/5.97
and MPK 0.42/0.58. Their ratios at tt, 25 C, 1.80 V in the sweep are
0.250 and 0.249 (quarter), and 0.100 and 0.100 (tenth).

Neither rule holds in SKY130. The table below gives each rule's worst
figures over the twenty points.

========= ============================= ============================= ======= ========== ========
rule      worst slowdown, Y fall        worst slowdown, Y rise        droop % margin %   held uA
========= ============================= ============================= ======= ========== ========
drawn     2.126 at sf_n40C_1v60         1.239 at fs_125C_1v60         0.29    40.9       10.7
quarter   2.006 at sf_n40C_1v60         1.239 at fs_125C_1v60         0.33    40.9       9.6
tenth     1.960 at sf_n40C_1v60         1.122 at fs_125C_1v60         0.82    40.3       3.9
========= ============================= ============================= ======= ========== ========

The quarter rule fails at eight points and the tenth rule at eleven, all of them the -40 C points and, for
the tenth rule, sf at 125 C too.
The tenth rule fails even at tt, 25 C, 1.80 V (1.541), where the quarter
rule passes (1.423). The reason is the keeper's own capacitance on X. A
long NMOS keeper is on while X rises and Y falls, so its channel couples
the two nodes that swing against each other, and that coupling grows with
the length that makes the keeper weak. On the schematic netlist X carries
only gates and this coupling, so the effect is large. In the long-channel
step below, the Y-fall slowdown at sf_n40C_1v60 falls from 3.771 at
1.30 um to 1.885 at 4.00 um and rises again to 1.975 at 6.30 um.

6. Marks
========

The keeper is stepped in four families with a fixed count of steps each.
Each step sets both keepers, and each direction is judged on its own
edge: the NMOS keeper on the worst Y-fall slowdown over the twenty
points, the PMOS keeper on the worst Y rise. The ratio of each step is
given at its direction's binding corner. The families are these:

- long: today's stack, long-channel keepers of 0.42 um.
- series: today's stack, series keepers of 0.42/0.15 devices.
- strong: the PMOS stack folded into three fingers of 0.84 um each
  (MPB and MPA 2.52/0.15, nf 3), long-channel keepers.
- strongseries: the same stack, series keepers of 0.42/0.15 devices.

The steps are given in the tables below, with the NMOS and PMOS keeper
lengths (um) or device counts.

==== ========= ==================== ================== ==================== ==================
step n p       ratio_n sf_n40C_1v60 worst Y fall       ratio_p fs_125C_1v60 worst Y rise
==== ========= ==================== ================== ==================== ==================
a0   1.30 0.15 0.962                3.771 sf_n40C_1v60 0.602                1.345 fs_125C_1v60
a1   1.60 0.17 0.783                2.543 sf_n40C_1v60 0.532                1.291 fs_125C_1v60
a2   2.00 0.20 0.629                2.126 sf_n40C_1v60 0.450                1.239 fs_125C_1v60
a3   2.50 0.25 0.504                1.956 sf_n40C_1v60 0.359                1.192 fs_125C_1v95
a4   3.20 0.30 0.395                1.889 sf_n40C_1v60 0.312                1.171 fs_125C_1v95
a5   4.00 0.40 0.318                1.885 sf_n40C_1v60 0.238                1.145 fs_125C_1v95
a6   5.00 0.50 0.257                1.917 sf_n40C_1v60 0.192                1.131 fs_125C_1v95
a7   6.30 0.63 0.206                1.975 sf_n40C_1v60 0.150                1.119 fs_125C_1v95
==== ========= ==================== ================== ==================== ==================

==== ==== ==================== ==================== ==================== ==================
step n p  ratio_n sf_n40C_1v60 worst Y fall         ratio_p fs_125C_1v60 worst Y rise
==== ==== ==================== ==================== ==================== ==================
b0   4 1  1.313                no flip sf_n40C_1v60 0.602                1.345 fs_125C_1v60
b1   6 1  0.902                3.138 sf_n40C_1v60   0.602                1.349 fs_125C_1v60
b2   8 2  0.685                2.124 sf_n40C_1v60   0.294                1.179 fs_125C_1v95
b3   10 2 0.552                1.879 sf_n40C_1v60   0.294                1.180 fs_125C_1v95
b4   12 2 0.462                1.779 sf_n40C_1v60   0.294                1.181 fs_125C_1v95
b5   16 3 0.348                1.697 sf_n40C_1v60   0.194                1.150 fs_125C_1v95
b6   20 3 0.279                1.666 sf_n40C_1v60   0.194                1.150 fs_125C_1v95
b7   24 4 0.233                1.646 sf_n40C_1v60   0.145                1.142 fs_125C_1v95
==== ==== ==================== ==================== ==================== ==================

==== ========= ==================== ================== ==================== ==================
step n p       ratio_n sf_n40C_1v60 worst Y fall       ratio_p fs_125C_1v60 worst Y rise
==== ========= ==================== ================== ==================== ==================
c0   0.80 0.20 0.725                1.873 sf_n40C_1v60 0.450                1.231 fs_125C_1v60
c1   1.00 0.20 0.614                1.675 sf_n40C_1v60 0.450                1.231 fs_125C_1v60
c2   1.30 0.20 0.470                1.519 sf_n40C_1v60 0.450                1.233 fs_125C_1v60
c3   1.60 0.20 0.383                1.464 sf_n40C_1v60 0.450                1.233 fs_125C_1v60
c4   2.00 0.20 0.308                1.436 sf_n40C_1v60 0.450                1.234 fs_125C_1v60
c5   2.50 0.20 0.246                1.427 sf_n40C_1v60 0.450                1.235 fs_125C_1v60
==== ========= ==================== ================== ==================== ==================

==== ==== ==================== ================== ==================== ==================
step n p  ratio_n sf_n40C_1v60 worst Y fall       ratio_p fs_125C_1v60 worst Y rise
==== ==== ==================== ================== ==================== ==================
d0   4 2  0.642                1.670 sf_n40C_1v60 0.294                1.169 fs_125C_1v60
d1   6 2  0.441                1.454 sf_n40C_1v60 0.294                1.172 fs_125C_1v95
d2   8 2  0.335                1.397 sf_n40C_1v60 0.294                1.173 fs_125C_1v95
d3   10 2 0.270                1.376 sf_n40C_1v60 0.294                1.172 fs_125C_1v95
d4   12 2 0.226                1.366 sf_n40C_1v60 0.294                1.170 fs_125C_1v60
==== ==== ==================== ================== ==================== ==================

A direction's mark is the largest stepped ratio whose slowdown meets the
limit at every point, less a guard of 10% of that ratio. The guard
covers what the schematic netlist leaves out. The extracted cell adds
junction and wiring capacitance to X and Y, which changes both the flip
delay and its reference, and the ratio row is judged on the extracted
netlist while the mark is found here. The guard also keeps the redrawn
cell off the edge of a limit that the step spacing only brackets.

The marks are given in the table below.

========= ============== ================================ ============== ======
direction family         largest ratio meeting the limit  binding corner mark
========= ============== ================================ ============== ======
NMOS      long           none (best 1.885, step a5)       sf_n40C_1v60   none
NMOS      series         none (best 1.646, step b7)       sf_n40C_1v60   none
NMOS      strong         0.383 (c3, 1.464)                sf_n40C_1v60   0.344
NMOS      strongseries   0.441 (d1, 1.454)                sf_n40C_1v60   0.397
PMOS      long, series   0.602 (a0 and b0, 1.345)         fs_125C_1v60   0.542
PMOS      strong         not stepped (0.450, 1.235)       fs_125C_1v60   -
PMOS      strongseries   not stepped (0.294, 1.173)       fs_125C_1v60   -
========= ============== ================================ ============== ======

The NMOS mark depends on the construction, because the slowdown is not
set by the ratio alone. At one ratio a keeper with less capacitance on X
and a stack with more current flip faster, so a mark holds only for
keepers built like the steps that found it. With today's stack no
stepped keeper meets the limit at sf_n40C_1v60. The long-channel family
has a floor of 1.885 there, and the series family improves only slowly,
to 1.646 with 24 devices.

The two strong families hold the PMOS keeper at one size, so they give
no PMOS mark of their own. The PMOS keeper fights the NMOS stack, which
every family shares, so the mark of the long and series families,
0.542, holds for them too.

The PMOS direction never reaches the limit. Every PMOS keeper stepped,
down to a single 0.42/0.15 device (ratio_p 0.602 at fs_125C_1v60),
flips the Y rise within 1.35, so the PMOS mark is set by the strongest
keeper stepped and not by the limit. A stronger PMOS keeper would need
a width above the bin's least width, which the weak-device rule rules
out.

7. Constructions
================

Keeper constructions are compared at about equal slowdown at
sf_n40C_1v60, each with the weak-feedback topology of c2_1 (both keepers
are inverters from Y that fight the stacks). Every construction is run
again at all twenty points with every figure, and once more at tt,
25 C, 1.80 V for its delays and energy. The constructions are these:

- (a) today's cell with the long-channel keeper lengthened to the
  long family's best step, MNK 0.42/4.00 and MPK 0.42/0.40.
- (b) today's stack with series keepers of 0.42/0.15 devices, 24 NMOS
  and 4 PMOS, the series family's best step.
- (c) the PMOS stack folded into three fingers (MPB and MPA 2.52/0.15,
  nf 3, 0.84 um a finger) against shorter keepers: the drawn
  long-channel keepers (kc), or series keepers of 0.42/0.15 devices,
  8, 7 or 6 NMOS and 2 PMOS (kd, kf, ke).

Neither (a) nor (b) reaches the slowdown of (c) at any stepped size, so
they are shown at their best.

The delays are the slower of the arcs from A and from B (the other input
settled 1 ns before) with a 59 ps input ramp (20% to 80%) and 9 fF on Y.
The energy is the supply energy of one cycle in which both inputs rise
and then fall, the C V^2 of the load counted once, as in the c2_1
datasheet. These figures come from the schematic netlist, which has no
junction or wiring capacitance. To compare with maj3_1, whose figures
come from the kit's Liberty, each delay is scaled by the drawn cell's
ratio of its Liberty delay (made from the extracted netlist) to its
schematic delay in the same deck: 165.22 / 135.2 ps on the rise and
270.67 / 219.4 ps on the fall. That scaled figure is an estimate only,
and the redrawn cell's Liberty replaces it.

The sites are estimated from the pitches of c2_1's drawing, which give
its NMOS row exactly: 0.40 um from the cell edge to the first gate over
the rail contact, 0.21 um between series gates on uncontacted diffusion,
0.42 um across a contact strip, the gate lengths, and 0.42 um from the
last gate over the Y strip to the edge. The wider of the N and P rows,
rounded up to whole 0.48 um sites, is the cell width. The folded PMOS
stack is placed as VPWR, B, A, X, A, B, VPWR, B, A, X, so the B and A
fingers pair on uncontacted diffusion, one X strip is inner and the
other is shared with the PMOS keeper's drain, and the output inverter
shares the next VPWR strip. The estimate does not check that the N and
P gates of A and B line up, nor the li1 routing, so a drawn cell can
need one site more.

The constructions are compared in the table below.

===== =========================================================== ===== ======= ======= ========= ===================== ==================
key   construction                                                sites rise ps fall ps energy fJ extracted estimate ps worst slowdown
===== =========================================================== ===== ======= ======= ========= ===================== ==================
today drawn keeper 0.42/2.00, 0.42/0.20                           9     135.2   219.4   86.40     165.2 / 270.7         2.126 sf_n40C_1v60
ka    (a) long-channel keeper 0.42/4.00, 0.42/0.40                14    153.3   269.3   108.22    187.3 / 332.2         1.885 sf_n40C_1v60
kb    (b) series keeper, 24 and 4 of 0.42/0.15                    23    143.4   229.3   111.31    175.1 / 282.9         1.646 sf_n40C_1v60
kc    (c) PMOS stack 3 x 0.84, keeper 0.42/2.00, 0.42/0.20        10    142.9   169.1   89.43     174.5 / 208.6         1.436 sf_n40C_1v60
kd    (c) PMOS stack 3 x 0.84, series keeper 8 and 2 of 0.42/0.15 11    131.3   153.8   82.11     160.4 / 189.8         1.397 sf_n40C_1v60
ke    (c) PMOS stack 3 x 0.84, series keeper 6 and 2 of 0.42/0.15 10    129.1   150.5   78.63     157.7 / 185.7         1.454 sf_n40C_1v60
kf    (c) PMOS stack 3 x 0.84, series keeper 7 and 2 of 0.42/0.15 10    130.2   152.0   80.30     159.0 / 187.6         1.418 sf_n40C_1v60
===== =========================================================== ===== ======= ======= ========= ===================== ==================

Their ratios at the binding corners and their hold and noise figures
are given in the table below.

=== ==================== ==================== ============= ============== =============
key ratio_n sf_n40C_1v60 ratio_p fs_125C_1v60 worst droop % least margin % least held uA
=== ==================== ==================== ============= ============== =============
ka  0.318                0.238                0.55          40.4           5.8
kb  0.233                0.145                0.67          41.5           3.9
kc  0.308                0.450                0.55          40.9           10.7
kd  0.335                0.294                0.44          41.3           11.6
ke  0.441                0.294                0.33          41.2           11.8
kf  0.381                0.294                0.38          41.3           11.8
=== ==================== ==================== ============= ============== =============

8. Recommendation
=================

The redrawn c2_1 should take construction kf: the PMOS stack folded into
three fingers against series keepers of minimum-length devices. Its
devices are given in the table below. Every device is of a model bin,
and the keepers are weak by their series count, at the bin's least
width.

=============== ===== =========== ======= ==============================================
device          type  W/L (um)    fingers place and reason
=============== ===== =========== ======= ==============================================
MPB             pfet  2.52 / 0.15 3       stack, B; fingers pair with MPA's on
                                          uncontacted diffusion between VPWR strips
MPA             pfet  2.52 / 0.15 3       stack, A; drains on the X strips, one inner
                                          and one shared with MPK1
MNA             nfet  0.74 / 0.15 1       stack, A, drain on X
MNB             nfet  0.74 / 0.15 1       stack, B, source on VGND
MPO             pfet  1.25 / 0.15 1       output inverter, as drawn
MNO             nfet  0.50 / 0.15 1       output inverter, as drawn
MPK1, MPK2      pfet  0.42 / 0.15 1 each  PMOS keeper, two in series from X to VPWR,
                                          gates on Y, MPK1's drain on X
MNK1 to MNK7    nfet  0.42 / 0.15 1 each  NMOS keeper, seven in series from X to VGND,
                                          gates on Y, MNK1's drain on X
=============== ===== =========== ======= ==============================================

Its figures against the marks and aims are given in the table below,
from the construction runs of ``make study``.

============================== ====================== ============= ===============
figure                         kf                     mark or aim   margin
============================== ====================== ============= ===============
ratio_n at sf_n40C_1v60        0.381                  0.397         4% under
ratio_p at fs_125C_1v60        0.294                  0.542         46% under
worst slowdown                 1.418 (sf_n40C_1v60)   1.5           0.082
worst hold droop               0.38%                  10%           9.62 points
least noise margin             41.3% of VDD           none set
least held current             11.8 uA                none set
rise, extracted estimate       159.0 ps               170.1 ps      11.1 ps
fall, extracted estimate       187.6 ps               224.2 ps      36.6 ps
sites, estimate                10                     8             2 over
============================== ====================== ============= ===============

The reasons are these. A long-channel keeper cannot meet the limit with
today's stack at any length, because its channel couples X to Y, and a
series keeper with today's stack needs more than 24 devices. Folding
the PMOS stack into three fingers doubles its current, so the same
slowdown is met by a keeper with less capacitance on X. A series keeper
loads Y and X less than a long-channel keeper of the same ratio, so kf
is faster than kc on both edges (159.0 against 174.5 ps rise, estimated)
and meets both of maj3_1's delays, where kc misses the rise by 4.4 ps.
Against the drawn cell it is 3.8% faster on the rise and 30.7% faster on
the fall, and it draws less energy a cycle (80.30 against 86.40 fJ on
the schematic netlist). The input pins are larger, because MPB and MPA
are twice as wide, and that charge is drawn from the drivers, outside
the cycle energy.

kf does not meet the aim of eight sites. No construction in the study
does, because the folded stack alone makes the PMOS row 4.38 um long
before its keeper is added, and with today's stack no keeper that fits
meets the limit. kf is one site wider than the drawn cell. Its ratio_n
is only 4% under the mark, so if the extracted cell's ratio comes out
over the mark, kd (eight NMOS keeper devices, ratio_n 0.335, slowdown
1.397) is the next choice, at 11 sites.

The drawn cell follows kf with two sizes changed. The study netlists
the folded stack as one pair of three-finger devices with a shared
middle node, while the cell draws three separate chains, and drawn so
the kf sizes give ratio_n 0.3969 at sf_n40C_1v60 where the study gives
0.381, on the schematic and the extracted netlist alike. Every ratio of
the strong and strongseries families is about 4% under that of the
drawn form for the same reason. The PMOS fingers were therefore widened
to 0.92 um and the NMOS stack to 0.83 um; the c2_1 datasheet, section 4,
gives the reasons and the rows as signed off.

9. Limits of the study
======================

The study runs on the schematic netlist, whose devices carry no junction
areas and whose nets carry no wiring. X is therefore a small node, and
the keeper's own capacitance on it weighs more here than in the
extracted cell, while the extracted cell's added load slows both the
flip and its reference. The keeper signoff bench judges the redrawn
cell's extracted netlist against the same limit, and the 10% guard is
the allowance for that difference. On the drawn cell the difference
turned out small: at sf_n40C_1v60 its schematic and extracted netlists
give the same ratio_n (0.3616) and flip slowdowns of 1.340 and 1.340
(independent review of the keeper change, finding K1). The 4% that the
drawn cell's ratio lies over the study's comes from the netlisting of
the fold instead, as section 8 says.

The PMOS stack folded into three fingers of 1.25 um (2 x 3.75 um) was
tried as a further construction, and ngspice stopped at every ff point
with a fatal BSIM4 parameter check of the kit's pshort_model.24 for
that finger width and count. It is left out of the comparison, and the
cause was not looked into.

The PMOS mark is bounded by the strongest PMOS keeper that the
weak-device rule allows, not by the limit. The NMOS mark holds for
keepers built like those of its family, that is a series keeper of
0.42/0.15 devices against the folded stack.
