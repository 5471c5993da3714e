Design failures
===============

Each entry gives what was seen, its cause and the fix, with the run that showed it. Runs named ``signoff sim`` are ``signoff sim signoff/rapello.toml BENCH --corner CORNER --samples 0`` from the project root.

Cascode gate without an RF bypass
---------------------------------

When the first cut of lna_bias replaced an ideal stand-in, S21 at 3 GHz fell from 11.64 to 11.13 dB, the S11 minimum moved from 3.00 to 2.94 GHz and the least Rollett K fell from 2.64 to 2.20 (``signoff sim`` of sp at tt). The cascode gate was held at RF only by the 3 pF of the bias filter, which leaves 18 ohm at 3 GHz on M2's gate. A 10 pF cap_cmim bypass was added beside M2 in lna_stage, which gave back 11.57 dB. The filter resistor was then cut from 36 to 9 kohm, so the corner stays near 1.4 MHz and the bias still settles within 1 us of bias_en.

Bias loop stuck at power-up at ss_cold
--------------------------------------

The startup testbench ramps the external supply from zero with bias_en high. At ss_cold the input stage settled at 3.16 mA instead of 5.1 mA, with the stack at 0.62 V and the ideal reference pushing iref to 2.7 V (``signoff sim`` of startup at ss_cold). The copy of iref that feeds the PMOS mirror had its cascode on the stack, which that mirror itself sets, so the loop had a second, starved state. The start-up device then held the mirror node at the stack voltage instead of breaking the state. With the start-up device taken out, the same loop stayed at 3 uA even at tt. The copy now has no cascode, so its current follows iref alone and the loop has one state. The start-up device was removed. M1 then settled at 5.05 to 5.15 mA at every corner, and its margin above Vdsat rose from 110 to 143 mV at ss_cold because the copy now runs at a higher Vds (``signoff sim`` of startup and of bias at each corner).

Transient gain read low with a coarse time step
-----------------------------------------------

The transient testbench first read 11.40 dB where S21 was 11.64 dB (``signoff sim`` of tran at tt with a 20 ps step limit). Sixteen points a period lose amplitude in the integration. The step limit is now 4 ps, and the same deck rerun directly in ngspice in its run folder with that limit read 11.63 dB against 11.64 dB.

Reference current of the harness dropped in a supply sweep
----------------------------------------------------------

The harness reference was first made to follow the external supply up to 90% of the corner's own supply, so a power-up ramp would start from zero current. In the supply sweep of the bias testbench at ff_cold, whose supply is 1.32 V, this cut iref by 9% at 1.08 V, and the input stage current appeared to move by 8.7% over supply (``signoff sim`` of bias at ff_cold). The reference now follows the supply only below 0.9 V and is a constant 100 uA over the whole supply range, and the same run reads 1.0%.

Noise source resistor at 317 K
------------------------------

In ``.noise``, ngspice-45 takes a resistor's instance parameter ``temp`` as an offset from TNOM, not from the circuit temperature. With TNOM at its default of 27 C, ``temp=16.85`` put the source resistor at 317 K, which is 0.39 dB of noise figure on a through (a deck of one 50 ohm source resistor and a noiseless load, run directly in ngspice in .noise at 27, -40 and 85 C). The first fix took the offset to be from a fixed 300.15 K, which holds only while TNOM stays at 27 C, and with TNOM at 50 C the same deck puts the source at 313 K. Every noise deck, the noise testbench and the test decks alike, now sets ``.options tnom=27`` and keeps ``temp=-10.15``, so the source is at 290 K at every corner. The tests read 0.0 dB on a through at 27 C and at -40 C, and a matched 3 dB attenuator at the circuit temperature reads 3.49 dB at 85 C and 2.56 dB at -40 C (``pytest tests/test_noise.py``).

Planted Ls slip passes the S11 limit
------------------------------------

