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
| Slew rate S | Smaller of the steepest slopes over 1 ns of the full-scale steps from code 1023 to 0 and back, from `measure.step_dynamics` |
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
| slew_v_per_us | Differential slew rate S | V/us |
| tau_ns | Time constant tau | ns |
| gain | Buffer differential DC gain A | V/V |
| offset_mv | Buffer input-referred offset V_os | mV |
| bandwidth_mhz | Closed-loop -3 dB frequency f_c | MHz |
| noise_nv_rthz | Differential output noise density at 1 MHz, code 512 | nV/rtHz |

Every LSB is the transistor span (vd1023 - vd0) / 1023 of the same run. The bench refuses a run, after printing its figures, when that span is more than 2% from (4/3)(1023/1024) VDD or of the wrong sign, or when the output common mode at code 512 is more than 50 mV from VDD/2.

The figures below are from `signoff sim` of the model bench at commit b388c66, extracted ladder array, without mismatch (`--samples 2 --seed 1` at tt_27C_1v80, `--samples 0` at the other corners).

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|
| inl_lsb | 0.00026 | 0.0052 | 0.013 |
| dnl_lsb | 0.00043 | 0.0099 | 0.022 |
| carry_difference_lsb | 0.00006 | 0.0009 | 0.0004 |
| sfdr_dbc | 33.5 | 24.7 | 34.8 |
| sfdr_settled_dbc | 82.1 | 82.1 | 82.1 |
| slew_v_per_us | 68.14 | 37.66 | 115.28 |
| tau_ns | 15.70 | 12.69 | 5.87 |
| gain | 3400 | 2817 | 1849 |
| offset_mv | -0.159 | -0.157 | -0.165 |
| bandwidth_mhz | 20.0 | 15.2 | 25.2 |
| noise_nv_rthz | 68.1 | 60.4 | 76.2 |

With the two mismatch samples at tt_27C_1v80, inl_lsb read 0.067 and 0.103, carry_difference_lsb 0.00008 and 0.00028, sfdr_dbc 33.1 and 33.5, sfdr_settled_dbc 78.0 and 82.1, slew_v_per_us 61.7 and 68.2, and tau_ns 15.8 and 18.4. The period means are limited by the buffer's slewing, and `doc/notes/model.md` shows why the model reads them about 5 dB too well at tt.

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

The bench refuses a run whose span or common mode is wrong, as the model bench does. At commit b388c66 without mismatch it read sfdr_dbc 28.66, 22.64 and 33.14 dBc, sfdr_settled_dbc 68.94, 69.30 and 69.00 dBc, and model_difference_db 4.84, 2.12 and 1.63 dB at tt_27C_1v80, ss_n40C_1v62 and ff_105C_1v98 (`signoff sim signoff/ascr2r.toml tone --corner tt_27C_1v80,ss_n40C_1v62,ff_105C_1v98`). Its rows are `tone_model_agreement` (at most 3 dB) and `tone_sfdr` (at least 62 dBc) at every corner.

