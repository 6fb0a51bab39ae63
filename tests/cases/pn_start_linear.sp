nfet and pfet currents, W/L 1/0.15, linear and saturated
* ======================================================================
* pn_start_linear.sp    linear current ratio and saturated currents
* ======================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8

* ----------------------------------------------------------------------
* linear region at full gate drive
* ----------------------------------------------------------------------
* In the linear region I = mu Cox (W/L) (VGS - VT) VDS, so with equal W/L
* and VDS the current ratio at full gate drive is b' itself.
vdn  dn 0 0.05
vgn  gn 0 {vdd}
XTN  dn gn 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 m=1

vdp  dp 0 -0.05
vgp  gp 0 {-vdd}
XTP  dp gp 0 0 sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 m=1

* ----------------------------------------------------------------------
* saturation, gate and drain at the supply
* ----------------------------------------------------------------------
* These two currents follow the process section, so a run at sf must
* give more nfet and less pfet current than the tt run, and fs the
* reverse.
vsn  sn 0 {vdd}
XSN  sn sn 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 m=1

vsp  sp 0 {-vdd}
XSP  sp sp 0 0 sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 m=1

.control
op
let ratio = i(vdn)/i(vdp)
let nmos_ua = -i(vsn) * 1e6
let pmos_ua = i(vsp) * 1e6
echo "pn_ratio_linear = $&ratio"
echo "nmos_sat_ua = $&nmos_ua"
echo "pmos_sat_ua = $&pmos_ua"
quit
.endc
.end
