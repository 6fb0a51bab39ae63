* c2_1's schematic netlist with MPR and MNR added by a text edit, for tests; this is not the cell's netlist.
.subckt c2rn_1 A B RN Y VPWR VGND
*.PININFO A:I B:I RN:I Y:O VPWR:B VGND:B
XMPB1 pm1 B VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPA1 X A pm1 VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPB2 pm2 B VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPA2 X A pm2 VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPB3 pm3 B VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPA3 X A pm3 VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMNA X A nm VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.83 nf=1 m=1
XMNB nm B nr VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.83 nf=1 m=1
XMNR nr RN VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.83 nf=1 m=1
XMPR X RN VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPO Y X VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMNO Y X VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.50 nf=1 m=1
XMPK2 kp1 Y VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPK1 X Y kp1 VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK1 X Y kn1 VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK2 kn1 Y kn2 VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK3 kn2 Y kn3 VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK4 kn3 Y kn4 VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK5 kn4 Y kn5 VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK6 kn5 Y kn6 VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK7 kn6 Y VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
