c2rn_1 time from RN at VDD/2 to Y at 10% of VDD
* ======================================================================
* reset_time.sp    c2rn_1 reset time by trigger and target
* ======================================================================

vsup  vpwr 0 {vdd}
vrn   rn   0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

XDUT_LIGHT  vpwr vpwr rn y_light vpwr 0 c2rn_1
XDUT_HEAVY  vpwr vpwr rn y_heavy vpwr 0 c2rn_1
cy_light    y_light 0 2.5f
cy_heavy    y_heavy 0 238.1f

.control
set noaskquit
set num_threads=1
tran 1p 6n 0 10p

let half  = v(vpwr)[0] / 2
let tenth = v(vpwr)[0] / 10
set half  = "$&half"
set tenth = "$&tenth"
meas tran time_light trig v(rn) val=$half fall=1 targ v(y_light) val=$tenth fall=1
meas tran time_heavy trig v(rn) val=$half fall=1 targ v(y_heavy) val=$tenth fall=1

let light_ps = 1e12 * time_light
let heavy_ps = 1e12 * time_heavy
echo "light_reset_ps = $&light_ps"
echo "heavy_reset_ps = $&heavy_ps"
quit 0
.endc

.end
