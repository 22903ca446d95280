# Model of errors and noise

The model solves the two R-2R ladders, the summing-node network and the buffer of ascr2r as a linear network whose every element is taken from one simulation of the analog top. It gives the settled output at every code, INL and DNL against the endpoint line, and the spectrum of a near-Nyquist tone at 5 MS/s. The code is `ascr2r/model.py`, and its bench is `ascr2r/model_bench.py`.

## Equations

Each ladder is a nodal system of ten taps, tap 9 being its summing node (INP for ladder P, INM for ladder M). Leg k joins the rail of its driver to tap k through the conductance

G_k = 1 / (1 / g_k + R_on,k)

where g_k is the pair of R' in the leg and R_on,k is the PMOS on-resistance to VREFH when the leg is high or the NMOS on-resistance to VREFL when it is low. Leg k of ladder P is high when CODE[k] is 1, and leg k of ladder M when CODE[k] is 0. The terminating leg is always low. A series conductance joins each pair of neighbouring taps. At each summing node, Rf comes from the opposite output (OUTM into INP, OUTP into INM) and Rs goes to VSSA.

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

The bench writes one deck of the analog top through the sign-off header and netlist, at trim 32 with CONNECT low, and runs ngspice once. You can find the deck (`model.sp`), its log and its records in the run folder.

| Parameter | Source in the deck |
|---|---|
| Leg, series, Rf and Rs conductances | KCL at every tap and summing node over 13 operating points (codes 0, 511, 512, 1023 and the ten one-hot codes), from the labelled nets `legpN`, `tappN`, `legpt`, INP and their M counterparts |
| Absolute scale of both ladders | Current from VREFH at the same points |
| Driver on-resistances | Leg node against its rail, over the leg current, per leg and state |
| Code bit that drives each leg | Leg node states at the one-hot codes |
| Buffer gain, offset and common mode | INP - INM against OUTP - OUTM at the same points |
| Closed-loop bandwidth | -3 dB point of OUTP - OUTM in an .ac from VREFH at code 0 |
| Slew rate S | Smaller of the equivalent slew rates of the full-scale steps from code 1023 to 0 and back: the S that leaves a clipped step with the same error area as the step, from `measure.step_dynamics` and `model.equivalent_slew_rate` |
| Time constant tau | Larger of the final time constants of the same steps, from the envelope of the remaining error between 1e-2 and 1e-4 of the step |
| Output noise density | .noise at code 512, interpolated at 1 MHz |

The operating points are the ends of 300 ns holds of one transient that steps the codes. The model reads which bit drives each leg from the points, so a wiring slip at the predrivers appears in its INL. The same transient then steps from code 1023 to 0 and back, holding each for 400 ns. A dummy source puts a breakpoint every 1 ns for 130 ns after each of these two edges, because the time constant is read from a ripple near 1e-3 of the step that Gear integration damps when its steps grow to several ns.

## Figures

| Figure | Meaning | Unit |
|---|---|---|
| inl_lsb | Largest \|INL\| over all 1024 codes of the model | LSB |
| dnl_lsb | Largest \|DNL\| over all steps of the model | LSB |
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

The figures below are from `signoff sim signoff/ascr2r.toml model --corner tt_27C_1v80,ss_n40C_1v62,ff_105C_1v98` at commit 7a07fca, with the buffer's slew boost and degenerated fold sinks, the extracted ladder array and no mismatch.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|
| inl_lsb | 0.00028 | 0.0053 | 0.013 |
| dnl_lsb | 0.00038 | 0.0101 | 0.022 |
| carry_difference_lsb | 0.00001 | 0.0006 | 0.0005 |
| sfdr_dbc | 32.9 | 30.6 | 35.4 |
| sfdr_settled_dbc | 82.1 | 82.1 | 82.1 |
| slew_v_per_us | 84.9 | 54.5 | 120.5 |
| tau_ns | 7.80 | 14.25 | 6.00 |
| gain | 3633 | 2965 | 1657 |
| offset_mv | -0.159 | -0.160 | -0.163 |
| bandwidth_mhz | 20.6 | 15.8 | 25.7 |
| noise_nv_rthz | 48.1 | 43.9 | 53.5 |

With the ten mismatch samples at each corner of the same run, inl_lsb read 0.031 to 0.161 LSB and carry_difference_lsb at most 0.0086 LSB. sfdr_dbc read 30.7 to 57.4 dBc at tt and ss and 35.2 to 35.9 dBc at ff, except one draw at tt that read 79.4 dBc. In that draw the final time constant read 29.8 ns instead of about 8 ns, so the steps' error area showed no excess over D tau and the model had no slew limit. The final time constant is read from a ripple near 1e-3 of the step, which mismatch moves. The model's period means are limited by the buffer's large-signal settling, and `doc/notes/model.md` compares them with the transistors.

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

The bench refuses a run whose span or common mode is wrong, as the model bench does. Its rows are `tone_model_agreement` (at most 3 dB) and `tone_sfdr` (at least 62 dBc) at every corner. Both are open. At commit 7a07fca without mismatch (`signoff sim signoff/ascr2r.toml tone --corner tt_27C_1v80,ss_n40C_1v62,ff_105C_1v98`) it read:

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|
| sfdr_dbc | 46.0 | 40.2 | 47.1 |
| sfdr_settled_dbc | 68.9 | 69.4 | 68.9 |
| model_sfdr_dbc | 32.9 | 30.6 | 35.4 |
| model_difference_db | 13.1 | 9.6 | 11.7 |
| harmonic3_dbc | -74.6 | -51.7 | -47.1 |
| model_harmonic3_dbc | -32.9 | -30.6 | -35.4 |

The model puts its distortion in the third harmonic. At tt and ss the transistors' largest spur is another harmonic (their third reads -74.6 and -51.7 dBc), from the bends of the boosted first stage's current against its input error, and at ff their third harmonic is the largest spur, 11.7 dB below the model's. So the model reads the waveform 10 to 13 dB worse than the transistors, which is the safe side for a datasheet figure but misses the 3 dB agreement.
