# ======================================================================
# constraint.sdc    handshake loop breaks of muller_pipeline
# ======================================================================

# No clock is defined, because the flow runs to the end without one.

# loop breaks
# OpenSTA's levelizer ignores set_disable_timing and cuts each loop once
# more on its own, at stage1 to stage3 A to Y, so the flow's timing
# reports carry no delay through those stages.

# stage0 B closes the loop through delay1, stage1 and ack_inv0; A to Y stays timed
set_disable_timing -from B -to Y [get_cells stage0]
# stage1 B closes the loop through delay2, stage2 and ack_inv1; A to Y stays timed
set_disable_timing -from B -to Y [get_cells stage1]
# stage2 B closes the loop through delay3, stage3 and ack_inv2; stage3 B comes from right_ack
set_disable_timing -from B -to Y [get_cells stage2]
