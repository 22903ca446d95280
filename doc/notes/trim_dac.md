# trim_dac

The trim DAC cancels the midscale offset of the buffer by steering current into the buffer's fold nodes. Five binary bits of 16, 8, 4, 2 and 1 steps and one half-step bit each send their current to TRIMP or to TRIMM. The total is constant, so the common mode of the buffer does not move with the code. A higher code raises OUTP - OUTM.

## Ports

| Port | Direction | Function |
|---|---|---|
| T5 .. T0 | in | Trim code, 0 or VDDD from buf_2 predrivers. T5 .. T1 weigh 16 .. 1 steps, T0 half a step. Midscale is 32 |
| TRIMP, TRIMM | out | Currents into the buffer's fold nodes (0.2 to 0.4 V). A high bit sends its current to TRIMM |
| IBIAS | in | 10 uA sunk by the bias block (IB_TRIM) |
| VDDA, VSSA | supply | |

## Design

The output step per 5-bit code is (7/3) dI / gm1, where dI is the change of the differential current into the fold nodes, 7/3 is the noise gain of the inverting network and gm1 is the transconductance of one buffer input device (pfet_01v8_lvt w=80 l=1.5 at 50 uA). A unit current copied from the bias reference would make the step follow kT/q or 1/(mu R) over the corners. The unit current is therefore made proportional to gm1 and to VDDA, so that the step follows VDDA alone.

The circuit has four parts:

- A replica pair (XMRA, XMRB, w=8 l=6) runs from a 2.5 uA tail, a quarter of IB_TRIM. It has the same inversion level as the buffer's input devices and carries 1/40 of their current, because both tails are copies of the same reference.
- A divider of 33 equal res_high_po segments drives the replica gates 1/33 of VDDA apart (55 mV at 1.8 V). The pair's drain currents then differ by dI = gmr VDDA/33, where gmr is the replica's transconductance.
- An NMOS mirror takes this difference. Half of it is folded up by XMNY and the cascode XMNC into four diode-connected unit PMOS, which set the gate of the unit arrays. One unit therefore carries dI/8.
- Bit k has 2^k units on its own node, and two lvt PMOS switches steer that node to TRIMP or TRIMM. A local inverter drives the TRIMM switch.

One step moves two units from TRIMP to TRIMM, so the differential current changes by four units, dI/2. For a replica at 1/20 of the input device's current (w=8 l=3), gm1/gmr read 20.8 to 21.0 over the corners in a plain deck, a little above the current share. The present replica carries half that current at the same density, so gm1/gmr is about 42 and the step is

    Vstep = (7/3) (gmr VDDA / 33) / (2 gm1) = (7/3) VDDA / (33 x 2 x 42) = 0.84e-3 VDDA

which is 1.52 mV at 1.8 V. The pair's compression at 55 mV takes off about 1%. gm1 cancels, and what is left is a resistor ratio and the ratio of two like devices at one current density. The specification's limits of at least 1.29 mV at 1.62 V and at most 1.75 mV at every corner allow a spread of 11% besides VDDA. The centre of that window is 0.84 mV per volt.

A unit current of VDDA over a res_high_po was also considered. In a plain deck with the buffer's earlier 10:1 tail mirror, gm1 times the bias block's resistor read 3.12 at ss, 3.30 at tt and 3.36 at ff, so that choice would have spent 7.7% of the window before any mirror error.

### Sizes

| Devices | Size | Reason |
|---|---|---|
| XMD1 .. XMD4 | pfet_01v8_lvt w=5 l=1 | IB_TRIM diode, made of four tail units |
| XMT | pfet_01v8_lvt w=5 l=1 | Replica tail, 2.5 uA at tt |
| XMRA, XMRB | pfet_01v8_lvt w=8 l=6 | I/(W/L) 0.94 uA against 0.98 uA in the input device, 16 times the area of w=2 l=1.5 |
| XRD1 .. XRD33 | res_high_po w=0.69 l=200 | 95 kOhm each, 0.57 uA at 1.8 V |
| XMNB, XMNA, XMNX, XMNY | nfet_01v8 w=4 l=16 | 3, 3, 2 and 1 units. da and db sit within 45 mV |
| XMNC | nfet_01v8 w=2 l=1 | Cascode, gate on the replica tail |
| XMR1 .. XMR4, XMU | pfet_01v8_lvt w=0.5 l=16 | Unit, about 0.08 uA at tt, 67 instances |
| XSP, XSM | pfet_01v8_lvt w=0.5 l=0.5 | Switches |
| XIP, XIN | pfet_01v8, nfet_01v8 w=0.42 l=0.15 | Inverters |

