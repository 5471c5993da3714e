rapello test-mode detector rise, settled

* a record, not a row: the detector testbench's two runs carried on to 504 ns (finding R1)
.include ../harness.sp
.include ../../circuits/rapello.sp
.include ../../circuits/lna_core.sp

* -30 dbm, then -20 dbm available from 50 ohm, each from the operating point with test mode on;
* det_out is read 500 ns after the tone starts
.param level=20m
vtone emf 0 dc 0 sin(0 {level} 3g 2n)
rsource emf rf_in 50
rload rf_out 0 50

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness test_from=1 test_to=1

.control
save det_out emf xbench.xdut.drain xbench.xdut.xcore.xdetector_gate
tran 2p 504n 0 5p
wrdata detector_low.dat v(det_out) v(xbench.xdut.drain) v(xbench.xdut.xcore.xdetector_gate) v(emf)
alterparam level=63.25m
reset
save det_out emf xbench.xdut.drain xbench.xdut.xcore.xdetector_gate
tran 2p 504n 0 5p
wrdata detector_high.dat v(det_out) v(xbench.xdut.drain) v(xbench.xdut.xcore.xdetector_gate) v(emf)
.endc
.end
