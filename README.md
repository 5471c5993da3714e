# Rapello

Rapello is a 3 GHz low-noise amplifier hard macro for the receive path of a radio SoC on IHP SG13G2. It gives at least 9 dB of gain with a matched 50 ohm input from 1.08 to 1.32 V and -40 to 85 C, on a supply that it shares with digital logic through a bond wire. A test mode lets a production tester check the gain with a CW source and a DC voltmeter, and a low-gain mode steps the gain down by about 12 dB with the input still matched, so that a strong signal does not overdrive the mixer.

The input stage is a cascode common-source pair with inductive source degeneration, which gives a simultaneous noise and power match. At resonance the real part of the input impedance is Rl + Rg + wT Ls, where Rl is the series loss of Lg and Ls (Size-Efficient 3 GHz CMOS LNA, section II.2). Lg, Ls and the tank inductor are lumped models with a Q of 4.5 at 3 GHz. Every transistor is sg13_lv, every resistor rppd and every capacitor cap_cmim.

The [datasheet](doc/datasheet.rst) is the reference manual: the design and its use, pins, operating conditions, every row at every corner from the last sign-off run, the enable sequences and the known limits, with plots of S21, S11, noise figure and the detector against their sweeps.

The macro has no clocked logic. bias_en, gain_low and test_en are static pins decoded by a few transistors in lna_bias and lna_detector, so no logic bench, OpenROAD flow or logic fault applies: there is no logic for them to act on.

## Block diagram

```
 harness                                   |  rapello
 vdd_ext --[1 nH, 0.5 ohm]-----------------+-- vdd --+-- lna_decap
                                           |         +-- lna_tank: rppd, cap_cmim -- feed -- Lout -- drain
                                           |         +-- lna_core (bias, detector), M2c's drain
 50 ohm --+-- pad 100 fF ------------------ rf_in -- Lg -- in -- DC block -- gate -- M1 -- M2a, M2b -- drain
                                           |                                  |       +-- M2c -- vdd
                                           |                   src -- Ls -- vss     cas_gate, cas_gain, cas_dump
 50 ohm || 150 fF ------------------------ rf_out -- C1 -- drain
 iref 100 uA, bias_en, gain_low, test_en, det_out (10 Mohm || 2 pF) -- lna_core
```

## Layout

Three blocks are drawn: the core, lna_core, with the input stage, the bias and the detector; the tank, lna_tank, with its feed filter, tuning and tap capacitors and feed resistor; and the decoupling bank, lna_decap. The spirals Lg, Ls and Lout stay models in the macro's netlist. Each block has a layout script of its own (`layout/lna_core.py`, `layout/lna_tank.py`, `layout/lna_decap.py`) that places the kit's PCells, made one at a time by KLayout's Python module, and wires them with rectangles and via stacks, using the helpers of `layout/kit.py`. `make layout` writes the three GDS under `build/gds` and their pictures in `doc/`.

![lna_core](doc/lna_core.png)

| block | size (um) | contents |
|---|---|---|
| lna_core | 519.1 x 154.2 | lna_stage, lna_bias and lna_detector below |
| lna_stage | 232.9 x 135.0 | M1 in two rows of 50 fingers of 5 um and the cascode in two rows of 44, M2a (12 fingers), M2b (38) and M2c (38) interleaved in units of two fingers, with the reference (twenty fingers in four groups) at both ends of M1's rows and its cascode (two groups of five) at both ends of the lower cascode row, all inside one substrate ring, and the reference's two source rppd beside the groups; DC block and the three cascode gates' bypasses, twelve 41 um cap_cmim |
| lna_bias | 265.4 x 122.9 | long NMOS sinks and the PMOS mirror each in one interleaved row with dummies, the stack replica between two dummies, the stack follower and the mode follower, the switches and the gain_low decode, loop and filter capacitors |
| lna_detector | 16.8 x 51.6 | square-law device and replica as a common-centroid row with dummies, interleaved PMOS mirror, coupling, sense and bias capacitors |
| lna_tank | 374.0 x 226.0 | fourteen 70 um filter cap_cmim on one Metal5 vss sheet, with the tuning and tap capacitors and the feed rppd in the fifteenth site, in a substrate-tie ring |
| lna_decap | 292.8 x 240.6 | four direct and eight damped 70 um cap_cmim with the four damping rppd in a band between them, in a substrate-tie ring |

