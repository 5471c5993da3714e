.subckt lna_bias iref bias_en gain_low gate cas_gate cas_gain cas_dump det_bias vdd vss

* iref input, on in both states
* every sink is a stacked pair of l=2u devices, a self-biased cascode: the upper devices' gates
* sit one xin_res drop above the lower devices' gates, so the lower devices run saturated at
* the same vds in the input and in each copy, and a copy moves 1 to 2% where its drain moves
* from 0.45 to 0.9 v, against 5% with both gates on one net
xin_res iref in_drain vss rppd w=1u l=8u b=0                        ; 2.1 kohm, 0.2 v at 100 ua
xin_top in_drain iref in_mid vss sg13_lv_nmos w=20u l=2u ng=5       ; 100 ua, the only path in power-down
xin in_mid in_drain vss vss sg13_lv_nmos w=20u l=2u ng=5

* sink gates, opened in power-down
xsink_pass_n iref bias_en sink_gate vss sg13_lv_nmos w=2u l=0.13u ng=1
xsink_pass_p iref enable_b sink_gate vdd sg13_lv_pmos w=4u l=0.13u ng=1
xsink_pull sink_gate enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* sink copies: upper gates switched, lower gates on the input's
xn_mirror_top mirror sink_gate mirror_mid vss sg13_lv_nmos w=40u l=2u ng=10 ; 200 ua, twice the input to halve its share of the spread
xn_mirror mirror_mid in_drain vss vss sg13_lv_nmos w=40u l=2u ng=10
xn_loop_top ref_gate sink_gate loop_mid vss sg13_lv_nmos w=8u l=2u ng=2   ; 40 ua
xn_loop loop_mid in_drain vss vss sg13_lv_nmos w=8u l=2u ng=2

* pmos mirror, 2 ua/um
* the cascodes on shift hold the diode's, xp_stack's and xp_det's drains at ref_top's level,
* so every copy runs at xp_ref's vds
xp_diode mirror_drain mirror vdd vdd sg13_lv_pmos w=100u l=1u ng=20 ; 200 ua
xp_cascode mirror_drain shift mirror vdd sg13_lv_pmos w=50u l=0.5u ng=10 ; 5 x xloop, same density
xp_ref ref_top mirror vdd vdd sg13_lv_pmos w=515u l=1u ng=103     ; 1.03 ma, 0.99 ma to the reference and 40 ua to xloop
xp_stack stack_copy mirror vdd vdd sg13_lv_pmos w=50u l=1u ng=10  ; 100 ua
xp_stack_cascode stack_copy shift stack_sense vdd sg13_lv_pmos w=25u l=0.5u ng=5 ; same density as xloop
xp_det det_drain mirror vdd vdd sg13_lv_pmos w=5u l=1u ng=1        ; 10 ua
xp_det_cascode det_drain shift det_bias vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 ; same density as xloop
xp_off mirror bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* reference, 1:5 of m1
* twenty single-finger devices, because the kit draws its length and width error once per device
xref1 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref2 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref3 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref4 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref5 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref6 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref7 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref8 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref9 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref10 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref11 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref12 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref13 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref14 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref15 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref16 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref17 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref18 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref19 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
xref20 ref_drain ref_gate ref_source vss sg13_lv_nmos w=5u l=0.13u ng=1
* 5 x (ls dc loss + source bus) less the reference's own route, as the layout script estimates them
xref_degen_left ref_source vss vss rppd w=20u l=1.73u b=0
xref_degen_right ref_source vss vss rppd w=20u l=1.73u b=0
* 1:5 of m2, beside m2 in its row
* the gate stays on stack rather than the filtered cas_gate, because with the cascode off until
* cas_gate rises xloop drives ref_gate high and m1 turns on at twice its current
xref_cascode_left ref_top stack ref_drain vss sg13_lv_nmos w=25u l=0.13u ng=5
xref_cascode_right ref_top stack ref_drain vss sg13_lv_nmos w=25u l=0.13u ng=5

