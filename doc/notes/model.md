# Model

The model takes every parameter from one ngspice run of the analog top, because ngspice draws mismatch in netlist order and a ladder-only deck would get other unit values under the same seed. The ladders' conductances are not read from the netlist but recovered by KCL from node voltages, which works on the extracted array, where devices are renumbered and only the nets `legpN`, `ulegpN`, `legpt`, `tappN`, INP and their M counterparts are labelled.

## KCL extraction

At each operating point, the seven taps and the summing node of a ladder give eight equations that are linear in the 24 unknown conductances (seven binary legs, seven unary legs, six series resistors, the 7R, the terminating leg, Rf and Rs). The inner nodes of a leg and of the 7R are not labelled, so each chain is one unknown. Seventeen points give 136 equations whose null vector is the set of conductances up to a common scale. The columns are normalized before the SVD. On the schematic at tt without mismatch the null vector's singular value is 1.5e-8 of the largest (ladder P) while the next is 0.028, so the ratios are well defined. The scale is fixed by the current from VREFH, although the transfer does not depend on it. That run reads binary R' pairs of 19978.0 Ohm, unary legs of 79912.1 Ohm, series resistors of 9998.9 Ohm, the 7R at 69992.5 Ohm and Rf at 6666.0 Ohm, with driver on-resistances of 19.75 and 19.87 Ohm (binary PMOS and NMOS) and 79.04 and 79.90 Ohm (unary), so a unary leg with its driver is 79991.6 Ohm against 8R = 79991.2 Ohm (`signoff sim signoff/ascr2r.toml model --corner tt_27C_1v80 --schematic --samples 3` at commit 8d3e2c1).

A leg's state is read from its node (above VREFH/2 is high), and the code line that drives it (D0 to D6 or U0 to U6, either polarity) is found from the states at the seventeen codes. The model therefore follows a slip in the predriver wiring instead of assuming the schematic's order.

## Operating points by one transient

Every `op` of the analog top starts afresh with gmin stepping, even after `alter` of the code sources without `reset`, at about 5 s a code and 9 s at codes 511 and 512. A DC sweep of a selector that moved the codes through PWL functions also fell back to gmin stepping at every point. The bench instead steps the codes in one transient, 600 ns a code with 2 ns edges, and reads the points 1 ns before the end of each hold, where the breakpoints of the last 40 ns put time points. Code 0 is the transient's own operating point. The whole transient takes about 20 s at tt.

## Slew rate and time constant from the steps

The transient of the operating points continues with full-scale steps from code 1023 to 0 and back, 400 ns each, and `measure.step_dynamics` reads each step's steepest slope over 1 ns and its final time constant. The slope is robust, but the time constant is read from the envelope of the error between 1e-2 and 1e-4 of the step, and at tt that band is a ripple of about 1e-3 of the step that follows the slewing. Gear integration with long steps damps such a ripple, so the transient's time steps decide the figure. The variants below were run at tt_27C_1v80 without mismatch on the deck without the .ac and .noise, with 500 ns holds, and the seconds are the wall time of ngspice alone on a loaded machine.

