* drawn core: stage, bias and detector

.subckt lna_core in src drain vdd vss iref bias_en gain_low test_en det_out
xstage in gate cas_gate cas_gain cas_dump src drain vdd vss lna_stage
xbias iref bias_en gain_low gate cas_gate cas_gain cas_dump det_bias vdd vss lna_bias
xdetector drain det_bias test_en det_out vdd vss lna_detector
.ends lna_core
