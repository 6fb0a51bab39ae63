..  ====================================================================
..  inv_1.rst    datasheet of the inverter inv_1
..  ====================================================================

=========================
inv_1 inverter datasheet
=========================

1. Function
===========

inv_1 is a static CMOS inverter of unit drive. It is two sites wide on the
library's 3.33 um row and is the reference drive for the other cells of
the library.

The function is Y = !A.

2. Pins
=======

The pins are listed in the order of the schematic's .subckt line.

====== ========= ======= ==========================================
pin    direction layer   place
====== ========= ======= ==========================================
A      input     li1     track 0 (x = 0.24 um), y 1.21 to 1.75 um
Y      output    li1     track 1 (x = 0.72 um), y 0.27 to 3.075 um
VPWR   power     met1    top rail, 0.48 um wide
VGND   ground    met1    bottom rail, 0.48 um wide
====== ========= ======= ==========================================

The N-well and the substrate are tied by the tap cell of the row.

3. Devices
==========

Both devices have one finger. The output drain is the right-hand edge
strip of each row, because the cell has no second device on Y to share
it with.

====== ======= ============ ======= ========================== =======================================
device type    W/L (um)     fingers place in the row             reason
====== ======= ============ ======= ========================== =======================================
MN     nfet    0.50 / 0.15  1       gate x 0.40 to 0.55, N row source on the left, beside track 0
MP     pfet    1.25 / 0.15  1       gate x 0.40 to 0.55, P row same poly as MN, one gate column
====== ======= ============ ======= ========================== =======================================

4. P/N ratio
============

The ratio starts from the formula sheet's P/N ratio of static inverters,
b' = (mu_n/mu_p) (VDD - VTn) / (VDD - abs(VTp)). The mobility ratio is taken
from the peak linear transconductance of two devices of W/L 1/0.15 at
an absolute VDS of 50 mV, and the thresholds from the same sweep.

The ratio was then recomputed with ngspice for equal rise and fall, with
the P device fixed at 1.25 um, a load of 5 fF and a 60 ps input ramp.

The results are given in the table below, from
``benches/run.sh benches/inv_1_ratio.sp`` at tt, 1.80 V, 25 C.

================================== ==================
figure                             value
================================== ==================
mu_n / mu_p, low field             4.99
VTn, abs(VTp)                      0.746 V, 0.743 V
starting ratio b'                  4.98
Wp/Wn for equal rise and fall      2.48
drawn Wp/Wn                        2.50
tpHL, tpLH at the drawn size       44.8 ps, 44.6 ps
================================== ==================

The starting ratio is checked by a second estimate, the ratio of the two
devices' linear currents at full gate drive, which is b' itself in the
long-channel model. ``benches/run.sh tests/cases/pn_start_linear.sp``,
run with ngspice 45 at tt, 25 C, prints -4.40565 (the two currents flow
in opposite directions), so the second estimate is 4.41. The bench tests compare it
with b'. The formula overstates the ratio for equal rise and fall by a
factor of two, because the low-field mobility ratio does not hold for
short devices in velocity saturation. The drawn size is the simulated
one, rounded to 0.50 um.

5. Area
=======

The cell is 0.96 um by 3.33 um (3.20 um2). The kit's sky130hs inv_1 is
4.80 um2, so inv_1 takes two thirds of its area. The figure is signoff's
inv_1.area_um2, and a goal holds it under the kit's area.

6. Timing and energy
====================

The figures are read from the committed Liberty, tt_025C_1v80, made by
``make libs`` at commit 4fae3ca, and from the kit's sky130hs Liberty at
the same corner. ``tclsh char/compare.tcl`` interpolates both at the
kit's reference point, an input slew of 0.059 ns and a load of 0.009 pF,
and writes the table below, which sets inv_1 against the kit's inv_1.

.. include:: inv_1_timing.rst

Note that the two inverters are not built from the same devices. The
NMOS gate of the kit's inv_1 lies under the lvtn layer in the kit's GDS,
so it is an nfet_01v8_lvt, while this library uses nfet_01v8 only. At
the same width, an NMOS device of this library therefore pulls down more
slowly than the kit's.

The kit's delays were also worked out from the nearest grid points of
its tables, by a bilinear interpolation written into
``tests/compare.test``, which gives 70.14 ps rise and 51.28 ps fall. The
test holds the script's figures to these within 0.5 ps. The reference
point lies on the grid of our Liberty, so inv_1's own delays are table
entries, 73.34 ps and 72.87 ps, which the test also checks.
