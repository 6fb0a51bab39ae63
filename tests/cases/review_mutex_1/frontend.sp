block front end with two zero-turnaround writers
* ======================================================================
* frontend.sp    block arbiter and pipeline, two fast writers
* ======================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8
.param grant_load = 0
.include mutex_1.spice
.include ../../../build/extracted/c2rn_1.spice
.include ../../../build/extracted/inv_1.spice
.include ../../../build/extracted/c2_1.spice

* supply and reset
vsup vpwr 0 {vdd}
vreset reset_n 0 pwl(0 0 2n 0 2.05n {vdd})

* Each writer raises its request as soon as its acknowledge falls and
* drops it as soon as the acknowledge rises. A holds its request from
* power-up through reset and B starts at 3 ns, so every grant after
* the first is handed over while the other writer waits.
venable_b enable_b 0 pwl(0 0 3n 0 3.05n 1)
bwriter_a left_req_a 0 v = {vdd} / (1 + exp((v(left_ack_a) - {vdd} / 2) / 0.01))
bwriter_b left_req_b 0 v = v(enable_b) * {vdd} / (1 + exp((v(left_ack_b) - {vdd} / 2) / 0.01))

* arbiter, as in the block
xarbiter     request_a request_b grant_a grant_b vpwr 0 mutex_1
xhold_a      grant_a grant_a ack0 held_a vpwr 0 c2rn_1
xhold_b      grant_b grant_b ack0 held_b vpwr 0 c2rn_1
xheld_inv_a  held_a held_n_a vpwr 0 inv_1
xheld_inv_b  held_b held_n_b vpwr 0 inv_1
xreq_inv_a   left_req_a req_n_a vpwr 0 inv_1
xreq_inv_b   left_req_b req_n_b vpwr 0 inv_1
xidle_and_a  req_n_a req_n_a held_n_a idle_a vpwr 0 c2rn_1
xidle_and_b  req_n_b req_n_b held_n_b idle_b vpwr 0 c2rn_1
xrequest_a   idle_a request_a vpwr 0 inv_1
xrequest_b   idle_b request_b vpwr 0 inv_1
xselect_a    grant_a grant_a left_req_a select_a vpwr 0 c2rn_1
xselect_b    grant_b grant_b left_req_b select_b vpwr 0 c2rn_1
xselect_n_a  select_a select_n_a vpwr 0 inv_1
xselect_n_b  select_b select_n_b vpwr 0 inv_1
xstage_and   select_n_a select_n_a select_n_b stage_idle vpwr 0 c2rn_1
xstage_or    stage_idle left_req vpwr 0 inv_1
xack_a       held_a grant_a reset_n left_ack_a vpwr 0 c2rn_1
xack_b       held_b grant_b reset_n left_ack_b vpwr 0 c2rn_1

* grant wire and select load
cgrant_a grant_a 0 {grant_load}
cgrant_b grant_b 0 {grant_load}

* pipeline, as in the block
xstage0 left_req   ack_n0 reset_n ack0      vpwr 0 c2rn_1
xstage1 stage1_req ack_n1 reset_n state1    vpwr 0 c2rn_1
xstage2 stage2_req ack_n2 reset_n state2    vpwr 0 c2rn_1
xstage3 stage3_req ack_n3 reset_n right_req vpwr 0 c2rn_1
xjoin   right_ack_a right_ack_b right_ack vpwr 0 c2_1
xack_inv0 state1    ack_n0 vpwr 0 inv_1
xack_inv1 state2    ack_n1 vpwr 0 inv_1
xack_inv2 right_req ack_n2 vpwr 0 inv_1
xack_inv3 right_ack ack_n3 vpwr 0 inv_1
xdelay1_a ack0       delay1_mid vpwr 0 inv_1
xdelay1_b delay1_mid stage1_req vpwr 0 inv_1
xdelay2_a state1     delay2_mid vpwr 0 inv_1
xdelay2_b delay2_mid stage2_req vpwr 0 inv_1
xdelay3_a state2     delay3_mid vpwr 0 inv_1
xdelay3_b delay3_mid stage3_req vpwr 0 inv_1

* readers acknowledge through two inverters each
xread_a1 right_req read_a_mid  vpwr 0 inv_1
xread_a2 read_a_mid right_ack_a vpwr 0 inv_1
xread_b1 right_req read_b_mid  vpwr 0 inv_1
xread_b2 read_b_mid right_ack_b vpwr 0 inv_1

.options reltol=1e-4
.control
set noaskquit
set num_threads=1
let supply = @vsup[dc]

foreach load 0 20f 50f 100f
  alterparam grant_load = $load
  reset
  tran 2p 40n 0 5p

  * rising crossings at 20% and 80% of VDD; a runt crosses the first only
  let last = length(time) - 1
  foreach node left_req ack0 left_ack_a left_ack_b grant_a grant_b select_a select_b
    let low_side  = v($node) gt 0.2 * supply
    let high_side = v($node) gt 0.8 * supply
    let low_rises  = mean(low_side[1,last] * (1 - low_side[0,last - 1])) * last
    let high_rises = mean(high_side[1,last] * (1 - high_side[0,last - 1])) * last
    echo "rises_{$node}_c{$load} = $&low_rises"
    echo "full_rises_{$node}_c{$load} = $&high_rises"
  end
  let both = (v(grant_a) lt v(grant_b)) * v(grant_a) + (v(grant_a) ge v(grant_b)) * v(grant_b)
  let both_max = vecmax(both)
  echo "grants_both_c{$load} = $&both_max"
  destroy all
end
quit 0
.endc
.end
