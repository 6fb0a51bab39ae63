c2_1 flip delay and slowdown against keeper width
* ======================================================================
* case1_flip.sp    c2_1 flip slowdown for three keeper widths
* ======================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.80

.include benches/c2_1_provisional.spice
.include build/cases/c2_1_keepers.spice
.include build/cases/c2_1_sizes.spice

* ----------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------
* Ramps are 60 ps from 20% to 80%. Together, A and B are one node, so
* one stack always drives the state node and the cells without a working
* keeper never float. Alone, B settles 1 ns before A on both edges, and
* the state node of those cells floats for that 1 ns only. Each edge has
* a window of at least 20 ns, and a flip slower than that counts as no
* flip.
vsup      vpwr      0 {vdd}
vtogether together  0 pulse(0 {vdd} 200p 100p 100p 20n 50n)
vside     side      0 pulse(0 {vdd} 200p 100p 100p 19.9n 50n)
valone    alone     0 pulse(0 {vdd} 1.2n 100p 100p 19.9n 50n)

* ----------------------------------------------------------------------
* cells under test
* ----------------------------------------------------------------------
* Every cell has its keeper-removed and its lifted reference beside it,
* and a 0 V source names its switching input, so that the measurement
* loop reaches all of them through the cell's name.
* tdrawn
vs_tdrawn        s_tdrawn          together 0
xtdrawn          together          together y_tdrawn          vpwr 0 c2_1
ctdrawn          y_tdrawn          0        5f
xnone_tdrawn     together          together y_none_tdrawn     vpwr 0 c2_1_nokeeper
cnone_tdrawn     y_none_tdrawn     0        5f
xlifted_tdrawn   together          together y_lifted_tdrawn   vpwr 0 c2_1_lifted_drawn
clifted_tdrawn   y_lifted_tdrawn   0        5f

* tkeeper2
vs_tkeeper2      s_tkeeper2        together 0
xtkeeper2        together          together y_tkeeper2        vpwr 0 c2_1_keeper2
ctkeeper2        y_tkeeper2        0        5f
xnone_tkeeper2   together          together y_none_tkeeper2   vpwr 0 c2_1_nokeeper
cnone_tkeeper2   y_none_tkeeper2   0        5f
xlifted_tkeeper2 together          together y_lifted_tkeeper2 vpwr 0 c2_1_lifted_keeper2
clifted_tkeeper2 y_lifted_tkeeper2 0        5f

* tkeeper4
vs_tkeeper4      s_tkeeper4        together 0
xtkeeper4        together          together y_tkeeper4        vpwr 0 c2_1_keeper4
ctkeeper4        y_tkeeper4        0        5f
xnone_tkeeper4   together          together y_none_tkeeper4   vpwr 0 c2_1_nokeeper
cnone_tkeeper4   y_none_tkeeper4   0        5f
xlifted_tkeeper4 together          together y_lifted_tkeeper4 vpwr 0 c2_1_lifted_keeper4
clifted_tkeeper4 y_lifted_tkeeper4 0        5f

* adrawn
vs_adrawn        s_adrawn          alone    0
xadrawn          alone             side     y_adrawn          vpwr 0 c2_1
cadrawn          y_adrawn          0        5f
xnone_adrawn     alone             side     y_none_adrawn     vpwr 0 c2_1_nokeeper
cnone_adrawn     y_none_adrawn     0        5f
xlifted_adrawn   alone             side     y_lifted_adrawn   vpwr 0 c2_1_lifted_drawn
clifted_adrawn   y_lifted_adrawn   0        5f

* akeeper2
vs_akeeper2      s_akeeper2        alone    0
xakeeper2        alone             side     y_akeeper2        vpwr 0 c2_1_keeper2
cakeeper2        y_akeeper2        0        5f
xnone_akeeper2   alone             side     y_none_akeeper2   vpwr 0 c2_1_nokeeper
cnone_akeeper2   y_none_akeeper2   0        5f
xlifted_akeeper2 alone             side     y_lifted_akeeper2 vpwr 0 c2_1_lifted_keeper2
clifted_akeeper2 y_lifted_akeeper2 0        5f

