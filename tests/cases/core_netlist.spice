* a small extracted-style core, written here for the netlist reader's tests
.subckt lna_core in src drain vdd vss iref bias_en test_en det_out
X1 src gate xstage_cascode vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 xstage_cascode gate src vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 drain cas_gate xstage_cascode vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
X4 in gate cap_cmim l=41u w=41u
X5 gate in cap_cmim l=41u w=41u
X6 xbias_gate_switched gate vss rppd l=28.6u w=1u
C0 gate vss 2e-15
C1 gate xbias_mirror 1e-15
C2 src xstage_cascode 2e-15
C3 vdd vss 5e-15
.ends lna_core
