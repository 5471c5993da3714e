Design review
=============

Findings R1 to R8 come from the design review of the plan, held before any circuit existed, R9 to R13 from its second round, after the first cut, on the corners, the power-down and the layout, and R14 to R17 from its third round, after the drawn core, on the bias in the layout, the CI time, the low-gain mode and the gate resistance. Each failing case was worked out from the plan's figures or the first cut's runs by the reviewer, not simulated here, except where the row says so. The plan was changed to fix each one. No requirement was eased. The last column names the bench figure or test that now covers the finding. Figures from a bench are printed at every corner unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 50 fF coupling capacitor against 20 to 25 fF of detector gate passes only 0.67 to 0.71 of the drain swing. A 2 kohm output with the pin's 2 pF settles too slowly for a reading at 50 ns. The detector rise at ss_hot falls to 15 to 30 mV.
     - blocking
     - Coupling capacitor of at least four times the detector gate capacitance, counted in the tank. Output voltage rises with amplitude. The pin's 2 pF is the filter capacitor, with the output pole under 10 ns. test_en switches the detector current, never its gate.
     - ``detector.rise_mv`` read at 50 ns and ``detector.gate_ratio`` from the same runs, ``sp.test_shift_db``; the settled reading at 500 ns is the record of ``make records`` in Recorded runs, section Detector settled at 500 ns
   * - R2
     - With gm/gds of 10 to 20 at 0.13 um, the gds of M1 and the output resistance of M2 take S21 at ss_hot to 8.6 to 9.7 dB.
     - blocking
     - The sizing script carries gds of both devices and the cascode node. Lout near 3 nH with C1 near 0.6 pF recovers about 1.4 dB.
     - ``sp.sizing_error_db`` at most 0.5 dB at tt, 0.23 dB on the extracted core in ``signoff sim`` of sp at tt and in the CI sign-off of commit 36363a9, once the script took its NMOS table from the drawn finger and gave the cascode gate its bypass bank (Design failures, section Sizing script against the extracted core)
   * - R3
     - The gate feed lands on node in, ahead of the DC block, so M1's gate has no DC path.
     - blocking
     - lna_stage has separate ports for M1's gate after the block and for M2's gate, and the bias lands there.
     - ``bias.vgs_match_uv`` at most 5000 uV at tt; ``tran.m1_current_ma``
   * - R4
     - The DC loss of Ls and the diode reference's Vds leave the mirror 20 to 30% off, and a vdd-derived cascode gate moves M1's Vds by 0.19 V over supply.
     - serious
     - Reference source rppd of 50 times the series resistance of Ls, a reference cascode, and a cascode gate from a Vgs replica stack.
     - ``bias.m1_current_ma``, ``bias.m1_margin_mv`` and ``bias.m2_margin_mv``; ``bias.m1_supply_error_pct`` over 1.08 to 1.32 V at every corner
   * - R5
     - At ff_cold the matched-stage gain formula is 0.9 to 1.1 dB above the transistors.
     - serious
     - The model computes Gm from the corner's Zin and includes the cascode divider and the drain admittance.
     - ``model.s21_error_db`` at most 0.7 dB at every corner (row model_s21), with ``model.shortcut_error_db``, the matched-stage formula's gain less the transistors', printed beside it; ``tests/test_model.py``: with wT Ls of 60 ohm the model reads 0.83 dB below the matched formula. In ``signoff sim`` of model at tt and at ff_cold on commit 5031575's circuits the model was within 0.17 and 0.20 dB, and the shortcut read 1.06 and 0.99 dB below the transistors, not above: in this design the lossy Lg holds the real part of the input near 38 ohm, so the loop sees about 88 ohm where the shortcut takes 100. The model bench's figures at every corner are in the datasheet.
   * - R6
     - With bias_en low and the reference leg opened, the ideal iref source has no DC path.
     - serious
     - lna_bias sinks iref in both states, and bias_en acts only on M1's gate, the cascode gate and the detector bias.
     - ``bias.iref_off_v``, and ``enable.iref_off_v`` and ``enable.iref_on_v`` in the enable testbench, which starts from the bias_en-low state
   * - R7
     - Leaving out the series loss of Ls and the pad capacitance puts Lg about 0.4 nH low.
     - minor
     - The sizing script carries the loss of every spiral, the DC block and the pad.
     - ``sp.s11_min_ghz`` from 2.95 to 3.05 GHz at tt; ``sp.zin_error_ohm`` at tt
   * - R8
     - A load at the corner's temperature adds T/(T0 GT) to the noise factor, and a through would read 3 dB.
     - minor
     - The noise testbench has a noiseless load and a source held at 290 K.
     - ``tests/test_noise.py``: a through reads 0.0 dB (also at -40 C) and a matched 3 dB pad at 290 K reads 3.0 dB
   * - R9
     - The power-down as first planned steered the reference cascode's gate low with the replica stack off, so iref had no path and rose above the rail, and with the gate feed opened there was no DC path at all.
     - blocking
     - iref enters a long NMOS input diode that stays on in power-down and is its only path there. The 1:10 reference, its cascode, the mirrors and the stack are all off, the gate feed opens with a series switch, and M1's gate and cas_gate are pulled low on their own side. This differs from the plan, in which the reference unit and its cascode sink iref, because the redesign (R12) feeds the reference from iref through long devices.
     - ``enable.iref_on_v``, ``enable.iref_off_v`` and their headroom below vdd_ext, ``enable.off_current_na`` at most 10 uA, ``enable.m1_peak_ma`` and ``enable.settle_us`` after bias_en rises again; ``bias.iref_off_v``
   * - R10
     - The claim was that ngspice holds a resistor's temp as absolute, so the noise source sat at the circuit temperature. Refuted by the reviewer's own simulation: the offset is from TNOM.
     - refuted
     - Every noise deck sets ``.options tnom=27``, so temp=-10.15 holds the source at 290 K at every corner.
     - ``tests/test_noise.py``: a matched 3 dB attenuator at the circuit temperature reads 3.49 dB at 85 C and 2.56 dB at -40 C
   * - R11
     - At ff, 85 C and wcs, M2's drain follows vdd while the reference cascode's drain sat at the iref pin, and the stage's output conductance turned the 0.4 to 0.7 V difference into 5.26 to 5.42 mA.
     - serious
     - The reference cascode's drain is held one resistor drop below vdd by a loop, so it follows vdd as M2's drain does, and the iref sinks are self-biased cascodes, so the copy that feeds the PMOS mirror no longer moves with its drain. The current and supply-sweep rows hold at every corner and at the six crossings.
     - ``bias.m1_current_ma`` and ``bias.m1_supply_error_pct`` at every corner, ``bias.ref_cascode_margin_mv`` at least 50 mV, ``loop.loop_settle_us`` for the loop's step response
   * - R12
     - A 10 um reference unit has a current sigma of 3.5 to 4.6% against M1, so ten seeds rarely all fall within 5%.
     - serious
     - A 1:10 reference of ten single M1 fingers at 490 uA, fed from iref through l=2 um sinks and l=1 um PMOS mirrors, sized from the kit's mismatch library (NMOS threshold 3.9 mV um).
     - ``bias.m1_current_ma`` over ten mismatch seeds at tt, on the extracted core
   * - R13
     - A 100-finger row tapped at one end has 1.1 to 1.9 ohm of source bus, which costs 2.6 to 4.5% of the current, and the capacitance-only extraction cannot show it.
     - serious
     - M1's source and gate are taken from the middle of its rows on stacked Metal2 to Metal5.
     - the layout script prints the source-bus estimate from the drawn widths, below 0.2 ohm (``make layout``)
   * - R14
     - The source bus counted as a network with every via cut, the TopMetal1 trunk and the port stack is 0.20 to 0.43 ohm, not the 0.133 ohm that the layout script printed. At 5 mA the reference does not copy the 1.2 to 2.2 mV, so M1's current falls by 1.3 to 2.5%, and the capacitance-only extraction shows none of it.
     - serious
     - The reference (now 1:5, twenty fingers) sits in four groups at the ends of M1's rows inside M1's ring. The layout script estimates M1's bus and the reference's source path as resistor networks at the kit's high-end values and sizes the reference's two rppd so that the path totals five times Ls's loss plus the bus. The macro's netlist carries the bus less a fifth of the reference's route between src and Ls (rsource_bus), and the layout script stops if either value differs from its estimate.
     - ``make layout`` prints both estimates and the centroid distances; ``bias.m1_current_ma`` at every corner and over 100 seeds at tt (Recorded runs, section Input stage current over 100 seeds)
   * - R15
     - A transient of the extracted core at picosecond steps costs 15 to 35 minutes of one core a microsecond, and the 1.1 us gain run and the 521 ns detector runs took CI to 68 minutes on 8 cores.
     - serious
     - The gain transient starts from the operating point and reads 20 periods after 20 periods of settling, the detector is read at 50 ns in runs of 54 ns, the intercept from one level in a 50 ns window, and the model's detector block from six short transients. The 500 ns detector reading is a recorded run.
     - the CI wall time and longest run printed in the README; each short bench against its long form (Recorded runs, section Shortened testbenches)
   * - R16
     - In the low-gain mode, a discharged 10 pF bypass switched onto cas_gate pulls it down by about 0.34 V, more than M1's Vds.
     - serious
     - M2b's and M2c's gates take their charge from a follower of their own (xmode_follower, a copy of the stack follower on the same replica drain, with its own feed), each through its own switch and 9 kohm filter into its own 7.5 pF bypass, so cas_gate and the stack carry none of it. Each switch is a pass gate and a pull-down ahead of the filter, so the two gates hand over with the same time constant in both directions, and bias_en low pulls all three cascode gates low.
     - mode-change testbench (``benches/mode.sp``): cas_gate's largest excursion (row mode_cas_gate), the settling of the switched gates, cas_gate and M1's current after each toggle (row mode_settling) and the off-state current with gain_low high (row low_gain_off_current) at every corner; turn_on_settling and turn_on_peak with the new bypasses in the enable testbench
   * - R17
     - The plain form of sg13_lv_nmos that the schematic and the extraction use sets rshg and rgo to zero, so the poly and contact part of the Rg of Re(Zin) is absent from every simulated figure. The plain form keeps only the kit's silicide-to-poly term, 20 ohm a 5 um finger or 0.2 ohm over M1's 100 fingers.
     - minor
     - ``layout/gate.py`` estimates the gate resistance from the drawn contacts with the rshg and rgo of the kit's RF form, one contact at one end of each finger (rshg W/3L plus rgo a finger, divided over the fingers): 0.785 ohm for M1 and, since the cascode was split for the low-gain mode, 6.538 ohm for M2a and 2.065 ohm for each of M2b and M2c (1.569 ohm for the single M2 before). For one 5 um finger contacted at one end the formula gives 78.46 ohm, where the kit's RF form reads 80.77 ohm of gate resistance in its own operating-point output (ngspice at tt, Vgs 0.48 V, Vds 0.6 V); the rest is the kit's term for the poly between contact and channel, which the formula leaves out. The core's layout script prints both figures and stops if the model carries others. The model and the sizing script carry them, and the model bench prints S21 and the noise figure with and without them at every corner.
     - model bench (model.s21_rg_db, model.nf_rg_db and their differences); ``tests/test_gate.py