* akeeper4
vs_akeeper4      s_akeeper4        alone    0
xakeeper4        alone             side     y_akeeper4        vpwr 0 c2_1_keeper4
cakeeper4        y_akeeper4        0        5f
xnone_akeeper4   alone             side     y_none_akeeper4   vpwr 0 c2_1_nokeeper
cnone_akeeper4   y_none_akeeper4   0        5f
xlifted_akeeper4 alone             side     y_lifted_akeeper4 vpwr 0 c2_1_lifted_keeper4
clifted_akeeper4 y_lifted_akeeper4 0        5f

* A keeper stronger than the stack holds Y high with both inputs low, so
* every cell starts from Y low.
.ic v(y_tdrawn)=0 v(y_none_tdrawn)=0 v(y_lifted_tdrawn)=0
+   v(y_tkeeper2)=0 v(y_none_tkeeper2)=0 v(y_lifted_tkeeper2)=0
+   v(y_tkeeper4)=0 v(y_none_tkeeper4)=0 v(y_lifted_tkeeper4)=0
+   v(y_adrawn)=0 v(y_none_adrawn)=0 v(y_lifted_adrawn)=0
+   v(y_akeeper2)=0 v(y_none_akeeper2)=0 v(y_lifted_akeeper2)=0
+   v(y_akeeper4)=0 v(y_none_akeeper4)=0 v(y_lifted_akeeper4)=0

* ----------------------------------------------------------------------
* keeper to stack currents, state node at VDD/2
* ----------------------------------------------------------------------
* PMOS stack lifting the node against each NMOS keeper
vpstack xp 0 {vdd/2}
XPB  pm  0  vpwr vpwr sky130_fd_pr__pfet_01v8 L={l_mpb} W={w_mpb} nf=1 m=1
XPA  xp  0  pm   vpwr sky130_fd_pr__pfet_01v8 L={l_mpa} W={w_mpa} nf=1 m=1
vnk1 xn1 0 {vdd/2}
vnk2 xn2 0 {vdd/2}
vnk4 xn4 0 {vdd/2}
XNK1 xn1 vpwr 0 0 sky130_fd_pr__nfet_01v8 L={l_mnk} W={w_mnk}   nf=1 m=1
XNK2 xn2 vpwr 0 0 sky130_fd_pr__nfet_01v8 L={l_mnk} W={2*w_mnk} nf=1 m=1
XNK4 xn4 vpwr 0 0 sky130_fd_pr__nfet_01v8 L={l_mnk} W={4*w_mnk} nf=1 m=1

* NMOS stack pulling the node down against the PMOS keeper
vnstack xs 0 {vdd/2}
XNA  xs  vpwr nm 0 sky130_fd_pr__nfet_01v8 L={l_mna} W={w_mna} nf=1 m=1
XNB  nm  vpwr 0  0 sky130_fd_pr__nfet_01v8 L={l_mnb} W={w_mnb} nf=1 m=1
vpk  xk 0 {vdd/2}
XPK  xk  0 vpwr vpwr sky130_fd_pr__pfet_01v8 L={l_mpk} W={w_mpk} nf=1 m=1

.control
set noaskquit

* ----------------------------------------------------------------------
* strength ratios
* ----------------------------------------------------------------------
op
let ratio_n_drawn   = abs(i(vnk1))/abs(i(vpstack))
let ratio_n_keeper2 = abs(i(vnk2))/abs(i(vpstack))
let ratio_n_keeper4 = abs(i(vnk4))/abs(i(vpstack))
let ratio_p         = abs(i(vpk))/abs(i(vnstack))
echo "ratio_nkeeper_drawn = $&ratio_n_drawn"
echo "ratio_nkeeper_keeper2 = $&ratio_n_keeper2"
echo "ratio_nkeeper_keeper4 = $&ratio_n_keeper4"
echo "ratio_pkeeper = $&ratio_p"

