lat_1 shared write at tt against a keeper lifted in the netlist text
* ======================================================================
* lifted_tt.sp    lat_1 shared write, keeper lifted in the text
* ======================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/netlist/lat_1.spice
.include ../../../build/netlist/inv_1.spice
.temp 25
.param vdd = 1.8

* ----------------------------------------------------------------------
* lifted latch
* ----------------------------------------------------------------------
* The keeper inverter's drains are moved off keep to their own rails,
* and its gates stay on store_n. keep is left on the sustainer alone.
.subckt lat_1_hand_lifted D G Q VPWR VGND
XMPGI gate_n  G       VPWR  VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMNGI gate_n  G       VGND  VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMNT  D       G       store VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XMPT  D       gate_n  store VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.65
XMPF  store_n store   VPWR  VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.65
XMNF  store_n store   VGND  VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMPO  Q       store_n VPWR  VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.25
XMNO  Q       store_n VGND  VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XMPK  VPWR    store_n VPWR  VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMNK  VGND    store_n VGND  VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMNS  keep    gate_n  store VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMPS  keep    G       store VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends lat_1_hand_lifted

* ----------------------------------------------------------------------
* one inverter into eight latches, open from the start
* ----------------------------------------------------------------------
vsup  vpwr 0 {vdd}
vgate gate 0 {vdd}
vrise in_rise 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vfall in_fall 0 pwl(0 0     1n 0     1.1n {vdd})

XDRIVE_keeper_rise in_rise d_keeper_rise vpwr 0 inv_1
XL1_keeper_rise d_keeper_rise gate q1_keeper_rise vpwr 0 lat_1
C1_keeper_rise q1_keeper_rise 0 5f
XL2_keeper_rise d_keeper_rise gate q2_keeper_rise vpwr 0 lat_1
C2_keeper_rise q2_keeper_rise 0 5f
XL3_keeper_rise d_keeper_rise gate q3_keeper_rise vpwr 0 lat_1
C3_keeper_rise q3_keeper_rise 0 5f
XL4_keeper_rise d_keeper_rise gate q4_keeper_rise vpwr 0 lat_1
C4_keeper_rise q4_keeper_rise 0 5f
XL5_keeper_rise d_keeper_rise gate q5_keeper_rise vpwr 0 lat_1
C5_keeper_rise q5_keeper_rise 0 5f
XL6_keeper_rise d_keeper_rise gate q6_keeper_rise vpwr 0 lat_1
C6_keeper_rise q6_keeper_rise 0 5f
XL7_keeper_rise d_keeper_rise gate q7_keeper_rise vpwr 0 lat_1
C7_keeper_rise q7_keeper_rise 0 5f
XL8_keeper_rise d_keeper_rise gate q8_keeper_rise vpwr 0 lat_1
C8_keeper_rise q8_keeper_rise 0 5f

XDRIVE_lifted_rise in_rise d_lifted_rise vpwr 0 inv_1
XL1_lifted_rise d_lifted_rise gate q1_lifted_rise vpwr 0 lat_1_hand_lifted
C1_lifted_rise q1_lifted_rise 0 5f
XL2_lifted_rise d_lifted_rise gate q2_lifted_rise vpwr 0 lat_1_hand_lifted
C2_lifted_rise q2_lifted_rise 0 5f
XL3_lifted_rise d_lifted_rise gate q3_lifted_rise vpwr 0 lat_1_hand_lifted
C3_lifted_rise q3_lifted_rise 0 5f
XL4_lifted_rise d_lifted_rise gate q4_lifted_rise vpwr 0 lat_1_hand_lifted
C4_lifted_rise q4_lifted_rise 0 5f
XL5_lifted_rise d_lifted_rise gate q5_lifted_rise vpwr 0 lat_1_hand_lifted
C5_lifted_rise q5_lifted_rise 0 5f
XL6_lifted_rise d_lifted_rise gate q6_lifted_rise vpwr 0 lat_1_hand_lifted
C6_lifted_rise q6_lifted_rise 0 5f
XL7_lifted_rise d_lifted_rise gate q7_lifted_rise vpwr 0 lat_1_hand_lifted
C7_lifted_rise q7_lifted_rise 0 5f
XL8_lifted_rise d_lifted_rise gate q8_lifted_rise vpwr 0 lat_1_hand_lifted
C8_lifted_rise q8_lifted_rise 0 5f

