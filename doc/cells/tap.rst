..  ====================================================================
..  tap.rst    datasheet of the well tie cell tap
..  ====================================================================

======================
tap well tie datasheet
======================

1. Function
===========

tap ties the N-well to VPWR and the substrate to VGND. It is the only
cell of the library with well ties, so a tap must lie within 14 um of
every row cell. It has no signal pin and no logic.

2. Pins
=======

The pins are listed in the order of the schematic's .subckt line.

====== ========= ======= ==========================
pin    direction layer   place
====== ========= ======= ==========================
VPWR   power     met1    top rail, 0.48 um wide
VGND   ground    met1    bottom rail, 0.48 um wide
====== ========= ======= ==========================

3. Ties
=======

Each tie is a 0.17 um wide tap diffusion on track 0 with two contacts,
joined to its rail by li1.

========== ============== =============== ===================
tie        diffusion      implant         place (y, um)
========== ============== =============== ===================
substrate  P+ tap         PSDM            0.32 to 1.145
N-well     N+ tap         NSDM            2.17 to 3.01
========== ============== =============== ===================

Each tie takes the implant opposite to the one that the row cells have
in that half of the row. The cell keeps thin bands of the row cells'
implants at the rails so that the implants of its neighbours stay
continuous.

4. Area
=======

The cell is 0.48 um by 3.33 um (1.60 um2), one site, the same as the
kit's sky130hs tapvpwrvgnd_1.
