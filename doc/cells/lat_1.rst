..  ====================================================================
..  lat_1.rst    datasheet of the transparent latch lat_1
..  ====================================================================

======================================
lat_1 transparent-high latch datasheet
======================================

1. Function
===========

lat_1 is a transparent-high D latch. While G is high, D passes through
an input transmission gate onto the storage node store, and Q follows
D. When G falls the input gate opens and a sustainer transmission gate
closes the keeper's output onto store, so Q holds the last value of D.
The keeper is cut by the sustainer while the latch is transparent, so
a write never fights it. The FIFO's data latches are lat_1, one enable
per stage, transparent while the stage is empty and closed as the
stage's controller output rises.

The function is given in the table below.

==== ==== ===========
G    D    Q next
==== ==== ===========
1    0    0
1    1    1
0    x    Q (holds)
==== ==== ===========

The cell takes one enable and makes its own inverse gate_n with an
inverter, because the FIFO drives one enable per stage and a second
enable pin would need a second enable driver per bank. The inverse
lags G by one inverter, which the setup and hold of section 5 include.

2. Pins
=======

The pins are listed in the order of the schematic's .subckt line.

====== ========= ======= ==================================================
pin    direction layer   place
====== ========= ======= ==================================================
D      input     li1     track 4 (x = 2.16 um), y 0.27 to 1.10 um and
                         2.42 to 3.075 um, joined by the D column at
                         x = 1.89 to 2.06 um
G      input     li1     track 8 (x = 4.08 um), y 0.77 to 2.61 um, and the
                         met1 strap x = 1.49 to 4.225 um, y = 1.145 to
                         1.375 um
Q      output    li1     track 0 (x = 0.24 um), y 0.27 to 3.06 um
VPWR   power     met1    top rail, 0.48 um wide
VGND   ground    met1    bottom rail, 0.48 um wide
====== ========= ======= ==================================================

D is no gate input. It drives the input gate's diffusion, so while G
is high D's driver also charges store and the input of the forward
inverter, and the Liberty capacitance of D includes them. The met1
straps that carry store_n (x = 1.09 to 3.885 um, y = 1.615 to
1.845 um) and gate_n (x = 1.47 to 4.685 um, y = 2.045 to 2.275 um) are
obstructions in the LEF. D is reached from met1 at y = 0.555 and
2.775 um, and G at y = 0.925 um on li1 and on its own strap.

3. Devices
==========

Only nfet_01v8 and pfet_01v8 are used, with L = 0.15 um and one finger
each. The kit's sky130hs cells use nfet_01v8_lvt, which this library
does not. The devices are listed in the table below, with the x extent
of each gate, left to right.

====== ===== ======== ========= ========= ========= ============ ==========================================
device type  W (um)   drain     gate      source    gate x (um)  reason for its place
====== ===== ======== ========= ========= ========= ============ ==========================================
MPO    pfet  1.25     Q         store_n   VPWR      0.40-0.55    left edge, so that Q lies on track 0
MNO    nfet  0.50     Q         store_n   VGND      0.40-0.55    shares its rail contact with MNF
MPF    pfet  0.65     store_n   store     VPWR      0.945-1.095  forward inverter; store reaches its gate
MNF    nfet  0.42     store_n   store     VGND      0.945-1.095  by poly under the D and store_n columns
MNT    nfet  0.65     D         G         store     2.24-2.39    input gate, one column for both devices;
MPT    pfet  0.65     D         gate_n    store     2.24-2.39    store is the inner strip of both rows
MNS    nfet  0.42     keep      gate_n    store     2.73-2.88    sustainer, sharing store with the input
MPS    pfet  0.42     keep      G         store     2.73-2.88    gate, so store's diffusion is the least
MNK    nfet  0.42     keep      store_n   VGND      3.705-3.855  keeper, sharing keep with the sustainer
MPK    pfet  0.42     keep      store_n   VPWR      3.705-3.855
MNGI   nfet  0.42     gate_n    G         VGND      4.25-4.40    enable inverter, sharing its rail
MPGI   pfet  0.42     gate_n    G         VPWR      4.25-4.40    contacts with the keeper
====== ===== ======== ========= ========= ========= ============ ==========================================