The wire loads are 20 fF on TRIMP, TRIMM and the unit gate and 5 fF on each replica gate.

### Headroom

At ss_n40C_1v62 with the fold nodes at 0.2 V, a plain deck of the bias block, one buffer input pair and the DAC (not committed) gave these margins. It was run with the earlier sizes (replica w=8 l=3 at 5 uA, eight reference units, NMOS units w=2 l=8) and was not run again on the present ones.

| Device | Vds | Vdsat |
|---|---|---|
| XMT (replica tail) | 0.40 V | 0.09 V |
| XMU (units, worst is bit 5) | 0.67 V | 0.22 V |
| XMNA | 0.71 V | 0.09 V |
| XMNY | 0.47 V | 0.10 V |
| XMNC | 0.23 V | 0.05 V |

At ff_105C_1v98 XMRB keeps 0.36 V of Vds against a Vdsat of 0.26 V.

### Current

The block draws 19.0 uA from VDDA at tt, 13.1 uA at ss and 27.3 uA at ff, against a budget of 20 uA at tt. At tt this is 10.5 uA for IB_TRIM, 2.7 uA for the replica tail, 4.9 uA in the unit arrays, 0.6 uA in the divider and 0.3 uA in the reference branch. Each fold node receives half of the unit array current, 2.5 uA at tt. The figures come from a copy of the buffer_op bench with the trim DAC on its own supply source (`signoff sim` with `--schematic` at each corner, on a configuration that includes signoff/ascr2r.toml).

The IB_TRIM branch is the bias block's and cannot shrink here, and the unit current is fixed by the step. The first cut (22.6 uA at tt) ran the replica at 5 uA with eight reference units and a 48 kOhm divider segment. Halving the replica's tail and its W/L at the same current density halves dI, and four reference units instead of eight double the copy into the units, so the step is unchanged. With the divider segments doubled in length this saves 3.6 uA at tt. The replica keeps its area through a longer gate (w=8 l=6), because its offset moves the step (see Mismatch).

## Testbench

`benches/trim.sp` includes the whole analog top from `top_dc.spice`. It first checks the span at codes 0 and 1023 with the trim at 32. It then sets code 512 and sweeps all 64 trim codes with `alterparam trim=N`, `reset` and `op`, and prints these figures:

| Figure | Meaning |
|---|---|
| span_mv | Half of Vd(63) - Vd(0), signed, so that a wrong polarity reads negative |
| largest_step_mv | Largest Vd(c+2) - Vd(c) over c = 0 .. 61, in magnitude |
| smallest_half_step_mv | Smallest Vd(c+1) - Vd(c), signed, negative if the DAC is not monotonic |
| midscale_step_mv | Vd(32) - Vd(30), the step into midscale, where every bit changes |
| step_per_volt_mv | Mean step, 2 span_mv / 31.5, divided by VDD |
| common_mode_error_mv | Largest distance of the output common mode from VDD/2 over all operating points |

The specification asks for a span of at least +-20 mV (span_mv at least 20). The largest step is held to 1.75 mV, so that half a step still fits the calibrated-offset limit of 2 mV. The bench refuses a DAC whose span at trim 32 is more than 2% from (4/3)(1023/1024) VDD or of the wrong sign, or whose output common mode is more than 50 mV from VDD/2. You can run it with:

    signoff sim signoff/ascr2r.toml trim --corner tt_27C_1v80

The sweep steps the trim sources in place with `alter` rather than `alterparam` and `reset`, so each operating point starts from the previous solution. A first version reset the circuit for every code, and at tt 46 of its 66 operating points fell back to ngspice's transient operating point, so a run took about 6 minutes. Stepping in place gives the same figures at tt (span_mv 23.551, largest_step_mv 1.4973) in 48 seconds.

## Results

Schematic netlists, no mismatch, `benches/trim.sp` through `signoff sim`, with the present buffer and trim DAC.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 | Limit |
|---|---|---|---|---|
| span_mv | 23.66 | 21.71 | 26.27 | at least 20 |
| largest_step_mv | 1.504 | 1.382 | 1.669 | at most 1.75 |
| smallest_half_step_mv | 0.742 | 0.677 | 0.826 | above 0 |
| midscale_step_mv | 1.494 | 1.366 | 1.660 | |
| step_per_volt_mv | 0.835 | 0.851 | 0.842 | |
| common_mode_error_mv | 0.06 | 0.49 | 1.20 | at most 50 |