The first planted fault entered Ls as 0.059 nH instead of 0.59 nH and was meant to fail the S11 row. In the sign-off fault run it gave -9.0 dB at tt, inside the -8 dB limit, with 15.0 dB of S21, so no S11 item failed. The input impedance at 3 GHz became 26.5 + 12.3j ohm, because the loss of Lg (16.8 ohm) holds up the real part without Ls, so a tenfold error in Ls still leaves a usable match. The case stayed in as a listed miss. On the extracted core, with Lg trimmed to 3.45 nH, the same slip fails the S11 row (fault run of the CI sign-off of commit 3fa29b7), so it is no longer a miss. With Lg at 3.46 nH and the tuning capacitor at 12.0 um, the same slip reads -7.3 dB of S11 and moves S21 by 2.47 dB from the sizing script's estimate, which the sizing agreement row catches, and a second slip, Lg entered as a tenth of its value, reads -3.4 dB of S11 (both in ``signoff sim`` of sp at tt on a patched copy of the extracted macro). The CI sign-off of commit 36363a9 caught all three planted circuit faults.

Reference cascode out of saturation at the fast and hot crossing
----------------------------------------------------------------

The bias testbench deck that ``signoff sim`` wrote for ff_cold was copied to a run folder of its own, its resistor section and temperature changed, a print of the reference cascode's margin above Vdsat added, and run directly in ngspice on 2026-12-24. At ff MOS, res_wcs, 85 C and 1.32 V, M1 drew 5.42 mA, above the 5.25 mA bound of the input stage current row, and moved by 8.4% from 5 mA over the 1.08 to 1.32 V sweep, against the 5% of the supply row, and the reference cascode sat 169 mV below Vdsat. At ff, res_bcs, 85 C the figures were 5.21 mA, 4.2% and -121 mV. At tt, 27 C and 1.2 V the same deck read 5.12 mA and a margin of only 9 mV. These crossings are not among the four corners of the sign-off, so no sign-off row failed.

Cause: the reference is diode connected through its cascode, so the cascode's Vds is the reference gate voltage less the copy of M1's drain voltage, which leaves it a margin of about one threshold less M1's Vds. The threshold falls at ff and 85 C, and the cascode drops into triode. Its larger Vgs then pulls the reference drain below M1's drain, and the mirror runs high. rppd at res_wcs and 85 C also lifts the reference's source drop above the fixed series loss of the spiral model, which adds to the error.

Fix: lna_bias was redesigned (section Bias redesign below). The reference is now a 1:10 unit of ten M1 fingers fed by a PMOS mirror, and its cascode's drain is held by a loop one resistor drop below vdd, so it follows vdd as M2's drain does. Its cascode keeps 282 to 453 mV above Vdsat, and M1's current stays within 4.86 to 5.08 mA and within 3.9% of 5 mA over supply at the five corners of the sign-off, ff_hot included (``signoff sim`` of bias at each corner on the schematic, run folders of the redesign).

Bias redesign
-------------

The redesign met these failures on the way, each seen in ``signoff sim`` of bias, startup or enable on the schematic at the corner named.

Reference current rose with supply. With the replica drain in place, the supply sweep still read 5.5% at tt. The PMOS copy that feeds the reference ran at 0.24 to 0.29 V of Vsd, below saturation. A PMOS cascode now holds the mirror diode's drain at the reference drain's level, so the copy runs at its reference's Vds, and the sweep reads 2.3%.

Sink mirror moved with the supply. A single l=2 um NMOS copy that feeds the PMOS diode moved 2.5% over the supply range at tt. Each sink is now a stacked pair of l=2 um devices, whose lower device runs at the same Vds in the input and in every copy (first on one gate, then as a self-biased cascode, see Input stage current at the slow and cold crossings).

Detector copy 7% high. The 10 uA copy ran at about 0.8 V of Vsd against the diode's 0.27 V and read 10.7 uA. It now has a cascode on the same gate as the loop device and reads 10.1 uA.

Shift sink starved at 1.08 V. The 40 uA sink of the shift leg read 30.6, 32.5 and 34.7 uA at ss_hot, ss_cold and ff_hot, because its drain sits at 0.16 to 0.24 V, below what the stacked sink needs. The leg current is now set by a 4.5 kohm rppd with an enable switch. Its value need not be exact, because every PMOS cascode on the shift gate runs at matched density.

Stack copy in triode. The 100 uA copy that feeds the cascode-gate stack read 87.4 to 107.1 uA, because the stack sits within about 0.1 V of vdd at ss and 1.08 V. The copy now feeds the replica's drain through a cascode, and a PMOS follower moves the stack until the replica takes all of the copy's current. The copy reads 98.1 to 103.8 uA.

