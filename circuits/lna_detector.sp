.subckt lna_detector drain det_bias test_en det_out vdd vss

* square-law pair
xmrep det_bias det_bias vss vss sg13_lv_nmos w=12u l=0.3u ng=6   ; replica, same w/l as xmdet, moderate inversion at 10 uA
xmdet sense gate vss vss sg13_lv_nmos w=12u l=0.3u ng=6          ; detector, gate node about 22 fF in total
xrbias det_bias gate vss rppd w=0.5u l=48u b=0                   ; about 25 kohm, gate dc recovers within 5 ns of a tone step
xccouple gate drain cap_cmim w=12u l=10u                         ; 180 fF, bottom plate on the tank side
xcbias det_bias vss cap_cmim w=10u l=10u                         ; 150 fF, keeps the 3 ghz leak through xrbias out of the bias block

* test switch
xmtest mirror test_en sense vss sg13_lv_nmos w=4u l=0.13u ng=2  ; in the drain path so the gate bias never moves
xcsense sense vss cap_cmim w=14u l=14u                           ; about 300 fF, holds sense still so the on state adds no miller loss

* output mirror 1:2
xmdiode mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmout1 load mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmout2 load mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2

* load and pin filter
xrload load vss vss rppd w=1u l=10u b=0                          ; about 2.6 kohm
xrpin load det_out vss rppd w=1u l=3.8u b=0                      ; about 1 kohm, 7.4 ns with the 2 pf pin (8.2 ns at res_wcs 85 c)

.ends lna_detector
