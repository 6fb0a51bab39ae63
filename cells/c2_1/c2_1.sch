v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* c2_1.sch    two-input C-element with weak keeper, schematic
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N -160 -200 -20 -200 {lab=B}
N -160 -120 -20 -120 {lab=A}
N -60 120 -20 120 {lab=A}
N -60 200 -20 200 {lab=B}
N -40 -270 20 -270 {lab=VPWR}
N 20 -270 220 -270 {lab=VPWR}
N 220 -270 400 -270 {lab=VPWR}
N 20 -270 20 -230 {lab=VPWR}
N 220 -270 220 -90 {lab=VPWR}
N 400 -270 400 -90 {lab=VPWR}
N -40 270 20 270 {lab=VGND}
N 20 270 220 270 {lab=VGND}
N 220 270 400 270 {lab=VGND}
N 20 230 20 270 {lab=VGND}
N 220 90 220 270 {lab=VGND}
N 400 90 400 270 {lab=VGND}
N 20 -170 20 -160 {lab=pm}
N 20 -160 20 -150 {lab=pm}
N 20 150 20 160 {lab=nm}
N 20 160 20 170 {lab=nm}
N 20 -90 20 0 {lab=X}
N 20 0 20 90 {lab=X}
N 20 0 80 0 {lab=X}
N 80 0 140 0 {lab=X}
N 140 -60 180 -60 {lab=X}
N 140 -60 140 0 {lab=X}
N 140 0 140 60 {lab=X}
N 140 60 180 60 {lab=X}
N 400 -30 400 0 {lab=X}
N 400 0 400 30 {lab=X}
N 400 0 440 0 {lab=X}
N 220 -30 220 0 {lab=Y}
N 220 0 220 30 {lab=Y}
N 220 0 270 0 {lab=Y}
N 270 0 320 0 {lab=Y}
N 320 -60 360 -60 {lab=Y}
N 320 -60 320 0 {lab=Y}
N 320 0 320 60 {lab=Y}
N 320 60 360 60 {lab=Y}
N 20 -200 50 -200 {lab=VPWR}
N 20 -120 50 -120 {lab=VPWR}
N 20 120 50 120 {lab=VGND}
N 20 200 50 200 {lab=VGND}
N 220 -60 250 -60 {lab=VPWR}
N 220 60 250 60 {lab=VGND}
N 400 -60 430 -60 {lab=VPWR}
N 400 60 430 60 {lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPB
W=1.25
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MPA
W=1.25
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNA
W=0.74
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB
W=0.74
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MPO
W=1.25
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MNO
W=0.50
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 380 -60 0 0 {name=MPK
W=0.42
L=0.20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=MNK
W=0.42
L=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} -160 -120 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -160 -200 0 0 {name=p2 lab=B}
C {devices/opin.sym} -240 0 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -260 -320 0 1 {name=p4 lab=VPWR}
C {devices/iopin.sym} -260 320 0 1 {name=p5 lab=VGND}
C {devices/lab_pin.sym} -60 120 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -60 200 0 0 {name=l2 lab=B}
C {devices/lab_pin.sym} -40 -270 0 0 {name=l3 lab=VPWR}
C {devices/lab_pin.sym} -40 270 0 0 {name=l4 lab=VGND}
C {devices/lab_pin.sym} 50 -200 0 1 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} 50 -120 0 1 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 50 120 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 50 200 0 1 {name=l8 lab=VGND}
C {devices/lab_pin.sym} 250 -60 0 1 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} 250 60 0 1 {name=l10 lab=VGND}
C {devices/lab_pin.sym} 430 -60 0 1 {name=l11 lab=VPWR}
C {devices/lab_pin.sym} 430 60 0 1 {name=l12 lab=VGND}
C {devices/lab_pin.sym} 440 0 0 1 {name=l13 lab=X}
C {devices/lab_wire.sym} 80 0 0 0 {name=l14 lab=X}
C {devices/lab_wire.sym} 20 -160 0 0 {name=l15 lab=pm}
C {devices/lab_wire.sym} 20 160 0 0 {name=l16 lab=nm}
C {devices/lab_wire.sym} 270 0 0 0 {name=l17 lab=Y}
