Design review
=============

The findings and their failing cases below are those of the project's design review of the plan, held before any circuit existed; each failing case was worked out from the plan's figures, not simulated here. The plan was changed to fix each one. No requirement was eased. The last column names the bench figure or test that now covers the finding. Figures from a bench are printed at every corner unless the column says otherwise.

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
     - ``detector.rise_mv`` and its readings at 50 ns and 500 ns, ``detector.gate_ratio``, ``sp.test_shift_db``
   * - R2
     - With gm/gds of 10 to 20 at 0.13 um, the gds of M1 and the output resistance of M2 take S21 at ss_hot to 8.6 to 9.7 dB.
     - blocking
     - The sizing script carries gds of both devices and the cascode node. Lout near 3 nH with C1 near 0.6 pF recovers about 1.4 dB.
     - ``sp.m1_gm_ms``, ``sp.m1_gds_ms``, ``sp.m2_gm_ms``, ``sp.m2_gds_ms``; ``sp.sizing_error_db`` at most 0.5 dB at tt
   * - R3
     - The gate feed lands on node in, ahead of the DC block, so M1's gate has no DC path.
     - blocking
     - lna_stage has separate ports for M1's gate after the block and for M2's gate, and the bias lands there.
     - ``bias.vgs_match_mv`` at most 5 mV at tt; ``tran.m1_current_ma``
   * - R4
     - The DC loss of Ls and the diode reference's Vds leave the mirror 20 to 30% off, and a vdd-derived cascode gate moves M1's Vds by 0.19 V over supply.
     - serious
     - Reference source rppd of 50 times the series resistance of Ls, a reference cascode, and a cascode gate from a Vgs replica stack.
     - ``bias.m1_current_ma``, ``bias.m1_margin_mv`` and ``bias.m2_margin_mv``; ``bias.m1_supply_error_pct`` over 1.08 to 1.32 V at tt (``make supply-sweep``)
   * - R5
     - At ff_cold the matched-stage gain formula is 0.9 to 1.1 dB above the transistors.
     - serious
     - The model computes Gm from the corner's Zin and includes the cascode divider and the drain admittance.
     - Open: the model is not built yet, see the pending list.
   * - R6
     - With bias_en low and the reference leg opened, the ideal iref source has no DC path.
     - serious
     - lna_bias sinks iref in both states, and bias_en acts only on M1's gate, the cascode gate and the detector bias.
     - ``bias.iref_off_v`` and ``tran.iref_off_v``; the transient starts from the bias_en-low state
   * - R7
     - Leaving out the series loss of Ls and the pad capacitance puts Lg about 0.4 nH low.
     - minor
     - The sizing script carries the loss of every spiral, the DC block and the pad.
     - ``sp.s11_min_ghz`` from 2.95 to 3.05 GHz at tt; ``sp.zin_error_ohm`` at tt
   * - R8
     - A load at the corner's temperature adds T/(T0 GT) to the noise factor, and a through would read 3 dB.
     - minor
     - The noise testbench has a noiseless load and a source held at 290 K.
     - ``tests/test_noise.py``: a through reads 0.0 dB (also at -40 C) and a matched 3 dB pad reads 3.0 dB
