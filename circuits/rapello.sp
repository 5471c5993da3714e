* rapello 3 ghz lna macro

.subckt rapello rf_in rf_out vdd vss iref bias_en gain_low test_en det_out
xlg rf_in in spiral l=3.46n
* m1's source bus less a fifth of the reference's source route, the layout script's estimates at
* the kit's high-end values; the extraction holds no resistance, and the rest of both paths is matched
rsource_bus src src_bus 0.120
xls src_bus vss spiral l=0.59n
xcore in src drain vdd vss iref bias_en gain_low test_en det_out lna_core
* tank inductor, resonating with the drain's capacitance at 3 ghz
xlout feed drain spiral l=3n
xtank drain feed rf_out vdd vss lna_tank
xdecap vdd vss lna_decap
.ends rapello
