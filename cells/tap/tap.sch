v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* tap.sch     N-well and substrate tie, schematic
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {No devices: the N-well is tied to VPWR
and the substrate to VGND in layout only} -120 -20 0 0 0.3 0.3 {}
C {devices/iopin.sym} -120 -80 0 1 {name=p1 lab=VPWR}
C {devices/iopin.sym} -120 80 0 1 {name=p2 lab=VGND}
