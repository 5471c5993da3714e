rapello noise figure check, matched 3 dB attenuator
* in .noise, ngspice-45 takes a resistor's instance temp as an offset from tnom,
* so tnom is pinned at 27 c and temp=-10.15 holds the resistor at 290 k
.options tnom=27
vsrc in 0 dc 0 ac 1
rsource in a 50 temp=-10.15
rseries1 a mid 8.55 temp=-10.15
rshunt mid 0 141.9 temp=-10.15
rseries2 mid out 8.55 temp=-10.15
rload out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vsrc lin 3 2.9g 3.1g
* noise leaves the totals plot current
setplot noise1
wrdata inoise.txt inoise_spectrum
.endc
.end
