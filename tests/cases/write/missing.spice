* lat_1 without the NMOS keeper device
.subckt lat_1 D G Q VPWR VGND
X0 store_n store VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
X1 keep gate_n store VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Q store_n VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X4 D G store VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 gate_n G VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 store G keep VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 keep store_n VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X8 store_n store VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 Q store_n VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
X10 gate_n G VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 D gate_n store VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
C0 store VGND 0.4f
C1 keep VGND 0.2f
.ends lat_1

.subckt inv_1 A Y VPWR VGND
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv_1
