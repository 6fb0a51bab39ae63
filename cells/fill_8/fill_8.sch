v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* fill_8.sch  filler, 8 sites, schematic
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {No devices: rails and N-well only} -120 -20 0 0 0.3 0.3 {}
C {devices/iopin.sym} -120 -80 0 1 {name=p1 lab=VPWR}
C {devices/iopin.sym} -120 80 0 1 {name=p2 lab=VGND}
