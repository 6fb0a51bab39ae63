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
* Flat copy of the c2_1 devices. The keepers' first devices and the
* stack devices on X reach X through 0 V sources. A source's positive
* end is placed where the current enters, and a conducting source reads
* positive. The three PMOS fingers are summed.
va_up     a_up  0 0
vb_up     b_up  0 0
vy_up     y_up  0 {vdd}
vx_up     x_up  0 0.9

XMPB1_UP  pm1_up     b_up  vpwr     vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPA1_UP  dmpa1_up   a_up  pm1_up   vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPB2_UP  pm2_up     b_up  vpwr     vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPA2_UP  dmpa2_up   a_up  pm2_up   vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPB3_UP  pm3_up     b_up  vpwr     vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPA3_UP  dmpa3_up   a_up  pm3_up   vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMNA_UP   dmna_up    a_up  nm_up    0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.83 nf=1 m=1
XMNB_UP   nm_up      b_up  0        0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.83 nf=1 m=1
XMPO_UP   y_up       x_up  vpwr     vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMNO_UP   y_up       x_up  0        0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.50 nf=1 m=1
XMPK1_UP  dmpk1_up   y_up  kp1_up   vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPK2_UP  kp1_up     y_up  vpwr     vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK1_UP  dmnk1_up   y_up  kn1_up   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK2_UP  kn1_up     y_up  kn2_up   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK3_UP  kn2_up     y_up  kn3_up   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK4_UP  kn3_up     y_up  kn4_up   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK5_UP  kn4_up     y_up  kn5_up   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK6_UP  kn5_up     y_up  kn6_up   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK7_UP  kn6_up     y_up  0        0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1

vmpa1_up  dmpa1_up x_up 0
vmpa2_up  dmpa2_up x_up 0
vmpa3_up  dmpa3_up x_up 0
vmpk1_up  dmpk1_up x_up 0
vmna_up   x_up dmna_up 0
vmnk1_up  x_up dmnk1_up 0

* ----------------------------------------------------------------------
* NMOS stack against PMOS keeper: A = B = VDD, Y low
* ----------------------------------------------------------------------
va_dn     a_dn  0 {vdd}
vb_dn     b_dn  0 {vdd}
vy_dn     y_dn  0 0
vx_dn     x_dn  0 0.9

XMPB1_DN  pm1_dn     b_dn  vpwr     vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPA1_DN  dmpa1_dn   a_dn  pm1_dn   vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPB2_DN  pm2_dn     b_dn  vpwr     vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPA2_DN  dmpa2_dn   a_dn  pm2_dn   vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPB3_DN  pm3_dn     b_dn  vpwr     vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMPA3_DN  dmpa3_dn   a_dn  pm3_dn   vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.92 nf=1 m=1
XMNA_DN   dmna_dn    a_dn  nm_dn    0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.83 nf=1 m=1
XMNB_DN   nm_dn      b_dn  0        0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.83 nf=1 m=1
XMPO_DN   y_dn       x_dn  vpwr     vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMNO_DN   y_dn       x_dn  0        0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.50 nf=1 m=1
XMPK1_DN  dmpk1_dn   y_dn  kp1_dn   vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPK2_DN  kp1_dn     y_dn  vpwr     vpwr sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK1_DN  dmnk1_dn   y_dn  kn1_dn   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK2_DN  kn1_dn     y_dn  kn2_dn   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK3_DN  kn2_dn     y_dn  kn3_dn   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK4_DN  kn3_dn     y_dn  kn4_dn   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK5_DN  kn4_dn     y_dn  kn5_dn   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK6_DN  kn5_dn     y_dn  kn6_dn   0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNK7_DN  kn6_dn     y_dn  0        0    sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1

vmpa1_dn  dmpa1_dn x_dn 0
vmpa2_dn  dmpa2_dn x_dn 0
vmpa3_dn  dmpa3_dn x_dn 0
vmpk1_dn  dmpk1_dn x_dn 0
vmna_dn   x_dn dmna_dn 0
vmnk1_dn  x_dn dmnk1_dn 0

.control
set noaskquit
op

* ----------------------------------------------------------------------
* currents and ratios
* ----------------------------------------------------------------------
let nmos_keeper = i(vmnk1_up)
let pmos_stack  = i(vmpa1_up) + i(vmpa2_up) + i(vmpa3_up)
let pmos_keeper = i(vmpk1_dn)
let nmos_stack  = i(vmna_dn)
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
