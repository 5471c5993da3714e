* cascode common-source stage, inductively degenerated, with its gain steered at the cascode

.subckt lna_stage in gate cas_gate cas_gain cas_dump src drain vdd vss

* dc block, 4 x 2.5 pf: under 6 ohm of reactance at 3 ghz
xblock1 in gate cap_cmim w=41u l=41u
xblock2 in gate cap_cmim w=41u l=41u
xblock3 in gate cap_cmim w=41u l=41u
xblock4 in gate cap_cmim w=41u l=41u

* input device: 100 x 5 um fingers, gm/id near 13 at 5 ma
xm1 cascode gate src vss sg13_lv_nmos w=500u l=0.13u ng=100

* cascode of 50 x 5 um fingers, half of m1's width for a low cascode node capacitance, split in three
* m2a and m2b drive the tank in the normal mode; in low gain m2c takes m2b's place with its drain
* on vdd, so the cascode node sees 50 fingers in both modes and only m2a's 12 reach the tank:
* 20 log(50/12) = 12.4 db less gain, with m1's current and input impedance unchanged
xm2a drain cas_gate cascode vss sg13_lv_nmos w=60u l=0.13u ng=12   ; always on
xm2b drain cas_gain cascode vss sg13_lv_nmos w=190u l=0.13u ng=38  ; on in the normal mode
xm2c vdd cas_dump cascode vss sg13_lv_nmos w=190u l=0.13u ng=38    ; on in low gain, equal to m2b

* cascode gate bypasses, 2.5 pf each, about 0.2 pf a finger of the gate it holds
* the bias filter alone leaves 18 ohm at 3 ghz on a cascode gate, which costs 0.5 db
xbypass1 cas_gate vss cap_cmim w=41u l=41u
xbypass2 cas_gate vss cap_cmim w=41u l=41u
xbypass_gain1 cas_gain vss cap_cmim w=41u l=41u
xbypass_gain2 cas_gain vss cap_cmim w=41u l=41u
xbypass_gain3 cas_gain vss cap_cmim w=41u l=41u
xbypass_dump1 cas_dump vss cap_cmim w=41u l=41u
xbypass_dump2 cas_dump vss cap_cmim w=41u l=41u
xbypass_dump3 cas_dump vss cap_cmim w=41u l=41u

.ends lna_stage
