Recorded runs
=============

Runs that are make targets rather than rows of every landing are recorded here with their result, failures too.

Input stage current over supply
-------------------------------

``make supply-sweep`` runs the bias testbench at tt, which sweeps the external supply from 1.08 to 1.32 V in 20 mV steps on the schematic. On 2026-12-24 the input stage current stayed within 2.96% of 5 mA over the sweep (5.12 mA at 1.2 V), against the 5% of the design review's finding R4. The same sweep is printed at every corner by the sign-off run as ``bias.m1_supply_error_pct``, and is now bound at every corner. This record is of the first cut's bias.

Crossings of the ranges
-----------------------

Every testbench was run once at each of the six crossings on the extracted core, on 2026-12-24, with ``signoff sim signoff/crossings.toml BENCHES --corner CROSSING --samples 0 -j 1`` and a run folder of its own for each crossing, on the commit that added the extracted-name probes (the detector testbench in a second run of the same form). The configuration adds the crossings as corners to the sign-off configuration and is never run by ``make check``. Misses are in bold.

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - ss 1.32 V -40 C bcs
     - ss 1.08 V -40 C bcs
     - ff 1.08 V 85 C wcs
     - ff 1.32 V 85 C wcs
     - ff 1.08 V -40 C wcs
     - ss 1.32 V 85 C bcs
   * - S21 at 3 GHz (at least 9 dB)
     - 11.15
     - 10.95
     - 9.98
     - 10.21
     - 10.89
     - 10.16
   * - worst S11, 2.9 to 3.1 GHz (at most -8 dB)
     - -17.1
     - -16.9
     - -16.4
     - -16.5
     - -17.0
     - -16.2
   * - least Rollett K (above 1)
     - 1.90
     - 1.96
     - 2.13
     - 2.09
     - 1.99
     - 2.10
   * - noise figure (at most 5 dB)
     - 1.89
     - 1.89
     - 2.80
     - 2.79
     - 1.89
     - 2.82
   * - supply transfer (at most -20 dB)
     - -30.4
     - -30.4
     - -32.4
     - -32.4
     - -32.4
     - -30.4
   * - transient gain (at least 9 dB)
     - 11.15
     - 10.94
     - 9.96
     - 10.19
     - 10.87
     - 10.15
   * - input IP3 (dBm)
     - 1.10
     - 0.37
     - 2.67
     - 4.12
     - 2.07
     - 1.85
   * - input stage current (4.75 to 5.25 mA)
     - 4.93
     - **4.73**
     - 5.03
     - 5.21
     - 5.02
     - 4.94
   * - current over the supply sweep (at most 5%)
     - **5.39**
     - **5.40**
     - 3.87
     - 4.22
     - 4.20
     - 4.81
   * - start-up current (4.75 to 5.25 mA)
     - 4.93
     - **4.73**
     - 5.03
     - 5.21
     - 5.02
     - 4.94
   * - reference cascode above Vdsat (at least 50 mV)
     - 524
     - 447
     - 282
     - 361
     - 330
     - 479
   * - off-state current beyond iref (at most 10 uA), nA
     - 4.2
     - 4.1
     - 351
     - 371
     - 8.5
     - 22.8
   * - loop settling after an iref step (at most 2 us)
     - 0.36
     - 0.42
     - 0.56
     - 0.55
     - 0.53
     - 0.39
   * - detector rise, -30 to -20 dBm, at 50 ns (at least 30 mV)
     - 299.8
     - 246.6
     - 135.6
     - 160.1
     - 268.6
     - 147.2
   * - detector gate ratio (at least 0.8)
     - 0.845
     - 0.844
     - 0.871
     - 0.871
     - 0.866
     - 0.851

The detector runs at ff, 1.32 V, 85 C and at ff, 1.08 V, -40 C first stopped at signoff's 30-minute limit for one ngspice run, with six runs sharing the machine, and gave no figure. The limit of the long transients was raised to 120 minutes and both were run again, in the same form, which gave the figures above.
