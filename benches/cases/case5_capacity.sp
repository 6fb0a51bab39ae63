four-stage c2_1 pipeline filled with the reader stalled
* ======================================================================
* case5_capacity.sp    words taken by four c2_1 stages, reader stalled
* ======================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.80

.include benches/c2_1_provisional.spice
.include build/netlist/inv_1.spice

vsup vpwr 0 {vdd}

* ----------------------------------------------------------------------
* writer
* ----------------------------------------------------------------------
* The writer answers its acknowledge at once. The RC gives its request a
* finite edge (about 45 ps from 10% to 90%), and the enable holds it off
* until the reset state has been released.
ven    en   0 pwl(0 0 200p 0 250p {vdd})
bwrite wreq 0 v = v(en) * (v(c0) < {vdd/2} ? 1 : 0)
rwrite wreq req 1k
cwrite req  0   20f

* ----------------------------------------------------------------------
* stages
* ----------------------------------------------------------------------
x0  req  b0 c0 vpwr 0 c2_1
x1  c0   b1 c1 vpwr 0 c2_1
x2  c1   b2 c2 vpwr 0 c2_1
x3  c2   b3 c3 vpwr 0 c2_1
xi0 c1   b0 vpwr 0 inv_1
xi1 c2   b1 vpwr 0 inv_1
xi2 c3   b2 vpwr 0 inv_1
xi3 rack b3 vpwr 0 inv_1

* reader stalled
vread rack 0 0

.ic v(c0)=0 v(c1)=0 v(c2)=0 v(c3)=0

.control
set noaskquit

* ----------------------------------------------------------------------
* words acknowledged
* ----------------------------------------------------------------------
* The run lasts 20 ns, against about 1 ns for the pipeline to stall, and
* the count is taken from the rising edges of c0, the writer's
* acknowledge. The last 10 ns must show no edge on any stage.
tran 1p 20n
let half = v(vpwr)[0]/2
let words = 0
let requests = 0
let last_edge = 0
let k = 1
let n = length(v(c0))
while k < n
  if v(c0)[k-1] < half & v(c0)[k] >= half
    let words = words + 1
    let last_edge = time[k]
  end
  if v(req)[k-1] < half & v(req)[k] >= half
    let requests = requests + 1
  end
  let k = k + 1
end

let settled = 1
let k = 1
while k < n
  if time[k] > 10n
    if abs(v(c0)[k] - v(c0)[k-1]) > 0.1*half | abs(v(c1)[k] - v(c1)[k-1]) > 0.1*half
      let settled = 0
    end
    if abs(v(c2)[k] - v(c2)[k-1]) > 0.1*half | abs(v(c3)[k] - v(c3)[k-1]) > 0.1*half
      let settled = 0
    end
  end
  let k = k + 1
end

let last_edge_ps = last_edge*1e12
let end_c0 = v(c0)[n-1]
let end_c1 = v(c1)[n-1]
let end_c2 = v(c2)[n-1]
let end_c3 = v(c3)[n-1]
let end_req = v(req)[n-1]
echo "requests = $&requests"
echo "words = $&words"
echo "last_ack_rise_ps = $&last_edge_ps"
echo "stalled_after_10ns = $&settled"
echo "end_c0 = $&end_c0"
echo "end_c1 = $&end_c1"
echo "end_c2 = $&end_c2"
echo "end_c3 = $&end_c3"
echo "end_req = $&end_req"

echo "done = 1"
quit 0
.endc

.end