Turn-on overshoot of the first servo. With a 20 uA feed to the follower, M1 peaked at 6.29 mA at tt and 8.49 mA at ff_cold after bias_en rose (enable testbench). The feed could not charge the cascode filter fast enough, and the reference loop drove its gate to the rail. The feed is now about 60 uA with a wider follower, and the peak equals the settled value at every corner.

Replica in triode. With a 20 um by 0.5 um follower, its Vsg was about 0.5 V and the replica sat below Vdsat (Vds 0.14 V against 0.20 V at tt). The follower is now a wide, short device in its own well tied to the stack.

Bias deck lost its operating point. The bias testbench still probed the removed net shift_mid, which ngspice created as a floating node, and every figure of the run was lost. The probes follow the netlist now.

Extracted core unstable near 12 GHz
-----------------------------------

The first drawing of the core passed DRC and LVS, but its extraction gave a least Rollett K of 0.64 at tt, with |S22| just above 1 from 11.6 to 12 GHz (``signoff sim signoff/lna_core.toml sp --corner tt``). The schematic gave 2.45. Removing each extracted coupling capacitor in turn from the simulated netlist, rerun directly in ngspice, pointed at the 44 fF between M2's drain and the cascode node: without it K rose to 2.92. Most of that capacitance was the Metal1 drain and source columns of M2's own fingers facing each other, stacked up to Metal5 over the whole row. The cascode row was redrawn so that the cascode node is picked up at the foot of each finger and the drain above the active area, each collected on its own side, and each drain column's Metal1 was cut back to the top 2.1 um of the finger in a copy of the PCell. The coupling fell to 14.8 fF and K to 2.12 at tt. The drain contacts left on each finger add a resistance that the capacitance-only extraction cannot show; it is estimated well under an ohm.

Sizing script against the extracted core
----------------------------------------

The sizing agreement row holds the script's S21 at 3 GHz within 0.5 dB of the bench at tt. On the extracted core it was missed three times and met at the fourth attempt, each run in ``signoff sim`` of sp at tt on the extracted core.

1. The estimated wire loads of the script were replaced by the wiring capacitance of the extracted core, summed by net pair. The script then moved Ls to 1.12 nH for an exact match at 2 dB less S21, so Ls was held at 0.59 nH, whose series loss sets the reference's source rppd, and Lg alone was sized. With the script's Lg of 3.64 nH in the netlist, the bench read 10.47 dB against the script's 11.06 dB (0.60 dB), and its S11 minimum sat at 2.89 GHz.
2. The script now sizes Lg so that the S11 minimum over frequency falls at 3 GHz, which is what the S11 centre row checks. It gives 3.57 nH. The bench needs 3.45 nH to centre its minimum (2.99 GHz), and then reads 10.56 dB against 11.09 dB (0.53 dB), with the input impedance within 0.8 ohm.
3. The extracted core writes every finger as a device of its own, whose overlap capacitance the kit gives 0.9 fF higher per finger than a finger of a multi-finger device (a deck of one 5 um finger beside a ten-finger device, run directly in ngspice). Taking the overlap from a lone finger raised the script's M1 capacitance from 371 + 221 fF to 461 + 311 fF, but then the script sized Lg at 2.99 nH for 9.86 dB, where the bench reads about 10.7 dB and centres at 3.2 GHz, so this overcorrects and was taken out.

Attempt 3 drew a wrong lesson. The lone finger in that deck used the kit's default ``pre_layout=1``, which adds the kit's own estimate of overlap and fringe; the extracted fingers carry ``pre_layout=0`` and their diffusions as drawn, and their capacitance comes from the extraction instead. A node-by-node AC run of the extracted macro at 3 GHz against the script's network (one deck at tt, outside the sign-off) then showed where the rest of the gap lay: the cascode gate is not a ground. M2's gate-drain capacitance couples the drain swing onto cas_gate, whose bypass bank of about 13 pF leaves 83 mV there for 1.4 V on the cascode node, and the script held that gate at ground.