Every port of each block reaches its edge, on the side that the macro meets it. The core takes in at the left, gives src and vss at the bottom to Ls and ground, drain at the top (on TopMetal1) to the tank and Lout, iref, bias_en and gain_low at the right, and test_en and det_out at the top; vdd is at its upper right corner. The core's layout script places its blocks from their drawn extents and stops if a port misses the edge. The tank's drain and feed are on its lower edge, and the bank's vdd and vss along its upper edge. Each block passes the kit's DRC decks and LVS in its own configuration (`signoff/lna_core.toml`, `signoff/lna_tank.toml`, `signoff/lna_decap.toml`).

The reference is drawn inside M1's and M2's ring so that it shares M1's surroundings. Each group is a seven-finger row whose two outer fingers are dummies tied to their neighbouring column, so every live finger has diffusion on both sides, and the groups carry the same source stripes from Metal2 to TopMetal1 as M1's fingers. The groups are placed symmetrically about M1's centre, and the layout script prints the distance between the centroids of M1 and the reference (0.000 um), and of the normal mode's cascode, M2a and M2b, and the reference cascode (5.088 um, because the reference cascode's groups stay at the ends of the lower cascode row only). The cascode's two rows are each other's image with M2b and M2c exchanged, and the centroids of M2a, M2b and M2c lie within 0.560 um of each other.

The extraction holds capacitance only, so the layout scripts estimate the resistance on current paths as resistor networks with every via cut, at the kit's high-end sheet and via values (`layout/network.py`). M1's source bus, from every finger to the core's src port with TopVia1 along the lower stripe and a 22.8 x 6 um port stack, is 0.358 ohm. The reference's path, from its fingers through the groups' stripes, the resistors' heads, their return and the vss pin's strap to the core's lower edge, is 1.189 ohm besides its two rppd. The rppd are sized so that the whole path is five times Ls's DC loss plus the bus (14.14 ohm), and the macro's netlist carries what the two paths do not share, the bus less a fifth of the reference's route (0.120 ohm as rsource_bus between src and Ls). The tank's script estimates 0.387 ohm of wiring from vdd to feed besides its feed rppd, and the bank's script 0.226 ohm in the damping branch, which it takes off the rppd so that the branch stays at its 3.4 ohm (Recorded runs, section Damping branch with the drawn wiring). Each script stops with an error if its netlist differs from its estimate. Every path that carries more than 0.1 mA is drawn within the kit's DC current density rule for 11 years at 105 C (SG13G2 Process Specification, section 2.15: 2 mA per um of Metal2 to Metal5 and 0.4 mA per Via1 to Via4 cut). The bias's 1.46 mA supply feed enters the PMOS row through three columns of via arrays, with its worst branch at 0.41 of its limit, the worst branch of either source path is at 0.16, and the tank's 5 mA feed path at 0.056. M2c's drain carries up to 4 mA to the core's vdd port in low gain, on Metal4 and Metal5 stripes and a TopMetal1 run of its own: 4.404 ohm at the high-end values, with its worst branch (Metal4) at 0.55 of its limit.

The core's layout script also prints the gate resistance of M1, M2a, M2b and M2c from the drawn gate contacts with the rshg and rgo of the kit's RF form (`layout/gate.py`): 0.785, 6.538, 2.065 and 2.065 ohm. The simulated transistors are the kit's plain form, which leaves it out, so the model and the sizing script carry it and the model bench prints S21 and the noise figure with and without it (design review, finding R17).

`layout/rules.py` measures two groups of the kit's rules again on each built GDS and prints the worst figure of each rule for each block. On the core the worst distance from N+ outside a well to a substrate tie is 18.20 um (at most 20 um); the tank and the bank hold no transistor, so they are checked for having no N+ instead. Every space beside a wide line meets its rule (M1.e, M1.f, M2.e to M5.f and TM2.bR, each from the wide part of a line over a parallel run longer than the rule's, as the kit's deck writes them): on the core the least is 0.250 um on Metal2 and Metal3 beside lines over 0.39 um, and no wide line of the tank or the bank has a neighbour within twice its rule. The kit's deck as installed does not report the space between two wide lines, so the rule script stands in for it there (an open item of the tool in the pending list, and Recorded runs, section Rule script against the kit's deck). The figures of this section are from `make layout rules` on the commit that CI ran below.

## Results

The extracted columns come from the sign-off run of `make check` in CI (named under Use), in which every row is judged with lna_core, lna_tank and lna_decap all extracted from their layouts (capacitance only) and the spirals as models, at the corners tt, ss_hot, ss_cold, ff_cold and ff_hot. The schematic column comes from `signoff sim signoff/rapello.toml ... --corner tt --schematic` of every testbench at tt on the commit that mended the bias, on 2026-12-24, with the first cut's Lg of 4.0 nH, 12.6 um tuning capacitor, 1:10 reference and 300 pF bank and a cascode of one device; it was not run again after the sizing for the drawn blocks, so the low-gain rows have no schematic figure there.

| figure | limit | schematic, tt, Lg 4.0 nH | extracted, tt | extracted, worst | testbench |
|---|---|---|---|---|---|
| S21 at 3 GHz | at least 9 dB | 11.56 dB | 10.41 dB | 9.89 dB (ff_hot) | sp |
| gain in transient, -30 dBm tone | at least 9 dB | 11.55 dB | 10.40 dB | 9.88 dB (ff_hot) | tran |
| noise figure at 3 GHz | at most 5 dB | 2.27 dB | 2.46 dB | 2.86 dB (ff_hot) | noise |
| worst S11, 2.9 to 3.1 GHz | at most -8 dB | -22.9 dB | -17.1 dB | -16.3 dB (ff_cold) | sp |
| least Rollett K, 0.1 to 12 GHz | above 1 | 2.45 | 2.62 | 2.37 (ff_cold) | sp |
| supply to output transfer, 10 MHz to 3 GHz | at most -20 dB | -31.4 dB | -30.4 dB | -29.4 dB (ff_cold) | supply |
| total power, test mode off | at most 12 mW | 7.12 mW | 7.97 mW | typical only | power |
| detector rise, -30 to -20 dBm, read at 50 ns | at least 30 mV | 256 mV | 188 mV | 123 mV (ss_hot) | detector |
| S21 change with test mode on | at most 0.5 dB | 0.008 dB | 0.006 dB | 0.016 dB (ff_cold) | sp |
| S21 over 10 mismatch samples at tt | at least 9 dB | | | 10.36 dB | sp |
| model S21 against the transistors at 3 GHz | at most 0.7 dB | | 0.17 dB | 0.21 dB (ff_cold) | model |
| input stage current | 5 mA within 5% | 4.98 mA | 5.03 mA | 4.99 to 5.14 mA over the corners, 4.96 to 5.11 mA over 10 mismatch samples | bias |
| input stage current over the supply sweep | at most 5% from 5 mA | 2.33% | 1.23% | 4.53% (ff_hot) | bias |
| gain step, normal mode less low gain | 10 to 14 dB | | 12.02 dB | 11.93 to 12.09 dB | sp |
| worst S11 in low gain, 2.9 to 3.1 GHz | at most -8 dB | | -16.0 dB | -15.7 dB (ff_hot) | sp |
| least Rollett K in low gain, 0.1 to 12 GHz | above 1 | | 18.7 | 16.7 (ff_cold) | sp |
| settling after gain_low toggles | at most 1 us | | 0.39 us | 0.48 us (ss_hot) | mode |
| cas_gate's excursion after gain_low toggles | at most 50 mV | | 1.35 mV | 1.45 mV (ff_cold) | mode |
| off-state current with gain_low high | at most 10 uA | | 29 nA | 745 nA (ff_hot) | mode |

In the same run the detector rise read at least 186.2 mV over the 10 mismatch samples at tt, the input IP3 2.09 dBm at tt from one tone pair at -30 dBm, and the sizing script's S21 agreed with the bench within 0.20 dB at tt. The model bench put the model's S21 within 0.13 to 0.21 dB of the transistors at the five corners, where the matched-stage shortcut of the design review's finding R5 read 0.77 to 0.86 dB below them, and the drawn gate resistance, which the simulated transistors leave out, takes 0.043 to 0.045 dB off the model's S21 and adds 0.047 to 0.062 dB to its noise figure; the datasheet sets the model's figures beside the transistors' at every corner. At the six crossings of the ranges every row held on commit b51a9ad, the mode's rows too, with the least S21 9.89 dB (ff, 1.08 V, 85 C), the gain step 11.93 to 12.12 dB, and the input stage current up to 5.24 mA and 4.72% over the supply sweep at ff, 1.32 V, 85 C (Recorded runs, section Crossings of the ranges). Over 100 mismatch seeds at tt the input stage current read 4.83 to 5.21 mA on commit 8dc96d6 (Recorded runs, section Input stage current over 100 seeds at 1:5).

Drawing the tank and the bank moved little. With the core as a schematic, the drawn tank read 11.678 dB of S21 at tt against 11.669 dB as a schematic, because its drain node gains only about 7 fF (most of it the capacitors' own plates) on the 0.9 pF that resonates with Lout, and the 276 fF of its feed node sits on the 100 pF filter (`signoff sim signoff/lna_tank.toml sp` with and without `--schematic`, tank worktree). The drawn bank read -30.40 dB of supply transfer at tt against -30.45 dB as a schematic. The estimated 15 fF wire load at rf_out went with the drawn tank. The supply row did move, by about 1 dB to -30.4 dB at tt, but through the bank's redesign: the planned 300 pF bank broke the kit's recommended MIM area per chip, and the 88 pF bank keeps the row 9 dB inside its bound because the tank's own feed filter carries most of the rejection (Design failures, section Decoupling bank over the kit's recommended MIM area). The core's vss pin now reaches its lower edge, which adds 0.043 ohm to the reference's return and takes rsource_bus from 0.128 to 0.120 ohm; M1's current at tt moved from 5.02 to 5.03 mA.

The 1:5 reference and its bias cost 0.8 mW against the 1:10 reference of the first drawing (7.10 mW in the CI sign-off of commit ad9701d). The supply row is closest to its bound at ff_hot, at 1.08 V and res_wcs, where the reference's rppd runs about 11% above its typical value while the spiral model's loss stays fixed, so M1's current sits 2.7% above 5 mA at 1.08 V before it rises with the supply. The extraction holds no resistance, so the source paths' resistance is the layout script's estimate (section Layout): the reference's route of 1.19 ohm is drawn into its rppd and is absent from the simulated netlist, and the macro carries the unshared remainder of M1's bus, 0.120 ohm.

Extraction of the core moved the figures mostly through the input and the cascode. The DC-block bottom plates and the gate wiring add about 140 fF to M1's gate, so Lg went from 4.0 to 3.46 nH to bring the S11 minimum back near 3 GHz, and S21 at tt fell by about 1 dB. The sizing script follows the drawn core: its wiring capacitance is the extraction's, summed by net pair, its NMOS table is one finger as the extraction writes it, and the cascode gate has its drawn bypass bank, on which the drain swing leaves about 80 mV through M2's gate-drain capacitance. The first drawing left 44 fF between M2's drain and the cascode node, which took the least Rollett K to 0.64; the redrawn cascode row had 14.8 fF, and the two rows of M2a, M2b and M2c have 16.3 fF, with K above 2.3 at every corner (Design failures, section Extracted core unstable near 12 GHz). The wiring capacitance that the sizing script carries is that of the split cascode's extraction at tt, summed by net pair with cas_gain and cas_dump as nodes of their own.

With test mode on and no tone, det_out idles at 77 mV at tt on the schematic, because the detector idles at its bias current. It reads 110 mV at -30 dBm and 366 mV at -20 dBm, 50 ns after each tone starts (the same detector run, whose output file holds det_out before the tone). A tester therefore reads the rise between the two tone levels rather than an absolute voltage. The report of every row, with the project's own rows from the design review, is `build/signoff/rapello/spec/table.md` after `make check`.

## Gain modes

gain_low high steps S21 down by about 12 dB with the input still matched, so that a strong signal does not overdrive the mixer. M1's current is steered at the cascode: M2 is split into M2a (12 fingers, drain on the tank, always on), M2b (38 fingers, drain on the tank, on in the normal mode) and M2c (38 fingers, drain on vdd, on in low gain). The cascode node sees 50 on-fingers in both modes, so M1's current and the input impedance hardly move, and in low gain only M2a's share of the signal current reaches the tank. M2b's and M2c's gates are fed from a follower of their own, a copy of the stack follower on the same replica drain, each through a pass gate and pull-down and a 9 kohm filter into its own 7.5 pF bypass. The gates hand over with the same time constant in both directions, and cas_gate, which M2a keeps, carries none of their charge (design review, finding R16). bias_en low pulls all three cascode gates low.

| figure, CI sign-off of commit 69c9cc3 | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| S21 at 3 GHz, normal mode (dB) | 10.41 | 10.10 | 11.12 | 10.60 | 9.89 |
| S21 at 3 GHz, low gain (dB) | -1.61 | -1.85 | -0.91 | -1.49 | -2.04 |
| gain step (dB) | 12.02 | 11.96 | 12.04 | 12.09 | 11.93 |
| worst S11, 2.9 to 3.1 GHz, low gain (dB) | -16.0 | -15.8 | -16.6 | -16.3 | -15.7 |
| least K, 0.1 to 12 GHz, low gain | 18.7 | 20.3 | 18.8 | 16.7 | 20.5 |
| noise figure, normal mode (dB) | 2.46 | 2.83 | 1.88 | 1.99 | 2.86 |
| noise figure, low gain (dB) | 7.68 | 8.33 | 6.33 | 6.74 | 8.47 |
| M1's current in low gain against the normal mode (%) | -0.29 | -0.17 | -0.46 | -0.44 | +0.03 |
| settling after gain_low rises or falls (us) | 0.39 | 0.48 | 0.45 | 0.32 | 0.47 |
| cas_gate's largest excursion (mV) | 1.35 | 1.23 | 1.26 | 1.45 | 1.16 |
| detector rise in low gain, model (mV) | 14.1 | 9.0 | 19.3 | 22.4 | 9.8 |

The mode-change testbench (`benches/mode.sp`) starts from the operating point in the normal mode, raises gain_low at 0.5 us and lowers it at 2.5 us, at nanosecond steps and without a tone, and reads each state until the next change. The settling is the longest time until M1's current and cas_gate are within 1% of their final values and M2b's and M2c's gates within 1% of their on-level; M1's current alone settles in 0.22 to 0.36 us. The same testbench then repeats the enable sequence with gain_low held high: the off-state current is 4.5 to 745 nA at the five corners, and after bias_en rises M1's current peaks at 5.17 mA at most and settles within 1% in 0.45 to 0.83 us. The detector rise in low gain is the model's, since the detector testbench runs in the normal mode only.

The mode costs the normal mode about 0.1 dB of S21. Against the CI sign-off of commit 66088f1, before the split, S21 at tt fell from 10.49 to 10.41 dB and at ff_hot from 9.97 to 9.89 dB, and the noise figure at tt rose from 2.42 to 2.46 dB. M2c's source junction and gate overlap, off in the normal mode, load the cascode node: with every block a schematic the split alone takes S21 at tt from 11.67 to 11.56 dB (`signoff sim` of sp at tt with `--schematic` on the circuits of commits accd228 and 2674fd4). The design review expected a step of 12.8 to 12.9 dB; the transistors give 11.9 to 12.1 dB, and the model follows them within 0.1 dB. In the model (its bench at tt with `--schematic`, commit 8cd68c6) the finger ratio gives 12.4 dB and the drain side about 0.5 dB more, while M1's signal current rises by about 0.6 dB in low gain, because less of the drain's swing returns to the cascode node through the output conductance. The input 1 dB compression point rises by only 1.8 dB in low gain (-7.7 against -9.5 dBm on the schematic at tt), which points to the input stage as the limit in both modes (Recorded runs, section Compression and intercept in both gain modes).

## Model

`rapello/model.py` is the macro's small-signal model written as its equations: the input impedance Zin = R_Lg + R_Ls + Rg + jw(Lg + Ls) + 1/(jw Cgs) + wT Ls with the pad, DC block and gate-node shunts folded in one node at a time, Gm from the corner's Zin and not the matched-stage shortcut, the cascode node and the drain solved together with the gds of M1 and of the on cascode devices and the cascode-node capacitance, in either gain mode (M2a and M2b on in the normal mode, M2a and M2c in low gain, each with its own gate resistance and bypass, and the off device's junction and overlap capacitances), the tank with the macro's Lout as its two-port into 50 ohm and the mixer capacitance, the noise figure from the spirals' loss, the gate feed, the gate resistance and M1's channel and gate noise, and the detector's transfer. Its parameters come from block simulations at the same corner, never from the transistor figures that it is compared with: the bench `model` (`rapello/model_bench.py`) runs the macro's operating point and reads the op values of every finger of M1, M2a, M2b, M2c and the detector on the extracted core in each mode, the admittance of the core's capacitors and resistors, the tank's two-port and the detector's output against drain amplitude, writes them to `model_parameters.json`, reads that file into the model, simulates the whole macro on transistors and prints `model.s21_error_db` for the row model_s21 (at most 0.7 dB at every corner), with the model's S21, S11, noise figure and detector rise, the matched-stage shortcut's error beside its own (design review, finding R5), and S21 and the noise figure with the drawn gate resistance of M1 and the cascode, which the row leaves out because the simulated transistors do (finding R17). It simulates the macro in low gain too and prints the model's low-gain S21, S11, noise figure and detector rise, with its S21 and S11 against the transistors', which no row judges.

`make -j 8 crossings RUN="commit, date"` runs every testbench at the six crossings of the ranges and writes their table in `doc/crossings_table.rst`, and `make rules-kit` runs the rule script's cases through the kit's deck. `make records` runs the longer records of `doc/records.rst`: compression and intercept in both gain modes on the schematic, the detector transfer and input stage current against input level and the detector's settled reading on the extracted core, and S21, the input stage current and the model's detector rise over 100 mismatch seeds. `make bias-seeds` runs the input stage current over 100 seeds alone, in about 6 minutes with four ngspice runs at once. `make datasheet RUN="commit, date"` writes the datasheet's table and plots from the files of the last `make check`.

## Use

Two commands do all the work from a clone. The first builds the Python environment under `build/venv` from `requirements.txt`, draws the three blocks and simulates the macro at the typical corner with them extracted, and prints the table of figures. The second runs the tests, the project's rule script and the four sign-off configurations.

```
make typical
make check
```

`make check` runs the tests of the Python reductions, the gate resistance estimate and the rule checks, `make layout rules` on all three blocks, then `signoff run` of `signoff/lna_core.toml`, `signoff/lna_tank.toml` and `signoff/lna_decap.toml` (each drawn block alone: DRC, LVS, extraction, its one row, and the planted layout faults of the core and the tank) and `signoff run signoff/rapello.toml` (the macro with the three blocks extracted). `.ci/run` installs the system packages it needs and then calls `make check`. On a fresh clone of commit 69c9cc3 with an empty HOME, started at 10:56 on 2026-12-25 on 8 cores with no other simulation running, `.ci/run` took 1314 s (21.9 minutes) and passed (exit status 0). The tests (169 passed), the rule script on the three blocks and the three blocks' sign-offs (each SIGNOFF PASS) passed, and the macro's sign-off ended SIGNOFF PASS: its spec check met 40 of 40 items at the five corners and over the mismatch samples in 1115 s, and its five planted faults were caught. The lock check had no ../shared/lock beside that clone and so compared nothing; in a clone beside the shared folder it passes. The longest single runs were the model bench, 489 to 518 s at each corner, most of it its detector block's five transients, and the detector testbench at ff_hot, 426 s, both read from the file times of the run folders. The extracted figures above and the datasheet's table come from that run. A last `.ci/run` the same way on commit fb03061, whose changes since 69c9cc3 were the order of the layout scripts under `make -j`, the crossings table's reader and its tests, one compression deck for both modes, a shared mode switch in the model's block runs, the sizing script's imports, the datasheet's table writer and documents, started at 12:24 and took 1205 s (20.1 minutes): it passed (exit status 0) with 173 tests, every configuration SIGNOFF PASS, 40 of 40 spec items in 1055 s and the five faults caught, and every row and every figure of the model bench read the same as in the run of 69c9cc3 to the four figures printed; its longest single runs were the model bench at 486 to 516 s a corner and the detector testbench at ff_hot, 415 s. A run on commit b0fea7d between them passed the same way in 1242 s. The run before 69c9cc3, on commit 3b90b82, met the same 40 items but failed the fault check, because two planted patches no longer applied (Design failures, section Planted faults of the macro's netlist after gain_low). Before the low-gain mode, two runs on the same circuits and drawings took 890 s (commit 66088f1) and 1315 s (commit 54e6f65), so the machine's own speed has moved the time by as much as 48%. Of the mode's additions the model bench grew most, from 296 to 329 s a corner in the run of commit 66088f1 to 489 to 518 s, with its low-gain blocks on a core of 88 cascode fingers; the mode-change testbench took 308 s of one core over the five corners. The spec check's runs add up to about 8100 s of one core by the run folders' file times, so on 8 cores it cannot end much before 17 minutes. The pending list holds two of the project's own items, pmos_sizing and bias_schematic, one item of the tool, drc_wide_pairs, and what was found in the shared documents, which the project does not edit.

The transients of the extracted core are kept short (design review, finding R15): the gain transient runs 15.4 ns from the operating point and reads 20 carrier periods after 20 of settling, the detector testbench reads det_out at 50 ns in runs of 54 ns, the intercept comes from one tone pair over 50 ns, and the model's detector block runs five transients of 50.5 ns. Each short form was checked once against its long form at tt (Recorded runs, section Short testbenches against their long forms), and the detector's settled reading at 500 ns is the recorded run of finding R1 (Recorded runs, section Detector settled at 500 ns).

## Tools

The project needs these tools on the machine.

| tool | use |
|---|---|
| `signoff` | The project's sign-off command. It runs every testbench at the typical, slow and fast corners and over mismatch, holds each figure to the specification, and plants the faults listed in `signoff/rapello.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. |
| ngspice 45 | every simulation |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | device models of sg13_lv MOS, rppd and cap_cmim |
| Python 3.11 with `requirements.txt` | the reductions in `rapello/`, the sizing script, the layout script (gdstk and KLayout's Python module) and the rule script, in `build/venv` |
| KLayout, Magic and Netgen | DRC, extraction and LVS inside `signoff` |

Items that are not met or not built yet, and where a tool cannot serve the design, are listed in `signoff/pending`, which CI prints. A failed check whose row stands there ends `SIGNOFF OPEN`; the rows there now are the project's own items and bind no check.

## Pins

| pin | direction | function |
|---|---|---|
| rf_in | in | RF input from the pad, DC at 0 V |
| rf_out | out | RF output to the mixer, DC blocked |
| vdd | supply | local rail after the bond wire, 1.08 to 1.32 V |
| vss | ground | die ground |
| iref | in | 100 uA reference current, sunk in every state |
| bias_en | in | CMOS level, high turns the amplifier on |
| gain_low | in | CMOS level, high steps the gain down by about 12 dB with the input matched; low for the normal mode |
| test_en | in | CMOS level, high turns the detector on (needs bias_en) |
| det_out | out | detector DC voltage, rises with RF amplitude |

## Files

| path | contents |
|---|---|
| `circuits/` | one hand-written ngspice subcircuit for each block: lna_stage, lna_bias, lna_detector, lna_tank, lna_decap, spiral, lna_core and the macro, rapello |
| `benches/` | the shared harness and one plain ngspice deck for each testbench; `benches/records/` holds the decks of the recorded runs |
| `rapello/` | Python reductions of S-parameters, noise, Fourier amplitude and detector readings, and the figures that each testbench prints; the model of the macro (`model.py`), its block simulations (`blocks.py`) and command bench (`model_bench.py`), the figures of the recorded runs (`records.py`) and the datasheet's table and plots (`datasheet.py`) |
| `sizing/` | the gm/ID sweep of sg13_lv_nmos, sg13_lv_pmos and the bias sinks, the sizing script of the input stage and tank, and the bias sizing script |
| `signoff/` | the sign-off configurations of the macro and of the three drawn blocks, the specification's limits, the configurations of the crossings and of the recorded runs, and the open items |
| `tests/` | tests of the reductions, the gate resistance estimate, the rule script and the reader of the crossings' printed lines, their inputs in `tests/cases/` (the rule cases drawn by `rule_cases.py`), the planted faults in `tests/faults/`, and `kit_answers.py`, the recorded run of the rule cases through the kit's deck |
| `layout/` | the layout scripts of lna_core, lna_tank and lna_decap, their shared kit helpers (`kit.py`), the resistance estimates (`network.py`), the gate resistance estimate (`gate.py`) and the project's rule script |
| `doc/` | the datasheet with its generated table and plots, the design review table, the record of design failures, the recorded runs with the generated table of the crossings, and the layout pictures |

`make sizing` runs the gm/ID sweep and prints the sizes of M1, the cascode's split, Lg, Ls and the tuning capacitor with the script's own estimate of S21, noise figure and input impedance at 3 GHz. It estimates the gain step of each split of the cascode's 50 fingers between M2a and the pair M2b and M2c, with the off device's source junction and gate overlap on the cascode node in each mode, and takes the split nearest 12 dB, the middle of the step's row: 12 fingers for M2a and an estimated step of 12.00 dB. The netlists are not generated; they carry those sizes as written (Lg 3.46 nH, Ls 0.59 nH, an 11.7 um tuning capacitor), and the script stops if the cascode devices of lna_stage differ from its split. It prints a second estimate with the drawn gate resistance of M1, M2a, M2b and M2c (0.785, 6.538, 2.065 and 2.065 ohm), 0.030 dB lower in S21 and 0.059 dB higher in noise figure at tt, while the agreement rows compare the estimate without it, as the transistors are simulated. It then runs `sizing/size_bias.py`, which sizes every PMOS copy and cascode of lna_bias from the PMOS tables (5 um fingers at 10 uA, l=1 um for the copies and 0.5 um for the cascodes) and the sinks from the sink table, takes the reference's rppd and rsource_bus as the layout script sets them, prints the gm/ID, overdrive and Vdsat of each and the spread of M1's current over mismatch by contributor (1.60% for the drawn core), and stops if the netlist differs from its sizes. Two of its inputs come from the bias testbench at tt, the mirror leg's current and M1's ratio to the reference, and it prints its own estimate of that ratio beside them.
