rapello detector transfer and input stage current against input level, test mode on

* a record, not a row: run by make records on the extracted core at tt
.include ../harness.sp
.include ../../circuits/rapello.sp
.include ../../circuits/lna_core.sp

* -40, -35, -30, -25, -20, -15, -10 dbm available from 50 ohm, one run each
.param level=0.0063246
vtone emf 0 dc 0 sin(0 {level} 3g 20n)
rsource emf rf_in 50
rload rf_out 0 50

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness test_from=1 test_to=1

.control
save det_out rf_out emf xbench.xdut.src_bus
tran 2p 72n 0 5p
wrdata transfer_0.dat v(det_out) v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.011247
reset
save det_out rf_out emf xbench.xdut.src_bus
tran 2p 72n 0 5p
wrdata transfer_1.dat v(det_out) v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.02
reset
save det_out rf_out emf xbench.xdut.src_bus
tran 2p 72n 0 5p
wrdata transfer_2.dat v(det_out) v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.035566
reset
save det_out rf_out emf xbench.xdut.src_bus
tran 2p 72n 0 5p
wrdata transfer_3.dat v(det_out) v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.063246
reset
save det_out rf_out emf xbench.xdut.src_bus
tran 2p 72n 0 5p
wrdata transfer_4.dat v(det_out) v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.11247
reset
save det_out rf_out emf xbench.xdut.src_bus
tran 2p 72n 0 5p
wrdata transfer_5.dat v(det_out) v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.2
reset
save det_out rf_out emf xbench.xdut.src_bus
tran 2p 72n 0 5p
wrdata transfer_6.dat v(det_out) v(rf_out) v(emf) v(xbench.xdut.src_bus)
.endc
.end