4. The script now takes the NMOS table from one 5 um finger as the extraction writes it (its diffusions as drawn, ``pre_layout=0``), gives the cascode gate a node of its own with the drawn bypass bank and its extracted wiring, counts the edge capacitance of every cap_cmim, and takes M1's Vds as 0.27 V, where the bias puts it. It sizes Lg at 3.50 nH and the tuning capacitor at 221 fF (12.1 um square) for 10.76 dB. With both values in the netlist, ``signoff sim`` of sp at tt on the extracted core read 10.54 dB (0.22 dB), the input impedance within 0.73 ohm, the S11 minimum at 2.97 GHz and the S21 peak at 3.0 GHz. The row is met, and the planted Ls slip now moves S21 by 2.48 dB from the estimate (the same bench on a patched copy).

The sink change below redrew part of the bias block, and its extraction (the CI sign-off of commit 2c24056) put 5.4 fF more on M1's gate and 3.0 fF more on cas_gate than the table held. With the table refreshed, the script moved Lg to 3.46 nH. Part of that step was the script's own: it read the S11 minimum and the S21 peak off 5 and 10 MHz grids, so its sizes moved by a grid step at a time (with the old table, 3.50 nH by the grid against 3.47 nH once Brent's method closes in on each extremum). It now closes in on each extremum that way. Its sizes, Lg 3.46 nH and a 220 fF tuning capacitor (12.0 um square), are in the netlists; ``signoff sim`` of sp at tt on the extracted core read 10.53 dB (0.23 dB from the script's 10.76 dB), the input impedance within 0.81 ohm and the S11 minimum at 2.98 GHz.

Input stage current at the slow and cold crossings
--------------------------------------------------

Each bench was run once at the six crossings of the ranges on the extracted core (``signoff sim signoff/crossings.toml``, run folders under one scratch folder per crossing, on 2026-12-24). At ss MOS, -40 C and res_bcs, the input stage current moved 5.39% (1.32 V) and 5.40% (1.08 V) from 5 mA over the supply sweep, against the 5% of the supply row, and read 4.73 mA at 1.08 V in the bias and startup testbenches, below the 4.75 mA bound. Every other figure held at every crossing.

The probes of the bias testbench split the 4.73 mA in two, in ``signoff sim`` of bias at ss_cold and at the crossing. The ratio of M1 to the reference read 10.15 at res_wcs and 9.89 at res_bcs: the reference's source rppd is ten times the spiral's series loss, which has no process spread, so the 10% spread of rppd moves the ratio by about 1.3% each way. The reference itself read 478 uA against 494 uA at tt, because the sink copy that feeds the PMOS diode read 98.2 uA for 100 uA of iref. Its drain sat at 0.45 V against the input's 0.59 V, and with both devices of each stacked pair on one gate the lower device is in triode, so the pair's output resistance is low: from 0.45 to 0.9 V of drain the copy moved 5.3% (a deck of the input pair and one copy, run directly in ngspice at ss, -40 C).

Fix: the stacked sinks are now a self-biased cascode. A 2.1 kohm rppd between iref and the input's drain puts the upper gates 0.2 V above the lower ones, so the lower devices run saturated at one Vds in the input and in every copy. The same deck moved the copy 1.0 to 2.1% from 0.45 to 0.9 V over ss, -40 C to ff, 85 C. The layout gained the resistor and an upper gate bar split by unit, and passed DRC and LVS at the first run. In ``signoff sim`` of bias on the extracted core, the crossing at ss, 1.08 V, -40 C, bcs read 4.82 mA and 3.64%, ff, 1.32 V, 85 C, wcs read 5.18 mA and 3.55%, and tt read 4.97 mA and 1.49%; iref sits 0.37 V below the supply at the slow crossing, where it sat 0.49 V below. The ratio's share is left as it is.

Model S21 about 1 dB above the transistors
------------------------------------------