The two enables cross between the input gate and the sustainer. gate_n
runs in poly over store, and G joins its two halves on met1. The
extracted wiring capacitance is 1.261 fF on store, 1.889 fF on
store_n and 0.544 fF on keep.

4. Rows
=======

The shared-write row drives the D pins of eight lat_1 from one inv_1
and compares each write with the same write with the keeper drains
lifted (MPK and MNK taken off keep). Its figure is the larger of two
slowdowns, each the worst of the eight latches and of both Q edges. In
the D write G is already high and the inv_1's input moves as a 60 ps
ramp, with 5 fF on each Q. The sustainer is off by then, so this write
never meets the keeper. In the reopen write each latch holds the other
level with G low and D already at the new level, and G rises as a 60 ps
ramp on all eight. The sustainer turns off only as G rises and gate_n
falls, so the keeper fights the write for that time. The hold row
closes the latch holding Q high and Q low, moves D to the other level,
and reads store and Q after 1 s with a 10 ms maximum step.

The rows are given in the table below, from ``signoff run
signoff/cells.toml`` on the extracted netlist, in the CI run of commit
f59777c. The shared-write row (at most 1.5) is the largest of its four
slowdowns, and the hold row (at most 10% of VDD) runs at the five 125 C
corners only.

=============== ========= ========= =========== =========== ========= ===============
corner          D write   D write   reopen      reopen      shared    hold_lat_1
                rise      fall      rise        fall        write     (% of VDD)
=============== ========= ========= =========== =========== ========= ===============
tt_025C_1v80    1.000     1.007     1.250       0.995       1.250
ss_125C_1v60    1.000     1.006     1.125       0.989       1.125     0.0013
ff_n40C_1v95    0.999     1.008     1.332       1.050       1.332
ss_n40C_1v60    1.002     1.007     1.232       1.073       1.232
ff_125C_1v95    0.999     1.009     1.185       0.978       1.185     0.0501
sf_n40C_1v60    1.001     1.008     1.336       1.069       1.336
fs_n40C_1v60    1.001     1.008     1.179       1.040       1.179
sf_125C_1v95    0.999     1.008     1.213       0.986       1.213     0.0028
fs_125C_1v95    0.999     1.008     1.138       0.970       1.138     0.0437
fs_125C_1v60    1.000     1.008     1.099       0.978       1.099     0.0423
=============== ========= ========= =========== =========== ========= ===============

The reopen rise sets the shared-write figure at every corner, and the D
write stays within 1% of its lifted reference. The reopen fall comes out
below 1 at some corners, where the keeper, still on through the
sustainer, speeds the edge. A keeper ten times wider gave only 1.124
in the reopen write at tt on the schematic (review finding RL1),
because the 0.42 um sustainer limits the fight, so this row cannot
catch a keeper that is too strong, and no fault is planted for it.
The hold row can fail. With the keeper lifted, store lost 65% to 100%
of its level over the same second (tests/cases/review_lat_1/hold.sp).

5. Timing and energy
====================

The figures below are read from the committed Liberty, tt_025C_1v80,
and from the kit's sky130hs Liberty at the same corner, by
``tclsh char/compare.tcl`` at the kit's reference point (an input slew
of 0.059 ns and a load of 0.009 pF). lat_1's figures are grid points of
its own tables, and the kit's are interpolated.

.. include:: lat_1_timing.rst

lat_1 is faster than dlxtp_1 from D to Q on both edges at tt (162.9 ps
against 261.1 ps rising, 181.4 ps against 214.6 ps falling), and from
G to Q, and draws about half the energy of a D cycle.

