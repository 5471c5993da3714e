.subckt lna_bias iref bias_en gate cas_gate det_bias vdd vss

* reference unit, always on so iref is sunk in both states
xref ref_drain iref ref_source vss sg13_lv_nmos w=10u l=0.13u ng=2   ; 1:50 copy of m1
xref_degen ref_source vss vss rppd w=4u l=1.62u b=0                   ; 123 ohm, 50 x ls dc loss
xref_cascode iref stack ref_drain vss sg13_lv_nmos w=5u l=0.13u ng=1 ; 1:50 copy of m2
xref_cap iref vss cap_cmim w=26u l=26u                                ; 1 pf, holds iref at enable

* copy of iref for the pmos mirror
* it has no cascode, so its current never waits for the stack and the loop has no
* zero-current state at power-up
xcopy mirror iref copy_source vss sg13_lv_nmos w=5u l=0.13u ng=1     ; half of ref, 50 ua
xcopy_degen copy_source vss vss rppd w=2u l=1.62u b=0                 ; 246 ohm

* pmos mirror
xp_diode mirror mirror vdd vdd sg13_lv_pmos w=80u l=1u ng=20          ; 50 ua
xp_stack stack mirror vdd vdd sg13_lv_pmos w=160u l=1u ng=40          ; 100 ua
xp_det det_source mirror vdd vdd sg13_lv_pmos w=16u l=1u ng=4         ; 10 ua

* cascode bias stack
* stack sits one m2 vgs above the drain voltage wanted for m1 and the reference
xstack_diode stack stack stack_source vss sg13_lv_nmos w=5u l=0.13u ng=1 ; m2 current density
xstack_offset stack_source vss vss rppd w=1u l=10.9u b=0                  ; 2.9 kohm, sets m1 vds
xstack_cap stack vss cap_cmim w=26u l=26u                                ; 1 pf, holds stack at enable

* enable inverter
xinv_p enable_b bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv_n enable_b bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* m1 gate feed
xgate_pass_n iref bias_en gate_switched vss sg13_lv_nmos w=10u l=0.13u ng=1
* the pmos sits in its own well tied to iref, because with the well at vdd the body
* effect leaves the switch at about 10 kohm near mid-rail at ss, 1.08 V, -40 C
xgate_pass_p iref enable_b gate_switched iref sg13_lv_pmos w=20u l=0.13u ng=1
xgate_pull gate_switched enable_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xgate_feed gate_switched gate vss rppd w=1u l=28.6u b=0               ; 7.5 kohm

* cascode gate switch and filter
xcas_pass_n stack bias_en cas_switched vss sg13_lv_nmos w=2u l=0.13u ng=1
xcas_pass_p stack enable_b cas_switched vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcas_filter cas_switched cas_gate vss rppd w=0.5u l=17u b=0           ; 9 kohm
xcas_cap cas_gate vss cap_cmim w=45u l=45u                            ; 3 pf, 1.4 mhz with the stage bypass
xcas_pull cas_gate enable_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* detector bias switch
xdet_switch det_source enable_b det_bias vdd sg13_lv_pmos w=4u l=0.13u ng=1

.ends lna_bias
