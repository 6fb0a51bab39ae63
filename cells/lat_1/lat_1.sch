v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* lat_1.sch    transparent-high D latch, schematic
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N -1260 -360 -1220 -360 {lab=G}
N -1180 -360 -1140 -360 {lab=VPWR}
N -1180 -420 -1180 -390 {lab=VPWR}
N -1180 -330 -1180 -300 {lab=gate_n}
N -1260 120 -1220 120 {lab=G}
N -1180 120 -1140 120 {lab=VGND}
N -1180 60 -1180 90 {lab=gate_n}
N -1180 150 -1180 180 {lab=VGND}
N -1020 120 -980 120 {lab=G}
N -940 120 -900 120 {lab=VGND}
N -940 60 -940 90 {lab=D}
N -940 150 -940 180 {lab=store}
N -1020 -360 -980 -360 {lab=gate_n}
N -940 -360 -900 -360 {lab=VPWR}
N -940 -420 -940 -390 {lab=store}
N -940 -330 -940 -300 {lab=D}
N -780 -360 -740 -360 {lab=store}
N -700 -360 -660 -360 {lab=VPWR}
N -700 -420 -700 -390 {lab=VPWR}
N -700 -330 -700 -300 {lab=store_n}
N -780 120 -740 120 {lab=store}
N -700 120 -660 120 {lab=VGND}
N -700 60 -700 90 {lab=store_n}
N -700 150 -700 180 {lab=VGND}
N -540 -360 -500 -360 {lab=store_n}
N -460 -360 -420 -360 {lab=VPWR}
N -460 -420 -460 -390 {lab=VPWR}
N -460 -330 -460 -300 {lab=Q}
N -540 120 -500 120 {lab=store_n}
N -460 120 -420 120 {lab=VGND}
N -460 60 -460 90 {lab=Q}
N -460 150 -460 180 {lab=VGND}
N -300 -360 -260 -360 {lab=store_n}
N -220 -360 -180 -360 {lab=VPWR}
N -220 -420 -220 -390 {lab=VPWR}
N -220 -330 -220 -300 {lab=keep}
N -300 120 -260 120 {lab=store_n}
N -220 120 -180 120 {lab=VGND}
N -220 60 -220 90 {lab=keep}
N -220 150 -220 180 {lab=VGND}
N -60 120 -20 120 {lab=gate_n}
N 20 120 60 120 {lab=VGND}
N 20 60 20 90 {lab=keep}
N 20 150 20 180 {lab=store}
N -60 -360 -20 -360 {lab=G}
N 20 -360 60 -360 {lab=VPWR}
N 20 -420 20 -390 {lab=store}
N 20 -330 20 -300 {lab=keep}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -360 0 0 {name=MPGI
W=0.42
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
C {devices/lab_pin.sym} -1260 -360 0 0 {name=l1 lab=G}
C {devices/lab_pin.sym} -1140 -360 0 1 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} -1180 -420 3 0 {name=l3 lab=VPWR}
C {devices/lab_pin.sym} -1180 -300 1 0 {name=l4 lab=gate_n}
C {sky130_fd_pr/nfet_01v8.sym} -1200 120 0 0 {name=MNGI
W=0.42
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
C {devices/lab_pin.sym} -1260 120 0 0 {name=l5 lab=G}
C {devices/lab_pin.sym} -1140 120 0 1 {name=l6 lab=VGND}
C {devices/lab_pin.sym} -1180 60 3 0 {name=l7 lab=gate_n}
C {devices/lab_pin.sym} -1180 180 1 0 {name=l8 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} -960 120 0 0 {name=MNT
W=0.65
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
C {devices/lab_pin.sym} -1020 120 0 0 {name=l9 lab=G}
C {devices/lab_pin.sym} -900 120 0 1 {name=l10 lab=VGND}
C {devices/lab_pin.sym} -940 60 3 0 {name=l11 lab=D}
C {devices/lab_pin.sym} -940 180 1 0 {name=l12 lab=store}
C {sky130_fd_pr/pfet_01v8.sym} -960 -360 0 0 {name=MPT
W=0.65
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
C {devices/lab_pin.sym} -1020 -360 0 0 {name=l13 lab=gate_n}
C {devices/lab_pin.sym} -900 -360 0 1 {name=l14 lab=VPWR}
C {devices/lab_pin.sym} -940 -420 3 0 {name=l15 lab=store}
C {devices/lab_pin.sym} -940 -300 1 0 {name=l16 lab=D}
C {sky130_fd_pr/pfet_01v8.sym} -720 -360 0 0 {name=MPF
W=0.65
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
C {devices/lab_pin.sym} -780 -360 0 0 {name=l17 lab=store}
C {devices/lab_pin.sym} -660 -360 0 1 {name=l18 lab=VPWR}
C {devices/lab_pin.sym} -700 -420 3 0 {name=l19 lab=VPWR}
C {devices/lab_pin.sym} -700 -300 1 0 {name=l20 lab=store_n}
C {sky130_fd_pr/nfet_01v8.sym} -720 120 0 0 {name=MNF
W=0.42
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
C {devices/lab_pin.sym} -780 120 0 0 {name=l21 lab=store}
C {devices/lab_pin.sym} -660 120 0 1 {name=l22 lab=VGND}
C {devices/lab_pin.sym} -700 60 3 0 {name=l23 lab=store_n}
C {devices/lab_pin.sym} -700 180 1 0 {name=l24 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} -480 -360 0 0 {name=MPO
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
C {devices/lab_pin.sym} -540 -360 0 0 {name=l25 lab=store_n}
C {devices/lab_pin.sym} -420 -360 0 1 {name=l26 lab=VPWR}
C {devices/lab_pin.sym} -460 -420 3 0 {name=l27 lab=VPWR}
C {devices/lab_pin.sym} -460 -300 1 0 {name=l28 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} -480 120 0 0 {name=MNO
W=0.5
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
C {devices/lab_pin.sym} -540 120 0 0 {name=l29 lab=store_n}
C {devices/lab_pin.sym} -420 120 0 1 {name=l30 lab=VGND}
C {devices/lab_pin.sym} -460 60 3 0 {name=l31 lab=Q}
C {devices/lab_pin.sym} -460 180 1 0 {name=l32 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} -240 -360 0 0 {name=MPK
W=0.42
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
C {devices/lab_pin.sym} -300 -360 0 0 {name=l33 lab=store_n}
C {devices/lab_pin.sym} -180 -360 0 1 {name=l34 lab=VPWR}
C {devices/lab_pin.sym} -220 -420 3 0 {name=l35 lab=VPWR}
C {devices/lab_pin.sym} -220 -300 1 0 {name=l36 lab=keep}
C {sky130_fd_pr/nfet_01v8.sym} -240 120 0 0 {name=MNK
W=0.42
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
C {devices/lab_pin.sym} -300 120 0 0 {name=l37 lab=store_n}
C {devices/lab_pin.sym} -180 120 0 1 {name=l38 lab=VGND}
C {devices/lab_pin.sym} -220 60 3 0 {name=l39 lab=keep}
C {devices/lab_pin.sym} -220 180 1 0 {name=l40 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNS
W=0.42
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
C {devices/lab_pin.sym} -60 120 0 0 {name=l41 lab=gate_n}
C {devices/lab_pin.sym} 60 120 0 1 {name=l42 lab=VGND}
C {devices/lab_pin.sym} 20 60 3 0 {name=l43 lab=keep}
C {devices/lab_pin.sym} 20 180 1 0 {name=l44 lab=store}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=MPS
W=0.42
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
C {devices/lab_pin.sym} -60 -360 0 0 {name=l45 lab=G}
C {devices/lab_pin.sym} 60 -360 0 1 {name=l46 lab=VPWR}
C {devices/lab_pin.sym} 20 -420 3 0 {name=l47 lab=store}
C {devices/lab_pin.sym} 20 -300 1 0 {name=l48 lab=keep}
C {devices/ipin.sym} -1440 -160 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -1440 -120 0 0 {name=p2 lab=G}
C {devices/opin.sym} -1360 -80 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -1460 -240 0 1 {name=p4 lab=VPWR}
C {devices/iopin.sym} -1460 -200 0 1 {name=p5 lab=VGND}
