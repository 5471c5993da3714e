rapello two-tone intercept in low gain

.include ../harness.sp
.include ../../circuits/rapello.sp
.include ../../circuits/lna_core.sp

* a record, not a row: run by make records on the schematic at tt
* -30 dbm a tone, 40 mhz apart, from the operating point; the products are read
* over 50 ns after 10 ns of settling, and the run goes 1 ns past that window
vlower emf mid dc 0 sin(0 20m 2.98g)
vupper mid 0 dc 0 sin(0 20m 3.02g)
rsource emf rf_in 50
rload rf_out 0 50

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness gain_from=1 gain_to=1

.control
save rf_out emf
tran 2p 61n 0 4p
wrdata iip3.dat v(rf_out) v(emf)
.endc
.end
