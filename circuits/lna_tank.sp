* output tank, tapped to 50 ohm

* the tank spiral lout is the macro's, between feed and drain, as lg and ls are

.subckt lna_tank drain feed rf_out vdd vss

* feed filter: 15 ohm and 100 pf keep the tank off the shared rail
xfeed vdd feed vss rppd w=40u l=2u b=0
xfilter1 feed vss cap_cmim w=70u l=70u
xfilter2 feed vss cap_cmim w=70u l=70u
xfilter3 feed vss cap_cmim w=70u l=70u
xfilter4 feed vss cap_cmim w=70u l=70u
xfilter5 feed vss cap_cmim w=70u l=70u
xfilter6 feed vss cap_cmim w=70u l=70u
xfilter7 feed vss cap_cmim w=70u l=70u
xfilter8 feed vss cap_cmim w=70u l=70u
xfilter9 feed vss cap_cmim w=70u l=70u
xfilter10 feed vss cap_cmim w=70u l=70u
xfilter11 feed vss cap_cmim w=70u l=70u
xfilter12 feed vss cap_cmim w=70u l=70u
xfilter13 feed vss cap_cmim w=70u l=70u
xfilter14 feed vss cap_cmim w=70u l=70u

* tuning
xtune drain vss cap_cmim w=11.7u l=11.7u

* tap to the 50 ohm load
xtap drain rf_out cap_cmim w=20u l=20u

.ends lna_tank
