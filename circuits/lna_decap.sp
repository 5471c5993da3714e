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

* damping, 4 x 6.8 ohm in parallel
* with the drawn wiring (about 0.2 ohm) the branch is 1.91 ohm, near sqrt(1 nh / 300 pf), so the
* bond-wire resonance is critically damped. l follows the layout script's wiring estimate.
xdamp1 vdd damped vss rppd w=50u l=1.04u b=0
xdamp2 vdd damped vss rppd w=50u l=1.04u b=0
xdamp3 vdd damped vss rppd w=50u l=1.04u b=0
xdamp4 vdd damped vss rppd w=50u l=1.04u b=0

* damped bank, 28 x 7.1 pf
* four full rows of the drawn array, with the plate area of 27 caps of 70 x 70 um
xdamped1 damped vss cap_cmim w=70u l=67.5u
xdamped2 damped vss cap_cmim w=70u l=67.5u
xdamped3 damped vss cap_cmim w=70u l=67.5u
xdamped4 damped vss cap_cmim w=70u l=67.5u
xdamped5 damped vss cap_cmim w=70u l=67.5u
xdamped6 damped vss cap_cmim w=70u l=67.5u
xdamped7 damped vss cap_cmim w=70u l=67.5u
xdamped8 damped vss cap_cmim w=70u l=67.5u
xdamped9 damped vss cap_cmim w=70u l=67.5u
xdamped10 damped vss cap_cmim w=70u l=67.5u
xdamped11 damped vss cap_cmim w=70u l=67.5u
xdamped12 damped vss cap_cmim w=70u l=67.5u
xdamped13 damped vss cap_cmim w=70u l=67.5u
xdamped14 damped vss cap_cmim w=70u l=67.5u
xdamped15 damped vss cap_cmim w=70u l=67.5u
xdamped16 damped vss cap_cmim w=70u l=67.5u
xdamped17 damped vss cap_cmim w=70u l=67.5u
xdamped18 damped vss cap_cmim w=70u l=67.5u
xdamped19 damped vss cap_cmim w=70u l=67.5u
xdamped20 damped vss cap_cmim w=70u l=67.5u
xdamped21 damped vss cap_cmim w=70u l=67.5u
xdamped22 damped vss cap_cmim w=70u l=67.5u
xdamped23 damped vss cap_cmim w=70u l=67.5u
xdamped24 damped vss cap_cmim w=70u l=67.5u
xdamped25 damped vss cap_cmim w=70u l=67.5u
xdamped26 damped vss cap_cmim w=70u l=67.5u
xdamped27 damped vss cap_cmim w=70u l=67.5u
xdamped28 damped vss cap_cmim w=70u l=67.5u

.ends lna_decap
