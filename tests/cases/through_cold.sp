rapello noise figure check, through at -40 c
* in .noise, ngspice-45 takes a resistor's instance temp as an offset from tnom,
* so tnom is pinned at 27 c and temp=-10.15 holds the resistor at 290 k
.options tnom=27
.temp -40
vsrc in 0 dc 0 ac 1
rsource in out 50 temp=-10.15
rload out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vsrc lin 3 2.9g 3.1g
* noise leaves the totals plot current
setplot noise1
wrdata inoise.txt inoise_spectrum
.endc
.end
