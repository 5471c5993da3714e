rapello two-tone intercept

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

* -35, -30 and -25 dbm a tone, 20 mhz apart
.param level=11.25m
vlower emf mid dc 0 sin(0 {level} 2.99g)
vupper mid 0 dc 0 sin(0 {level} 3.01g)
rsource emf rf_in 50
rload rf_out 0 50

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness

.control
save rf_out emf
tran 2p 150n 0 4p
wrdata iip3_low.dat v(rf_out) v(emf)
alterparam level=20m
reset
save rf_out emf
tran 2p 150n 0 4p
wrdata iip3_mid.dat v(rf_out) v(emf)
alterparam level=35.57m
reset
save rf_out emf
tran 2p 150n 0 4p
wrdata iip3_high.dat v(rf_out) v(emf)
.endc
.end