The first cut of the model read 11.50 dB of S21 at 3 GHz at tt against 10.53 dB for the macro on transistors, with the same shape over frequency (the model's block simulations at tt from a scratch folder, on the circuits of commit 3e7823f). An AC run of the macro with the internal nodes probed showed the cascode node swinging 0.71 V per volt of source against the model's 0.58 V. Cause: the model had solved the cascode node with the drain held still. M2's gds of 2.65 mS against the drain's 3.65 V per volt feeds about a third of M1's current back into the cascode node, which raises its swing, and through M1's gds and Cgd takes gain from the input. The model also took the channel current as gm v_gs alone, leaving out the body term of M1's moving source. Fix: the cascode and the drain are solved together as two nodes (D, g_out and Z_x in the model), M1's gds and the wiring between its drain and source are folded in through Z_x, and the channel current is what the source leg takes less the gate current. The bench then read 10.70 dB against 10.53 dB (0.17 dB) at tt and 10.89 against 10.69 dB (0.20 dB) at ff_cold, and S11 within 0.1 dB from 2.5 to 3.5 GHz (``signoff sim`` of model at tt and at ff_cold).

Detector block too narrow at ff_cold
------------------------------------

The first model bench at ff_cold stopped with an error: at -15 dBm the model's gain puts 0.463 V on the drain, beyond the detector block's top level of 0.42 V, and the model does not extrapolate (``signoff sim`` of model at ff_cold). A level of 0.6 V was added to the detector block, and the same run then ended cleanly.

Model noise figure above the noise bench
----------------------------------------

The model's noise figure first read 3.17 dB at tt against 2.41 dB from ``.noise`` in the CI sign-off of commit 36363a9. Its signal and its noise were carried to two different currents: the source's to gm v_gs, which leaves out the body term and Cgd's feedforward that the signal path keeps (6% in amplitude), and M1's channel noise through a loop gain taken from gm v_gs alone. With every source carried to J, the current that the stage pulls from the cascode node, the model reads 2.75 dB at tt, still 0.34 dB above ``.noise`` (model parameters of the ``signoff sim`` of model at tt, evaluated again). Setting the induced gate noise to zero moves it to 2.86 dB, so the estimate of the gate noise (gd0 taken as gm) is not the cause. The rest is not found: the noise figure has no model row, the gap is printed at every corner in the datasheet, and the model's noise figure is not used for any limit.

Input stage current over 100 mismatch seeds
-------------------------------------------

The bias testbench over 100 fixed mismatch seeds at tt on the extracted core (``signoff sim signoff/rapello.toml bias --corner tt --samples 100``, the circuits of commit 36363a9) read the input stage current from 4.68 to 5.24 mA, mean 4.97 mA and sigma 0.097 mA (1.96%). Two seeds fell below the 4.75 mA bound, seed 91 (4.679 mA) and seed 81 (4.749 mA). The bound row runs 10 seeds, and those held. The 1:10 reference of ten single fingers had been sized from the kit's NMOS threshold mismatch alone, and the spread of the PMOS mirror and the l=2 um sinks added to it.

Cause: the sizing script's own estimate from the kit's mismatch library (sizing/size_bias.py, which prints each contributor) puts 1.6% of the 2.0% on the reference's threshold and length against M1's, because a 1:10 reference has only ten instances of 0.65 um2, and the kit draws each instance's length error once.

Fix: the reference is now 1:5, twenty single fingers drawn in four groups inside M1's ring, the sink mirror leg carries 200 uA, and the PMOS copies are sized from the PMOS tables. The script predicts 1.60% for the drawn core, of which 1.3% are the reference's and M1's own terms, the floor of a 1:5 reference at l=0.13 um. The runs below are ``make bias-seeds`` (the same command with ``-j 4``) on 2026-12-25, each in a run folder of its own.

- Commit 5ea7706, the bus estimate of 0.358 ohm between src and Ls and xp_ref at 103 fingers of l=0.5 um: 4.741 to 5.192 mA, sigma 1.57%, seed 14 at 4.741 mA below the bound. The simulated reference lacked its own 1.15 ohm route, which the drawn rppd leaves out, so the copy ran 1.2% low.
- Commit 6f9766f, the macro carrying the bus less a fifth of the reference's route (0.128 ohm), xp_ref at 102 fingers: 4.751 to 5.157 mA, mean 4.986 mA, sigma 1.49%, every seed inside.
- Commit dfd3b1c, the PMOS copies back at l=1 um (next entry): 4.735 to 5.158 mA, mean 4.966 mA, sigma 1.58%, seed 6 at 4.735 mA below the bound, with the nominal 0.5% low.
- Commit 8dc96d6, xp_ref at 103 fingers from the bias testbench's M1 to reference ratio: 4.829 to 5.210 mA, mean 5.019 mA, sigma 1.49%, every seed inside (Recorded runs, section Input stage current over 100 seeds at 1:5).

A sigma of 1.5% leaves the 5% band at about 3.2 sigma, so a run of 100 seeds can still show one seed outside now and then. Each added finger renumbers the extracted devices and so draws a new set of seeds.

Reference cascode on the filtered cascode gate
----------------------------------------------

With the reference cascode moved from the stack to cas_gate, M2's own gate, the turn-on peak read 10.18 mA at tt against its 5.5 mA bound (``signoff sim`` of enable at tt on the schematic, bias sizing worktree). The cascode stays off until cas_gate has risen through its 9 kohm filter, and meanwhile xloop drives the whole of xp_ref's current into ref_gate, so M1 turns on at twice its current when M2 does. With the gate back on the stack the peak reads 5.04 mA. The reference cascode keeps the stack: its groups take their gate above M2's row, clear of M2's cas_gate band below it, on a line along the top of the ring.

Diode cascode out of saturation at 1.32 V
-----------------------------------------

With the PMOS copies at l=0.5 um, the supply row read 4.81% at ff_hot against its 5% bound, where l=1 um copies had read 3.20% (``signoff sim`` of bias at ff_hot, commit 6f9766f). The bias testbench's deck for ff_hot, run directly in ngspice with a print of each drain, showed xp_diode's drain 0.35 V below vdd at 1.32 V while xp_ref's sat 0.45 V below it. The diode's cascode on shift has only the mirror's Vsg less its own source voltage as drain voltage, and at l=0.5 um the mirror's Vsg is too small to leave it saturated once the common drain voltage passes about 0.33 V. The copies are back at l=1 um, with a gm/ID table of their own, and the cascodes stay at l=0.5 um. The same run reads 3.44% at ff_hot (commit dfd3b1c), and 4.48% once xp_ref has its 103rd finger (commit 8dc96d6).

Decoupling bank over the kit's recommended MIM area
---------------------------------------------------

The first drawing of lna_decap, as planned with 14 direct and 27 damped 70 um cap_cmim (301 pF) behind four rppd of 1.04 um, passed LVS and met the supply row (-31.17 dB at tt with the bank extracted), but the kit's DRC deck flagged MIM.gR, the recommended total MIM area of a chip, 174,800 um2, against 200,900 um2 in the bank alone (``signoff run signoff/lna_decap.toml`` on commit b7a27cc). With the tank's 100 pF feed filter and the core's capacitors the macro would have held about 289,000 um2. The plan had sized the bank for the bond wire's resonance and did not weigh the per-chip figure.

The supply row hardly depends on the bank, because the tank's own feed filter carries most of the rejection. With the bank scaled on the schematic (``signoff sim`` of supply with ``--schematic``, the bank's netlist replaced in a scratch copy, on 2026-12-25), the worst transfer at ff_cold read -30.62 dB for 14 direct and 27 damped capacitors at 1.91 ohm, -30.10 dB for 7 and 14 at 2.7 ohm, -29.88 dB for 4 and 8 at 3.4 ohm and -30.10 dB for 3 and 6 at 4.2 ohm, and a direct bank of 10 alone read -25.41 dB.

