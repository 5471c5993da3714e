rapello gain mode changes, then the enable sequence in low gain

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

rsource rf_in 0 50
rload rf_out 0 50

* the mode's gain is the sp testbench's; this one has no tone, so it runs at nanosecond steps
* (design review, finding R15). from the operating point in the normal mode, gain_low rises at
* 0.5 us and falls at 2.5 us, and each state is read until the next change
.param gain_from=0 gain_delay=0.5u bias_to=1 bias_delay=0
vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness gain_from={gain_from} gain_to=1 gain_delay={gain_delay} gain_width=1.9999u
+ bias_from=1 bias_to={bias_to} bias_delay={bias_delay} bias_width=3u

.control
save @r.xbench.xdut.xls.rseries[i] xbench.xdut.xcore.cas_gate xbench.xdut.xcore.cas_gain xbench.xdut.xcore.cas_dump xbench.gain_low
tran 1n 4.5u 0 2n
wrdata mode_change.dat @r.xbench.xdut.xls.rseries[i] v(xbench.xdut.xcore.cas_gate) v(xbench.xdut.xcore.cas_gain) v(xbench.xdut.xcore.cas_dump) v(xbench.gain_low)

* the enable testbench's sequence with gain_low held high: bias_en falls at 3 us and rises at 6 us
alterparam gain_from=1
alterparam gain_delay=20u
alterparam bias_to=0
alterparam bias_delay=3u
reset
save @r.xbench.xdut.xls.rseries[i] vsupply#branch
tran 2n 10u 0 5n
let m1_current = @r.xbench.xdut.xls.rseries[i]
let beyond_iref = -vsupply#branch - 100u
meas tran low_off_current avg beyond_iref from=5.5u to=6u
meas tran low_m1_peak max m1_current from=6u to=10u
meas tran low_m1_final avg m1_current from=9.8u to=10u
let settle_error = abs(m1_current / low_m1_final - 1)
meas tran low_settled_at when settle_error=0.01 cross=last
let low_off_current_na = low_off_current * 1e9
let low_m1_peak_ma = low_m1_peak * 1e3
let low_settle_us = (low_settled_at - 6u) * 1e6
let low_m1_final_ma = low_m1_final * 1e3
print low_off_current_na low_m1_peak_ma low_m1_final_ma low_settle_us
.endc
.end
