* ======================================================================
* mutex_1_fault.spice    mutex_1 with plain-inverter filters
* ======================================================================
.subckt mutex_1 R1 R2 G1 G2 VPWR VGND
XMP1R latch1  R1      VPWR   VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP1X latch1  latch2  VPWR   VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN1R latch1  R1      stack1 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1X stack1  latch2  VGND   VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2R latch2  R2      VPWR   VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP2X latch2  latch1  VPWR   VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN2R latch2  R2      stack2 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2X stack2  latch1  VGND   VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPF1 filter1 latch1  VPWR   VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNF1 filter1 latch1  VGND   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPF2 filter2 latch2  VPWR   VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMNF2 filter2 latch2  VGND   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB1 drive1  filter1 VPWR   VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNB1 drive1  filter1 VGND   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB2 drive2  filter2 VPWR   VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNB2 drive2  filter2 VGND   VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO1 G1      drive1  VPWR   VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XMNO1 G1      drive1  VGND   VGND sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
XMPO2 G2      drive2  VPWR   VPWR sky130_fd_pr__pfet_01v8 w=1.25 l=0.15
XMNO2 G2      drive2  VGND   VGND sky130_fd_pr__nfet_01v8 w=0.50 l=0.15
.ends