* replica drain
* xloop holds ref_top one xshift_res drop below vdd, so the reference cascode's drain
* follows vdd as m2's drain does
* xshift_bottom sets the leg current in place of a sink, because shift sits near 0.2 V at
* 1.08 V, where no sink copy stays saturated
* the drop grows from about 0.25 V at 1.08 V to 0.4 V at 1.32 V, which only moves the
* common vds of the pmos copies
xshift_res vdd shift_top vss rppd w=1u l=28.6u b=0                   ; 7.5 kohm
xshift_diode shift_top shift shift vdd sg13_lv_pmos w=10u l=0.5u ng=2
xshift_bottom shift shift_bottom vss rppd w=1u l=17.2u b=0            ; 4.5 kohm
xshift_switch shift_bottom bias_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xloop ref_top shift ref_gate vdd sg13_lv_pmos w=10u l=0.5u ng=2
xloop_cap ref_gate vss cap_cmim w=58u l=58u                         ; 5 pf, dominant pole of the loop
xref_pull ref_gate enable_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* cascode bias stack
* stack sits one m2 vgs above the drain voltage wanted for m1 and the reference
* a copy feeding stack directly has about 0.1 V at ss, 1.08 V and reads 12% low, so xp_stack
* feeds the replica's drain instead and xstack_follower moves stack until the replica takes
* all of it
* xstack_feed only biases the follower and its current need not be exact
xstack_replica stack_sense stack stack_source vss sg13_lv_nmos w=5u l=0.13u ng=1 ; m2 current density
xstack_offset stack_source vss vss rppd w=1u l=9.4u b=0                   ; 2.5 kohm, sets m1 vds
xstack_feed stack mirror vdd vdd sg13_lv_pmos w=30u l=1u ng=6      ; 45 to 65 ua
xstack_follower vss stack_sense stack stack sg13_lv_pmos w=100u l=0.13u ng=20 ; own well, keeps its vsg below the replica's vgs less vdsat

* enable inverter
xinv_p enable_b bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv_n enable_b bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* m1 gate feed
xgate_pass_n ref_gate bias_en gate_switched vss sg13_lv_nmos w=10u l=0.13u ng=1
* the pmos sits in its own well tied to ref_gate, because with the well at vdd the body
* effect leaves the switch at about 10 kohm near mid-rail at ss, 1.08 V, -40 C
xgate_pass_p ref_gate enable_b gate_switched ref_gate sg13_lv_pmos w=20u l=0.13u ng=1
xgate_pull gate_switched enable_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xgate_feed gate_switched gate vss rppd w=1u l=28.6u b=0               ; 7.5 kohm

* cascode gate switch and filter
xcas_pass_n stack bias_en cas_switched vss sg13_lv_nmos w=2u l=0.13u ng=1
xcas_pass_p stack enable_b cas_switched vdd sg13_lv_pmos w=4u l=0.13u ng=1
xcas_filter cas_switched cas_gate vss rppd w=0.5u l=17u b=0           ; 9 kohm
xcas_cap cas_gate vss cap_cmim w=45u l=45u                            ; 3 pf, 1.4 mhz with the stage bypass
xcas_pull cas_gate enable_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* switched cascode gates, m2b's in the normal mode and m2c's in low gain
* they take their charge from a follower of their own, a copy of xstack_follower on the same
* replica drain with its own feed, so cas_gate and the stack see no step when gain_low toggles:
* a discharged 7.5 pf bypass switched onto cas_gate would pull it down by more than m1's vds
xmode_feed mode_stack mirror vdd vdd sg13_lv_pmos w=30u l=1u ng=6          ; copy of xstack_feed
xmode_follower vss stack_sense mode_stack mode_stack sg13_lv_pmos w=100u l=0.13u ng=20 ; copy of xstack_follower

* decode: gain_on with bias_en high and gain_low low, dump_on with both high
xlow_inv_p low_b gain_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlow_inv_n low_b gain_low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xgain_nand_pa gain_on_b bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgain_nand_pb gain_on_b low_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgain_nand_na gain_on_b bias_en gain_nand_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xgain_nand_nb gain_nand_mid low_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xgain_inv_p gain_on gain_on_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgain_inv_n gain_on gain_on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdump_nand_pa dump_on_b bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdump_nand_pb dump_on_b gain_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdump_nand_na dump_on_b bias_en dump_nand_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
xdump_nand_nb dump_nand_mid gain_low vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xdump_inv_p dump_on dump_on_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdump_inv_n dump_on dump_on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* each gate's switch is a pass gate and a pull-down ahead of its filter, so the gate moves with
* the filter's time constant both ways and m2b and m2c hand over together
xgain_pass_n mode_stack gain_on gain_switched vss sg13_lv_nmos w=2u l=0.13u ng=1
xgain_pass_p mode_stack gain_on_b gain_switched vdd sg13_lv_pmos w=4u l=0.13u ng=1
xgain_pull gain_switched gain_on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xgain_filter gain_switched cas_gain vss rppd w=0.5u l=17u b=0          ; 9 kohm, 70 ns with the 7.5 pf bypass
xdump_pass_n mode_stack dump_on dump_switched vss sg13_lv_nmos w=2u l=0.13u ng=1
xdump_pass_p mode_stack dump_on_b dump_switched vdd sg13_lv_pmos w=4u l=0.13u ng=1
xdump_pull dump_switched dump_on_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdump_filter dump_switched cas_dump vss rppd w=0.5u l=17u b=0          ; 9 kohm

.ends lna_bias
