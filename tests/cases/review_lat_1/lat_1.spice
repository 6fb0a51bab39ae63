* ======================================================================
* lat_1.spice    lat_1 under review and its lifted reference
* ======================================================================

* ----------------------------------------------------------------------
* lat_1 as in plan change 12
* ----------------------------------------------------------------------
.subckt lat_1 D G Q VPWR VGND
XMPGI gate_n  G       VPWR    VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNGI gate_n  G       VGND    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNT  D       G       store   VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPT  D       gate_n  store   VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPF  store_n store   VPWR    VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNF  store_n store   VGND    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO  Q       store_n VPWR    VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XMNO  Q       store_n VGND    VGND sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMPK  keep    store_n VPWR    VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNK  keep    store_n VGND    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS  keep    gate_n  store   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS  keep    G       store   VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* ----------------------------------------------------------------------
* reference with the keeper drains lifted
* ----------------------------------------------------------------------
* The keeper drains go to a node of their own and the sustainer is left
* on keep, so the reference carries the same devices and differs only
* by the fight.
.subckt lat_1_lifted D G Q VPWR VGND
XMPGI gate_n  G       VPWR    VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNGI gate_n  G       VGND    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNT  D       G       store   VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPT  D       gate_n  store   VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPF  store_n store   VPWR    VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNF  store_n store   VGND    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO  Q       store_n VPWR    VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XMNO  Q       store_n VGND    VGND sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMPK  lifted  store_n VPWR    VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNK  lifted  store_n VGND    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS  keep    gate_n  store   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS  keep    G       store   VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* ----------------------------------------------------------------------
* keeper inverter ten times wider, and its lifted reference
* ----------------------------------------------------------------------
.subckt lat_1_strong D G Q VPWR VGND
XMPGI gate_n  G       VPWR    VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNGI gate_n  G       VGND    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNT  D       G       store   VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPT  D       gate_n  store   VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPF  store_n store   VPWR    VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNF  store_n store   VGND    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO  Q       store_n VPWR    VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XMNO  Q       store_n VGND    VGND sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMPK  keep    store_n VPWR    VPWR sky130_fd_pr__pfet_01v8 w=4.2  l=0.15
XMNK  keep    store_n VGND    VGND sky130_fd_pr__nfet_01v8 w=4.2  l=0.15
XMNS  keep    gate_n  store   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS  keep    G       store   VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

.subckt lat_1_strong_lifted D G Q VPWR VGND
XMPGI gate_n  G       VPWR    VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNGI gate_n  G       VGND    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNT  D       G       store   VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPT  D       gate_n  store   VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMPF  store_n store   VPWR    VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNF  store_n store   VGND    VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO  Q       store_n VPWR    VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XMNO  Q       store_n VGND    VGND sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMPK  lifted  store_n VPWR    VPWR sky130_fd_pr__pfet_01v8 w=4.2  l=0.15
XMNK  lifted  store_n VGND    VGND sky130_fd_pr__nfet_01v8 w=4.2  l=0.15
XMNS  keep    gate_n  store   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS  keep    G       store   VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
