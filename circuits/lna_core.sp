* drawn core: stage, bias and detector

.subckt lna_core in src drain vdd vss iref bias_en test_en det_out
xstage in gate cas_gate src drain vss lna_stage
xbias iref bias_en gate cas_gate det_bias vdd vss lna_bias
xdetector drain det_bias test_en det_out vdd vss lna_detector
.ends lna_core
