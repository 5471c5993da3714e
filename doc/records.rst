Recorded runs
=============

Runs that are make targets rather than rows of every landing are recorded here with their result, failures too.

Input stage current over supply
-------------------------------

``make supply-sweep`` runs the bias testbench at tt, which sweeps the external supply from 1.08 to 1.32 V in 20 mV steps on the schematic. On 2026-12-24 the input stage current stayed within 2.96% of 5 mA over the sweep (5.12 mA at 1.2 V), against the 5% of the design review's finding R4. The same sweep is printed at every corner by the sign-off run as ``bias.m1_supply_error_pct``, and is now bound at every corner. This record is of the first cut's bias.

Crossings of the ranges
-----------------------

``make -j 8 crossings RUN="commit, date"`` runs every testbench once at each of the six crossings of the ranges, with the core, the tank and the bank all extracted, through ``signoff sim signoff/crossings.toml BENCHES --corner CROSSING --samples 0 -j 1``: tran, detector, iip3 and model each in a run folder of its own for each crossing, and the other testbenches together in one more, eight runs at a time. The configuration adds the crossings as corners to the sign-off configuration and is never run by ``make check``. ``python3 -m rapello.crossings`` then writes the table below from the run folders' rows and printed lines, with a miss in bold, and exits 1 on a miss or a row without a figure. The run recorded here was made on 2026-12-25 on commit b51a9ad, with the low-gain mode and its rows, and took about 22 minutes on the machine's 8 cores. Every row held at every crossing, the mode's rows too: the gain step read 11.93 to 12.12 dB, the settling after a gain_low toggle at most 0.47 us and the off-state current with gain_low high at most 798 nA (ff, 1.32 V, 85 C). The least S21 is 9.89 dB (ff, 1.08 V, 85 C). Writing the table first stopped on the sp testbench's printed line, which signoff sim now shortens to its first figures and "and N more"; the table writer reads the figures before that and leaves the rest out, and no row's figure depends on them. The rows bound at tt alone are not part of the table, since the sizing script estimates tt only and the match is centred at tt and moves with process by design; with the crossings given as corners they were still judged, so each run of the other testbenches ended with exit status 1 where the sizing and input impedance agreement printed no figure. The input stage current at the crossings is the bias testbench's nominal run, since its row is judged over mismatch samples in the sign-off.

.. include:: crossings_table.rst

The table of commit 8a66188, before the low-gain mode, held every row, and so did that of commit ef5baf8, on the earlier drawing with the 1:10 reference and the tank and bank as schematics. Its first run, on commit 571b03a, missed the input stage current at ss, -40 C, bcs (4.73 mA at 1.08 V, 5.40% over the supply sweep); its cause and fix are in Design failures, section Input stage current at the slow and cold crossings.

Input compression and intercept at tt
-------------------------------------

``make records`` runs the single-tone compression deck (``benches/records/compression.sp``) and the two-tone intercept bench at tt on the schematic, in ``signoff sim signoff/records.toml compression iip3 --schematic --corner tt``. The runs recorded here were the same two benches started one at a time with ``signoff sim`` and ``-j 1``, each in a run folder of its own, on 2026-12-24, on the circuits of commit 5031575 (unchanged since 36363a9). The schematic has no wiring capacitance, so its gain is about 1.1 dB above the extracted macro's.

Each tone level is one transient of 60 ns, the tone starting at 20 ns, and the gain is the output power into 50 ohm over the available input power, read from 50 to 60 ns. The input stage current is the mean drop across the series loss of Ls over the same window, over that loss. The bias loop settles in about 1 us, so these readings are taken before it answers the tone.

.. list-table::
   :header-rows: 1

   * - available input (dBm)
     - -30
     - -20
     - -15
     - -10
     - -7
     - -4
     - -1
     - +2
   * - gain (dB)
     - 11.65
     - 11.60
     - 11.47
     - 10.84
     - 9.43
     - 7.24
     - 4.76
     - 2.19
   * - input stage current (mA)
     - 4.98
     - 5.09
     - 5.33
     - 5.95
     - 6.51
     - 7.18
     - 7.88
     - 8.62

