..  ====================================================================
..  fill.rst    datasheet of the filler cells fill_1 to fill_8
..  ====================================================================

=======================
Filler cells datasheet
=======================

1. Function
===========

The filler cells close the gaps of a placed row. They carry the VPWR and
VGND rails and the N-well across the gap and hold no device, no
diffusion and no implant.

2. Cells
========

The four widths are listed in the table below. Every filler has the
pins VPWR and VGND on met1, like the rails of the other row cells.

======= ====== ============ ============
cell    sites  width (um)   area (um2)
======= ====== ============ ============
fill_1  1      0.48         1.60
fill_2  2      0.96         3.20
fill_4  4      1.92         6.39
fill_8  8      3.84         12.79
======= ====== ============ ============

A filler carries no implant, so the implant edges of its two
neighbours face each other across it. The narrowest gap, fill_1, leaves
0.48 um between them, more than the 0.38 um that the implant spacing
rule asks.
