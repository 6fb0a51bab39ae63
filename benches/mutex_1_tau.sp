mutex_1 small-signal resolution time constant at the metastable point
* ======================================================================
* mutex_1_tau.sp    mutex_1 small-signal tau at the metastable point
* ======================================================================

* ----------------------------------------------------------------------
* derivation
* ----------------------------------------------------------------------
* With R1 = R2 = VDD, MP1R and MP2R are off and MN1R and MN2R are on,
* so each latch half is an inverter of the other latch output: MP1X
* pulls latch1 up, and MN1X pulls it down through MN1R as a cascode.
* For small signals v1, v2 on latch1 and latch2, the current into
* latch1 is
*
*   C dv1/dt = -gm v2 - g v1
*
*   gm = gm(MP1X) + gm(MN1X) G / (G + gds(MN1X))
*   g  = gds(MP1X) + gds(MP1R) + gds(MN1X) gds(MN1R) / (G + gds(MN1X))
*   G  = gm(MN1R) + gmbs(MN1R) + gds(MN1R)
*
* and latch2 the same with 1 and 2 exchanged. The difference vd = v1 - v2
* obeys C dvd/dt = (gm - g) vd, so it grows as exp(t / tau) with
*
*   tau = C / (gm - g)
*
* MPF1 and MPF2 sit at Vgs = 0 between the latch outputs and carry
* only subthreshold current, so their conductance is left out.
*
* C is the capacitance of latch1 to the differential mode, v2 = -v1.
* For each terminal on latch1 it takes BSIM4's charge derivatives
* c_XY = dQ_X/dV_Y, with V_Y = +v1 on latch1, -v1 on latch2 and 0 on
* a fixed node, plus the overlaps and the junctions. A capacitor between
* latch1 and latch2 therefore counts twice.
*
*   MP1R, MN1R   drain on latch1        cdd + cgdo + capbd
*   MP1X         drain on latch1,       cdd - cdg + 2 cgdo + capbd
*                gate on latch2
*   MP2X         gate on latch1,        cgg - cgd + cgso + 2 cgdo
*                drain on latch2
*   MN2X, MNF1   gate on latch1         cgg + cgso + cgdo
*   MPF1         gate on latch1,        cgg - cgs + cgdo + 2 cgso
*                source on latch2
*   MPF2         source on latch1,      css - csg + capbs + 2 cgso
*                gate on latch2
*
* stack1 is not fixed: MN1X's drain current reaches latch1 through the
* pole of G and the stack capacitance Cs, which lags it like an added
*
*   (gm(MN1X) G / (G + gds(MN1X))) Cs / G
*
* on latch1, with Cs = cdd + capbd + cgdo of MN1X and css + capbs + cgso
* of MN1R. The filter outputs, stack2 and the grant path are taken as
* fixed.

* ----------------------------------------------------------------------
* metastable point
* ----------------------------------------------------------------------
* Both requests high and the latch outputs started equal. The schematic
* is symmetric, so the DC solution stays on the symmetric point; the
* deck fails when the two outputs end more than 1 uV apart.
vsup vpwr 0 {vdd}
XDUT vpwr vpwr g1 g2 vpwr 0 mutex_1
.nodeset v(xdut.latch1)=0.9 v(xdut.latch2)=0.9

.control
set noaskquit
set num_threads=1
op

let split = abs(v(xdut.latch1) - v(xdut.latch2))
if split gt 1e-6
  echo "Error: the latch outputs are $&split V apart, so the point is not metastable"
  quit 1
end
let latch_v = v(xdut.latch1)

* ----------------------------------------------------------------------
* conductances
* ----------------------------------------------------------------------
let gm_p   = @m.xdut.xmp1x.msky130_fd_pr__pfet_01v8[gm]
let gds_p  = @m.xdut.xmp1x.msky130_fd_pr__pfet_01v8[gds]
let gds_pr = @m.xdut.xmp1r.msky130_fd_pr__pfet_01v8[gds]
let gm_n   = @m.xdut.xmn1x.msky130_fd_pr__nfet_01v8[gm]
let gds_n  = @m.xdut.xmn1x.msky130_fd_pr__nfet_01v8[gds]
let cascode = @m.xdut.xmn1r.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xmn1r.msky130_fd_pr__nfet_01v8[gmbs] + @m.xdut.xmn1r.msky130_fd_pr__nfet_01v8[gds]
let gds_nr = @m.xdut.xmn1r.msky130_fd_pr__nfet_01v8[gds]

