* local rail decoupling

.subckt lna_decap vdd vss

* direct bank, 4 x 7.35 pf
xdirect1 vdd vss cap_cmim w=70u l=70u
xdirect2 vdd vss cap_cmim w=70u l=70u
xdirect3 vdd vss cap_cmim w=70u l=70u
xdirect4 vdd vss cap_cmim w=70u l=70u

* damping, 4 rppd in parallel with the drawn wiring near sqrt(1 nh / 88 pf), so the bond-wire
* resonance is critically damped; the layout script sizes l with its wiring estimate
xdamp1 vdd damped vss rppd w=50u l=2.17u b=0
xdamp2 vdd damped vss rppd w=50u l=2.17u b=0
xdamp3 vdd damped vss rppd w=50u l=2.17u b=0
xdamp4 vdd damped vss rppd w=50u l=2.17u b=0

* damped bank, 8 x 7.35 pf
xdamped1 damped vss cap_cmim w=70u l=70u
xdamped2 damped vss cap_cmim w=70u l=70u
xdamped3 damped vss cap_cmim w=70u l=70u
xdamped4 damped vss cap_cmim w=70u l=70u
xdamped5 damped vss cap_cmim w=70u l=70u
xdamped6 damped vss cap_cmim w=70u l=70u
xdamped7 damped vss cap_cmim w=70u l=70u
xdamped8 damped vss cap_cmim w=70u l=70u

.ends lna_decap
