rapello single-tone compression in low gain, test mode off

* a record, not a row: run by make records on the schematic at tt
.include ../harness.sp
.include ../../circuits/rapello.sp
.include ../../circuits/lna_core.sp

* -30, -20, -15, -10, -7, -4, -1, 2 dbm available from 50 ohm, one run each
.param level=0.02
vtone emf 0 dc 0 sin(0 {level} 3g 20n)
rsource emf rf_in 50
rload rf_out 0 50

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness gain_from=1 gain_to=1

.control
save rf_out emf xbench.xdut.src_bus
tran 2p 60n 0 4p
wrdata compression_0.dat v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.063246
reset
save rf_out emf xbench.xdut.src_bus
tran 2p 60n 0 4p
wrdata compression_1.dat v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.11247
reset
save rf_out emf xbench.xdut.src_bus
tran 2p 60n 0 4p
wrdata compression_2.dat v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.2
reset
save rf_out emf xbench.xdut.src_bus
tran 2p 60n 0 4p
wrdata compression_3.dat v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.28251
reset
save rf_out emf xbench.xdut.src_bus
tran 2p 60n 0 4p
wrdata compression_4.dat v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.39905
reset
save rf_out emf xbench.xdut.src_bus
tran 2p 60n 0 4p
wrdata compression_5.dat v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.56368
reset
save rf_out emf xbench.xdut.src_bus
tran 2p 60n 0 4p
wrdata compression_6.dat v(rf_out) v(emf) v(xbench.xdut.src_bus)
alterparam level=0.79621
reset
save rf_out emf xbench.xdut.src_bus
tran 2p 60n 0 4p
wrdata compression_7.dat v(rf_out) v(emf) v(xbench.xdut.src_bus)
.endc
.end
