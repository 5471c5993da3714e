rapello noise figure, normal mode and low gain

.include harness.sp
.include ../circuits/rapello.sp
.include ../circuits/lna_core.sp

* noiseless load, so the figure is the two-port's own
vsource emf 0 dc 0 ac 1
* in .noise, ngspice-45 takes a resistor's instance temp as an offset from tnom,
* so tnom is pinned at 27 c and temp=-10.15 holds the source at 290 k at every corner
.options tnom=27
rsource emf rf_in 50 temp=-10.15
rload rf_out 0 50 noisy=0

vsupply vdd_ext 0 {vdd}
xbench rf_in rf_out vdd_ext det_out harness gain_from={gain} gain_to={gain}
.param gain=0

.control
noise v(rf_out) vsource lin 21 2.9g 3.1g
setplot noise1
wrdata noise.dat inoise_spectrum
alterparam gain=1
reset
noise v(rf_out) vsource lin 21 2.9g 3.1g
* the second analysis writes its spectrum in noise3 (noise2 holds the first one's integrals)
setplot noise3
wrdata noise_low.dat inoise_spectrum
.endc
.end
