rapello bias loop step: iref raised by 5% with bias_en high

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

rsource rf_in 0 50
rload rf_out 0 50

* the step comes at 4 us, well after the turn-on has settled
vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness iref_step=0.05 iref_step_at=4u

.control
save @r.xbench.xdut.xls.rseries[i] xbench.xdut.xcore.xbias_stack xbench.xdut.xcore.xbias_ref_gate
tran 2n 12u 0 2n
let m1_current = @r.xbench.xdut.xls.rseries[i]
let stack_v = v(xbench.xdut.xcore.xbias_stack)

* m1 before, after and at its peak
meas tran m1_before avg m1_current from=3.8u to=4u
meas tran m1_after avg m1_current from=11.8u to=12u
meas tran m1_peak max m1_current from=4u to=12u
let m1_change = m1_after - m1_before
let loop_overshoot_pct = (m1_peak - m1_after) / m1_change * 100
let m1_error = abs(m1_current - m1_after) / abs(m1_change)
meas tran m1_settled_at when m1_error=0.01 cross=last
let loop_settle_us = (m1_settled_at - 4u) * 1e6
let loop_step_pct = m1_change / m1_before * 100
print loop_step_pct loop_overshoot_pct loop_settle_us

* the stack servo sees the same step through xp_stack
meas tran stack_before avg stack_v from=3.8u to=4u
meas tran stack_after avg stack_v from=11.8u to=12u
meas tran stack_peak max stack_v from=4u to=12u
let stack_overshoot_pct = (stack_peak - stack_after) / (stack_after - stack_before) * 100
print stack_overshoot_pct
.endc
.end