* ----------------------------------------------------------------------
* flips against each keeper
* ----------------------------------------------------------------------
* Y rises against the PMOS keeper and falls against the NMOS keeper.
* Each slowdown is taken at the worse edge, once over the keeper-removed
* cell and once over the same keeper with its drains lifted.
tran 1p 42n
let half = v(vpwr)[0]/2
foreach cell tdrawn tkeeper2 tkeeper4 adrawn akeeper2 akeeper4
  let rise_none = -1
  let fall_none = -1
  let rise_lifted = -1
  let fall_lifted = -1
  meas tran rise_none trig v(s_$cell) val=$&half rise=1 targ v(y_none_$cell) val=$&half rise=1
  meas tran fall_none trig v(s_$cell) val=$&half fall=1 targ v(y_none_$cell) val=$&half fall=1
  meas tran rise_lifted trig v(s_$cell) val=$&half rise=1 targ v(y_lifted_$cell) val=$&half rise=1
  meas tran fall_lifted trig v(s_$cell) val=$&half fall=1 targ v(y_lifted_$cell) val=$&half fall=1
  if rise_none <= 0 | fall_none <= 0 | rise_lifted <= 0 | fall_lifted <= 0
    echo "error: a reference of $cell did not flip"
    quit 1
  end
  let rise_none_ps = rise_none*1e12
  let fall_none_ps = fall_none*1e12
  let rise_lifted_ps = rise_lifted*1e12
  let fall_lifted_ps = fall_lifted*1e12
  echo "delay_rise_ps_none_$cell = $&rise_none_ps"
  echo "delay_fall_ps_none_$cell = $&fall_none_ps"
  echo "delay_rise_ps_lifted_$cell = $&rise_lifted_ps"
  echo "delay_fall_ps_lifted_$cell = $&fall_lifted_ps"

  let rise = -1
  let fall = -1
  meas tran rise trig v(s_$cell) val=$&half rise=1 targ v(y_$cell) val=$&half rise=1
  meas tran fall trig v(s_$cell) val=$&half fall=1 targ v(y_$cell) val=$&half fall=1
  let flips_rise = rise gt 0
  let flips_fall = fall gt 0
  if flips_rise
    let rise_ps = rise*1e12
    echo "delay_rise_ps_$cell = $&rise_ps"
  end
  if flips_fall
    let fall_ps = fall*1e12
    echo "delay_fall_ps_$cell = $&fall_ps"
  end
  echo "flips_rise_$cell = $&flips_rise"
  echo "flips_fall_$cell = $&flips_fall"

  let old_rule = 0
  let removed_rule = 0
  let lifted_rule = 0
  if flips_rise & flips_fall
    let slow_removed = rise/rise_none
    if fall/fall_none > slow_removed
      let slow_removed = fall/fall_none
    end
    let slow_lifted = rise/rise_lifted
    if fall/fall_lifted > slow_lifted
      let slow_lifted = fall/fall_lifted
    end
    echo "slowdown_removed_$cell = $&slow_removed"
    echo "slowdown_lifted_$cell = $&slow_lifted"

    * Taken as the mark, this keeper sets the old flip limit to its own
    * delay, so its flip is compared with itself.
    let slowest = rise
    if fall > rise
      let slowest = fall
    end
    let old_limit = slowest
    if slowest <= old_limit
      let old_rule = 1
    end
    if slow_removed <= 1.5
      let removed_rule = 1
    end
    if slow_lifted <= 1.5
      let lifted_rule = 1
    end
  end
  echo "old_rule_accepts_$cell = $&old_rule"
  echo "removed_rule_accepts_$cell = $&removed_rule"
  echo "lifted_rule_accepts_$cell = $&lifted_rule"
end

echo "done = 1"
quit 0
.endc

.end
