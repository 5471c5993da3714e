rapello noise figure check, matched 3 dB attenuator
* ngspice-45 takes a resistor's instance temp t as t + 300.15 k in .noise,
* whatever the circuit temperature, so temp=-10.15 holds it at 290 k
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
