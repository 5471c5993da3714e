rapello start-up and gain in transient

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

* -30 dbm available: 20 mv peak emf behind 50 ohm
.param tone_start=1u
vtone emf 0 dc 0 sin(0 20m 3g {tone_start})
rsource emf rf_in 50
rload rf_out 0 50

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness bias_from=0 bias_to=1 bias_delay=20n

.control
* m1's current is read in the series loss of ls, a schematic part, because the
* extracted core renumbers its devices
save rf_out emf xbench.iref @r.xbench.xdut.xls.rseries[i]
tran 2p 1.1u 0 4p
wrdata tran.dat v(rf_out) v(emf)
let m1_current = @r.xbench.xdut.xls.rseries[i]
meas tran iref_off_v find v(xbench.iref) at=1n
meas tran m1_off find m1_current at=1n
meas tran m1_on avg m1_current from=0.9u to=1u
let m1_off_ua = m1_off * 1e6
let m1_current_ma = m1_on * 1e3
print m1_off_ua m1_current_ma
.endc
.end
