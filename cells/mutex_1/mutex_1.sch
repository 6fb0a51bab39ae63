v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* mutex_1.sch    two-way mutual-exclusion element, schematic
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N -520 -360 -480 -360 {lab=R1}
N -440 -360 -400 -360 {lab=VPWR}
N -440 -420 -440 -390 {lab=VPWR}
N -440 -330 -440 -300 {lab=latch1}
N -280 -360 -240 -360 {lab=latch2}
N -200 -360 -160 -360 {lab=VPWR}
N -200 -420 -200 -390 {lab=VPWR}
N -200 -330 -200 -300 {lab=latch1}
N -280 120 -240 120 {lab=R1}
N -200 120 -160 120 {lab=VGND}
N -200 60 -200 90 {lab=latch1}
N -280 240 -240 240 {lab=latch2}
N -200 240 -160 240 {lab=VGND}
N -200 270 -200 300 {lab=VGND}
N -200 150 -200 210 {lab=stack1}
N -760 -360 -720 -360 {lab=latch1}
N -680 -360 -640 -360 {lab=VPWR}
N -680 -420 -680 -390 {lab=latch2}
N -680 -330 -680 -300 {lab=filter1}
N -760 120 -720 120 {lab=latch1}
N -680 120 -640 120 {lab=VGND}
N -680 60 -680 90 {lab=filter1}
N -680 150 -680 180 {lab=VGND}
N -1000 -360 -960 -360 {lab=filter1}
N -920 -360 -880 -360 {lab=VPWR}
N -920 -420 -920 -390 {lab=VPWR}
N -920 -330 -920 -300 {lab=drive1}
N -1000 120 -960 120 {lab=filter1}
N -920 120 -880 120 {lab=VGND}
N -920 60 -920 90 {lab=drive1}
N -920 150 -920 180 {lab=VGND}
N -1240 -360 -1200 -360 {lab=drive1}
N -1160 -360 -1120 -360 {lab=VPWR}
N -1160 -420 -1160 -390 {lab=VPWR}
N -1160 -330 -1160 -300 {lab=G1}
N -1240 120 -1200 120 {lab=drive1}
N -1160 120 -1120 120 {lab=VGND}
N -1160 60 -1160 90 {lab=G1}
N -1160 150 -1160 180 {lab=VGND}
N 480 -360 520 -360 {lab=R2}
N 400 -360 440 -360 {lab=VPWR}
N 440 -420 440 -390 {lab=VPWR}
N 440 -330 440 -300 {lab=latch2}
N 240 -360 280 -360 {lab=latch1}
N 160 -360 200 -360 {lab=VPWR}
N 200 -420 200 -390 {lab=VPWR}
N 200 -330 200 -300 {lab=latch2}
N 240 120 280 120 {lab=R2}
N 160 120 200 120 {lab=VGND}
N 200 60 200 90 {lab=latch2}
N 240 240 280 240 {lab=latch1}
N 160 240 200 240 {lab=VGND}
N 200 270 200 300 {lab=VGND}
N 200 150 200 210 {lab=stack2}
N 720 -360 760 -360 {lab=latch2}
N 640 -360 680 -360 {lab=VPWR}
N 680 -420 680 -390 {lab=latch1}
N 680 -330 680 -300 {lab=filter2}
N 720 120 760 120 {lab=latch2}
N 640 120 680 120 {lab=VGND}
N 680 60 680 90 {lab=filter2}
N 680 150 680 180 {lab=VGND}
N 960 -360 1000 -360 {lab=filter2}
N 880 -360 920 -360 {lab=VPWR}
N 920 -420 920 -390 {lab=VPWR}
N 920 -330 920 -300 {lab=drive2}
N 960 120 1000 120 {lab=filter2}
N 880 120 920 120 {lab=VGND}
N 920 60 920 90 {lab=drive2}
N 920 150 920 180 {lab=VGND}
N 1200 -360 1240 -360 {lab=drive2}
N 1120 -360 1160 -360 {lab=VPWR}
N 1160 -420 1160 -390 {lab=VPWR}
N 1160 -330 1160 -300 {lab=G2}
N 1200 120 1240 120 {lab=drive2}
N 1120 120 1160 120 {lab=VGND}
N 1160 60 1160 90 {lab=G2}
N 1160 150 1160 180 {lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} -460 -360 0 0 {name=MP1R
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
C {devices/lab_pin.sym} -520 -360 0 0 {name=l1 lab=R1}
C {devices/lab_pin.sym} -400 -360 0 1 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} -440 -420 3 0 {name=l3 lab=VPWR}
C {devices/lab_pin.sym} -440 -300 1 0 {name=l4 lab=latch1}
C {sky130_fd_pr/pfet_01v8.sym} -220 -360 0 0 {name=MP1X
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
C {devices/lab_pin.sym} -280 -360 0 0 {name=l5 lab=latch2}
C {devices/lab_pin.sym} -160 -360 0 1 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} -200 -420 3 0 {name=l7 lab=VPWR}
C {devices/lab_pin.sym} -200 -300 1 0 {name=l8 lab=latch1}
C {sky130_fd_pr/nfet_01v8.sym} -220 120 0 0 {name=MN1R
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
C {devices/lab_pin.sym} -280 120 0 0 {name=l9 lab=R1}
C {devices/lab_pin.sym} -160 120 0 1 {name=l10 lab=VGND}
C {devices/lab_pin.sym} -200 60 3 0 {name=l11 lab=latch1}
C {sky130_fd_pr/nfet_01v8.sym} -220 240 0 0 {name=MN1X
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
C {devices/lab_pin.sym} -280 240 0 0 {name=l12 lab=latch2}
C {devices/lab_pin.sym} -160 240 0 1 {name=l13 lab=VGND}
C {devices/lab_pin.sym} -200 300 1 0 {name=l14 lab=VGND}
C {devices/lab_wire.sym} -200 180 0 0 {name=l15 lab=stack1}
C {sky130_fd_pr/pfet_01v8.sym} -700 -360 0 0 {name=MPF1
W=0.84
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
C {devices/lab_pin.sym} -760 -360 0 0 {name=l16 lab=latch1}
C {devices/lab_pin.sym} -640 -360 0 1 {name=l17 lab=VPWR}
C {devices/lab_pin.sym} -680 -420 3 0 {name=l18 lab=latch2}
C {devices/lab_pin.sym} -680 -300 1 0 {name=l19 lab=filter1}
C {sky130_fd_pr/nfet_01v8.sym} -700 120 0 0 {name=MNF1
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
C {devices/lab_pin.sym} -760 120 0 0 {name=l20 lab=latch1}
C {devices/lab_pin.sym} -640 120 0 1 {name=l21 lab=VGND}
C {devices/lab_pin.sym} -680 60 3 0 {name=l22 lab=filter1}
C {devices/lab_pin.sym} -680 180 1 0 {name=l23 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} -940 -360 0 0 {name=MPB1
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
C {devices/lab_pin.sym} -1000 -360 0 0 {name=l24 lab=filter1}
C {devices/lab_pin.sym} -880 -360 0 1 {name=l25 lab=VPWR}
C {devices/lab_pin.sym} -920 -420 3 0 {name=l26 lab=VPWR}
C {devices/lab_pin.sym} -920 -300 1 0 {name=l27 lab=drive1}
C {sky130_fd_pr/nfet_01v8.sym} -940 120 0 0 {name=MNB1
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
C {devices/lab_pin.sym} -1000 120 0 0 {name=l28 lab=filter1}
C {devices/lab_pin.sym} -880 120 0 1 {name=l29 lab=VGND}
C {devices/lab_pin.sym} -920 60 3 0 {name=l30 lab=drive1}
C {devices/lab_pin.sym} -920 180 1 0 {name=l31 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} -1180 -360 0 0 {name=MPO1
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
C {devices/lab_pin.sym} -1240 -360 0 0 {name=l32 lab=drive1}
C {devices/lab_pin.sym} -1120 -360 0 1 {name=l33 lab=VPWR}
C {devices/lab_pin.sym} -1160 -420 3 0 {name=l34 lab=VPWR}
C {devices/lab_pin.sym} -1160 -300 1 0 {name=l35 lab=G1}
C {sky130_fd_pr/nfet_01v8.sym} -1180 120 0 0 {name=MNO1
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
C {devices/lab_pin.sym} -1240 120 0 0 {name=l36 lab=drive1}
C {devices/lab_pin.sym} -1120 120 0 1 {name=l37 lab=VGND}
C {devices/lab_pin.sym} -1160 60 3 0 {name=l38 lab=G1}
C {devices/lab_pin.sym} -1160 180 1 0 {name=l39 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 460 -360 0 1 {name=MP2R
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
C {devices/lab_pin.sym} 520 -360 0 1 {name=l40 lab=R2}
C {devices/lab_pin.sym} 400 -360 0 0 {name=l41 lab=VPWR}
C {devices/lab_pin.sym} 440 -420 3 0 {name=l42 lab=VPWR}
C {devices/lab_pin.sym} 440 -300 1 0 {name=l43 lab=latch2}
C {sky130_fd_pr/pfet_01v8.sym} 220 -360 0 1 {name=MP2X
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
C {devices/lab_pin.sym} 280 -360 0 1 {name=l44 lab=latch1}
C {devices/lab_pin.sym} 160 -360 0 0 {name=l45 lab=VPWR}
C {devices/lab_pin.sym} 200 -420 3 0 {name=l46 lab=VPWR}
C {devices/lab_pin.sym} 200 -300 1 0 {name=l47 lab=latch2}
C {sky130_fd_pr/nfet_01v8.sym} 220 120 0 1 {name=MN2R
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
C {devices/lab_pin.sym} 280 120 0 1 {name=l48 lab=R2}
C {devices/lab_pin.sym} 160 120 0 0 {name=l49 lab=VGND}
C {devices/lab_pin.sym} 200 60 3 0 {name=l50 lab=latch2}
C {sky130_fd_pr/nfet_01v8.sym} 220 240 0 1 {name=MN2X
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
C {devices/lab_pin.sym} 280 240 0 1 {name=l51 lab=latch1}
C {devices/lab_pin.sym} 160 240 0 0 {name=l52 lab=VGND}
C {devices/lab_pin.sym} 200 300 1 0 {name=l53 lab=VGND}
C {devices/lab_wire.sym} 200 180 0 0 {name=l54 lab=stack2}
C {sky130_fd_pr/pfet_01v8.sym} 700 -360 0 1 {name=MPF2
W=0.84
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
C {devices/lab_pin.sym} 760 -360 0 1 {name=l55 lab=latch2}
C {devices/lab_pin.sym} 640 -360 0 0 {name=l56 lab=VPWR}
C {devices/lab_pin.sym} 680 -420 3 0 {name=l57 lab=latch1}
C {devices/lab_pin.sym} 680 -300 1 0 {name=l58 lab=filter2}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 1 {name=MNF2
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
C {devices/lab_pin.sym} 760 120 0 1 {name=l59 lab=latch2}
C {devices/lab_pin.sym} 640 120 0 0 {name=l60 lab=VGND}
C {devices/lab_pin.sym} 680 60 3 0 {name=l61 lab=filter2}
C {devices/lab_pin.sym} 680 180 1 0 {name=l62 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 940 -360 0 1 {name=MPB2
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
C {devices/lab_pin.sym} 1000 -360 0 1 {name=l63 lab=filter2}
C {devices/lab_pin.sym} 880 -360 0 0 {name=l64 lab=VPWR}
C {devices/lab_pin.sym} 920 -420 3 0 {name=l65 lab=VPWR}
C {devices/lab_pin.sym} 920 -300 1 0 {name=l66 lab=drive2}
C {sky130_fd_pr/nfet_01v8.sym} 940 120 0 1 {name=MNB2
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
C {devices/lab_pin.sym} 1000 120 0 1 {name=l67 lab=filter2}
C {devices/lab_pin.sym} 880 120 0 0 {name=l68 lab=VGND}
C {devices/lab_pin.sym} 920 60 3 0 {name=l69 lab=drive2}
C {devices/lab_pin.sym} 920 180 1 0 {name=l70 lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -360 0 1 {name=MPO2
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
C {devices/lab_pin.sym} 1240 -360 0 1 {name=l71 lab=drive2}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l72 lab=VPWR}
C {devices/lab_pin.sym} 1160 -420 3 0 {name=l73 lab=VPWR}
C {devices/lab_pin.sym} 1160 -300 1 0 {name=l74 lab=G2}
C {sky130_fd_pr/nfet_01v8.sym} 1180 120 0 1 {name=MNO2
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
C {devices/lab_pin.sym} 1240 120 0 1 {name=l75 lab=drive2}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l76 lab=VGND}
C {devices/lab_pin.sym} 1160 60 3 0 {name=l77 lab=G2}
C {devices/lab_pin.sym} 1160 180 1 0 {name=l78 lab=VGND}
C {devices/ipin.sym} -1480 -160 0 0 {name=p1 lab=R1}
C {devices/ipin.sym} -1480 -120 0 0 {name=p2 lab=R2}
C {devices/opin.sym} -1400 -80 0 0 {name=p3 lab=G1}
C {devices/opin.sym} -1400 -40 0 0 {name=p4 lab=G2}
C {devices/iopin.sym} -1500 -240 0 1 {name=p5 lab=VPWR}
C {devices/iopin.sym} -1500 -200 0 1 {name=p6 lab=VGND}