let gm_total = gm_p + gm_n * cascode / (cascode + gds_n)
let g_total  = gds_p + gds_pr + gds_n * gds_nr / (cascode + gds_n)

* ----------------------------------------------------------------------
* capacitance of latch1
* ----------------------------------------------------------------------
let c_total = @m.xdut.xmp1r.msky130_fd_pr__pfet_01v8[cdd] + @m.xdut.xmp1r.msky130_fd_pr__pfet_01v8[cgdo] + @m.xdut.xmp1r.msky130_fd_pr__pfet_01v8[capbd]
let c_total = c_total + @m.xdut.xmn1r.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xmn1r.msky130_fd_pr__nfet_01v8[cgdo] + @m.xdut.xmn1r.msky130_fd_pr__nfet_01v8[capbd]
let c_total = c_total + @m.xdut.xmp1x.msky130_fd_pr__pfet_01v8[cdd] - @m.xdut.xmp1x.msky130_fd_pr__pfet_01v8[cdg] + 2 * @m.xdut.xmp1x.msky130_fd_pr__pfet_01v8[cgdo] + @m.xdut.xmp1x.msky130_fd_pr__pfet_01v8[capbd]
let c_total = c_total + @m.xdut.xmp2x.msky130_fd_pr__pfet_01v8[cgg] - @m.xdut.xmp2x.msky130_fd_pr__pfet_01v8[cgd] + @m.xdut.xmp2x.msky130_fd_pr__pfet_01v8[cgso] + 2 * @m.xdut.xmp2x.msky130_fd_pr__pfet_01v8[cgdo]
let c_total = c_total + @m.xdut.xmn2x.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xmn2x.msky130_fd_pr__nfet_01v8[cgso] + @m.xdut.xmn2x.msky130_fd_pr__nfet_01v8[cgdo]
let c_total = c_total + @m.xdut.xmnf1.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xmnf1.msky130_fd_pr__nfet_01v8[cgso] + @m.xdut.xmnf1.msky130_fd_pr__nfet_01v8[cgdo]
let c_total = c_total + @m.xdut.xmpf1.msky130_fd_pr__pfet_01v8[cgg] - @m.xdut.xmpf1.msky130_fd_pr__pfet_01v8[cgs] + @m.xdut.xmpf1.msky130_fd_pr__pfet_01v8[cgdo] + 2 * @m.xdut.xmpf1.msky130_fd_pr__pfet_01v8[cgso]
let c_total = c_total + @m.xdut.xmpf2.msky130_fd_pr__pfet_01v8[css] - @m.xdut.xmpf2.msky130_fd_pr__pfet_01v8[csg] + @m.xdut.xmpf2.msky130_fd_pr__pfet_01v8[capbs] + 2 * @m.xdut.xmpf2.msky130_fd_pr__pfet_01v8[cgso]

* stack lag
let c_stack = @m.xdut.xmn1x.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xmn1x.msky130_fd_pr__nfet_01v8[capbd] + @m.xdut.xmn1x.msky130_fd_pr__nfet_01v8[cgdo]
let c_stack = c_stack + @m.xdut.xmn1r.msky130_fd_pr__nfet_01v8[css] + @m.xdut.xmn1r.msky130_fd_pr__nfet_01v8[capbs] + @m.xdut.xmn1r.msky130_fd_pr__nfet_01v8[cgso]
let c_total = c_total + gm_n * c_stack / (cascode + gds_n)

* ----------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------
let latch_mv = 1e3 * latch_v
let gm_us = 1e6 * gm_total
let g_us = 1e6 * g_total
let c_ff = 1e15 * c_total
let c_stack_ff = 1e15 * c_stack
let tau_small_signal_ps = 1e12 * c_total / (gm_total - g_total)
echo "latch_mv = $&latch_mv"
echo "gm_us = $&gm_us"
echo "g_us = $&g_us"
echo "c_ff = $&c_ff"
echo "c_stack_ff = $&c_stack_ff"
echo "tau_small_signal_ps = $&tau_small_signal_ps"
quit 0
.endc

.end
