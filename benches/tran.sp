rapello gain in transient from the operating point

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

* -30 dbm available: 20 mv peak emf behind 50 ohm
* the bias is on from the operating point, since the enable and startup benches show the turn-on;
* the tone settles for 20 carrier periods and is read over the next 20
.param tone_start=2n
vtone emf 0 dc 0 sin(0 20m 3g {tone_start})
rsource emf rf_in 50
rload rf_out 0 50

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness

.control
* m1's current is read in the series loss of ls, a schematic part, because the
* extracted core renumbers its devices
save rf_out emf @r.xbench.xdut.xls.rseries[i]
tran 2p 15.4n 0 4p
wrdata tran.dat v(rf_out) v(emf)
let m1_current = @r.xbench.xdut.xls.rseries[i]
meas tran m1_on avg m1_current from=8.6667n to=15.3333n
let m1_current_ma = m1_on * 1e3
print m1_current_ma
.endc
.end
