* c2_1 cut short before its .ends
.subckt c2_1 A B Y VPWR VGND
X0 Y x VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
X1 x A nm VGND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X2 x A pm VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
X3 nm B VGND VGND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X4 VGND Y x VGND sky130_fd_pr__nfet_01v8 w=0.42 l=2
X5 VPWR Y x VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.2
