# Model of errors and noise

The model solves the two segmented ladders, the summing-node network and the buffer of ascr2r as a linear network whose every element is taken from one simulation of the analog top. It gives the settled output at every code, INL, DNL and the smallest code step against the endpoint line, and the spectrum of a near-Nyquist tone at 5 MS/s. The code is `ascr2r/model.py`, and its bench is `ascr2r/model_bench.py`.

## Equations

Each ladder is a nodal system of eight nodes: taps 0 to 6 of the binary section and the summing node (INP for ladder P, INM for ladder M). Binary leg k joins the rail of its driver to tap k, and each of the seven unary legs joins its driver to the summing node. Every leg has the conductance

G_k = 1 / (1 / g_k + R_on,k)

where g_k is the leg's resistor (a pair of R' in a binary leg, eight R' in a unary leg) and R_on,k is the PMOS on-resistance to VREFH when the leg is high or the NMOS on-resistance to VREFL when it is low. A unary leg's driver is a quarter of a binary leg's, so its R_on is four times larger. The terminating leg on tap 0 is always low. A series conductance joins each pair of neighbouring taps, and the series 7R joins tap 6 to the summing node. At each summing node, Rf comes from the opposite output (OUTM into INP, OUTP into INM) and Rs goes to VSSA. With exact units the summing node sees eight branches of 8R, and its open-circuit voltage is VREFH (128 M + L) / 1024 for M unary legs high and binary code L.

| Leg | Ladder P is high when | Ladder M is high when |
|---|---|---|
| Binary leg k (k = 0..6) | CODE[k] = 1 | CODE[k] = 0 |
| Unary leg j (j = 0..6) | U[j] = 1, that is CODE[9:7] > j | U[j] = 0 |

Ladder M therefore has 7 - M unary legs high when ladder P has M. The model keeps the code line that drives each leg (D0 to D6, U0 to U6) and its polarity, so a leg wired to another line is solved as wired.

The unary legs sit in the array's middle in the switching order below, in leg pitches from the array's centre (`model.UNARY_PLACES`). Ladder M's leg j sits at the mirror image of ladder P's leg j, because the two switch on the same code edge. A linear gradient then moves OUTP - OUTM by the same amount at every count, because the high legs of ladder P and of ladder M, taken with their signs in OUTP - OUTM, cover the seven places of ladder P once at every count. With one order in both ladders the gradient leaves an INL that grows with it (`tests/test_model.py` plants both).

| Line | U0 | U1 | U2 | U3 | U4 | U5 | U6 |
|---|---|---|---|---|---|---|---|
| Ladder P's leg | +0.5 | -1.5 | +2.5 | -3.5 | +4.5 | -5.5 | +6.5 |
| Ladder M's leg | -0.5 | +1.5 | -2.5 | +3.5 | -4.5 | +5.5 | -6.5 |

The buffer closes the system with two equations:

OUTP - OUTM = A (INP - INM - V_os)

OUTP + OUTM = 2 V_cm

With ideal parts this gives Vd = (4/3) VDD (N - 511.5) / 1024.

For the spectrum, the differential output moves in each 200 ns sample period toward that period's settled value x with the slope (x - v) / tau, clipped at +-S. From the error e0 = x - v0 at the start of the period, the output slews for

t1 = (|e0| - S tau) / S

while |e0| > S tau (at most the whole period T), and then settles as the exponential S tau exp(-(t - t1) / tau). A smaller error settles as e0 exp(-t / tau) from the start, with t1 = 0. With e1 the error left after the slewing segment (sign(e0) S tau, or e0 when there is none), the end of the period is

v(T) = x - e1 exp(-(T - t1) / tau)

and the mean over the period is

(1 / T) [t1 (v0 + sign(e0) S t1 / 2) + x (T - t1) - e1 tau (1 - exp(-(T - t1) / tau))]

A step of size D from a settled level leaves the error area D tau + (D - S tau)^2 / (2 S), of which the second term is what slewing adds to a period mean. The bench measures the area of each full-scale step and solves that equation for S, the smaller root of x^2 - 2 (D + E / tau) x + D^2 = 0 with x = S tau and E the area beyond D tau. A step with no excess area has no slew limit. The steepest slope would do for a buffer that slews at one rate, but it reads a boosted first stage far too well, because such a stage is fast at the start of a step and slow in its middle.

`model.settle` evaluates these per period, and `model.waveform` runs the code sequence twice and keeps the second pass, so that a coherent record starts in its own steady state. White noise of the output density e_n is added to both records with the standard deviation e_n sqrt(fs/2). The tone has 2039 cycles in 4096 samples at fs = 5 MS/s (2.489 MHz), and the noise uses a fixed seed. SFDR is the tone's bin over the largest other bin from DC to Nyquist, DC excluded.

