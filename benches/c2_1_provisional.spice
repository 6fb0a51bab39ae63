* c2_1 with its provisional keeper, the starting point of the keeper study
* written by xschem from cells/c2_1/c2_1.sch at commit 3126fa7 (make netlists);
* the keeper study and the issue-6 case decks run on it
.subckt c2_1 A B Y VPWR VGND
*.PININFO A:I B:I Y:O VPWR:B VGND:B
XMPB pm B VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMPA X A pm VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMNA X A nm VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1
XMNB nm B VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1
XMPO Y X VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMNO Y X VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.50 nf=1 m=1
XMPK X Y VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.20 W=0.42 nf=1 m=1
XMNK X Y VGND VGND sky130_fd_pr__nfet_01v8 L=2.0 W=0.42 nf=1 m=1
.ends