| Transient | Time points | Seconds | tau, step down and up (ns) |
|---|---|---|---|
| gear, reltol 1e-3, trtol 20 (the operating points' setting) | 498 | 6.7 | 17.20, 18.09 |
| the same with tmax 1 ns | 5115 | 27.6 | 12.25, 12.89 |
| gear, reltol 1e-4 | 1792 | 18.0 | 14.69, 17.24 |
| gear, reltol 1e-4, tmax 0.1 ns (reference) | 49876 | 220 | 13.44, 15.74 |
| gear, reltol 1e-4, tmax 1 ns | 6188 | 51.7 | 12.26, 13.54 |
| gear, reltol 1e-4, a breakpoint every 0.5 ns for 130 ns after each edge | 3927 | 37.6 | 13.55, 15.74 |
| gear, reltol 1e-4, every 1 ns | 2807 | 23.2 | 13.47, 15.72 |
| gear, reltol 1e-3, trtol 20, every 0.5 ns | 2758 | 21.4 | 13.55, 15.72 |
| gear, reltol 1e-3, trtol 20, every 1 ns (chosen) | 1595 | 15.4 | 13.59, 15.67 |
| the same from 30 ns after the edge only | 1376 | 11.9 | 12.20, 13.18 |
| gear, reltol 1e-3, trtol 20, every 2 ns | 1024 | 11.8 | 13.07, 14.63 |

The slope read 68.1 to 68.3 V/us in every variant. The bench keeps the operating points' setting and puts the breakpoints through a dummy PWL source, which costs about 9 s a run at tt.

## Tone against the transistors

The tone bench compares the SFDR of the period means of a 64-sample tone of 31 cycles on transistors with the model built from the same deck (`signoff sim signoff/ascr2r.toml tone --corner tt_27C_1v80,ss_n40C_1v62,ff_105C_1v98` at commit b388c66, without mismatch). The transistors' slewing is symmetric at every corner (68.14 and 68.19 V/us at tt, 37.66 and 37.70 at ss, 115.32 and 115.28 at ff, down and up).

| Corner | Transistors, means (dBc) | Transistors, 1 ns before the edge (dBc) | Model (dBc) | Difference (dB) | S (V/us) | tau (ns) |
|---|---|---|---|---|---|---|
| tt_27C_1v80 | 28.66 | 68.94 | 33.50 | 4.84 | 68.14 | 15.70 |
| ss_n40C_1v62 | 22.64 | 69.30 | 24.77 | 2.12 | 37.66 | 12.68 |
| ff_105C_1v98 | 33.14 | 69.00 | 34.77 | 1.63 | 115.28 | 5.87 |

The clipped first-order model misses the 3 dB agreement at tt because the transistors' slope is clipped harder than it assumes. A full-scale step at tt slews at full slope down to about 10% of the step, where the slope is still 54 V/us, and passes from 10% to 1% in 5.2 ns, which a single exponential does in 2.2 ns. The final time constant of `step_dynamics` (13.6 and 15.7 ns) is the decay of a ripple of about 1e-3 of the step after that, so the model's knee S tau lies at 1.07 V, 45% of the step, where the transistors still slew. Over the tone record the transistors' error area in each period fits d e0 + k e0 |e0| with k = 7.09 ns/V at tt and 13.30 ns/V at ss, close to the pure slew's 1/(2S) of 7.34 and 13.28 ns/V, while the model with tau from the steps gives k = 4.04 and 11.58 ns/V. The linear term d (7.2 ns at tt) is the transistors' delay, which does not distort.

The forms below keep S from the steps and take tau elsewhere, never from the tone record. The approach time constant is the time from 10% to 1% of the step's error divided by ln 10, read from the same step, and the closed-loop one is 1/(2 pi f_c) of the model bench (20.0, 15.19 and 25.22 MHz).

| Form of tau | tt (dB) | ss (dB) | ff (dB) |
|---|---|---|---|
| Final time constant of `step_dynamics` (the bench) | 4.84 | 2.12 | 1.63 |
| Closed-loop pole 1/(2 pi f_c): 7.96, 10.48, 6.31 ns | 1.49 | 1.84 | 1.86 |
| Approach from 10% to 1% of the step: 2.22, 7.06, 1.54 ns | 0.54 | 1.51 | 0.33 |

The figures are the differences from the transistors' 28.66, 22.64 and 33.14 dBc. The form matters more for a faster buffer. For ideal levels with S = 150 V/us, the model reads 68.4 dBc with tau = 15.7 ns, because the knee then lies above the full-scale step, but 37.1 dBc with tau = 2.2 ns, so a buffer with a slow final ripple but a hard slew limit would read far too well with the final time constant. Without a slew limit the model's period means read within 0.6 dB of its settled samples for tau up to 15.7 ns on ideal levels (68.33 against 68.91 dBc for the 64-sample tone), so the model tracks a buffer that does not slew whichever tau it takes.

## Slew rate from the error area

The figures above were taken on the first release's buffer, which slews at one rate. The buffer now has a slew boost, and its full-scale step is fast at the start and slow in the middle, where the boost has turned off and the input pair is still switched. The three forms below were tried on the boosted buffer, each taking S and tau from the full-scale steps of the tone bench's own deck and never from its record. The transistors read 45.98, 40.21 and 47.12 dBc at tt, ss and ff.

| Form | S (V/us) at tt, ss, ff | tau (ns) | Model (dBc) | Difference (dB) |
|---|---|---|---|---|
| Steepest slope, final time constant (`signoff sim` of the tone bench at commit 2bb57e9) | 317.9, 257.1, 290.8 | 7.80, 14.23, 6.00 | 68.65, 68.43, 54.26 | 22.67, 28.23, 7.14 |
| Steepest slope, approach time constant (the records of the run at commit 7a07fca, read again by a script in its run folder, not committed) | 317.9, 257.1, 290.8 | 3.42, 6.97, 6.72 | 48.52, 67.73, 59.07 | 2.54, 27.53, 11.95 |
| Equivalent slew rate from each step's error area, final time constant (`signoff sim` of the tone bench at commit 7a07fca) | 84.9, 54.5, 120.5 | 7.80, 14.23, 6.00 | 32.93, 30.59, 35.41 | 13.05, 9.62, 11.71 |

The steepest slope takes the boost's best moment for the whole step, so the model finds no slewing at all at tt and ss. The error area is what a step costs a period mean, so the equivalent slew rate gives every full-scale step exactly the transistors' mean. The model then errs by the shape of its distortion. Its clipped slope makes the excess area grow as (D - S tau)^2, which puts the distortion in the third harmonic, while the transistors' excess grows in bends and spreads over higher harmonics. The bench keeps the equivalent slew rate because it is exact at full scale and errs on the safe side, and the agreement row stays open (design review, Review of the faster and quieter buffer).

## Failures met and mended

**Operating points read before the segmented summing nodes had settled.** On the schematic of the segmented array at tt_27C_1v80 without mismatch, the first run of the bench with the first release's 300 ns holds recovered the seven identical unary legs of each ladder as 79860 to 79949 Ohm (a spread of 1100 and 1300 ppm), so the model's INL read 0.082 LSB and its carry 0.9919 LSB against the transistors' 1.0013 LSB, and with ten samples carry_difference_lsb reached 0.0167 LSB (`signoff sim signoff/ascr2r.toml model --corner tt_27C_1v80 --schematic` at commit 0009f35). At the end of each hold INP still moved by 10 to 160 uV over the last 100 ns time step, because the summing node, now loaded by seven chains of eight units and the 7R, settles its last 1e-4 with a time constant near 65 ns, and Gear with such long steps turns the motion into capacitor currents that KCL reads as conductance. The bench now holds every operating point 600 ns and puts a breakpoint every 2 ns over the last 40 ns of each hold. The variants below were decks written by the bench's own functions at commit 0009f35 with the hold, breakpoints or reltol changed, run by a script in the run folder that is not committed, at tt without mismatch on the schematic.

| Hold (ns) | Breakpoints over the last 40 ns | reltol of the transient | ngspice (s) | Unary spread, P and M (ppm) | Model INL (LSB) | Carry, model and transistors (LSB) |
|---|---|---|---|---|---|---|
| 300 | none | 1e-3 | 14 | 1107, 1319 | 0.0819 | 0.9919, 1.0013 |
| 300 | every 2 ns | 1e-3 | 17 | 108, 119 | 0.0110 | 0.9965, 1.0005 |
| 300 | none | 1e-4 | 30 | 51, 51 | 0.0055 | 0.9990, 1.0002 |
| 300 | every 2 ns | 1e-4 | 33 | 12, 12 | 0.0006 | 1.0002, 0.9999 |
| 400 | every 2 ns | 1e-3 | 20 | 21, 24 | 0.0015 | 1.0000, 0.9998 |
| 500 | every 2 ns | 1e-3 | 21 | 5, 8 | 0.0006 | 1.0000, 0.9998 |
| 600 | none | 1e-3 | 15 | 22, 27 | 0.0019 | 1.0002, 0.9998 |
| 600 | every 2 ns (chosen) | 1e-3 | 20 | 1, 2 | 0.0001 | 0.9999, 0.9999 |

With the chosen setting, `signoff sim signoff/ascr2r.toml model --corner tt_27C_1v80 --schematic --samples 3` at commit 8d3e2c1 read inl_lsb = 7.8e-5 and carry_difference_lsb = 1.0e-6 without mismatch, and carry_difference_lsb at most 0.0002 LSB in the three samples. At ss_n40C_1v62 the same deck with 900 ns holds gave the same INL (0.0030 against 0.0027 LSB) and a spread of 1 ppm against 10 to 13 ppm, so 600 ns holds stay.

**Full-scale steps too short at ss.** With the segmented array, the step from code 1023 to 0 at ss_n40C_1v62 still moved by 1.2e-4 of its size in the last tenth of its 400 ns hold, so `measure.step_dynamics` refused it and the bench gave no value in the nominal run and in four of ten samples (`signoff sim signoff/ascr2r.toml model --corner ss_n40C_1v62,ff_105C_1v98 --schematic` at commit 8d3e2c1). The buffer's final time constant there reads 57 ns. Both steps are now held 600 ns.

**Unary legs that switch together.** With the first release's codes (0, 511, 512, 1023 and the one-hot codes) the unary counts are 0, 1, 2, 3, 4 and 7 only, so U4, U5 and U6 always switch together. In a synthesised ladder with 1% unit mismatch, KCL at those codes leaves a null space of three dimensions (the three smallest singular values are 1.8e-16, 5.7e-17 and 1.2e-17 of the largest, the next 0.015), and its null vector holds negative conductances (a script in the run folder, not committed, on the ladder of `tests/test_model.py`). The bench's codes now include 384, 640, 768 and 896, the bench refuses a code list or leg states in which two unary legs share one state pattern, and KCL refuses a null vector that stands less than 100 times below the next singular value. At the bench's codes the same synthesised ladder with 1 uV of noise on every node comes back within 0.004% on every leg.

**Trapezoidal ringing read as conductance.** With the default trapezoidal integration, the capacitor currents at the taps kept ringing at the ends of the holds, and KCL took them for resistor currents. The recovered leg 9 of ladder P read 19943 Ohm instead of 19978 Ohm, and the model's carry differed from the transistors' by 0.0014 LSB. Loosening reltol or trtol to save time made it worse (up to 0.25 LSB). The transient now uses Gear integration, which damps the ringing, so reltol can be loosened to 1e-3 and trtol raised to 20 for the transient alone. The carry difference is then 0.0001 LSB at tt.

**Noise operating point with the loose reltol.** With reltol at 1e-3, the operating point of the .noise at code 512 failed gmin and source stepping and took the transient fallback, which cost 13 s more. The bench restores the header's reltol before the .noise.

## CPU time

One run at tt without mismatch took 45 to 51 s of user time (ngspice and Python), measured with `signoff sim` and with `/usr/bin/time` while the machine carried other simulations. About 5 s is the transient's operating point, 15 s the transient, 4 s the .ac at code 0 and 12 s the .noise at code 512, whose operating point needs true gmin stepping.

The full-scale steps and their breakpoints add about 9 s of ngspice time a run at tt (6.7 s against 15.4 s for the transient alone, in the table of the steps above), so about 5 CPU-minutes over the 30 runs in CI. With commit b388c66 and one or two jobs on the shared machine, `signoff sim` of the model bench took 62.3 s of user time for three runs at tt_27C_1v80 (`--samples 2 --seed 1`) and 56.4 s for ss_n40C_1v62 and ff_105C_1v98 without mismatch, and the tone bench took 170.1 s of user time for its three corners (40, 74 and 44 s a run from the deck to the end of the command). The tone bench adds 3 runs in CI.

With the segmented array's 17 operating points, 600 ns holds and 600 ns steps, `signoff sim signoff/ascr2r.toml model --corner tt_27C_1v80 --schematic --samples 3 -j 2` at commit b7e5427 took 80.2 s of user time for four runs, and the same for ss_n40C_1v62 and ff_105C_1v98 (22 runs) took 542.7 s, about 25 s a run. With the first release's 13 points and 300 ns holds the same machine took about 19 s a run on the segmented array, so the new codes and holds add about 6 s a run, about 3 CPU-minutes over CI's 30 runs. The tone bench at tt took 43.1 s.

## Planted fault

`tests/faults/code_bits_exchanged.patch` exchanges two lines of the binary section at the D predrivers, which feed ladder M alone. Codes 0, 511, 512 and 1023 keep every binary bit equal, so the span and the common mode are untouched and the bench does not refuse the run, while the wiring check finds the exchanged legs and the model follows them. Exchanging bits a and b of one ladder moves the INL by (2^b - 2^a) / 2 LSB, so among the bits 2 and higher the pair 2 and 6 moves it most (30 LSB), and the pair 5 and 6 by 16 LSB. These figures are nodal solves of the model, which `tests/test_model_bench.py` checks on a known DAC built through the bench's own functions. On a copy of the project at commit ef14ce8 with the patch (bits 5 and 6), `signoff sim signoff/ascr2r.toml model --corner tt_27C_1v80 --schematic --samples 0` printed inl_lsb = 16.0, dnl_lsb = 32 and smallest_step_lsb = -31, while carry_difference_lsb stayed at 0.00005. With bits 2 and 6 exchanged by hand in the same copy it printed inl_lsb = 30.0 and dnl_lsb = 60. Exchanging two thermometer lines changes nothing without mismatch.
