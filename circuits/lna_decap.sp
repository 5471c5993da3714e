* local rail decoupling

.subckt lna_decap vdd vss

* direct bank, 14 x 7.35 pf
xdirect1 vdd vss cap_cmim w=70u l=70u
xdirect2 vdd vss cap_cmim w=70u l=70u
xdirect3 vdd vss cap_cmim w=70u l=70u
xdirect4 vdd vss cap_cmim w=70u l=70u
xdirect5 vdd vss cap_cmim w=70u l=70u
xdirect6 vdd vss cap_cmim w=70u l=70u
xdirect7 vdd vss cap_cmim w=70u l=70u
xdirect8 vdd vss cap_cmim w=70u l=70u
xdirect9 vdd vss cap_cmim w=70u l=70u
xdirect10 vdd vss cap_cmim w=70u l=70u
xdirect11 vdd vss cap_cmim w=70u l=70u
xdirect12 vdd vss cap_cmim w=70u l=70u
xdirect13 vdd vss cap_cmim w=70u l=70u
xdirect14 vdd vss cap_cmim w=70u l=70u

* damping, 4 x 7.6 ohm in parallel
* about sqrt(1 nh / 300 pf), so the bond-wire resonance is critically damped
xdamp1 vdd damped vss rppd w=50u l=1.2u b=0
xdamp2 vdd damped vss rppd w=50u l=1.2u b=0
xdamp3 vdd damped vss rppd w=50u l=1.2u b=0
xdamp4 vdd damped vss rppd w=50u l=1.2u b=0

* damped bank, 27 x 7.35 pf
xdamped1 damped vss cap_cmim w=70u l=70u
xdamped2 damped vss cap_cmim w=70u l=70u
xdamped3 damped vss cap_cmim w=70u l=70u
xdamped4 damped vss cap_cmim w=70u l=70u
xdamped5 damped vss cap_cmim w=70u l=70u
xdamped6 damped vss cap_cmim w=70u l=70u
xdamped7 damped vss cap_cmim w=70u l=70u
xdamped8 damped vss cap_cmim w=70u l=70u
xdamped9 damped vss cap_cmim w=70u l=70u
xdamped10 damped vss cap_cmim w=70u l=70u
xdamped11 damped vss cap_cmim w=70u l=70u
xdamped12 damped vss cap_cmim w=70u l=70u
xdamped13 damped vss cap_cmim w=70u l=70u
xdamped14 damped vss cap_cmim w=70u l=70u
xdamped15 damped vss cap_cmim w=70u l=70u
xdamped16 damped vss cap_cmim w=70u l=70u
xdamped17 damped vss cap_cmim w=70u l=70u
xdamped18 damped vss cap_cmim w=70u l=70u
xdamped19 damped vss cap_cmim w=70u l=70u
xdamped20 damped vss cap_cmim w=70u l=70u
xdamped21 damped vss cap_cmim w=70u l=70u
xdamped22 damped vss cap_cmim w=70u l=70u
xdamped23 damped vss cap_cmim w=70u l=70u
xdamped24 damped vss cap_cmim w=70u l=70u
xdamped25 damped vss cap_cmim w=70u l=70u
xdamped26 damped vss cap_cmim w=70u l=70u
xdamped27 damped vss cap_cmim w=70u l=70u

.ends lna_decap
