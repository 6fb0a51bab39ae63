mutex_1 filter fault, request skew sweep, halving then bisection at the balance point
* ======================================================================
* sweep_fault.sp    the same sweep on the filter fault
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.include mutex_1_fault.spice

* R2 is moved by alter on its PWL vector, which keeps full precision
vsup vpwr 0 {vdd}
vr1 r1 0 pwl(0 0 0.5n 0 0.56n {vdd})
vr2 r2 0 pwl(0 0 0.5n 0 0.56n {vdd})
xmutex r1 r2 g1 g2 vpwr 0 mutex_1
cg1 g1 0 5f
cg2 g2 0 5f

.options reltol=1e-4
.control
set noaskquit
set num_threads=1
let supply = @vsup[dc]
let start = 0.5e-9
let halvings = 11
let bisections = 18
let total = 2 * halvings + bisections

* request ramps and grant loads, 60 ps with 5 fF and the four extremes
foreach ramp_value 60p 20p 1.5n
foreach load_value 5f 0 238f
let ramp = $ramp_value
let load = $load_value
if (abs(ramp - 60e-12) lt 1e-15) eq (abs(load - 5e-15) lt 1e-18)
  alter cg1 = load
  alter cg2 = load
  let rows = vector(2) * 0
  let shape1 = vector(6) * 0
  let shape1[2] = start
  let shape1[4] = start + ramp
  let shape1[5] = supply

  * halving from 1 ns on both sides, then bisection of fixed count
  let step = 0
  let lower = 0
  let upper = 0
  while step < total
    if step < halvings
      let skew = 1e-9 / 2^step
    else
      if step < 2 * halvings
        let skew = -1e-9 / 2^(step - halvings)
      else
        if step eq 2 * halvings
          let lower = -1e-9 / 2^(halvings - 1)
          let upper = 1e-9 / 2^(halvings - 1)
        end
        let skew = (lower + upper) / 2
      end
    end

    let shape2 = shape1
    let shape2[2] = start + skew
    let shape2[4] = start + skew + ramp
    alter @vr1[pwl] = shape1
    alter @vr2[pwl] = shape2
    tran 1p 6.5n 0 5p

    let last = length(v(g1)) - 1
    let won1 = v(g1)[last] gt v(g2)[last]
    let both = (v(g1) lt v(g2)) * v(g1) + (v(g1) ge v(g2)) * v(g2)
    let apart = abs(v(xmutex.latch1) - v(xmutex.latch2))
    let high = (v(g1) gt v(g2)) * v(g1) + (v(g1) le v(g2)) * v(g2)
    let open = (apart lt 0.5) * high
    let both_max = vecmax(both)
    let open_max = vecmax(open)
    let g_end = high[last]
    if both_max gt rows[0]
      let rows[0] = both_max
    end
    if open_max gt rows[1]
      let rows[1] = open_max
    end
    echo "ramp $ramp_value load $load_value skew $&skew won1 $&won1 end $&g_end both $&both_max unresolved $&open_max"

    if step ge 2 * halvings
      if won1
        let upper = skew
      else
        let lower = skew
      end
    end
    let step = step + 1
    destroy tran1
  end

  let both_row = rows[0]
  let unresolved_row = rows[1]
  let width = upper - lower
  echo "mutual_exclusion_r{$ramp_value}_c{$load_value} = $&both_row"
  echo "unresolved_grant_r{$ramp_value}_c{$load_value} = $&unresolved_row"
  echo "interval_r{$ramp_value}_c{$load_value} = $&width"
end
end
end
quit 0
.endc
.end
