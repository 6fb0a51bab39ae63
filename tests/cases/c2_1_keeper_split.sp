c2_1 keeper-to-stack current ratio from series sources
* ======================================================================
* c2_1_keeper_split.sp    keeper and stack currents through sources
* ======================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8

vsup  vpwr 0 {vdd}

* ----------------------------------------------------------------------
* PMOS stack against NMOS keeper: A = B = 0, Y high
* ----------------------------------------------------------------------
* Flat copy of the c2_1 devices. The keeper and the upper stack device
* of each kind reach X through a 0 V source. Its positive end is placed
* where the current enters, and a conducting source reads positive.
va_up   a_up  0 0
vb_up   b_up  0 0
vy_up   y_up  0 {vdd}
vx_up   x_up  0 0.9

XMPB_UP pm_up   b_up vpwr  vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMPA_UP dpa_up  a_up pm_up vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMNA_UP dna_up  a_up nm_up 0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1
XMNB_UP nm_up   b_up 0     0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1
XMPO_UP y_up    x_up vpwr  vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMNO_UP y_up    x_up 0     0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.50 nf=1 m=1
XMPK_UP dpk_up  y_up vpwr  vpwr sky130_fd_pr__pfet_01v8 L=0.20 W=0.42 nf=1 m=1
XMNK_UP dnk_up  y_up 0     0    sky130_fd_pr__nfet_01v8 L=2.0  W=0.42 nf=1 m=1

vpa_up  dpa_up  x_up   0
vna_up  x_up    dna_up 0
vpk_up  dpk_up  x_up   0
vnk_up  x_up    dnk_up 0

* ----------------------------------------------------------------------
* NMOS stack against PMOS keeper: A = B = VDD, Y low
* ----------------------------------------------------------------------
va_dn   a_dn  0 {vdd}
vb_dn   b_dn  0 {vdd}
vy_dn   y_dn  0 0
vx_dn   x_dn  0 0.9

XMPB_DN pm_dn   b_dn vpwr  vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMPA_DN dpa_dn  a_dn pm_dn vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMNA_DN dna_dn  a_dn nm_dn 0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1
XMNB_DN nm_dn   b_dn 0     0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.74 nf=1 m=1
XMPO_DN y_dn    x_dn vpwr  vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMNO_DN y_dn    x_dn 0     0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.50 nf=1 m=1
XMPK_DN dpk_dn  y_dn vpwr  vpwr sky130_fd_pr__pfet_01v8 L=0.20 W=0.42 nf=1 m=1
XMNK_DN dnk_dn  y_dn 0     0    sky130_fd_pr__nfet_01v8 L=2.0  W=0.42 nf=1 m=1

vpa_dn  dpa_dn  x_dn   0
vna_dn  x_dn    dna_dn 0
vpk_dn  dpk_dn  x_dn   0
vnk_dn  x_dn    dnk_dn 0

.control
set noaskquit
op

* ----------------------------------------------------------------------
* currents and ratios
* ----------------------------------------------------------------------
let nmos_keeper = i(vnk_up)
let pmos_stack  = i(vpa_up)
let pmos_keeper = i(vpk_dn)
let nmos_stack  = i(vna_dn)
if nmos_keeper <= 0 | pmos_stack <= 0 | pmos_keeper <= 0 | nmos_stack <= 0
  echo "error: a keeper or stack current flows against its source"
  quit 1
end

let nmos_keeper_to_pmos_stack = nmos_keeper/pmos_stack
let pmos_keeper_to_nmos_stack = pmos_keeper/nmos_stack
let nmos_keeper_ua = nmos_keeper * 1e6
let pmos_stack_ua  = pmos_stack * 1e6
let pmos_keeper_ua = pmos_keeper * 1e6
let nmos_stack_ua  = nmos_stack * 1e6

echo "nmos_keeper_ua = $&nmos_keeper_ua"
echo "pmos_stack_ua = $&pmos_stack_ua"
echo "nmos_keeper_to_pmos_stack = $&nmos_keeper_to_pmos_stack"
echo "pmos_keeper_ua = $&pmos_keeper_ua"
echo "nmos_stack_ua = $&nmos_stack_ua"
echo "pmos_keeper_to_nmos_stack = $&pmos_keeper_to_nmos_stack"
quit 0
.endc

.end
