# Rapello

Rapello is a 3 GHz low-noise amplifier hard macro for the receive path of a radio SoC on IHP SG13G2. It gives at least 9 dB of gain with a matched 50 ohm input from 1.08 to 1.32 V and -40 to 85 C, on a supply that it shares with digital logic through a bond wire. A test mode lets a production tester check the gain with a CW source and a DC voltmeter.

The input stage is a cascode common-source pair with inductive source degeneration, which gives a simultaneous noise and power match. At resonance the real part of the input impedance is Rl + Rg + wT Ls, where Rl is the series loss of Lg and Ls (Size-Efficient 3 GHz CMOS LNA, section II.2). Lg, Ls and the tank inductor are lumped models with a Q of 4.5 at 3 GHz. Every transistor is sg13_lv, every resistor rppd and every capacitor cap_cmim.

## Block diagram

```
 harness                                   |  rapello
 vdd_ext --[1 nH, 0.5 ohm]-----------------+-- vdd --+-- lna_decap
                                           |         +-- lna_tank: rppd, cap_cmim feed -- Lout -- drain
                                           |         +-- lna_core (bias, detector)
 50 ohm --+-- pad 100 fF ------------------ rf_in -- Lg -- in -- DC block -- gate -- M1 -- M2 -- drain
                                           |                                  |       |
                                           |                   src -- Ls -- vss     cas_gate
 50 ohm || 150 fF ------------------------ rf_out -- C1 -- drain
 iref 100 uA, bias_en, test_en, det_out (10 Mohm || 2 pF) -- lna_core
```

## Results

The tt column comes from `make typical` (`signoff sim` of the testbenches at tt, 1.2 V, 27 C) on 2026-12-24. The worst column comes from the sign-off run of `make check` in CI on the same day, over the corners tt, ss_hot, ss_cold and ff_cold. Both are on the schematic with estimated wire loads, because the layout is not drawn yet, so no figure is from an extracted netlist.

| figure | limit | tt | worst | testbench |
|---|---|---|---|---|
| S21 at 3 GHz | at least 9 dB | 11.61 dB | 11.42 dB (ss_hot) | sp |
| gain in transient, -30 dBm tone | at least 9 dB | 11.60 dB | 11.39 dB (ss_hot) | tran |
| noise figure at 3 GHz | at most 5 dB | 2.26 dB | 2.59 dB (ss_hot) | noise |
| worst S11, 2.9 to 3.1 GHz | at most -8 dB | -25.2 dB | -22.5 dB (ss_hot) | sp |
| least Rollett K, 0.1 to 12 GHz | above 1 | 2.54 | 2.54 (tt) | sp |
| supply to output transfer, 10 MHz to 3 GHz | at most -20 dB | -31.4 dB (at 266 MHz) | -30.4 dB (ff_cold) | supply |
| total power, test mode off | at most 12 mW | 6.51 mW | typical only | power |
| detector rise, -30 to -20 dBm, read at 50 ns | at least 30 mV | 272 mV | 180 mV (ss_hot) | detector |
| S21 change with test mode on | at most 0.5 dB | 0.005 dB | 0.018 dB (ff_cold) | sp |
| S21 over 10 mismatch samples at tt | at least 9 dB | | 11.29 dB | sp |
| detector rise over 10 mismatch samples at tt | at least 30 mV | | 255 mV | detector |
| input stage current | 5 mA within 5% | 5.12 mA | 5.15 mA (ss_hot) | bias |

With test mode on, det_out already reads 130 mV at -30 dBm at tt because the detector idles at its bias current, so a tester reads the rise between the two tone levels rather than an absolute voltage. The report of every row, with the project's own rows from the design review, is `build/signoff/rapello/spec/table.md` after `make check`.

The four sign-off corners do not cover the crossings of the ranges. At ff MOS with res_wcs, 85 C and 1.32 V, the bias testbench deck run directly in ngspice on 2026-12-24 gave an input stage current of 5.42 mA, above its 5.25 mA bound, because the reference cascode leaves saturation. The fix is open in the pending list and described in Design failures, section Reference cascode out of saturation at the fast and hot crossing.

## Use

Two commands do all the work from a clone. The first simulates the macro at the typical corner and prints the table of figures; the second runs the tests and the whole sign-off.

```
make typical
make check
```

`make check` runs the tests of the Python reductions, then `signoff run signoff/rapello.toml`. `.ci/run` installs what it needs and then calls it. On a fresh clone of commit 6a33a05 with an empty HOME on 2026-12-24, `.ci/run` took 3.5 minutes on 8 cores, 202 s of it in the sign-off simulations.

## Tools

The project needs these tools on the machine.

| tool | use |
|---|---|
| `signoff` | The project's sign-off command. It runs every testbench at the typical, slow and fast corners and over mismatch, holds each figure to the specification, and plants the faults listed in `signoff/rapello.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. |
| ngspice 45 | every simulation |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | device models of sg13_lv MOS, rppd and cap_cmim |
| Python 3.11 with `requirements.txt` | the reductions in `rapello/` and the sizing script |

Items that are not met or not built yet are listed in `signoff/pending`, which CI prints. While any stands, the verdict is `SIGNOFF OPEN` at best.

## Pins

| pin | direction | function |
|---|---|---|
| rf_in | in | RF input from the pad, DC at 0 V |
| rf_out | out | RF output to the mixer, DC blocked |
| vdd | supply | local rail after the bond wire, 1.08 to 1.32 V |
| vss | ground | die ground |
| iref | in | 100 uA reference current, sunk in every state |
| bias_en | in | CMOS level, high turns the amplifier on |
| test_en | in | CMOS level, high turns the detector on (needs bias_en) |
| det_out | out | detector DC voltage, rises with RF amplitude |

## Files

| path | contents |
|---|---|
| `circuits/` | one hand-written ngspice subcircuit for each block: lna_stage, lna_bias, lna_detector, lna_tank, lna_decap, spiral, lna_core and the macro, rapello |
| `benches/` | the shared harness and one plain ngspice deck for each testbench |
| `rapello/` | Python reductions of S-parameters, noise, Fourier amplitude and detector readings, and the figures that each testbench prints |
| `sizing/` | the gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos and the sizing script of the input stage and tank |
| `signoff/` | the sign-off configuration, the specification's limits and the open items |
| `tests/` | tests of the reductions, their input decks in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table and the record of design failures |

`make sizing` runs the gm/ID sweep and prints the sizes of M1, M2, Lg, Ls and the tuning capacitor with the script's own estimate of S21, noise figure and input impedance at 3 GHz. The netlists are not generated; they carry those sizes as written.
