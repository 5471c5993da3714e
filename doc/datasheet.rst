Rapello datasheet
=================

Rapello is a 3 GHz low-noise amplifier hard macro on IHP SG13G2 for the receive path of a radio SoC. It gives at least 9 dB of gain with a matched 50 ohm input from 1.08 to 1.32 V and -40 to 85 C, on a supply shared with digital logic through a bond wire, and has a test mode whose output a production tester reads with a DC voltmeter and a low-gain mode that steps S21 down by about 12 dB with the input still matched.

Every figure on this page names its run. The table of rows and the plots are written by ``python -m rapello.datasheet`` (``make datasheet``) from the files of one sign-off run, named in the table; the recorded runs are in Recorded runs.

Design
------

The input stage is a cascode common-source pair with inductive source degeneration: M1 (100 fingers of 5 um, l=0.13 um) with Ls of 0.59 nH in its source and Lg of 3.46 nH ahead of its gate, which together with M1's gate capacitance resonate at 3 GHz and give a real input part of about wT Ls plus the series loss of the spirals. The cascode is 50 fingers on in each mode, split into M2a (12 fingers) and M2b (38) with their drains on the tank and M2c (38) with its drain on vdd, each on a gate of its own with its own bypass. The drain carries a tank of 3 nH and a 206 fF tuning capacitor (11.7 um square), and a 20 um cap_cmim taps it down to the 50 ohm load. The bias holds M1 at 5 mA from a 1:5 reference of twenty M1 fingers, drawn in four groups at the ends of M1's rows inside its guard ring, fed from the 100 uA iref pin through NMOS sinks and a PMOS mirror, with a loop that holds the reference's cascode drain where M2's drain sits. The reference's source resistors copy five times the DC loss of Ls and the estimated resistance of M1's source bus. The test detector is a square-law device on the drain through a 180 fF capacitor, whose current a PMOS mirror turns into a voltage on det_out. The tank draws its current from vdd through a 15 ohm rppd and a 100 pF cap_cmim filter, and a bank of 29 pF direct and 59 pF behind 3.4 ohm of rppd and wiring holds the local rail against the bond wire.

Lg, Ls and the tank inductor Lout are lumped models with a Q of 4.5 at 3 GHz, placed in the macro's netlist outside the drawn blocks. The core (input stage, bias and detector), the tank's capacitors and feed resistor, and the decoupling bank are drawn and extracted; every transistor is sg13_lv, every resistor rppd and every capacitor cap_cmim.

Logic. The macro has no clocked logic. bias_en, gain_low and test_en are static pins, decoded by a few transistors (inverters, two NAND gates, transmission switches and pull-downs in lna_bias, and one series switch in lna_detector), so there is no logic bench, no OpenROAD flow and no logic fault: none of them has a circuit to act on.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - rf_in
     - in
     - RF input from the pad, 50 ohm, DC at 0 V; the DC block is inside
   * - rf_out
     - out
     - RF output to the mixer, DC blocked, for 50 ohm in parallel with the mixer's 150 fF
   * - vdd
     - supply
     - local rail after the bond wire, 1.08 to 1.32 V
   * - vss
     - ground
     - die ground
   * - iref
     - in
     - 100 uA reference current into the pin, sunk in every state
   * - bias_en
     - in
     - CMOS level; high turns the amplifier on
   * - gain_low
     - in
     - CMOS level; high steps S21 down by about 12 dB with the input matched, low for the normal mode
   * - test_en
     - in
     - CMOS level; high turns the detector on (with bias_en high)
   * - det_out
     - out
     - detector voltage for a DC voltmeter, rising with RF amplitude

Layout
------

The macro is three drawn blocks and three spiral models. Every port of each block reaches its edge, on the side that the macro meets it: the core takes in from the left, gives src and vss at the bottom to Ls and ground, drain at the top to the tank and Lout, iref, bias_en and gain_low at the right and test_en and det_out at the top. The tank's drain and feed ports are on its lower edge, for Lout between them.

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - ports and edges
     - MIM area (um2)
   * - lna_core
     - 519.1 x 154.2
     - in left; src, vss bottom; drain, test_en, det_out top; iref, bias_en, gain_low right; vdd top right
     - 25,977
   * - lna_tank
     - 374.0 x 226.0
     - drain, feed bottom; rf_out, vdd left; vss on the ring, top
     - 69,137
   * - lna_decap
     - 292.8 x 240.6
     - vdd and vss along the top edge
     - 58,800

.. image:: lna_core.png

.. image:: lna_tank.png

.. image:: lna_decap.png

