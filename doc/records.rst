Recorded runs
=============

Runs that are make targets rather than rows of every landing are recorded here with their result, failures too.

Input stage current over supply
-------------------------------

``make supply-sweep`` runs the bias testbench at tt, which sweeps the external supply from 1.08 to 1.32 V in 20 mV steps on the schematic. On 2026-12-24 the input stage current stayed within 2.96% of 5 mA over the sweep (5.12 mA at 1.2 V), against the 5% of the design review's finding R4. The same sweep is printed at every corner by the sign-off run as ``bias.m1_supply_error_pct``, and is bound only at tt.
