* c2_1 in the extracted form, with the keeper drains on x
.subckt c2_1 A B Y VPWR VGND
X0 Y x VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.33125 pd=3.03 as=0.22547 ps=1.8 w=1.25 l=0.15
X1 x A nm VGND sky130_fd_pr__nfet_01v8 ad=0.173 pd=1.24 as=0.0777 ps=0.95 w=0.74 l=0.15
X2 x A pm VPWR sky130_fd_pr__pfet_01v8 ad=0.53125 pd=3.35 as=0.13125 ps=1.46 w=1.25 l=0.15
X3 nm B VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0777 pd=0.95 as=0.1961 ps=2.01 w=0.74 l=0.15
X4 VGND Y x VGND sky130_fd_pr__nfet_01v8 ad=0.082 pd=0.84 as=0.173 ps=1.24
+ w=0.42 l=2
X5 VPWR Y x VPWR sky130_fd_pr__pfet_01v8 ad=0.22547 pd=1.8 as=0.1113 ps=1.37 w=0.42 l=0.2
X6 Y x VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1325 pd=1.53 as=0.082 ps=0.84 w=0.5 l=0.15
X7 pm B VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.13125 pd=1.46 as=0.33125 ps=3.03 w=1.25 l=0.15
Cw0 A x 6.477e-17
Cw1 VGND x 2.1591e-16
Cw2 Y x 2.5636e-16
.ends c2_1
