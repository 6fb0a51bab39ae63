inv_1 P/N ratio at tt, 1.80 V, 25 C
* ======================================================================
* inv_1_ratio.sp    P/N ratio of inv_1 at the typical corner
* ======================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25

.param vdd   = 1.8
.param wp    = 1.25
.param wn    = 0.50
.param wtest = 1.0
.param vlin  = 0.05

* ----------------------------------------------------------------------
* devices for the starting ratio
* ----------------------------------------------------------------------
* The formula sheet's ratio is b' = (mu_n/mu_p) (VDD - VTn)/(VDD - |VTp|).
* One device of each kind, W/L 1/0.15, is swept at |VDS| = 50 mV, in the
* linear region. VT is extrapolated at peak gm (VGS there, less ID/gm and
* VDS/2). Peak gm per W/L is mu Cox VDS there, so with equal W/L, oxide
* and VDS the ratio of the two peak gm values stands in for mu_n/mu_p.
vdn  dn 0 {vlin}
vgn  gn 0 0
XTN  dn gn 0 0 sky130_fd_pr__nfet_01v8 W={wtest} L=0.15 nf=1 m=1

vdp  dp 0 {-vlin}
vgp  gp 0 0
XTP  dp gp 0 0 sky130_fd_pr__pfet_01v8 W={wtest} L=0.15 nf=1 m=1

* ----------------------------------------------------------------------
* inverter under test
* ----------------------------------------------------------------------
* Diffusions are 0.29 um long on each side, as the kit's xschem symbols
* assume, so the output carries its junction capacitance before layout.
* The input is a straight ramp, 0 to 100% of VDD in 60 ps.
vsup  vpwr 0 {vdd}
vin   a    0 pulse(0 {vdd} 100p 60p 60p 440p 1.2n)

XMP  y a vpwr vpwr sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 m=1
+    ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN  y a 0 0 sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 m=1
+    ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
cload y 0 5f

.control
set noaskquit

* ----------------------------------------------------------------------
* results, kept in the const plot across analyses
* ----------------------------------------------------------------------
setplot const
let vdd        = 0
let vtn        = 0
let vtp        = 0
let gmn        = 0
let gmp        = 0
let tphl_drawn = 0
let tplh_drawn = 0
let wn_all     = vector(9)
let tphl_all   = vector(9)
let tplh_all   = vector(9)
let i          = 0

* ----------------------------------------------------------------------
* NMOS peak gm and threshold
* ----------------------------------------------------------------------
dc vgn 0 1.8 5m
let const.vdd = v(vpwr)[0]
let id = -i(vdn)
let gm = deriv(id)
let k = 0
let peak = 0
while k < length(gm)
  if gm[k] > gm[peak]
    let peak = k
  end
  let k = k + 1
end
let const.gmn = gm[peak]
let const.vtn = v(gn)[peak] - id[peak]/gm[peak] - v(dn)[peak]/2

* ----------------------------------------------------------------------
* PMOS peak gm and threshold
* ----------------------------------------------------------------------
dc vgp -1.8 0 5m
let id = abs(i(vdp))
let gm = -deriv(id)
let k = 0
let peak = 0
while k < length(gm)
  if gm[k] > gm[peak]
    let peak = k
  end
  let k = k + 1
end
let const.gmp = gm[peak]
let const.vtp = -v(gp)[peak] - id[peak]/gm[peak] + v(dp)[peak]/2

* ----------------------------------------------------------------------
* starting ratio
* ----------------------------------------------------------------------
setplot const
if gmn <= 0 | gmp <= 0
  echo "error: no peak gm found"
  quit 1
end
let mobility_ratio = gmn/gmp
let pn_ratio_start = mobility_ratio * (vdd - vtn)/(vdd - vtp)
echo "vtn = $&vtn"
echo "vtp = $&vtp"
echo "mobility_ratio = $&mobility_ratio"
echo "pn_ratio_start = $&pn_ratio_start"

* ----------------------------------------------------------------------
* Wn sweep at the drawn Wp
* ----------------------------------------------------------------------
let wp_drawn = @m.xmp.msky130_fd_pr__pfet_01v8[w] * 1e6
let wn_drawn = @m.xmn.msky130_fd_pr__nfet_01v8[w] * 1e6
foreach wn 0.42 0.46 0.50 0.54 0.58 0.62 0.66 0.70 0.74
  alterparam wn = $wn
  reset
  tran 0.5p 1.2n
  let half = const.vdd/2
  let tphl = -1
  let tplh = -1
  meas tran tphl trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
  meas tran tplh trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  if tphl <= 0 | tplh <= 0
    echo "error: delay not measured at wn = $wn"
    quit 1
  end
  let tphl_ps = tphl * 1e12
  let tplh_ps = tplh * 1e12
  echo "tphl_ps_wn$wn = $&tphl_ps"
  echo "tplh_ps_wn$wn = $&tplh_ps"
  let const.wn_all[const.i]   = $wn
  let const.tphl_all[const.i] = tphl_ps
  let const.tplh_all[const.i] = tplh_ps
  if abs($wn - const.wn_drawn) < 1e-4
    let const.tphl_drawn = tphl_ps
    let const.tplh_drawn = tplh_ps
  end
  let const.i = const.i + 1
  destroy
end

* ----------------------------------------------------------------------
* equal rise and fall
* ----------------------------------------------------------------------
setplot const
let skew = tphl_all - tplh_all
let k = 0
let found = 0
while k < length(skew) - 1
  if skew[k] * skew[k+1] <= 0 & found = 0
    let wn_equal = wn_all[k] + (wn_all[k+1] - wn_all[k]) * skew[k]/(skew[k] - skew[k+1])
    let found = 1
  end
  let k = k + 1
end
if found = 0
  echo "error: no Wn from 0.42 to 0.74 um gives equal rise and fall"
  quit 1
end
let wn_wp_equal    = wn_equal/wp_drawn
let pn_ratio_equal = wp_drawn/wn_equal
echo "wn_equal_um = $&wn_equal"
echo "wn_wp_equal = $&wn_wp_equal"
echo "pn_ratio_equal = $&pn_ratio_equal"
echo "wn_drawn_um = $&wn_drawn"
echo "tphl_ps = $&tphl_drawn"
echo "tplh_ps = $&tplh_drawn"
quit 0
.endc

.end
