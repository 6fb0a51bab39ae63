c2rn_1 flip slowdown with RN switching last
* ======================================================================
* rn_flip.sp    RN rising last against the PMOS keeper
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.include ../../../build/extracted/c2rn_1.spice
.include ../../../build/review/c2rn_1_copies.spice

vsup vpwr 0 {vdd}

* A and B high throughout; RN rises over 100 ps from 2 ns, as the
* keeper bench's inputs do
vrn rn 0 pwl(0 0 2n 0 2.1n {vdd})

xkeeper vpwr vpwr rn y_keeper vpwr 0 c2rn_1
xlifted vpwr vpwr rn y_lifted vpwr 0 x_lifted c2rn_1_lifted
ckeeper y_keeper 0 5f
clifted y_lifted 0 5f

* A switching last, RN already high, B rising at 1 ns, for comparison
va a 0 pwl(0 0 2n 0 2.1n {vdd})
vb b 0 pwl(0 0 1n 0 1.1n {vdd})
xkeeper_a a b vpwr y_keeper_a vpwr 0 c2rn_1
xlifted_a a b vpwr y_lifted_a vpwr 0 x_lifted_a c2rn_1_lifted
ckeeper_a y_keeper_a 0 5f
clifted_a y_lifted_a 0 5f

.control
set noaskquit
set num_threads=1
tran 1p 8n
meas tran vhalf find v(vpwr) at=1n
let half = vhalf / 2
meas tran keeper_rn trig v(rn) val=$&half rise=1 targ v(y_keeper) val=$&half rise=1
meas tran lifted_rn trig v(rn) val=$&half rise=1 targ v(y_lifted) val=$&half rise=1
meas tran keeper_a trig v(a) val=$&half rise=1 targ v(y_keeper_a) val=$&half rise=1
meas tran lifted_a trig v(a) val=$&half rise=1 targ v(y_lifted_a) val=$&half rise=1
let rn_slowdown = keeper_rn / lifted_rn
let a_slowdown = keeper_a / lifted_a
let keeper_rn_ps = 1e12 * keeper_rn
let lifted_rn_ps = 1e12 * lifted_rn
echo "keeper_rn_ps = $&keeper_rn_ps"
echo "lifted_rn_ps = $&lifted_rn_ps"
echo "rn_slowdown = $&rn_slowdown"
echo "a_slowdown = $&a_slowdown"
quit 0
.endc
.end