Fix: the bank is now 4 direct and 8 damped 70 um cap_cmim (88 pF, 58,800 um2), with its damping branch at 3.4 ohm, near sqrt(1 nH / 88 pF). The layout script estimates 0.226 ohm of drawn wiring in that branch and sizes the four rppd to 2.17 um for the rest. The bank then passes DRC and LVS and its own configuration ends SIGNOFF PASS, and the macro holds 147,197 um2 of MIM in all (the three GDS of commit 7fda31e). With the core, the tank and the bank extracted, the supply row reads -30.40 dB at tt (``signoff sim`` of supply at tt on the circuits of commit 7fda31e), against -31.4 dB with the planned bank as a schematic in the CI sign-off of commit 642f9f0.

Planted tank fault after the tank was drawn
-------------------------------------------

The circuit fault that entered the tuning capacitor as 21 um instead of 12 um patched the tank's netlist, which no longer reaches the simulation once the tank is drawn. The layout script now takes the tank's sizes from that netlist, but its tank site has room for the 12 um capacitor only: with the slip applied in a copy, the drawn 21 um capacitor ran into the feed resistor's wiring and LVS found drain shorted to vdd and vss, and a slip to 1.2 um left the tap strap open and S21 at -63 dB (``signoff run signoff/lna_tank.toml --only drc,lvs`` and ``signoff sim`` of sp at tt and ff_hot on the patched copies). Neither would test a row. The circuit fault moved to the macro's netlist, which is still simulated: Lout entered as 0.3 nH reads -14.8 dB of S21 at ff_hot on a patched copy and moves the model's S21 with it, since the model's tank block takes Lout from that netlist. The tank's layout script has a planted fault of its own, its sizes read in swapped order, which fails LVS in the tank's configuration (``signoff run signoff/lna_tank.toml``, faults passed).

