kit inv_1 rise with its own PMOS and with a standard-threshold one, tt
* ======================================================================
* kit_inv_1_rise.sp    kit inv_1 rise against a standard-threshold PMOS
* ======================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

.param vdd = 1.8

* ----------------------------------------------------------------------
* two inverters of the kit's inv_1 sizes
* ----------------------------------------------------------------------
* The kit's netlist gives 1.00/0.15 um pfet_01v8_hvt and 0.65/0.15 um
* nfet_01v8. The second inverter takes a pfet_01v8 of the same size.
* Wiring capacitance is left out, so the figures sit a little under
* those of the extracted cell.
xph  yh a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
xnh  yh a 0   0   sky130_fd_pr__nfet_01v8     w=0.65 l=0.15
xps  ys a vdd vdd sky130_fd_pr__pfet_01v8     w=1.00 l=0.15
xns  ys a 0   0   sky130_fd_pr__nfet_01v8     w=0.65 l=0.15

vdd  vdd 0 {vdd}
va   a   0 pwl(0 {vdd} 1n {vdd} 1.0167n 0)
clh  yh  0 0.1653p
cls  ys  0 0.1653p

* ----------------------------------------------------------------------
* 0.01 ns input, 165.3 fF load (a point of the kit's table)
* ----------------------------------------------------------------------
.control
set noaskquit
tran 1p 6n
meas tran rise_hvt trig v(a) val=0.9 fall=1 targ v(yh) val=0.9 rise=1
meas tran rise_standard trig v(a) val=0.9 fall=1 targ v(ys) val=0.9 rise=1
let rise_hvt_ps = rise_hvt * 1e12
let rise_standard_ps = rise_standard * 1e12
echo "rise_hvt_ps = $&rise_hvt_ps"
echo "rise_standard_ps = $&rise_standard_ps"
quit
.endc
.end
