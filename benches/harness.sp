* shared outside world of the macro

.subckt harness rf_in rf_out vdd_ext det_out bias_from=1 bias_to=1 bias_delay=0 bias_width=1 test_from=0 test_to=0 test_delay=0 gain_from=0 gain_to=0 gain_delay=0 gain_width=1 iref_step=0 iref_step_at=1

* supply bond wire
lbond vdd_ext bond 1n
rbond bond vdd 0.5

* pad and mixer input
cpad rf_in 0 100f
cmixer rf_out 0 150f

* reference current
* it follows the external supply up to 0.9 v, so a supply ramp starts the macro
* as a reference on the same rail would; over the supply range it is a constant 100 ua
* iref_step raises it by that fraction at iref_step_at, over 10 ns
breference vdd_ext iref i={100u*min(1, v(vdd_ext)/0.9)*(1 + iref_step*min(1, max(0, (time - iref_step_at)/10n)))}

* enables through the driver resistance
vbias_drive bias_drive 0 pulse({vdd*bias_from} {vdd*bias_to} {bias_delay} 100p 100p {bias_width} {bias_width+1})
rbias_drive bias_drive bias_en 1k
vtest_drive test_drive 0 pulse({vdd*test_from} {vdd*test_to} {test_delay} 100p 100p 1 2)
rtest_drive test_drive test_en 1k
* gain_low is low, the normal mode, unless a bench sets it
vgain_drive gain_drive 0 pulse({vdd*gain_from} {vdd*gain_to} {gain_delay} 100p 100p {gain_width} {gain_width+1})
rgain_drive gain_drive gain_low 1k

* tester on the detector pin
rtester det_out 0 10meg
ctester det_out 0 2p

xdut rf_in rf_out vdd 0 iref bias_en gain_low test_en det_out rapello
.ends harness