The pictures are written by the layout scripts (``make layout``) with the GDS they draw. The sizes are the layout scripts' printed figures and the MIM areas the merged MIM layer of each GDS, both of commit 3b90b82.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - external supply, ahead of a 1 nH, 0.5 ohm bond wire
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - process
     - tt, ss and ff MOS, with rppd and cap_cmim at their typical, worst and best cases
   * - iref
     - 100 uA from a source on the same supply
   * - source
     - 50 ohm, through a 100 fF pad
   * - load
     - 50 ohm in parallel with 150 fF
   * - det_out load
     - 10 Mohm in parallel with 2 pF (the tester)
   * - carrier
     - 2.9 to 3.1 GHz; the rows are read at 3 GHz

The five corners of the sign-off are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, worst passives), ss_cold (1.08 V, -40 C, worst passives), ff_cold (1.32 V, -40 C, best passives) and ff_hot (1.08 V, 85 C, worst passives). The six other crossings of the ranges are a recorded run of ``make crossings``, in which every row held (Recorded runs, section Crossings of the ranges).

Figures
-------

The table below holds every row at every corner and over its mismatch samples, from the sign-off run that it names. The core, the tank and the decoupling bank are extracted (capacitance only) and the spirals are models in every figure but model_s21, which compares the model with that same netlist. The comparison under it sets the model's S21, S11, noise figure and detector rise beside the transistors' at 3 GHz at each corner, with the share of the gate resistance that the transistors leave out.

.. include:: datasheet_table.rst

.. image:: plots/sparameters.png

.. image:: plots/noise.png

.. image:: plots/model.png

.. image:: plots/detector.png

.. image:: plots/modes.png

What the simulated figures leave out
------------------------------------

The kit's transistors are simulated in their plain form, which carries no gate resistance beyond its silicide-to-poly term (0.2 ohm on M1). The drawn gates add 0.785 ohm on M1, 6.538 ohm on M2a and 2.065 ohm on each of M2b and M2c, estimated from the gate contacts with the kit's RF-form sheet and contact values (design review, finding R17). In the model of the same sign-off run they take 0.043 to 0.045 dB off S21 and add 0.047 to 0.062 dB to the noise figure at the five corners (the last four rows of the comparison above), so the model's S21 at tt is 10.54 dB with them against 10.58 dB without.

