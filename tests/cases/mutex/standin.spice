* ======================================================================
* standin.spice    behavioural mutex_1 for the sweep bench tests
* ======================================================================
* The winner is the sign of skew - balance, and the winner's grant
* crosses VDD/2 at intercept - tau ln|skew - balance| after its own
* request's 50% crossing, once both requests are high. The latch outputs
* part to sep0 0.18 ns before that crossing and to the rails by 0.01 ns
* before it. lead1 (lead2) is a plateau on the winning G1 (G2) from
* 0.16 ns to 0.08 ns before its crossing, while the latch outputs are at
* sep0 apart. bump1 (bump2) is a plateau on the losing grant from
* 0.02 ns to 0.08 ns after a G1 (G2) crossing, in runs closer than near
* to the balance point. Runs closer than open never resolve. Times in
* the sources are in ns.
.subckt mutex_1 R1 R2 G1 G2 VPWR VGND
+ ramp=100e-12 balance=0.731e-15 tau=40e-12 intercept=-855e-12 sep0=0.3
+ lead1=0.03 lead2=0.07 bump1=0.09 bump2=0.05 near=1e-16 open=0

* ----------------------------------------------------------------------
* skew and request times
* ----------------------------------------------------------------------
* While both requests are inside their ramps, ramp (R1 - R2) / VDD is
* the skew, and hold tracks it; the header integrates with gear, which
* settles the stiff hold without ringing. hold leaks through
* 1e25 ohm only, so that it keeps the skew to 1e-26 s, and tracks at
* the operating point. Farther apart than 30 ps, the
* skew is taken from the integral of (R1 - R2) / VDD. a1 (a2) is the
* integral of R1 / VDD (R2 / VDD), so that a request's 50% crossing is
* time - a1 once it is high. All in ns.
btrack track VGND v = (time <= 0) + (min(v(R1), v(R2)) > 0.2 * v(VPWR)) * (max(v(R1), v(R2)) < 0.8 * v(VPWR))
bhold VGND hold i = v(track) * ({ramp} * 1e9 * (v(R1) - v(R2)) / v(VPWR) - v(hold))
chold hold VGND 1e-15
rhold hold VGND 1e25
bskew VGND skew i = (v(R1) - v(R2)) / v(VPWR) * 1e9
cskew skew VGND 1
rskew skew VGND 1e15
ba1 VGND a1 i = v(R1) / v(VPWR) * 1e9
ca1 a1 VGND 1
ra1 a1 VGND 1e15
ba2 VGND a2 i = v(R2) / v(VPWR) * 1e9
ca2 a2 VGND 1
ra2 a2 VGND 1e15

bdelta delta VGND v = (abs(v(skew)) > 0.03 ? v(skew) : v(hold)) * 1e-9 - {balance}
bgate gate VGND v = min(max((min(v(R1), v(R2)) / v(VPWR) - 0.99) * 100, 0), 1)
bpart part VGND v = min(max((min(v(R1), v(R2)) / v(VPWR) - 0.98) * 100, 0), 1)

* ----------------------------------------------------------------------
* winner's crossing, ns
* ----------------------------------------------------------------------
bclock clock VGND v = time * 1e9 - (v(delta) > 0 ? v(a1) : v(a2))
+ + ({intercept} - {tau} * ln(abs(v(delta)) + 1e-300)) * 1e9
+ + (abs(v(delta)) < {open} ? 1e6 : 0)

* ----------------------------------------------------------------------
* latch outputs
* ----------------------------------------------------------------------
bsep sep VGND v = v(part) * ({sep0} * min(max((time * 1e9 - v(clock) + 0.18) / 0.01, 0), 1)
+ + (v(VPWR) - {sep0}) * min(max((time * 1e9 - v(clock) + 0.07) / 0.06, 0), 1))
blatch1 latch1 VGND v = v(VPWR) - (v(delta) > 0 ? v(sep) : 0)
blatch2 latch2 VGND v = v(VPWR) - (v(delta) > 0 ? 0 : v(sep))

* ----------------------------------------------------------------------
* grants
* ----------------------------------------------------------------------
bedge edge VGND v = min(max((time * 1e9 - v(clock)) / 0.02 + 0.5, 0), 1)
blead plateau VGND v = min(min(max((time * 1e9 - v(clock) + 0.16) / 0.01, 0), 1),
+ min(max((v(clock) - 0.08 - time * 1e9) / 0.01, 0), 1))
bbump bump VGND v = (abs(v(delta)) < {near}) * min(min(max((time * 1e9 - v(clock) - 0.02) / 0.01, 0), 1),
+ min(max((v(clock) + 0.08 - time * 1e9) / 0.01, 0), 1))
bg1 G1 VGND v = v(gate) * (v(delta) > 0 ? v(VPWR) * v(edge) + {lead1} * v(plateau) : {bump2} * v(bump))
bg2 G2 VGND v = v(gate) * (v(delta) > 0 ? {bump1} * v(bump) : v(VPWR) * v(edge) + {lead2} * v(plateau))
.ends mutex_1
