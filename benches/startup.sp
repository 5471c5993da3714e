rapello power-up with bias_en held high

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

rsource rf_in 0 50
rload rf_out 0 50

* the external supply ramps from zero in 200 ns
vsupply vdd_ext 0 pwl(0 0 200n {vdd})
xbench rf_in rf_out vdd_ext det_out harness

.control
save @r.xbench.xdut.xls.rseries[i]
tran 1n 3u 0 2n
let m1_current = @r.xbench.xdut.xls.rseries[i]
meas tran m1_settled avg m1_current from=2.8u to=3u
let m1_current_ma = m1_settled * 1e3
print m1_current_ma
.endc
.end
