rapello s-parameters: test mode off and on, then low gain

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

* ports land on the pins; the harness adds pad and mixer loads
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 1 portnum 2 z0 50
.csparam Rbase=50

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness test_from=0 test_to=0

.control
sp lin 239 0.1g 12g
wrs2p sp_off.s2p
alterparam harness test_from=1
alterparam harness test_to=1
reset
sp lin 239 0.1g 12g
wrs2p sp_on.s2p
alterparam harness test_from=0
alterparam harness test_to=0
alterparam harness gain_from=1
alterparam harness gain_to=1
reset
sp lin 239 0.1g 12g
wrs2p sp_low.s2p
.endc
.end
