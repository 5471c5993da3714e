rapello noise figure check, matched 3 dB attenuator at -40 c
* the source sits at 290 k and the attenuator at the circuit temperature
* in .noise, ngspice-45 takes a resistor's instance temp as an offset from tnom,
* so tnom is pinned at 27 c and temp=-10.15 holds the source at 290 k
.options tnom=27
.temp -40
vsrc in 0 dc 0 ac 1
rsource in a 50 temp=-10.15
rseries1 a mid 8.55
rshunt mid 0 141.9
rseries2 mid out 8.55
rload out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vsrc lin 3 2.9g 3.1g
* noise leaves the totals plot current
setplot noise1
wrdata inoise.txt inoise_spectrum
.endc
.end
