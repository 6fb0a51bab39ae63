linear-region current ratio of nfet and pfet at tt
* ======================================================================
* pn_start_linear.sp    second estimate of the starting P/N ratio
* ======================================================================
* In the linear region I = mu Cox (W/L) (VGS - VT) VDS, so with equal W/L
* and VDS the current ratio at full gate drive is b' itself.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

vdn  dn 0 0.05
vgn  gn 0 1.8
XTN  dn gn 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 m=1

vdp  dp 0 -0.05
vgp  gp 0 -1.8
XTP  dp gp 0 0 sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 m=1

.control
op
let ratio = i(vdn)/i(vdp)
echo "pn_ratio_linear = $&ratio"
quit
.endc
.end