Model bench without the spiral
------------------------------

Once Lout left the tank's netlist for the macro's, the model bench stopped in ngspice with an unknown subcircuit spiral in its stage block, because the bench listed lna_core, lna_tank and lna_decap as its blocks and the spiral's netlist had come in only with the tank's (``signoff sim`` of model at tt, gate resistance worktree). The spiral is now listed among the bench's blocks.

Compression record read the current across the source bus
---------------------------------------------------------

The compression deck read M1's current as the voltage at src over the series loss of Ls. Once rsource_bus (0.120 ohm) sat between src and Ls, that voltage also held the bus's drop, so the reading came out 4.9% high: 5.28 mA at -30 dBm on the schematic at tt, where the mode-change testbench reads 5.03 mA from the operating point (records of both gain modes, 2026-12-25, on the circuits of commit 2674fd4). The record of 2026-12-24 predates rsource_bus and is not affected. The compression and transfer decks now read v(src_bus), below the bus.

Cascode drain coupled to vdd in the first drawing of the split
--------------------------------------------------------------

The first drawing of M2a, M2b and M2c put M2c's vdd stripes beside the drain's in the gap between the two cascode rows, on the same metals. The drain's wiring went from 42.7 fF to 65 fF, 27 fF of it to vdd, which adds to the capacitance that resonates with Lout and detunes the tank (the core's extraction at tt in the first cut of the split, before commit 2f50dbe). The drain and vdd stripes were moved to different metals in the gap, and the drain is now at 46.3 fF, 16.3 fF of it to the cascode node (the same on commit 2f50dbe). The split still costs about 0.1 dB of S21 at tt against the single cascode, on the schematic (11.67 dB on the circuits of commit accd228 against 11.56 dB on those of 2674fd4) as on the extracted core (10.49 dB in the CI sign-off of commit 66088f1 against 10.41 dB in ``signoff sim`` of sp at tt on commit 2f50dbe), so the loss is the off device's own capacitance on the cascode node rather than the wiring.

Model bench slowed by detector levels for low gain
--------------------------------------------------

The model's detector block first gained two drain levels, 0.015 and 0.06 V, so that the low gain's drain swing at -30 and -20 dBm (0.018 and 0.057 V at tt) fell between close levels of its monotone interpolation in amplitude. Each level is a transient of the extracted core, and the bench took about 12 minutes at tt (``signoff sim`` of model at tt on the extracted core, commit fa0ea14), against about 5 minutes before, which would have stretched CI's longest runs. The model now interpolates the detector in the square of the drain amplitude, on which the square-law part is a straight line, over the block's first five levels. From the same run's eight levels, the five-level interpolation in the square gives a detector rise of 201.98 mV in the normal mode and 14.05 mV in low gain at tt, against 202.18 and 14.24 mV with all eight levels in amplitude.

Planted faults of the macro's netlist after gain_low
----------------------------------------------------

The first CI run after the mode was added (a fresh clone of commit 3b90b82) met all 40 items of the macro's spec check but ended SIGNOFF FAIL: the patches of ls_decimal_slip and lg_decimal_slip no longer applied, because the macro's subcircuit line and the core's instance line in their context had gained the gain_low port. Their context lines now carry it, and every patch under ``tests/faults`` applies to the current tree (``patch --dry-run -p1``).

Layout scripts in parallel
--------------------------

``make -j 8 crossings`` on commit 5b52e4c rebuilt the three GDS at once and stopped: the kit's PCell library writes a preprocessed module to one fixed file under /tmp as it loads and deletes it afterwards, so lna_decap's script found the file already deleted by another script and failed. The Makefile now runs the three layout scripts one after another through order-only prerequisites, also under ``-j``. ``make check`` in CI runs without ``-j`` and was not affected.
