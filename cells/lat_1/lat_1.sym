v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* lat_1.sym    transparent-high D latch, symbol
* ======================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=G dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=Q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
T {D} -35 -27 0 0 0.2 0.2 {}
T {G} -35 13 0 0 0.2 0.2 {}
T {Q} 35 -27 0 1 0.2 0.2 {}
T {LAT} -15 -7 0 0 0.3 0.3 {}
T {VPWR} 5 -55 0 0 0.15 0.15 {}
T {VGND} 5 43 0 0 0.15 0.15 {}
T {@symname} 45 -55 0 0 0.2 0.2 {}
T {@name} 45 40 0 0 0.2 0.2 {}
