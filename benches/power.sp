rapello idle power, test mode off

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

rsource rf_in 0 50
rload rf_out 0 50

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness

.tran 100p 300n
.meas tran supply_current avg i(vsupply) from=200n to=300n
.meas tran total_mw param='-supply_current*vdd*1e3'
.end