XDRIVE_keeper_fall in_fall d_keeper_fall vpwr 0 inv_1
XL1_keeper_fall d_keeper_fall gate q1_keeper_fall vpwr 0 lat_1
C1_keeper_fall q1_keeper_fall 0 5f
XL2_keeper_fall d_keeper_fall gate q2_keeper_fall vpwr 0 lat_1
C2_keeper_fall q2_keeper_fall 0 5f
XL3_keeper_fall d_keeper_fall gate q3_keeper_fall vpwr 0 lat_1
C3_keeper_fall q3_keeper_fall 0 5f
XL4_keeper_fall d_keeper_fall gate q4_keeper_fall vpwr 0 lat_1
C4_keeper_fall q4_keeper_fall 0 5f
XL5_keeper_fall d_keeper_fall gate q5_keeper_fall vpwr 0 lat_1
C5_keeper_fall q5_keeper_fall 0 5f
XL6_keeper_fall d_keeper_fall gate q6_keeper_fall vpwr 0 lat_1
C6_keeper_fall q6_keeper_fall 0 5f
XL7_keeper_fall d_keeper_fall gate q7_keeper_fall vpwr 0 lat_1
C7_keeper_fall q7_keeper_fall 0 5f
XL8_keeper_fall d_keeper_fall gate q8_keeper_fall vpwr 0 lat_1
C8_keeper_fall q8_keeper_fall 0 5f

XDRIVE_lifted_fall in_fall d_lifted_fall vpwr 0 inv_1
XL1_lifted_fall d_lifted_fall gate q1_lifted_fall vpwr 0 lat_1_hand_lifted
C1_lifted_fall q1_lifted_fall 0 5f
XL2_lifted_fall d_lifted_fall gate q2_lifted_fall vpwr 0 lat_1_hand_lifted
C2_lifted_fall q2_lifted_fall 0 5f
XL3_lifted_fall d_lifted_fall gate q3_lifted_fall vpwr 0 lat_1_hand_lifted
C3_lifted_fall q3_lifted_fall 0 5f
XL4_lifted_fall d_lifted_fall gate q4_lifted_fall vpwr 0 lat_1_hand_lifted
C4_lifted_fall q4_lifted_fall 0 5f
XL5_lifted_fall d_lifted_fall gate q5_lifted_fall vpwr 0 lat_1_hand_lifted
C5_lifted_fall q5_lifted_fall 0 5f
XL6_lifted_fall d_lifted_fall gate q6_lifted_fall vpwr 0 lat_1_hand_lifted
C6_lifted_fall q6_lifted_fall 0 5f
XL7_lifted_fall d_lifted_fall gate q7_lifted_fall vpwr 0 lat_1_hand_lifted
C7_lifted_fall q7_lifted_fall 0 5f
XL8_lifted_fall d_lifted_fall gate q8_lifted_fall vpwr 0 lat_1_hand_lifted
C8_lifted_fall q8_lifted_fall 0 5f

.control
set noaskquit
set num_threads=1
tran 1p 4n

* ----------------------------------------------------------------------
* D to Q of the first latch, at half the supply
* ----------------------------------------------------------------------
meas tran keeper_rise trig v(d_keeper_rise) val=0.9 rise=1 targ v(q1_keeper_rise) val=0.9 rise=1
meas tran lifted_rise trig v(d_lifted_rise) val=0.9 rise=1 targ v(q1_lifted_rise) val=0.9 rise=1
meas tran keeper_fall trig v(d_keeper_fall) val=0.9 fall=1 targ v(q1_keeper_fall) val=0.9 fall=1
meas tran lifted_fall trig v(d_lifted_fall) val=0.9 fall=1 targ v(q1_lifted_fall) val=0.9 fall=1

let rise_written_ps   = 1e12 * keeper_rise
let rise_reference_ps = 1e12 * lifted_rise
let fall_written_ps   = 1e12 * keeper_fall
let fall_reference_ps = 1e12 * lifted_fall
echo "rise_written_ps = $&rise_written_ps"
echo "rise_reference_ps = $&rise_reference_ps"
echo "fall_written_ps = $&fall_written_ps"
echo "fall_reference_ps = $&fall_reference_ps"
quit 0
.endc

.end
