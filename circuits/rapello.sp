* rapello 3 ghz lna macro

.subckt rapello rf_in rf_out vdd vss iref bias_en test_en det_out
xlg rf_in in spiral l=3.46n
* the layout script's estimate of m1's source bus at the kit's high-end values
rsource_bus src src_bus 0.358
xls src_bus vss spiral l=0.59n
xcore in src drain vdd vss iref bias_en test_en det_out lna_core
xtank drain rf_out vdd vss lna_tank
xdecap vdd vss lna_decap
.ends rapello