The input 1 dB compression point is -9.6 dBm, on a straight line in dB between -10 and -7 dBm. The intercept bench read an input IP3 of 1.07 dBm at tt on the schematic (the spread of its three tone pairs is 0.37 dB), against the stretch row's -10 dBm; the CI sign-off of commit 36363a9 read 1.87 dBm on the extracted core. The intercept bench then drove three tone pairs 20 MHz apart at -35, -30 and -25 dBm. It now drives one pair (section Short testbenches against their long forms), so a later ``make records`` reads one level. M1 rectifies large tones, and its mean current rises by 19% at -10 dBm and by 73% at +2 dBm.

Compression and intercept in both gain modes
--------------------------------------------

``make records`` runs the compression deck (``benches/records/compression.sp``), whose eight tone levels run first with gain_low low and then with it high, and the intercept bench in both modes (``benches/iip3.sp`` and ``benches/records/iip3_low.sp``, benches iip3 and iip3_low of ``signoff/records.toml``). The three runs recorded here were ``signoff sim signoff/records.toml BENCH --schematic --corner tt --samples 0 -j 1``, each in a run folder of its own, on 2026-12-25, with the decks of commit ee86158 on the circuits of commit fa0ea14 (the split cascode and the 11.7 um tuning capacitor, unchanged since). Every block was a schematic, including the tank and the bank, whose sizes are set for the extracted core, so the normal mode's gain is about 1.1 dB above the extracted macro's.

.. list-table::
   :header-rows: 1

   * - available input (dBm)
     - -30
     - -20
     - -15
     - -10
     - -7
     - -4
     - -1
     - +2
   * - gain, normal mode (dB)
     - 11.54
     - 11.49
     - 11.36
     - 10.75
     - 9.40
     - 7.27
     - 4.81
     - 2.24
   * - input stage current, normal mode (mA)
     - 5.04
     - 5.14
     - 5.38
     - 6.00
     - 6.59
     - 7.29
     - 8.00
     - 8.75
   * - gain, low gain (dB)
     - -0.67
     - -0.71
     - -0.81
     - -1.17
     - -1.83
     - -2.97
     - -4.48
     - -6.24
   * - input stage current, low gain (mA)
     - 5.06
     - 5.19
     - 5.49
     - 6.34
     - 7.42
     - 8.95
     - 10.70
     - 12.60

.. list-table::
   :header-rows: 1

   * - figure at tt, schematic
     - normal mode
     - low gain
   * - input 1 dB compression point (dBm)
     - -9.54
     - -7.73
   * - input IP3, one tone pair at -30 dBm a tone (dBm)
     - 1.31
     - 2.98

The low-gain mode moves the input compression point up by only 1.8 dB, so the input stage limits the compression in both modes, and the mode gives the mixer 12 dB less drive at the same input. M1 rectifies large tones more in low gain (12.6 mA against 8.75 mA at +2 dBm). Two earlier pairs of runs, on the circuits of commit 2674fd4 with the 12 um tuning capacitor and a deck for each mode, read the same compression points and intercepts within 0.01 dB; the first of them read the input stage current across the source bus as well as Ls, 4.9% high (Design failures, section Compression record read the current across the source bus).

Detector transfer and input stage current against input level
-------------------------------------------------------------

``make records`` runs ``benches/records/transfer.sp`` on the extracted core at tt, test mode on (``signoff sim signoff/records.toml transfer --corner tt``). The run recorded here was that command with ``-j 1`` in a run folder of its own, on 2026-12-24, on the circuits of commit 5031575. Each level is one transient of 72 ns with the tone from 20 ns; det_out is read 50 ns after the tone starts, as the detector row reads it, and the current and gain from 62 to 72 ns. The model's column is the model bench at tt (``signoff sim`` of model at tt on commit ad9701d, the same circuits), which reads the detector block at the drain amplitude of its own gain.

.. list-table::
   :header-rows: 1

   * - available input (dBm)
     - -40
     - -35
     - -30
     - -25
     - -20
     - -15
     - -10
   * - det_out, transistors (mV)
     - 79.6
     - 85.1
     - 102.0
     - 152.2
     - 297.1
     - 625.1
     - 751.0
   * - det_out, model (mV)
     - 80.0
     - 85.2
     - 103.0
     - 155.9
     - 311.1
     - 647.3
     - not modelled
   * - input stage current (mA)
     - 4.97
     - 4.97
     - 4.98
     - 5.00
     - 5.06
     - 5.24
     - 5.75
   * - gain (dB)
     - 10.51
     - 10.51
     - 10.51
     - 10.50
     - 10.47
     - 10.36
     - 9.95

