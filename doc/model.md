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

For the spectrum, each 200 ns sample settles from the previous one with the closed-loop pole f_c,

y[n] = x[n] + (y[n-1] - x[n]) exp(-2 pi f_c T)

and white noise of the output density e_n is added with the standard deviation e_n sqrt(fs/2). The tone has 2039 cycles in 4096 samples at fs = 5 MS/s (2.489 MHz), and the noise uses a fixed seed. SFDR is the tone's bin over the largest other bin from DC to Nyquist, DC excluded.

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
| Output noise density | .noise at code 512, interpolated at 1 MHz |

The operating points are the ends of 300 ns holds of one transient that steps the codes. The model reads which bit drives each leg from the points, so a wiring slip at the predrivers appears in its INL.

## Figures

| Figure | Meaning | Unit |
|---|---|---|
| inl_lsb | Largest \|INL\| over all 1024 codes of the model | LSB |
| dnl_lsb | Largest \|DNL\| over all steps of the model | LSB |
| carry_model_lsb | Model step from code 511 to 512 | LSB |
| carry_transistor_lsb | Transistor step from code 511 to 512, same deck | LSB |
| carry_difference_lsb | \|carry_model_lsb - carry_transistor_lsb\| | LSB |
| sfdr_dbc | SFDR of the 2.489 MHz tone at 5 MS/s | dBc |
| gain | Buffer differential DC gain A | V/V |
| offset_mv | Buffer input-referred offset V_os | mV |
| bandwidth_mhz | Closed-loop -3 dB frequency f_c | MHz |
| noise_nv_rthz | Differential output noise density at 1 MHz, code 512 | nV/rtHz |

Every LSB is the transistor span (vd1023 - vd0) / 1023 of the same run. The bench refuses a run, after printing its figures, when that span is more than 2% from (4/3)(1023/1024) VDD or of the wrong sign, or when the output common mode at code 512 is more than 50 mV from VDD/2.

The figures below are from `signoff sim` of the model bench, extracted ladder array, without mismatch.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|
| inl_lsb | 0.00024 | 0.0065 | 0.011 |
| dnl_lsb | 0.00043 | 0.013 | 0.020 |
| carry_difference_lsb | 0.00008 | 0.0006 | 0.0003 |
| sfdr_dbc | 82.1 | 82.1 | 82.1 |
| gain | 3503 | 2856 | 1933 |
| offset_mv | -0.161 | -0.150 | -0.171 |
| bandwidth_mhz | 20.4 | 15.4 | 26.1 |
| noise_nv_rthz | 66.5 | 59.5 | 73.6 |

With two mismatch samples at tt_27C_1v80, inl_lsb read 0.086 and 0.169, carry_difference_lsb 0.00045 and 0.00052, and sfdr_dbc 82.1 and 76.3.
