v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* inv_1.sch   inverter, schematic
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 120 0 {lab=Y}
N -60 -60 -20 -60 {lab=A}
N -60 -60 -60 0 {lab=A}
N -60 0 -60 60 {lab=A}
N -60 60 -20 60 {lab=A}
N -120 0 -60 0 {lab=A}
N 20 -130 20 -90 {lab=VPWR}
N -120 -130 20 -130 {lab=VPWR}
N 20 -60 60 -60 {lab=VPWR}
N 20 90 20 130 {lab=VGND}
N -120 130 20 130 {lab=VGND}
N 20 60 60 60 {lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP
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
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN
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
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {devices/opin.sym} 120 0 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -120 -130 0 1 {name=p3 lab=VPWR}
C {devices/iopin.sym} -120 130 0 1 {name=p4 lab=VGND}
C {devices/lab_pin.sym} 60 -60 0 1 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} 60 60 0 1 {name=l2 lab=VGND}
