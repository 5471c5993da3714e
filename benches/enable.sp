rapello enable sequence: bias_en high, low, then high again

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

rsource rf_in 0 50
rload rf_out 0 50

* bias_en falls at 3 us and rises again at 6 us
vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness bias_from=1 bias_to=0 bias_delay=3u bias_width=3u

.control
save @r.xbench.xdut.xls.rseries[i] xbench.iref vdd_ext vsupply#branch
tran 2n 10u 0 5n
let m1_current = @r.xbench.xdut.xls.rseries[i]
let iref_headroom = v(vdd_ext) - v(xbench.iref)

* both states
meas tran iref_on_v avg v(xbench.iref) from=2.8u to=3u
meas tran iref_on_headroom_v avg iref_headroom from=2.8u to=3u
meas tran iref_off_v avg v(xbench.iref) from=5.8u to=6u
meas tran iref_off_headroom_v avg iref_headroom from=5.8u to=6u

* supply current beyond the 100 ua reference, off
let beyond_iref = -vsupply#branch - 100u
meas tran off_current avg beyond_iref from=5.5u to=6u
meas tran m1_off avg m1_current from=5.5u to=6u
let m1_off_na = m1_off * 1e9
let off_current_na = off_current * 1e9

* second turn-on
meas tran m1_peak max m1_current from=6u to=10u
meas tran m1_final avg m1_current from=9.8u to=10u
let settle_error = abs(m1_current / m1_final - 1)
meas tran settled_at when settle_error=0.01 cross=last
let m1_peak_ma = m1_peak * 1e3
let settle_us = (settled_at - 6u) * 1e6
let m1_final_ma = m1_final * 1e3
print iref_on_v iref_on_headroom_v iref_off_v iref_off_headroom_v off_current_na m1_off_na m1_peak_ma m1_final_ma settle_us
.endc
.end
