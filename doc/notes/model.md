# Model

The model takes every parameter from one ngspice run of the analog top, because ngspice draws mismatch in netlist order and a ladder-only deck would get other unit values under the same seed. The ladders' conductances are not read from the netlist but recovered by KCL from node voltages, which works on the extracted array, where devices are renumbered and only the nets `legpN`, `legpt`, `tappN`, INP and their M counterparts are labelled.

## KCL extraction

At each operating point, the ten taps of a ladder (tap 9 being the summing node) give ten equations that are linear in the 22 unknown conductances (ten legs, nine series, the terminating leg, Rf and Rs). The midpoint between the two R' of a leg is not labelled, so the pair is one unknown. Thirteen points give 130 equations whose null vector is the set of conductances up to a common scale. The columns are normalized before the SVD, and at tt the null vector's singular value is below 1e-6 of the largest while the next is 0.04, so the ratios are well defined. The scale is fixed by the current from VREFH, although the transfer does not depend on it. At tt without mismatch this reads R' pairs of 19978.1 Ohm, series resistors of 9999.0 Ohm, Rf of 6666.0 Ohm and driver on-resistances of 19.75 Ohm (PMOS) and 20.02 Ohm (NMOS), in line with the ladder note.

A leg's state is read from its node (above VREFH/2 is high), and the code bit that drives it is found from the states at the thirteen codes. The model therefore follows a slip in the predriver wiring instead of assuming the schematic's order.

## Operating points by one transient

Every `op` of the analog top starts afresh with gmin stepping, even after `alter` of the code sources without `reset`, at about 5 s a code and 9 s at codes 511 and 512. A DC sweep of a selector that moved the codes through PWL functions also fell back to gmin stepping at every point. The bench instead steps the codes in one transient, 300 ns a code with 2 ns edges, and reads the points at the end of each hold, where a PWL corner puts a time point. Code 0 is the transient's own operating point. The whole transient takes about 15 s at tt.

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

**Trapezoidal ringing read as conductance.** With the default trapezoidal integration, the capacitor currents at the taps kept ringing at the ends of the holds, and KCL took them for resistor currents. The recovered leg 9 of ladder P read 19943 Ohm instead of 19978 Ohm, and the model's carry differed from the transistors' by 0.0014 LSB. Loosening reltol or trtol to save time made it worse (up to 0.25 LSB). The transient now uses Gear integration, which damps the ringing, so reltol can be loosened to 1e-3 and trtol raised to 20 for the transient alone. The carry difference is then 0.0001 LSB at tt.

**Noise operating point with the loose reltol.** With reltol at 1e-3, the operating point of the .noise at code 512 failed gmin and source stepping and took the transient fallback, which cost 13 s more. The bench restores the header's reltol before the .noise.

## CPU time

One run at tt without mismatch took 45 to 51 s of user time (ngspice and Python), measured with `signoff sim` and with `/usr/bin/time` while the machine carried other simulations. About 5 s is the transient's operating point, 15 s the transient, 4 s the .ac at code 0 and 12 s the .noise at code 512, whose operating point needs true gmin stepping.

The full-scale steps and their breakpoints add about 9 s of ngspice time a run at tt (6.7 s against 15.4 s for the transient alone, in the table of the steps above), so about 5 CPU-minutes over the 30 runs in CI. With commit b388c66 and one or two jobs on the shared machine, `signoff sim` of the model bench took 62.3 s of user time for three runs at tt_27C_1v80 (`--samples 2 --seed 1`) and 56.4 s for ss_n40C_1v62 and ff_105C_1v98 without mismatch, and the tone bench took 170.1 s of user time for its three corners (40, 74 and 44 s a run from the deck to the end of the command). The tone bench adds 3 runs in CI.

## Planted fault

`tests/faults/code_bits_exchanged.patch` exchanges the inputs of the D predrivers of bits 7 and 8 in the analog top. Codes 0, 511, 512 and 1023 keep bits 7 and 8 equal, so the span and the common mode are untouched and the bench does not refuse the run. On a copy of the project with the patch, the model bench at tt_27C_1v80 without mismatch printed inl_lsb = 64.0 and dnl_lsb = 128, while carry_difference_lsb stayed at 0.0003.
