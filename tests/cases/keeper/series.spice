* c2_1 with each keeper a stack of two minimum-length devices
.subckt c2_1 A B Y VPWR VGND
X0 Y x VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
X1 x A nm VGND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X2 x A pm VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
X3 nm B VGND VGND sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
X4 VGND Y kn VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 kn Y x VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 x Y kp VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 kp Y VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X8 Y x VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X9 pm B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
Cw0 kn x 1e-17
.ends c2_1