The extraction holds capacitance only. The resistance of the source paths is the layout script's estimate, which the reference's rppd and the macro's rsource_bus (0.120 ohm) carry. The tank's 0.387 ohm of feed wiring, 1.9 mV at 5 mA, is in no figure, and the bank's 0.226 ohm of damping wiring is taken off its rppd, so its simulated branch is 0.23 ohm short of the 3.4 ohm it has drawn, which moves the supply row by about 0.2 dB (Recorded runs, section Damping branch with the drawn wiring). The spirals are lumped models with a Q of 4.5 and no coupling to the substrate or to each other. The kit's models have no stress or well-proximity terms, so the match of the reference to M1 rests on the drawing (0.000 um between their centroids, inside one ring), and that of the reference cascode to M2a and M2b likewise (5.088 um between their centroids, the reference cascode's groups sitting at the ends of the lower cascode row). M2c's 4 mA path to vdd is 4.404 ohm at the kit's high-end values, 18 mV that no figure holds.

Enable sequences
----------------

Turn-on. With the supply up and iref flowing, bias_en rising lets M1's gate and the cascode gate charge through their filters. The enable row (turn_on_settling) holds M1's current within 1% of its final value within 2 us of bias_en, and turn_on_peak holds its overshoot under 5.5 mA. In the CI sign-off of commit 69c9cc3 the settling took at most 0.83 us (ss_cold) and the peak was at most 5.14 mA (ff_hot), at the five corners. bias_en low pulls all three cascode gates low, so the same sequence holds M2b's and M2c's gates.

Power-up. With bias_en tied high, the macro starts as the supply ramps from zero: the startup row reads M1's current 3 us after the ramp: 4.99 to 5.14 mA at the five corners in the CI sign-off of commit 69c9cc3, and 4.87 to 5.24 mA at the six crossings on commit b51a9ad (Recorded runs, section Crossings of the ranges).

Power-down. With bias_en low, iref still flows into a long NMOS diode that is its only path, the pin stays between the rails (rows iref_off and iref_off_headroom), and M1's gate and the cascode gate are pulled low. The supply current beyond iref is the off-state current, at most 10 uA by the off_current row; the CI sign-off of commit 69c9cc3 read at most 743 nA (ff_hot), 745 nA with gain_low high, and the crossings on commit b51a9ad at most 795 nA, 798 nA with gain_low high (ff, 1.32 V, 85 C).

Test mode. test_en high switches the detector's current on in its drain path, so its gate bias never moves and S21 changes by under 0.02 dB (test_shift). The pin's filter has a time constant of about 7.4 ns by the design values of its rppd and the tester's 2 pF (8.2 ns at res_wcs and 85 C, a hand estimate in the detector's netlist, not a simulated figure); the detector row reads det_out 50 ns after a tone starts, and a tester reads the rise between two tone levels, -30 and -20 dBm, rather than an absolute voltage, since det_out idles near 80 mV with no tone (77 mV at tt and 79 mV at ff_cold in the model's detector block, ``signoff sim`` of model on the circuits of commit 5031575).

Reference step. A 5% step in iref reaches M1's current through the reference loop and settles within 1% in at most 0.50 us (loop_settling, ss_cold, CI sign-off of commit 69c9cc3).

Gain modes
----------

gain_low high steps S21 down by about 12 dB with the input still matched. M1's current is steered at the cascode: M2a (12 fingers) always drives the tank, M2b (38 fingers) drives it in the normal mode and M2c (38 fingers, drain on vdd) takes M2b's place in low gain, so the cascode node sees 50 on-fingers in both modes. M2b's and M2c's gates are fed from a follower of their own through a pass gate and pull-down and a 9 kohm filter into a 7.5 pF bypass each, so the two gates hand over with the same time constant (about 70 ns by design values) in both directions, and cas_gate carries none of their charge (design review, finding R16). The table "The two gain modes at 3 GHz" under Figures holds both modes at the five corners; in the sign-off run the gain step is 11.93 to 12.09 dB, S11 in low gain at most -15.7 dB from 2.9 to 3.1 GHz, and Rollett K in low gain at least 16.7.

Mode change. After gain_low rises or falls, M1's current and cas_gate are within 1% of their final values, and M2b's and M2c's gates within 1% of their on-level, within 0.32 to 0.48 us at the five corners (row mode_settling, at most 1 us); M1's current alone settles in 0.22 to 0.36 us. cas_gate moves by at most 1.45 mV (row mode_cas_gate, at most 50 mV), and M1's current differs between the two modes by -0.46 to +0.03%. The mode-change testbench runs without a tone at nanosecond steps, so the gain of each mode is the S-parameter testbench's. With gain_low held high the enable sequence holds too: the off-state current is at most 745 nA (row low_gain_off_current) and after bias_en rises M1's current peaks at 5.17 mA at most and settles within 1% in 0.45 to 0.83 us.

Cost to the normal mode. M2c's source junction and gate overlap load the cascode node in the normal mode. Against the CI sign-off of commit 66088f1, before the split, S21 at tt fell from 10.49 to 10.41 dB (9.97 to 9.89 dB at ff_hot) and the noise figure at tt rose from 2.42 to 2.46 dB. The core grew from 489.2 to 519.1 um in width and gained four 41 um cap_cmim.

In low gain the noise figure is 6.3 to 8.5 dB and the detector rise, from the model since the detector testbench runs in the normal mode only, 9.0 to 22.4 mV, below the detector row's 30 mV, so a production test reads the detector in the normal mode.

Known limits
------------

- The detector saturates above about -15 dBm: at tt on the extracted core it reads 625 mV at -15 dBm and 751 mV at -10 dBm (Recorded runs, section Detector transfer and input stage current against input level). Test levels belong between -40 and -20 dBm.
- The bias current moves with large signals. M1 rectifies the tone: its mean current rises by 1.8% at -20 dBm, 15.6% at -10 dBm on the extracted core, and 73% at +2 dBm on the schematic. The input 1 dB compression point is -9.5 dBm in the normal mode and -7.7 dBm in low gain, and the input IP3 1.3 and 3.0 dBm, at tt on the schematic (Recorded runs, section Compression and intercept in both gain modes).
- Over 100 mismatch seeds at tt the input stage current spreads with a sigma of 1.48% (4.83 to 5.21 mA, every seed inside the row's 4.75 to 5.25 mA) with the 1:5 reference (commit 8dc96d6). The mean sits 3.1 sigma below the upper bound, so a rare die can still fall outside (Recorded runs, section Input stage current over 100 seeds at 1:5).
- The model's noise figure reads 0.23 to 0.44 dB above ``.noise`` at the five corners (Design failures, section Model noise figure above the noise bench); the noise rows are judged by ``.noise`` alone.
- The model's detector stops at the top of its block's drain levels, 0.6 V, which the model's linear gain reaches at about -13 dBm at ff_cold.
- The macro holds 153,914 um2 of MIM in all, 88% of the kit's recommended total for a whole chip (MIM.gR, 174,800 um2), and the tank's feed filter is 68,600 um2 of it (the GDS of commit 3b90b82). The chip that takes the macro has little MIM left for other blocks under that recommendation (Design failures, section Decoupling bank over the kit's recommended MIM area).
