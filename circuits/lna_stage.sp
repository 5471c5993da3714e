* cascode common-source stage, inductively degenerated

.subckt lna_stage in gate cas_gate src drain vss

* dc block, 4 x 2.5 pf: under 6 ohm of reactance at 3 ghz
xblock1 in gate cap_cmim w=41u l=41u
xblock2 in gate cap_cmim w=41u l=41u
xblock3 in gate cap_cmim w=41u l=41u
xblock4 in gate cap_cmim w=41u l=41u

* input device: 100 x 5 um fingers, gm/id near 13 at 5 ma
xm1 cascode gate src vss sg13_lv_nmos w=500u l=0.13u ng=100

* cascode: half width keeps the cascode node capacitance low
xm2 drain cas_gate cascode vss sg13_lv_nmos w=250u l=0.13u ng=50

* cascode gate bypass, 4 x 2.5 pf
* the bias filter alone leaves 18 ohm at 3 ghz on m2's gate, which costs 0.5 db
xbypass1 cas_gate vss cap_cmim w=41u l=41u
xbypass2 cas_gate vss cap_cmim w=41u l=41u
xbypass3 cas_gate vss cap_cmim w=41u l=41u
xbypass4 cas_gate vss cap_cmim w=41u l=41u

.ends lna_stage