The model gives two SFDR figures. `sfdr_dbc` is taken from the period means, which is what a spectrum analyser reads from the output waveform. `sfdr_settled_dbc` is taken from the ends of the periods, which is what a sampler just before each code edge reads. Slewing distorts the means but leaves the ends settled, and near Nyquist the third harmonic folds next to the tone (bin 2021 of 4096, or bin 29 of 64 for the tone bench's 31 cycles).

## What the bench reads

The bench writes one deck of the analog top through the sign-off header and netlist, at trim 32 with CONNECT low, and runs ngspice once. The code nets d0 to d6, dn0 to dn6, u0 to u6 and un0 to un6 are driven through 50 Ohm, as in `benches/top_codes.spice`. You can find the deck (`model.sp`), its log and its records in the run folder.

| Parameter | Source in the deck |
|---|---|
| Leg, series, 7R, Rf and Rs conductances | KCL at every tap and summing node over 17 operating points (the codes below), from the labelled nets `legpN`, `ulegpN`, `tappN`, `legpt`, INP and their M counterparts |
| Absolute scale of both ladders | Current from VREFH at the same points |
| Driver on-resistances | Leg node against its rail, over the leg current, per leg and state |
| Code line that drives each leg | Leg node states at the 17 codes |
| Buffer gain, offset and common mode | INP - INM against OUTP - OUTM at the same points |
| Closed-loop bandwidth | -3 dB point of OUTP - OUTM in an .ac from VREFH at code 0 |
| Slew rate S | Smaller of the equivalent slew rates of the full-scale steps from code 1023 to 0 and back: the S that leaves a clipped step with the same error area as the step, from `measure.step_dynamics` and `model.equivalent_slew_rate` |
| Time constant tau | Larger of the final time constants of the same steps, from the envelope of the remaining error between 1e-2 and 1e-4 of the step |
| Output noise density | .noise at code 512, interpolated at 1 MHz |

The operating points are codes 0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 384, 511, 512, 640, 768, 896 and 1023. The one-hot codes tell the binary legs apart. Every unary leg ends on the summing node, where KCL fixes only the sum of legs that always switch together, so the codes must give every count of unary legs from 0 to 7. Codes 640 and 768 give the counts 5 and 6, and 384 and 896 give the counts 3 and 7 with the binary section at 0. Before it simulates, the bench refuses a code list in which two code lines share one state pattern (or complementary ones), and after the run it refuses leg states in which two unary legs of one ladder share a pattern, for example a leg stuck on another leg's line. Both refusals exit with a non-zero status and name the lines or legs. KCL itself refuses node voltages whose null vector is less than 100 times below the next singular value.

Each operating point is the end of a 600 ns hold of one transient that steps the codes, with a breakpoint every 2 ns over the last 40 ns of every hold (`doc/notes/model.md` gives the reason). The model reads which line drives each leg from the points, so a wiring slip at the predrivers appears in its INL. The same transient then steps from code 1023 to 0 and back, holding each for 600 ns. A dummy source puts a breakpoint every 1 ns for 130 ns after each of these two edges, because the time constant is read from a ripple near 1e-3 of the step that Gear integration damps when its steps grow to several ns.

## Figures

| Figure | Meaning | Unit |
|---|---|---|
| inl_lsb | Largest \|INL\| over all 1024 codes of the model | LSB |
| dnl_lsb | Largest \|DNL\| over all steps of the model | LSB |
| smallest_step_lsb | Smallest of the model's 1023 code steps | LSB |
| carry_model_lsb | Model step from code 511 to 512 | LSB |
| carry_transistor_lsb | Transistor step from code 511 to 512, same deck | LSB |
| carry_difference_lsb | \|carry_model_lsb - carry_transistor_lsb\| | LSB |
| sfdr_dbc | SFDR of the period means of the 2.489 MHz tone at 5 MS/s | dBc |
| sfdr_settled_dbc | SFDR of the ends of the periods of the same tone | dBc |
| slew_v_per_us | Equivalent differential slew rate S (not printed when the steps settle linearly) | V/us |
| tau_ns | Time constant tau | ns |
| gain | Buffer differential DC gain A | V/V |
| offset_mv | Buffer input-referred offset V_os | mV |
| bandwidth_mhz | Closed-loop -3 dB frequency f_c | MHz |
| noise_nv_rthz | Differential output noise density at 1 MHz, code 512 | nV/rtHz |

Every LSB is the transistor span (vd1023 - vd0) / 1023 of the same run. The bench refuses a run, after printing its figures, when that span is more than 2% from (4/3)(1023/1024) VDD or of the wrong sign, or when the output common mode at code 512 is more than 50 mV from VDD/2.

The figures below are from the extracted segmented array without mismatch, at commit bf0153f: `signoff sim signoff/ascr2r.toml model --corner tt_27C_1v80 --samples 3` and `signoff sim signoff/ascr2r.toml model --corner ss_n40C_1v62,ff_105C_1v98`.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|
| inl_lsb | 0.0018 | 0.0047 | 0.0085 |
| dnl_lsb | 0.0021 | 0.0054 | 0.0098 |
| smallest_step_lsb | 0.9979 | 0.9946 | 0.9902 |
| carry_difference_lsb | 0.00001 | 0.00023 | 0.00042 |
| sfdr_dbc | 26.3 | 21.5 | 29.3 |
| sfdr_settled_dbc | 82.1 | 82.1 | 82.1 |
| slew_v_per_us | 48.2 | 29.8 | 71.6 |
| tau_ns | 10.69 | 11.92 | 6.82 |
| gain | 3618 | 2833 | 1684 |
| offset_mv | -0.158 | -0.149 | -0.174 |
| bandwidth_mhz | 13.5 | 10.5 | 17.1 |
| noise_nv_rthz | 48.1 | 43.9 | 53.5 |

With the ten mismatch samples at each corner (the run at ss and ff above, and `signoff sim signoff/ascr2r.toml model --corner tt_27C_1v80` at the same commit), inl_lsb read 0.048 to 0.181 LSB, smallest_step_lsb 0.849 to 0.984 LSB and carry_difference_lsb at most 0.0008 LSB. The closed-loop bandwidth is 13.5 MHz at tt and 10.5 MHz at ss, against 20.6 and 15.8 MHz with the first release's ladder. The model's period means are limited by the buffer's large-signal settling, and `doc/notes/model.md` compares them with the transistors.

## Tone bench on transistors

The tone bench (`python3 -m ascr2r.tone_bench`, bench `tone`) checks the waveform model against the transistors. It writes the model bench's deck without the .ac and .noise and without mismatch, and after the operating points and the two full-scale steps it continues the transient with a coherent record of 64 samples of 31 cycles at 5 MS/s (2.422 MHz). The record is led by its own last four codes, so that it starts in steady state, and followed by its first code, so that its last period ends at an edge. The model is built from the operating points and steps of the same deck by the model bench's own functions, without noise because the transistor record has none. An ideal 10-bit record of 64 samples reads 68.9 dBc.

| Figure | Meaning | Unit |
|---|---|---|
| sfdr_dbc | Transistors, SFDR of the means of OUTP - OUTM over each period from code edge to code edge | dBc |
| sfdr_settled_dbc | Transistors, SFDR of OUTP - OUTM 1 ns before each code edge | dBc |
| model_sfdr_dbc | Model, SFDR of the period means for the same 64 codes | dBc |
| model_difference_db | \|model_sfdr_dbc - sfdr_dbc\| | dB |
| harmonic3_dbc, model_harmonic3_dbc | Third harmonic, folded to bin 29, of the transistors and the model | dBc |
| slew_v_per_us, tau_ns | S and tau from the steps of this deck | V/us, ns |

The bench refuses a run whose span or common mode is wrong, as the model bench does. Its rows are `tone_model_agreement` (at most 3 dB) and `tone_sfdr` (at least 62 dBc) at every corner. Both are open. On the extracted segmented array at tt_27C_1v80 without mismatch (`signoff sim signoff/ascr2r.toml tone --corner tt_27C_1v80` at commit bf0153f) it read:

| Figure | tt_27C_1v80 |
|---|---|
| sfdr_dbc | 39.7 |
| sfdr_settled_dbc | 69.3 |
| model_sfdr_dbc | 26.3 |
| model_difference_db | 13.3 |
| harmonic3_dbc | -39.7 |
| model_harmonic3_dbc | -26.3 |
| slew_v_per_us | 48.2 |
| tau_ns | 10.69 |

The model puts its distortion in the third harmonic, and so do the transistors at tt, but the model reads it 13.3 dB worse. That is the safe side for a datasheet figure but misses the 3 dB agreement. With the first release's ladder at commit 7a07fca the tone read 46.0 dBc on transistors and 32.9 dBc in the model at tt, and the full-scale steps' steepest slope read 317.9 V/us, against 119.6 V/us in this run.