The detector is square law up to about -25 dBm and saturates above -15 dBm, where its output mirror runs out of headroom: from -15 to -10 dBm it gains only 126 mV. The model stops at -15 dBm, the top of its block's drain levels. The rise of the detector row, -30 to -20 dBm, is 195.1 mV on transistors and 208.1 mV in the model. The input stage current moves 1.8% at -20 dBm and 15.6% at -10 dBm.

Model against frequency at every corner
---------------------------------------

The model's S21 and S11 from 1 to 5 GHz and its noise figure from 1 to 5 GHz at the five corners are the plots model.png and noise.png of the datasheet, drawn by ``python -m rapello.datasheet`` from the model parameters that the model bench of the CI sign-off of commit ad9701d wrote at each corner, with the transistors' S-parameters of the same runs (every tenth point) and the noise testbench's ``.noise``. At 3 GHz the model's S21 was within 0.13 to 0.20 dB of the transistors, its S11 within 0.24 dB, and its noise figure 0.23 to 0.44 dB above ``.noise`` (the datasheet's comparison table). From 2.5 to 3.5 GHz, at every 20 MHz point of the same files, the model's S21 stayed within 0.23 dB of the transistors' (ff_cold) and its S11 within 0.27 dB (ss_cold), computed with the model from each corner's parameter file; this comparison is not a sign-off row.

Mismatch over 100 seeds at tt
-----------------------------

``make records`` runs the sp and bias testbenches and the model bench over 100 fixed mismatch seeds at tt, on the extracted core. The sp and bias runs recorded here were those commands with ``-j 1`` on 2026-12-24, each in a run folder of its own, on the circuits of commit 5031575 (unchanged since 36363a9). The model bench was started the same way with ``-j 4`` on the code of commit 5031575 (with the detector block's 0.6 V level) and ran seeds 1 to 69; the machine was shared with a CI run, and the 9000 s time-out that the run was started under (``timeout 9000 signoff sim ...``) stopped it during seeds 70 to 73. Seeds 70 to 100 were then run by a scratch script, not committed, that ran the same bench command (``python -m rapello.model_bench``) in a folder of its own for each seed, with the header that ``signoff sim`` writes for a sample and only its seed changed, on commits ad9701d and c5c9efa, whose changes to the model touch neither S21, the detector nor the current. Run so for seed 5, it gave the same figures as ``signoff sim`` to five digits. Seeds 70 to 72, 76 to 81 and 86 to 100 were run with the kit's own ngspice start-up file, which lets ngspice use more than one thread, and seeds 73 to 75 and 82 to 85 with the start-up file that sign-off writes (one thread). Seed 91's input stage current (4.679 mA) and transistor S21 (10.30 dB) from the model bench's stage and macro decks equal those of the bias and sp testbenches for that seed, so the seeds draw the same mismatch there; that the detector block draws the same mismatch for its devices as the detector testbench would was not checked.

The detector rise over the seeds is the model's, read from each seed's detector block at the drain amplitude of that seed's model gain, because the detector testbench on the extracted core takes 15 to 35 minutes of one core a seed; the detector mismatch row runs the detector testbench itself over its 10 seeds in every sign-off (190.3 to 206.3 mV in the CI sign-off of commit ad9701d, where the model reads about 13 mV above the testbench at tt).

.. list-table::
   :header-rows: 1

   * - figure (bound)
     - seeds
     - mean
     - sigma
     - least
     - greatest
   * - S21 at 3 GHz, sp testbench (at least 9 dB)
     - 100
     - 10.53 dB
     - 0.073 dB
     - 10.30 dB
     - 10.73 dB
   * - input stage current, bias testbench (4.75 to 5.25 mA)
     - 100
     - 4.973 mA
     - 0.097 mA
     - **4.679 mA** (seed 91)
     - 5.242 mA
   * - detector rise, -30 to -20 dBm, the model (at least 30 mV)
     - 100
     - 208.2 mV
     - 4.5 mV
     - 193.5 mV (seed 85)
     - 219.2 mV
   * - S21 at 3 GHz, the model
     - 100
     - 10.70 dB
     - 0.075 dB
     - 10.46 dB
     - 10.90 dB
   * - model S21 less the transistors', model bench (at most 0.7 dB)
     - 100
     - 0.169 dB
     - 0.0014 dB
     - 0.164 dB
     - 0.173 dB

Every seed held S21 and the detector rise. The input stage current missed its band at two seeds, 91 (4.679 mA) and 81 (4.749 mA), which is in bold above and in Design failures, section Input stage current over 100 mismatch seeds; the bound row of every sign-off runs seeds 1 to 10, which hold.


Input stage current over 100 seeds at 1:5
-----------------------------------------

``make bias-seeds`` runs the bias testbench over 100 fixed mismatch seeds at tt on the extracted core (``signoff sim signoff/rapello.toml bias --corner tt --samples 100 -j 4``). The run recorded here was made on 2026-12-25 on commit 8dc96d6, with the reference at 1:5 in four groups inside M1's ring, the rppd sized from the layout script's estimate and the macro carrying the bus less a fifth of the reference's route between src and Ls. It took about 6 minutes with four ngspice runs at once.

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - least
     - greatest
     - mean
     - sigma
   * - input stage current (4.75 to 5.25 mA)
     - 4.829 mA (seed 48)
     - 5.210 mA (seed 47)
     - 5.019 mA
     - 0.074 mA (1.48%)
   * - M1's margin above Vdsat (at least 50 mV)
     - 91.0 mV
     - 123.9 mV
     -
     - 5.7 mV
   * - reference cascode's margin above Vdsat (at least 50 mV)
     - 393.3 mV
     - 417.6 mV
     -
     - 5.4 mV
   * - input stage current over the supply sweep, from 5 mA (at most 5%)
     - 0.81%
     - 4.94%
     -
     -

Every seed holds the band. The sizing script's estimate of the spread is 1.60% for the drawn core. The testbench's probe devices, which copy the reference and the mirrors from their net voltages, carry mismatch draws of their own, so their currents over the seeds are not the macro's and are not recorded. The runs that came before this one, one of which had a seed below the band, are in Design failures, section Input stage current over 100 mismatch seeds.

Detector settled at 500 ns
--------------------------

The detector row reads det_out 50 ns after each tone starts. Its settled reading (design review, finding R1) is a record: ``make records`` runs ``benches/records/detector_settled.sp``, the detector testbench's two runs carried on to 504 ns, on the extracted core at tt (``signoff sim signoff/records.toml settled --corner tt --samples 0``). The run recorded here was that command with ``-j 1`` on 2026-12-25, on commit 63012db, in a run folder of its own. It took 1137 s.

.. list-table::
   :header-rows: 1

   * - figure
     - 500 ns after the tone starts
     - 50 ns after, detector testbench
   * - det_out at -30 dBm
     - 102.031 mV
     - 101.958 mV
   * - det_out at -20 dBm
     - 297.788 mV
     - 297.130 mV
   * - rise, -30 to -20 dBm (at least 30 mV)
     - 195.757 mV
     - 195.171 mV
   * - gate ratio (at least 0.8)
     - 0.8600
     - 0.8600

The 50 ns reading holds 99.7% of the settled rise. The 50 ns column is the short detector testbench of the next section. The long detector testbench of commit a4a9732, which read both times in one run, printed the same 500 ns figures to the digits shown.

Short testbenches against their long forms
------------------------------------------

Every transient of the extracted core in the sign-off is kept short. The transient gain runs 15.4 ns from the operating point with the tone from 2 ns, settles for 20 carrier periods and is read over the next 20, at the 4 ps step limit that matched S21 (Design failures, section Transient gain read low with a coarse time step). The detector testbench runs two transients of 54 ns and reads det_out 50 ns after each tone starts, with the gate ratio over the 20 ns before that reading. The intercept bench drives one tone pair at -30 dBm a tone, 2.98 and 3.02 GHz, for 61 ns and reads the products from 10 to 60 ns. The model bench's detector block takes its quiescent point from the operating point and runs one transient of 50.5 ns at each of five drain amplitudes (0.03, 0.12, 0.24, 0.42 and 0.6 V).

Each short form was run once at tt against its long form on the same extracted core, on 2026-12-25. The long forms are the decks and figure code of commit a4a9732 (a transient of 1.1 us with the bias turned on at 20 ns and the tone from 1 us, two detector transients of 521 ns, three intercept transients of 150 ns, and seven detector block transients of 53 ns), run with ``signoff sim`` from a scratch copy of the worktree that held those files beside the same circuits and ``build/gds/lna_core.gds``. The short forms were run from the worktree, the testbenches on commit 63012db and the model bench on commit cfc0dfc. Every run was started with ``--corner tt --samples 0 -j 1`` in a run folder of its own, with at most three ngspice runs at once on the machine's 8 cores, which two other jobs shared. The wall times below are from the start of ``signoff sim`` to its exit, so they include the extraction and the post. Every ngspice run uses one thread.

The agreement asked of each short form is 0.05 dB for the transient gain, 2% for the detector rise, 0.5 dB for the input IP3 against the three-level run, and the model bench's figures within their rows. Every short form met it at the first attempt.

.. list-table::
   :header-rows: 1

   * - testbench, figure
     - long form
     - short form
     - difference
     - wall time, long
     - wall time, short
   * - tran, transient gain
     - 10.520 dB
     - 10.521 dB
     - +0.001 dB
     - 1038 s
     - 22 s
   * - detector, rise at 50 ns
     - 195.171 mV
     - 195.171 mV
     - below 0.001%
     - 1102 s
     - 118 s
   * - detector, gate ratio
     - 0.8600
     - 0.8600
     - below 0.001
     - same run
     - same run
   * - iip3, input IP3
     - 1.87 dBm
     - 2.11 dBm
     - +0.24 dB
     - 624 s
     - 81 s
   * - model, model S21 less the transistors'
     - 0.169 dB
     - 0.169 dB
     - below 0.001 dB
     - 368 s
     - 285 s
   * - model, the model's detector rise
     - 208.07 mV
     - 207.38 mV
     - -0.33%
     - same run
     - same run

The three-level intercept run printed the estimate of its -35 dBm pair. Its -30 and -25 dBm pairs read 1.98 and 2.19 dBm, so the one-level figure sits 0.12 dB above the long run's pair at the same level. Moving the start of the short run's window from 2 to 11 ns after the tones start changes its figure by less than 0.02 dB, so that difference is not the settling. The wider tone spacing, which puts the products at 2.94 and 3.06 GHz, and the longer run's later window were not told apart.

The detector block's seven levels first went to six transients and an operating point, whose det_out equals the 0 V transient's to ten digits. That run left every model figure within 0.01 mV and took 347 s, because each transient on the extracted core costs about a minute of one core. Dropping the 0.06 V level then brought the bench to 285 s. The model reads -30 dBm between 0.03 and 0.12 V, so its detector output at -30 dBm rose from 103.02 to 103.69 mV and at -25 dBm fell from 155.93 to 154.98 mV. The other model figures, S21, S11, the noise figure and the input stage current, did not move.

Rule script against the kit's deck
----------------------------------

``make rules-kit`` (``tests/kit_answers.py``) writes every wide-metal case of the rule script's tests as a GDS of its own, runs the kit's KLayout deck on it (``ihp-sg13g2.drc``, flat, one thread) and the rule script, and prints both answers beside the rule's. The run recorded here was made on 2026-12-25 on the cases of commit e266bda and exited 0. It ran 28 cases. It was run again on commit 54e6f65, where the tests and this run draw their cases from one module, and printed the same answers.

Every case gave the kit deck's answer, the inside and outside cases of each rule from M1.e to TM2.bR, and Metal1 beside a 0.5 um line over runs of 0.9, 1.0 and 1.1 um (met, met, broken), and a narrow line with a flush pad beside a narrow and a wide line (met, broken). In one case the deck and the rule disagree: two wide Metal2 lines of 0.6 and 0.5 um, 0.23 um apart over 3 um, break M2.e, which the rule script reports and the deck as installed does not. The deck's check is shielded, and where both lines are wide their facing edges are edges of the wide part as well. That miss stands in the pending list with a reason that starts with tool.

Damping branch with the drawn wiring
------------------------------------

The capacitance-only extraction does not hold the 0.226 ohm of wiring that the bank's layout script estimates in the damping branch (vdd port to the rppd 0.070 ohm, rppd to the damped capacitors 0.068 ohm, the damped bottom plates back to the vss port 0.088 ohm). The bank's schematic was run once with that resistance in series with the rppd, in a scratch copy of commit 8a66188, against the schematic as drawn, with ``signoff sim signoff/rapello.toml supply --schematic --samples 0 -j 1`` on 2026-12-25. The supply transfer read -30.62 dB against -30.45 dB at tt and -29.67 dB against -29.49 dB at ff_cold, so the wiring's share of the damping helps by about 0.2 dB and the supply row holds with it. With the bank extracted the same row reads -30.40 dB at tt.
