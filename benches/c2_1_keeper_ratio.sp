c2_1 keeper-to-stack current ratio with the state node at VDD/2
* ======================================================================
* c2_1_keeper_ratio.sp    keeper against stack currents of c2_1
* ======================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/c2_1.spice
.temp 25
.param vdd = 1.8

* ----------------------------------------------------------------------
* fixture
* ----------------------------------------------------------------------
* The state node X is held at VDD/2 by a source on the inner node, and
* Y by a source on the port, which overrides the output inverter, so
* the keeper's gate is set apart from X. The currents are read from the
* keeper and stack devices themselves, because the source on X carries
* only their difference.
XDUT  a b y vpwr 0 c2_1

vsup  vpwr   0 {vdd}
va    a      0 0
vb    b      0 0
vy    y      0 {vdd}
vx    xdut.x 0 {vdd/2}

.control
set noaskquit

* ----------------------------------------------------------------------
* results, kept in the const plot across analyses
* ----------------------------------------------------------------------
setplot const
let vdd         = 0
let state       = 0
let nmos_keeper = -1
let pmos_stack  = -1
let pmos_lower  = -1
let pmos_keeper = -1
let nmos_stack  = -1
let nmos_lower  = -1

* ----------------------------------------------------------------------
* PMOS stack against NMOS keeper: A = B = 0, Y high
* ----------------------------------------------------------------------
op
let const.vdd         = v(vpwr)
let const.state       = v(xdut.x)
let const.nmos_keeper = abs(@m.xdut.xmnk1.msky130_fd_pr__nfet_01v8[id])
let const.pmos_stack  = abs(@m.xdut.xmpa1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmpa2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmpa3.msky130_fd_pr__pfet_01v8[id])
let const.pmos_lower  = abs(@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmpb2.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmpb3.msky130_fd_pr__pfet_01v8[id])

* ----------------------------------------------------------------------
* NMOS stack against PMOS keeper: A = B = VDD, Y low
* ----------------------------------------------------------------------
alter va dc = $&const.vdd
alter vb dc = $&const.vdd
alter vy dc = 0
op
let const.pmos_keeper = abs(@m.xdut.xmpk1.msky130_fd_pr__pfet_01v8[id])
let const.nmos_stack  = abs(@m.xdut.xmna.msky130_fd_pr__nfet_01v8[id])
let const.nmos_lower  = abs(@m.xdut.xmnb.msky130_fd_pr__nfet_01v8[id])

* ----------------------------------------------------------------------
* checks and figures
* ----------------------------------------------------------------------
* A current left at -1 was never read, which happens when a device is
* missing from the netlist. The two devices of a stack are in series,
* so unequal currents mean that the fixture feeds a stack node.
setplot const
if nmos_keeper <= 0 | pmos_keeper <= 0 | pmos_stack <= 0 | nmos_stack <= 0
  echo "error: a keeper or stack current was not read"
  quit 1
end
if abs(pmos_stack - pmos_lower) > 0.01 * pmos_stack
  echo "error: PMOS stack devices carry unequal currents"
  quit 1
end
if abs(nmos_stack - nmos_lower) > 0.01 * nmos_stack
  echo "error: NMOS stack devices carry unequal currents"
  quit 1
end

let nmos_keeper_to_pmos_stack = nmos_keeper/pmos_stack
let pmos_keeper_to_nmos_stack = pmos_keeper/nmos_stack
let nmos_keeper_ua = nmos_keeper * 1e6
let pmos_stack_ua  = pmos_stack * 1e6
let pmos_keeper_ua = pmos_keeper * 1e6
let nmos_stack_ua  = nmos_stack * 1e6

echo "vdd = $&vdd"
echo "state_v = $&state"
echo "nmos_keeper_ua = $&nmos_keeper_ua"
echo "pmos_stack_ua = $&pmos_stack_ua"
echo "nmos_keeper_to_pmos_stack = $&nmos_keeper_to_pmos_stack"
echo "pmos_keeper_ua = $&pmos_keeper_ua"
echo "nmos_stack_ua = $&nmos_stack_ua"
echo "pmos_keeper_to_nmos_stack = $&pmos_keeper_to_nmos_stack"
quit 0
.endc

.end