Setup is the least time by which D's edge may lead the fall of G while
Q's delay from D grows by at most 10% over its delay with D well ahead.
G's minimum high pulse is found in the same way, against Q's delay from
the rise of G with a wide pulse. Both searches also require Q to end
within 10% of VDD of its new level 3.9 ns after the latest edge. Hold is
the least time by which D's edge must follow the fall of G while Q
still ends within 10% of VDD of its old level. Each figure is found by
a bisection of 12 steps, which narrows the widest bracket (6.0 ns) to
1.46 ps and the one at the reference point to 0.29 ps.

The figures at the reference point, read from the committed Liberty,
are given in the table below for the three Liberty corners. The window
is the setup plus the hold, the time around the fall of G over which D
must not move.

============= ======= ======= ======= ======= ======= ======= ========
corner        setup   setup   hold    hold    window  window  G pulse
              D rise  D fall  D rise  D fall  D rise  D fall  (ps)
              (ps)    (ps)    (ps)    (ps)    (ps)    (ps)
============= ======= ======= ======= ======= ======= ======= ========
tt_025C_1v80  46.2    71.6    -25.1   -64.3   21.0    7.3     88.0
ss_125C_1v60  73.9    89.4    -38.6   -77.1   35.4    12.3    131.1
ff_n40C_1v95  36.8    60.8    -18.4   -55.2   18.4    5.6     63.0
============= ======= ======= ======= ======= ======= ======= ========

dlxtp_1 was run on the same criteria at tt, 0.059 ns on both pins and
9 fF on Q. Its layout was extracted with wiring capacitance from the
sky130hs platform's GDS by benches/kit_dlxtp_1.tcl (Magic), and
``benches/run.sh benches/kit_dlxtp_1_window.sp`` bisected each figure
in 16 steps. These runs are not part of CI. Their figures are given in
the table below, beside lat_1's from the table above.

============== ============ ============ ============ ============
figure at tt   lat_1        dlxtp_1      lat_1        dlxtp_1
               D rise (ps)  D rise (ps)  D fall (ps)  D fall (ps)
============== ============ ============ ============ ============
setup          46.2         125.3        71.6         29.6
hold           -25.1        -119.0       -64.3        -25.1
window         21.0         6.3          7.3          4.5
============== ============ ============ ============ ============

On the same criteria lat_1's window is wider than dlxtp_1's on both D
edges. The kit's own tables give dlxtp_1 a window of 111.6 ps (D rise)
and 111.5 ps (D fall), which follows neither criterion. At the kit's
setup, dlxtp_1's delay from D is within 0.5% of its delay with D well
ahead, and at the kit's hold Q moves by at most 2.2 mV. The kit's setup
plus hold is 111.54 to 111.55 ps at every one of its 100 slew points on
both D edges. The kit's setup and hold are therefore not comparable
with lat_1's, and the comparison table above shows them only as the
kit's Liberty states them.

The pin capacitances at tt are 5.97 fF on D and 4.84 fF on G. D's is
the largest over all moves, taken with G high, when D's driver also
charges store and the forward inverter's gate. With G low it is about
1.6 fF. signoff does not simulate G's minimum pulse, so
tests/char_lat_1.test holds it against a separate deck at tt
(tests/cases/char_lat_1_pulse.sp). tests/lat_1_liberty.test runs the
extracted cell at tt with D at the committed setup and with a G pulse
of the committed width, and Q must arrive within 10% of its delay with
a wide separation. The Liberty gives no minimum low pulse. The Verilog
model has no $width check, because Yosys's read_verilog -specify
rejects it.

Leakage at tt lies between 0.227 nW (D, Q high, G low) and 0.619 nW
(G high, D and Q low), 0.452 nW on average.

6. Area
=======

The cell is ten sites, 4.80 um by 3.33 um (15.98 um2), against 25.57
um2 for the kit's sky130hs dlxtp_1, 37% smaller. The second diffusion
strip sets the width: the D contact, the input gate, store, the
sustainer, keep, the keeper, the rail contact, the enable inverter and
gate_n take the whole width with no slack, because the store poly
contact must clear D's li1 and the keeper's store_n contact must clear
the G pin.
