# ascr2r datasheet

ascr2r is a self-calibrating 10-bit differential voltage DAC for SKY130 at 1.8 V. You use it as the reference of a fast dynamic-voltage-scaling buck's error amplifier, updated at up to 5 MS/s. Two segmented ladders of res_high_po, one driven by the code and one by its complement, feed a fully differential amplifier in the inverting connection with a gain of 2/3. In each ladder CODE[9:7] switches seven equal unary legs of 8R in thermometer code and CODE[6:0] switches a 7-bit R-2R section, which joins the summing node through a series 7R. The on-resistance of the inverter that switches each leg is part of that leg, so the switch does not bend the transfer curve. After reset, a comparator across the outputs and a 5-bit trim DAC with a half-weight bit cancel the midscale offset, and DONE rises when the trim code is loaded.

## Block diagram

```
                ┌─────────────────── ascr2r_logic ───────────────────┐
  CODE[9:0] ──► │ code register, calibration sequencer, trim register │ ──► DONE
  CLK, RST_N ─► │                                                     │
                └───┬──────────────┬──────────────┬──────────────▲────┘
        D, DN, U, UN[6:0]  TRIM[5:0]   SWAP, CONNECT,       COMP
                    │              │        COMP_CLK             │
                    ▼              ▼              ▼              │
  VREFH ──► ┌──────────────┐   ┌──────────┐   ┌──────────────────┴┐
  VREFL ──► │ ladder_array │   │ trim_dac │   │ comparator        │
            │ drivers,     │   └────┬─────┘   │ StrongARM, input  │
            │ ladder P, M, │        │ trim    │ switches          │
            │ Rs to VSSA   │        ▼ currents└────────▲──────────┘
            │          INP ├──► ┌────────────────┐     │
            │          INM ├──► │ buffer         ├─────┴───► OUTP
            │ Rf, Cf ◄───────── │ 2-stage, CMFB  ├─────────► OUTM
            └──────────────┘    └───────▲────────┘
                        ┌──────┐        │
                        │ bias ├────────┴── bias currents to buffer, trim_dac, comparator
                        └──────┘
```

| Block | Contents |
|---|---|
| ladder_array | Ladders P and M, each with seven unary legs of 8R on quarter-size inverter drivers and a 7-bit R-2R section on full-size drivers with a tied dummy on its termination, joined through a series 7R, feedback resistors Rf = 2R/3 with their capacitors Cf, and level-shift resistors Rs to VSSA, drawn as one interleaved array with a dummy ring |
| code_predrivers | Kit buffers between the logic and the ladder drivers, buf_4 on the binary lines and buf_1 on the thermometer lines, whose drivers are a quarter of the gate load |
| buffer | Two-stage fully differential amplifier with a pfet_01v8_lvt input pair, class-AB output, Miller compensation on cap_mim_m3_1 and a resistive-sense CMFB loop holding VDD/2 |
| trim_dac | Five binary-weighted current bits and a half-weight bit into the buffer's first stage, with a unit current that tracks the input pair's gm and VDDA |
| comparator | Input switches that connect the outputs straight, exchanged or not at all, a static preamplifier that is on only while they are closed, and a StrongARM latch with an SR latch |
| bias | Self-biased beta multiplier near 10 uA with a start-up circuit that turns off once the reference runs, and one mirrored sink for each of the buffer, the trim DAC and the comparator's preamplifier |
| ascr2r_logic | Code register, calibration sequencer with a reset synchronizer, trim register |

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Sampling and calibration clock, up to 5 MHz |
| RST_N | in | Asynchronous reset, low active. Its release is synchronized inside the logic, and calibration starts two clocks after it. Hold it low for at least 10 us after VDDA, VREFH and VDDD are valid |
| CODE[9:0] | in | Input code, straight binary, sampled on the rising edge of CLK once DONE is high |
| DONE | out | High once calibration has loaded its trim code |
| OUTP, OUTM | out | Differential output, common mode VDD/2, for 5 pF and 20 kOhm to VDD/2 on each side |
| VDDA, VSSA | supply | Amplifier, bias, comparator and trim DAC |
| VREFH, VREFL | supply | Ladder drivers only. Tie them to VDDA and VSSA by separate wires at the top level |
| VDDD, VSSD | supply | Logic and predrivers |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA = VREFH = VDDD | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 105 | C |
| CLK frequency | | | 5 | MHz |
| Load on each output, to VDD/2 | | 5 pF and 20 kOhm | | |
| RST_N low after the supplies are valid | 10 | | | us |

