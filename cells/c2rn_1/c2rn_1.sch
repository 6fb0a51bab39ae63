v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* c2rn_1.sch    C-element with active-low reset, schematic
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N -60 -480 -20 -480 {lab=B}
N 20 -480 60 -480 {lab=VPWR}
N 20 -540 20 -510 {lab=VPWR}
N 20 -450 20 -390 {lab=pm1}
N -60 -360 -20 -360 {lab=A}
N 20 -360 60 -360 {lab=VPWR}
N 20 -330 20 -300 {lab=X}
N 180 -480 220 -480 {lab=B}
N 260 -480 300 -480 {lab=VPWR}
N 260 -540 260 -510 {lab=VPWR}
N 260 -450 260 -390 {lab=pm2}
N 180 -360 220 -360 {lab=A}
N 260 -360 300 -360 {lab=VPWR}
N 260 -330 260 -300 {lab=X}
N 420 -480 460 -480 {lab=B}
N 500 -480 540 -480 {lab=VPWR}
N 500 -540 500 -510 {lab=VPWR}
N 500 -450 500 -390 {lab=pm3}
N 420 -360 460 -360 {lab=A}
N 500 -360 540 -360 {lab=VPWR}
N 500 -330 500 -300 {lab=X}
N -60 120 -20 120 {lab=A}
N 20 120 60 120 {lab=VGND}
N 20 60 20 90 {lab=X}
N 20 150 20 210 {lab=nm}
N -60 240 -20 240 {lab=B}
N 20 240 60 240 {lab=VGND}
N 20 270 20 330 {lab=nr}
N 660 -360 700 -360 {lab=X}
N 740 -360 780 -360 {lab=VPWR}
N 740 -420 740 -390 {lab=VPWR}
N 740 -330 740 -300 {lab=Y}
N 660 120 700 120 {lab=X}
N 740 120 780 120 {lab=VGND}
N 740 60 740 90 {lab=Y}
N 740 150 740 180 {lab=VGND}
N 900 -480 940 -480 {lab=Y}
N 980 -480 1020 -480 {lab=VPWR}
N 980 -540 980 -510 {lab=VPWR}
N 980 -450 980 -390 {lab=kp1}
N 900 -360 940 -360 {lab=Y}
N 980 -360 1020 -360 {lab=VPWR}
N 980 -330 980 -300 {lab=X}
N 900 120 940 120 {lab=Y}
N 980 120 1020 120 {lab=VGND}
N 980 60 980 90 {lab=X}
N 980 150 980 210 {lab=kn1}
N 900 240 940 240 {lab=Y}
N 980 240 1020 240 {lab=VGND}
N 980 270 980 330 {lab=kn2}
N 900 360 940 360 {lab=Y}
N 980 360 1020 360 {lab=VGND}
N 980 390 980 450 {lab=kn3}
N 900 480 940 480 {lab=Y}
N 980 480 1020 480 {lab=VGND}
N 980 510 980 570 {lab=kn4}
N 900 600 940 600 {lab=Y}
N 980 600 1020 600 {lab=VGND}
N 980 630 980 690 {lab=kn5}
N 900 720 940 720 {lab=Y}
N 980 720 1020 720 {lab=VGND}
N 980 750 980 810 {lab=kn6}
N 900 840 940 840 {lab=Y}
N 980 840 1020 840 {lab=VGND}
N 980 870 980 900 {lab=VGND}
N -60 360 -20 360 {lab=RN}
N 20 360 60 360 {lab=VGND}
N 20 390 20 420 {lab=VGND}
N 1140 -360 1180 -360 {lab=RN}
N 1220 -360 1260 -360 {lab=VPWR}
N 1220 -420 1220 -390 {lab=VPWR}
N 1220 -330 1220 -300 {lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MPB1
W=0.92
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
C {devices/lab_pin.sym} -60 -480 0 0 {name=l1 lab=B}
C {devices/lab_pin.sym} 60 -480 0 1 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 20 -540 3 0 {name=l3 lab=VPWR}
C {devices/lab_wire.sym} 20 -420 0 0 {name=l4 lab=pm1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=MPA1
W=0.92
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
C {devices/lab_pin.sym} -60 -360 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 60 -360 0 1 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 20 -300 1 0 {name=l7 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -480 0 0 {name=MPB2
W=0.92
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
C {devices/lab_pin.sym} 180 -480 0 0 {name=l8 lab=B}
C {devices/lab_pin.sym} 300 -480 0 1 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} 260 -540 3 0 {name=l10 lab=VPWR}
C {devices/lab_wire.sym} 260 -420 0 0 {name=l11 lab=pm2}
C {sky130_fd_pr/pfet_01v8.sym} 240 -360 0 0 {name=MPA2
W=0.92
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
C {devices/lab_pin.sym} 180 -360 0 0 {name=l12 lab=A}
C {devices/lab_pin.sym} 300 -360 0 1 {name=l13 lab=VPWR}
C {devices/lab_pin.sym} 260 -300 1 0 {name=l14 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 -480 0 0 {name=MPB3
W=0.92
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
C {devices/lab_pin.sym} 420 -480 0 0 {name=l15 lab=B}
C {devices/lab_pin.sym} 540 -480 0 1 {name=l16 lab=VPWR}
C {devices/lab_pin.sym} 500 -540 3 0 {name=l17 lab=VPWR}
C {devices/lab_wire.sym} 500 -420 0 0 {name=l18 lab=pm3}
C {sky130_fd_pr/pfet_01v8.sym} 480 -360 0 0 {name=MPA3
W=0.92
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
C {devices/lab_pin.sym} 420 -360 0 0 {name=l19 lab=A}
C {devices/lab_pin.sym} 540 -360 0 1 {name=l20 lab=VPWR}
C {devices/lab_pin.sym} 500 -300 1 0 {name=l21 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNA
W=0.83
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
C {devices/lab_pin.sym} -60 120 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 60 120 0 1 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 20 60 3 0 {name=l24 lab=X}
C {devices/lab_wire.sym} 20 180 0 0 {name=l25 lab=nm}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNB
W=0.83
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
C {devices/lab_pin.sym} -60 240 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 60 240 0 1 {name=l27 lab=VGND}
C {devices/lab_wire.sym} 20 300 0 0 {name=l28 lab=nr}
C {sky130_fd_pr/pfet_01v8.sym} 720 -360 0 0 {name=MPO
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
C {devices/lab_pin.sym} 660 -360 0 0 {name=l29 lab=X}
C {devices/lab_pin.sym} 780 -360 0 1 {name=l30 lab=VPWR}
C {devices/lab_pin.sym} 740 -420 3 0 {name=l31 lab=VPWR}
C {devices/lab_pin.sym} 740 -300 1 0 {name=l32 lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=MNO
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
C {devices/lab_pin.sym} 660 120 0 0 {name=l33 lab=X}
C {devices/lab_pin.sym} 780 120 0 1 {name=l34 lab=VGND}
C {devices/lab_pin.sym} 740 60 3 0 {name=l35 lab=Y}
C {devices/lab_pin.sym} 740 180 1 0 {name=l36 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 960 -480 0 0 {name=MPK2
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
C {devices/lab_pin.sym} 900 -480 0 0 {name=l37 lab=Y}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l38 lab=VPWR}
C {devices/lab_pin.sym} 980 -540 3 0 {name=l39 lab=VPWR}
C {devices/lab_wire.sym} 980 -420 0 0 {name=l40 lab=kp1}
C {sky130_fd_pr/pfet_01v8.sym} 960 -360 0 0 {name=MPK1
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
C {devices/lab_pin.sym} 900 -360 0 0 {name=l41 lab=Y}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l42 lab=VPWR}
C {devices/lab_pin.sym} 980 -300 1 0 {name=l43 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 120 0 0 {name=MNK1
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
C {devices/lab_pin.sym} 900 120 0 0 {name=l44 lab=Y}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l45 lab=VGND}
C {devices/lab_pin.sym} 980 60 3 0 {name=l46 lab=X}
C {devices/lab_wire.sym} 980 180 0 0 {name=l47 lab=kn1}
C {sky130_fd_pr/nfet_01v8.sym} 960 240 0 0 {name=MNK2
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
C {devices/lab_pin.sym} 900 240 0 0 {name=l48 lab=Y}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l49 lab=VGND}
C {devices/lab_wire.sym} 980 300 0 0 {name=l50 lab=kn2}
C {sky130_fd_pr/nfet_01v8.sym} 960 360 0 0 {name=MNK3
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
C {devices/lab_pin.sym} 900 360 0 0 {name=l51 lab=Y}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l52 lab=VGND}
C {devices/lab_wire.sym} 980 420 0 0 {name=l53 lab=kn3}
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=MNK4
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
C {devices/lab_pin.sym} 900 480 0 0 {name=l54 lab=Y}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l55 lab=VGND}
C {devices/lab_wire.sym} 980 540 0 0 {name=l56 lab=kn4}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MNK5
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
C {devices/lab_pin.sym} 900 600 0 0 {name=l57 lab=Y}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l58 lab=VGND}
C {devices/lab_wire.sym} 980 660 0 0 {name=l59 lab=kn5}
C {sky130_fd_pr/nfet_01v8.sym} 960 720 0 0 {name=MNK6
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
C {devices/lab_pin.sym} 900 720 0 0 {name=l60 lab=Y}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l61 lab=VGND}
C {devices/lab_wire.sym} 980 780 0 0 {name=l62 lab=kn6}
C {sky130_fd_pr/nfet_01v8.sym} 960 840 0 0 {name=MNK7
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
C {devices/lab_pin.sym} 900 840 0 0 {name=l63 lab=Y}
C {devices/lab_pin.sym} 1020 840 0 1 {name=l64 lab=VGND}
C {devices/lab_pin.sym} 980 900 1 0 {name=l65 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNR
W=0.83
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
C {devices/lab_pin.sym} -60 360 0 0 {name=l66 lab=RN}
C {devices/lab_pin.sym} 60 360 0 1 {name=l67 lab=VGND}
C {devices/lab_pin.sym} 20 420 1 0 {name=l68 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -360 0 0 {name=MPR
W=0.92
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
C {devices/lab_pin.sym} 1140 -360 0 0 {name=l69 lab=RN}
C {devices/lab_pin.sym} 1260 -360 0 1 {name=l70 lab=VPWR}
C {devices/lab_pin.sym} 1220 -420 3 0 {name=l71 lab=VPWR}
C {devices/lab_pin.sym} 1220 -300 1 0 {name=l72 lab=X}
C {devices/ipin.sym} -320 -160 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -320 -120 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -320 -80 0 0 {name=p6 lab=RN}
C {devices/opin.sym} -240 -40 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -340 -240 0 1 {name=p4 lab=VPWR}
C {devices/iopin.sym} -340 -200 0 1 {name=p5 lab=VGND}