The runs were made with `signoff sim CONFIGURATION trim --corner tt_27C_1v80`, `--corner ss_n40C_1v62` and `--corner ff_105C_1v98`, on a configuration that includes signoff/ascr2r.toml unchanged. The step per volt spreads by 1.9% over the three corners. It reads higher at ss than the plain deck's 0.837 mV because the buffer's tail has only 0.25 V of Vds there. It runs at 8.7 times IB_TRIM against 10.0 at tt, while the replica tail keeps closer to its share, so gm1 falls against gmr. A plain deck of the top at code 512 put the fold nodes at 0.19 V (ss), 0.28 V (tt) and 0.40 V (ff). The ss span keeps 8.6% above its limit and the ff step 4.6% below its limit.

### Mismatch

Three mismatch samples at tt (`signoff sim CONFIGURATION trim --corner tt_27C_1v80 --samples 3`) gave:

| Sample | span_mv | largest_step_mv | step_per_volt_mv | Step against no mismatch |
|---|---|---|---|---|
| 1 | 23.78 | 1.621 | 0.839 | +0.5% |
| 2 | 21.81 | 1.419 | 0.769 | -7.8% |
| 3 | 23.27 | 1.518 | 0.821 | -1.7% |

Three samples give no useful sigma, but sample 2 alone would take the ss span to about 20.0 mV and a sample as far the other way would take the ff step to about 1.80 mV. The window of the specification leaves 4.6% to 8.6% for mismatch, so the spread must come down before the trim limits hold with mismatch at every corner. The unit's own mismatch, estimated at about 3% per unit from the kit's threshold mismatch, sets the differential nonlinearity of the low bits.

The sources of the spread were looked for with the same three samples. The numbering of the random draws follows the netlist, so each change also redraws the samples, and the comparison is rough.

| Change | Corners, step per volt (ss, tt, ff) | Samples against no mismatch |
|---|---|---|
| Replica w=4 l=3, NMOS units w=2 l=8 | 0.828, 0.817, 0.831 | -1.1%, -9.0%, -0.3% |
| Replica w=8 l=6, NMOS units w=4 l=16 (kept) | 0.851, 0.835, 0.842 | +0.5%, -7.8%, -1.7% |
| Also tail mirror units w=10 l=2 | 0.881, 0.827, 0.816 | +0.1%, -4.1%, +0.1% |
| Also tail mirror units w=20 l=1, 34 divider segments | 0.829, 0.832, 0.850 | +3.2%, -7.1%, -2.5% |

The larger replica and NMOS units did not move sample 2. Longer tail mirror units (XMD, XMT at l=2) nearly halved it, which points at the 1:4 tail mirror, but they spread the step by 8% over the corners. The buffer's own tail (l=1) loses current at ss -40 C, where its Vds is 0.25 V, and a replica tail at l=1 loses a similar share, which the l=2 tail no longer does. Wider l=1 units kept the corners but not the spread. A tail mirror that matches better without losing this tracking (for example a cascoded l=1 mirror, or a replica tail drawn from the buffer's own reference device) is still open.

## Failures met and mended

**Step spread from the fold-up mirror.** The first cut used nfet_01v8 w=2 l=4 throughout the NMOS mirror, with XMNY's drain straight on the unit gate. That drain sat 0.37 V above da at tt and 0.73 V at ff but level with it at ss, so the step per volt read 0.846 mV at ss and 0.872 mV at ff in the plain deck, and the ff step came within 1.3% of the 1.75 mV limit. The NMOS devices are now l=8, and the cascode XMNC holds XMNY's drain 0.23 to 0.25 V below da at every corner. The plain deck then read 0.837, 0.834 and 0.840 mV per volt at ss, tt and ff.

**Output common mode with the earlier buffer.** With the buffer's earlier, proportional-only CMFB, the constant 2.5 uA into each fold node moved the output common mode from 46 mV to 70 mV below VDD/2 at tt, and the bench refused. The present buffer's integral CMFB takes up the trim current, and the error stays below 2 mV at all three corners.

**Model check in plain decks.** A plain deck of the top at ss stops with `Fatal: Pclm ... is not positive` on the bias block's start-up pull-up (pfet_01v8 w=0.42 l=20). You must put `set ng_nomodcheck` in the deck's `.spiceinit`, as signoff's own start-up file does.