## Transfer function

The ideal differential output is

OUTP - OUTM = (4/3) VDD (N - 511.5) / 1024

for the code N from 0 to 1023, so one LSB is (4/3) VDD/1024 (2.109, 2.344 and 2.578 mV at 1.62, 1.80 and 1.98 V). Code 512 gives +0.5 LSB and code 511 gives -0.5 LSB. The output is ratiometric to VREFH - VREFL, and each output swings VDD/2 +- VDD/3. The code reaches the ladders one clock after it is sampled.

### Segmented code

The logic splits the code into two parts and registers both on the same clock edge. CODE[6:0] drives the binary section directly (D[6:0], with DN[6:0] its complement). CODE[9:7] is decoded into seven thermometer lines, U[j] = 1 when CODE[9:7] > j, with UN[j] their complement. Ladder P sees M unary legs at VREFH and the binary code L, and its open-circuit voltage is VREFH (128 M + L)/1024. Ladder M sees the complement, 7 - M legs and 127 - L.

| CODE | U[6:0] | D[6:0] |
|---|---|---|
| 0 | 0000000 | 0000000 |
| 127 | 0000000 | 1111111 |
| 128 | 0000001 | 0000000 |
| 511 | 0000111 | 1111111 |
| 512 | 0001111 | 0000000 |
| 1023 | 1111111 | 1111111 |

Because a unary leg is only ever added, never exchanged for a set of binary legs, each of the seven segment boundaries (127 to 128, ..., 895 to 896) is a step of one leg against the binary section's full code, and the largest binary weight that must match another is 64 LSB. The major carry from 511 to 512, which the calibration searches across, is one of the segment boundaries.

### Switching order

The 14 unary legs of both ladders sit interleaved in the middle of the array, with each binary section on its own side. Positions are given in leg pitches from the array's centre, positive towards ladder M's binary section. Ladder P's leg j and ladder M's leg j switch on the same code edge (U[j] rises as UN[j] falls), so they sit at mirror images, and a linear gradient across the array leaves the same constant in OUTP - OUTM at every count.

| j | Ladder P leg (gate UN[j]) | Ladder M leg (gate U[j]) |
|---|---|---|
| 0 | +0.5 | -0.5 |
| 1 | -1.5 | +1.5 |
| 2 | +2.5 | -2.5 |
| 3 | -3.5 | +3.5 |
| 4 | +4.5 | -4.5 |
| 5 | -5.5 | +5.5 |
| 6 | +6.5 | -6.5 |

## Electrical characteristics

The figures below come from the CI run of commit 5b96f02, the second release with the thermometer-coded segment drawn and extracted (`.ci/run`, `signoff run signoff/ascr2r.toml` and `signoff/ladder_array.toml`) at the three corners tt_27C_1v80, ss_n40C_1v62 (res and cap high) and ff_105C_1v98 (res and cap low), with each output loaded by 5 pF and 20 kOhm to VDD/2. Min and Max are over the three corners, and over the ten mismatch samples at each corner where a row has samples. Typ is the tt_27C_1v80 run without mismatch, or the range of its ten samples. The source column says how each figure was made: "extracted" is a transistor simulation with the ladder array from its extracted layout and every other block from its schematic, "schematic" is a block alone from its schematic, and "model" is the Python model built from the operating points of the same transistor run.

| Parameter | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Resolution | | | 10 | | | |
| Monotonicity | smallest of the 1023 code steps, 10 samples a corner | 0.849 | 0.857 to 0.984 | 0.984 LSB | at least 0.5 LSB | model |
| Segment boundaries 128k - 1 to 128k | ladders alone, no mismatch | 0.991 | 0.998 | 0.998 LSB | 0.85 to 1.15 LSB | extracted |
| Binary carries 63 + 128k to 64 + 128k | ladders alone, no mismatch | 0.995 | 0.999 | 1.000 LSB | 0.85 to 1.15 LSB | extracted |
| Full-scale error, signed | codes 0 to 1023 against (4/3)(1023/1024) VDD | -0.149% | -0.067% | -0.067% | within 1% | extracted |
| Settled error from the endpoint line | 5 MS/s, 30 codes after calibration | 0.0068 | 0.0068 | 0.0524 LSB | at most 1 LSB | extracted |
| INL, largest over 1024 codes | 10 samples a corner | 0.048 | 0.050 to 0.179 | 0.181 LSB | at most 1.5 LSB | model |
| INL without mismatch | tt only | | 0.0018 LSB | | at most 1.5 LSB | model |
| DNL, largest over 1024 codes | 10 samples a corner | 0.042 | | 0.151 LSB | | model |
| DNL without mismatch | tt only | | 0.0021 LSB | | | model |
| Major-carry step 511 to 512 | 10 samples a corner | 0.917 | 0.924 to 1.016 | 1.016 LSB | 0.25 to 1.75 LSB | extracted |
| Model against transistors on the major carry | same run and sample | 0.000001 | | 0.0008 LSB | at most 0.2 LSB | model and extracted |
| SFDR of the output waveform, 2.489 MHz full-scale tone at 5 MS/s | period means, 10 samples a corner, settling and noise included | 19.9 | 26.3 (without mismatch) | 29.5 dBc | at least 62 dBc (stretch, open) | model |
| SFDR of the settled samples, same tone | sampled at the end of each period | 80.1 | 82.1 (without mismatch) | 82.1 dBc | | model |
| SFDR of the output waveform, 2.422 MHz full-scale tone, 64 samples | period means, no mismatch | 34.1 | 39.7 | 51.5 dBc | at least 62 dBc (open) | extracted |
| SFDR of the settled samples, same 64-sample tone | 1 ns before each code edge, no mismatch | 69.1 | 69.3 | 70.0 dBc | | extracted |
| Midscale offset before calibration | 10 samples a corner | -9.80 | | +9.62 mV | printed | extracted |
| Midscale error after calibration, calibration bench | 10 samples a corner, calibrated and read at the same corner | 0.03 | | 0.76 mV | at most 2 mV | extracted |
| Midscale error after calibration by the logic | whole circuit, no mismatch, calibrated and read at the same corner | 0.348 | 0.364 | 0.407 mV | at most 2 mV | extracted |
| Calibration time | rising CLK edges from RST_N to DONE | | 25 | | at most 64 | extracted, and the logic testbench |
| Full-scale settling to 0.5 LSB | both directions, -40 and 105 C at each corner | 62.4 | 84.8, 86.1 | 112.4 ns | at most 150 ns | extracted |
| Steepest full-scale slope over 1 ns | differential, -40 and 105 C at each corner | 57 | 155, 97 | 292 V/us | | extracted |
| Steepest slope against the step over its final time constant | worse of both directions | 0.38 | 0.77, 0.40 | 0.82 | at least 1.2 (open) | extracted |
| Differential loop phase margin | codes 0, 512, 1023, -40 and 105 C | 68.4 | 71.6, 76.5 | 76.5 deg | at least 55 deg | extracted |
| CMFB loop phase margin | codes 0, 512, 1023, -40 and 105 C | 60.4 | 65.3, 64.0 | 66.6 deg | at least 55 deg | extracted |
| Amplifier DC gain at codes 0 and 1023 | full load, -40 and 105 C | 61.8 | 74.2, 66.0 | 74.3 dB | at least 57 dB (budget) | extracted |
| Amplifier DC gain at code 512 | full load, -40 and 105 C | 67.1 | 73.4, 71.0 | 75.7 dB | at least 66 dB (budget) | extracted |
| Loop bandwidth at code 512 | feedback factor times GBW | 15.5 | 22.0, 21.6 | 29.9 MHz | at least 15 MHz (budget) | extracted |
| Summing-node feedback factor up to 30 MHz | magnitude against DC, codes 0, 512 and 1023 | 0.986 | 0.990 | 0.995 | at least 0.95 | extracted |
| Closed-loop bandwidth | -3 dB of OUTP - OUTM from VREFH at code 0, 10 samples a corner | 10.1 | 13.5 (without mismatch) | 17.2 MHz | | extracted |
| Output common-mode error | 30 codes at 5 MS/s | 0.56 | 2.20 | 3.25 mV | | extracted |
| Output noise density at 1 MHz | differential, code 512, estimate from .noise | 43.9 | 48.1 | 53.5 nV/rtHz | at most 60 (stretch) | extracted |
| Supply current of the analog part | VDDA, VREFH and VDDD at 5 MS/s over 30 codes | 0.644 | 1.000 | 1.570 mA | at most 1.8 mA at tt | extracted |
| Ladder current at the worst code (42 and 981) | ladders alone | 331 | 405.5 | 502 uA | at most 460 uA at tt | extracted |
| Logic power | 5 MHz, from the flow's power report at its fast corner | | 67.6 uW | | | flow |
| Reference current at the end of start-up | supply ramp from zero | 6.62 | 10.07 | 15.26 uA | at least 2 uA | schematic |
| Reference start-up time | to 90% of the final current | | 0.1 us | 0.1 us | at most 10 us | schematic |
| Trim range, half of the 64 codes | code 512 | 22.8 | 23.5 | 25.4 mV | at least 20 mV (budget) | extracted |
| Trim range with mismatch | 3 samples at ss_n40C_1v62 | 21.77 | | 23.15 mV | at least 20 mV (budget) | extracted |
| Largest full trim step | code 512 | 1.45 | 1.49 | 1.61 mV | at most 1.75 mV (budget) | extracted |
| Largest full trim step with mismatch | 3 samples at ff_105C_1v98 | 1.598 | | 1.644 mV | at most 1.75 mV (budget) | extracted |
| Comparator decision time at 0.3 mV | from the strobe | 0.73 | 0.81 | 1.15 ns | at most 20 ns (budget) | schematic |
| Comparator offset difference, straight against exchanged | 10 samples a corner, magnitude | 0 | | 0.141 mV | at most 0.5 mV | schematic |
| Comparator supply current during calibration | CONNECT high, 10 samples a corner | 5.96 | 9.32 to 11.1 | 17.3 uA | | schematic |

The supply current of the logic is not simulated on transistors, because the logic runs in Icarus during the whole-circuit run. Its 67.6 uW at 5 MHz, about 0.04 mA at 1.8 V, is the flow's estimate with its default switching activity, so the whole DAC draws about 1.04 mA at tt. The noise figure is an estimate from a small-signal .noise analysis at code 512, because ngspice has no periodic noise analysis and its devices are silent in transient. The comparator, which is disconnected in operation, is left out of it, and the model's spectrum adds that density as white noise over the Nyquist band. The SFDR of the output waveform is that of its means over each sample period, which is what a spectrum analyser reads. The model reads it 3.6 to 11.6 dB worse than the transistors do on the same tone, and the one draw at 79.4 dBc is a model without a slew limit, whose time constant was read from a late ripple (see the model's documentation).

## Calibration

Calibration runs once after every release of RST_N, and you need do nothing but wait for DONE. The logic holds code 512, connects the comparator straight across the outputs and runs a 5-bit successive-approximation search of the trim code. It then holds code 511, exchanges the comparator inputs, reads the decision as COMP XOR SWAP and repeats the search. Each search returns the largest trim code below its threshold, and the logic loads their midpoint T1 + T2 + 1 in half steps with the half-weight bit. This cancels the comparator's offset and the half-LSB step between the two codes and leaves at most half a trim step. The output stays at codes 511 and 512 until DONE rises.

The trim code is found at the temperature and supply at which calibration runs, and the midscale figures of this datasheet hold there. The untrimmed offset moves with temperature, so a code found at 27 C and held while the chip cools to -40 C fails the 2 mV limit in some mismatch samples. Pull RST_N low and release it again to recalibrate after a large change of temperature or supply.

| Phase | Rising CLK edges after RST_N rises |
|---|---|
| Reset synchronizer | 1 and 2 |
| Search at code 512, comparator straight | 3 to 14 (one clock of settling, then two clocks a bit) |
| Search at code 511, comparator exchanged | 14 to 25 |
| Trim code loaded, comparator disconnected, DONE high | 25 |
| First code that you present is sampled | 26 |

At 5 MHz DONE rises 5.0 us after RST_N. Each trim trial is held for a full clock before the comparator is strobed, and the comparator's decision is read one clock after the strobe. The trim covers at least +-20 mV at the output in 63 half steps at every supply, and the largest full step is at most 1.75 mV. The logic's edge-by-edge sequence is given in Calibration logic, and the step table and the transistor-level calibration runs in Midscale calibration.

### Over a population of parts

The calibrated midscale is judged by the signed errors of codes 512 and 511 from +0.5 LSB and -0.5 LSB, over 100 mismatch samples at each corner. Their mean is close to zero, so abs(mean) + 3 sigma is the band that holds 99.7% of parts. The comparator's two paths differ by at most 0.2 mV in the same sweep, and SWAP leaves half of that in the midpoint.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 | Limit |
|---|---|---|---|---|
| Error of code 512, abs(mean) + 3 sigma | 1.16 mV | 1.06 mV | 1.20 mV | 2 mV |
| Error of code 511, abs(mean) + 3 sigma | 1.09 mV | 1.08 mV | 1.29 mV | 2 mV |
| Worst of 100 samples, either code | 1.09 mV | 0.91 mV | 1.06 mV | 2 mV |
| Comparator path difference, mean + 3 sigma | 0.14 mV | 0.20 mV | 0.06 mV | 0.5 mV |
| Midscale offset before calibration, sigma | 4.83 mV | 4.63 mV | 5.09 mV | |
| Trim span, mean - 3 sigma (30 samples) | 21.75 mV | 20.36 mV | 24.03 mV | at least 20 mV |
| Largest trim step, mean + 3 sigma (30 samples) | 1.65 mV | 1.66 mV | 1.74 mV | at most 1.75 mV |

The table comes from `make mismatch` in parts on the first release's ladder array, listed with the whole sweep in `doc/mismatch.md`, and these parts were not run again on the segmented array (an open item on `signoff/pending`). In the CI run of commit 5b96f02 the untrimmed offset spread with a sigma of 5.0 to 6.2 mV over ten samples a corner, against 4.6 to 5.1 mV over 100 in that sweep, and the calibrated error stayed within 0.76 mV. The parts were the calibration and comparator benches with 100 samples a corner at commit efe9e06, and the trim bench with 30 samples a corner at commit 540a1a5, both with the extracted array and CI's seeds. The trim limits hold at three sigma with little to spare, 1.8% on the span at ss and 0.6% on the step at ff.

![Calibration searches](plots/calibration.png)

The plot shows the calibration bench at tt_27C_1v80 for mismatch samples 1 to 4, from `make plots` on the tree of commit 656d5b8 with the segmented array (the same seeds as CI, so the same untrimmed offsets of -7.68, +8.87, +6.31 and -2.71 mV). Each search closes on its threshold from either sign of offset, and the four samples end within 0.51 mV of the ideal midscale.

## Curves

The curves come from `make plots` on the tree of commit 656d5b8, the segmented release (its circuits are those of the CI run of commit 5b96f02 except the whole-circuit bench's step cap): the settle bench at tt_27C_1v80 at both temperatures, and the model bench at tt_27C_1v80 without mismatch and with mismatch samples 1 to 3. `make plots` writes them again from new runs.

![Full-scale steps](plots/full_scale_step.png)

The full-scale step settles to 0.5 LSB within 87 ns of the input edge at tt at both temperatures. The segmented array's 1.31 pF Cf puts a pole near 18 MHz in the signal path, so the step starts more gently than in the first release, whose steps settled within 56 ns.

![Modelled transfer, INL and DNL](plots/transfer.png)

The error from the ideal line is dominated by the buffer's offset and the gain error of its finite loop gain. INL and DNL are taken against the endpoint line, and the segment boundaries are drawn in grey. With mismatch the INL is a sawtooth of the binary section's error repeated in each of the eight segments, offset by each unary leg's own error, and the largest INL of the three samples stays under 0.13 LSB.

![Spectrum](plots/spectrum.png)

The spectrum is that of the period means of the model's 4096-sample record of a 2.489 MHz full-scale tone at 5 MS/s, with the buffer's large-signal settling and the output noise, which is what a spectrum analyser reads at the output. The largest spur is the third harmonic, folded next to the tone. The model takes its slew rate from the error area of full-scale steps, and it reads the transistors' own tone 12.6 to 22.1 dB worse than they are (see SFDR above). The settled samples, read just before each code edge, reach 80.1 to 82.1 dBc.

## Mismatch

`make mismatch` runs the carry, model, calibration, comparator and trim benches with 100 mismatch samples at every corner, outside CI. On the segmented release its linearity part, `make mismatch-linearity SAMPLES=100` at commit 5b96f02, gave the figures below with CI's seeds and no sample outside any limit (`doc/mismatch_segmented.md`, written by `make mismatch-table` from that part). The calibration and trim parts were not run again on the segmented array, and their sweep on the first release's array stays in `doc/mismatch.md`.

| Row | Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Worst of 100 | Limit |
|---|---|---|---|---|---|---|---|
| Smallest of the 1023 code steps (LSB) | tt_27C_1v80 | 0.933 | 0.036 | 0.826 | | 0.857 | at least 0.5, and mean - 3 sigma above 0 |
| | ss_n40C_1v62 | 0.931 | 0.037 | 0.822 | | 0.853 | |
| | ff_105C_1v98 | 0.927 | 0.037 | 0.817 | | 0.849 | |
| INL, model (LSB) | tt_27C_1v80 | 0.089 | 0.029 | | 0.176 | 0.179 | at most 1.5, and mean + 3 sigma at most 0.5 at tt |
| | ss_n40C_1v62 | 0.090 | 0.029 | | 0.177 | 0.181 | |
| | ff_105C_1v98 | 0.090 | 0.029 | | 0.177 | 0.179 | |
| Major-carry step (LSB) | tt_27C_1v80 | 0.989 | 0.045 | 0.853 | 1.124 | 0.889 | 0.25 to 1.75 |
| | ss_n40C_1v62 | 0.985 | 0.045 | 0.850 | 1.121 | 0.886 | |
| | ff_105C_1v98 | 0.982 | 0.045 | 0.846 | 1.117 | 0.883 | |
| Model against transistors on the major carry (LSB) | every corner | | | | at most 0.0012 | 0.0012 | at most 0.2 |

The segment did what it was built for. The major carry's sigma fell from 0.194 LSB in the first release to 0.045 LSB, because the step from 511 to 512 now turns on one unary leg of eight units against the binary section, and no code step comes closer than 0.82 LSB to zero at three sigma, so the transfer is monotonic over the population.

## Unmet and open items

In the CI run of commit 5b96f02 every row of the specification that binds is met, the array's configuration ends SIGNOFF PASS, and the DAC's ends SIGNOFF OPEN, because three project rows of the output waveform are missed. They and the other open items are listed on `signoff/pending`.

| Item | Best figure | Target |
|---|---|---|
| SFDR of the output waveform, 64-sample tone on transistors | 34.1 dBc at ss_n40C_1v62, 39.7 at tt, 51.5 at ff (37.6 to 46.4 dBc in the first release) | at least 62 dBc |
| Model against transistors on that SFDR | 12.6 to 22.1 dB, the model reads worse (3.6 to 11.6 dB in the first release) | at most 3 dB |
| Steepest full-scale slope against the step over its final time constant | 0.38 to 0.82 (0.52 to 2.67 in the first release) | at least 1.2 |
| SFDR of the model's output waveform (stretch row) | 19.9 to 29.5 dBc with mismatch | at least 62 dBc |
| CI time with the planted faults (budget) | 129.7 CPU-minutes in the final run (116.5 to 131.0 over four runs of the same circuits) | at most 120 |
| Calibration and trim sweep of 100 samples on the segmented array | not run | three-sigma bands inside their limits |
| Trim margins under mismatch (budget) | span mean - 3 sigma 5.4% above 20 mV at ss, step mean + 3 sigma 3.5% under 1.75 mV at ff, on the first release's array | the margins that the corners leave |
| Settling of the trim units' gate line after a transient operating point | not checked on the present unit | settled |

The waveform's SFDR is set by the buffer's large-signal settling. The slew boost raised the steepest full-scale slope 3 to 8 times and the waveform's SFDR from 23 to 33 dBc to 38 to 46 dBc, but the first stage's current still bends twice against its input error, between the input pair's limit and the boost's onset. A first stage that stays linear over the 0.7 V of error that a full-scale step leaves needs about 0.35 mA more than the buffer's 0.65 mA budget. The segmented array's larger Cf, which the summing node's feedback factor asks for, slows the step's start further. The settled samples, which a sampling load such as a converter reads just before each code edge, reach 69.1 to 70.0 dBc on the 64-sample record, near its quantization limit.

## Layout

The ladder array is drawn by `layout/ladder_array.py` with klayout.db. Every resistor is a res_high_po unit 3.5 um wide (R = 10.0 kOhm at l = 106.56 um, 373 um2), in 92 columns of two units each. The 14 unary legs sit in the middle in the switching order above, each binary section with its series 7R and its feedback network on its own side, and a ring of dummy units surrounds the field. The drivers sit in one row above the routing channel, binary drivers with four PMOS fingers of 48.75 um and one NMOS finger of 36 um, unary drivers with one of each at 48.75 um and 9 um. The array covers 131,190 um2 (0.131 mm2, at most 0.15 mm2) and ends SIGNOFF PASS in its own configuration, with DRC clean, LVS matched and its layout fault caught, in the CI run named under Electrical characteristics. The other blocks are not drawn in this release, so every figure of theirs is from the schematic with junction areas and estimated wire loads.

![Ladder array](ladder_array_layout.png)
