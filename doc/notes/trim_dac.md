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

The output step per 5-bit code is (7/3) dI / gm1, where dI is the change of the differential current into the fold nodes, 7/3 is the noise gain of the inverting network and gm1 is the transconductance of one buffer input device (pfet_01v8_lvt w=80 l=1.5 at 50 uA). A unit current copied from the bias reference would make the step follow kT/q or 1/(mu R) over the corners. The unit current is therefore made proportional to gm1 and to VDDA, so that the step follows VDDA.

The circuit has four parts:

- A replica pair (XMRA, XMRB) runs from a 2.6 uA tail, a quarter of IB_TRIM. Each side is two w=40 l=15 devices in series, which act as one w=40 l=30 device. It has the inversion level of the buffer's input devices (I/(W/L) 0.98 uA against 0.94 uA) and carries about 1/40 of their current.
- A divider of 66 equal res_high_po segments drives the replica gates 2/66 of VDDA apart (54.5 mV at 1.8 V). The pair's drain currents then differ by dI = gmr 2 VDDA/66, where gmr is the replica's large-signal transconductance.
- An NMOS mirror takes this difference. XMNY and the cascode XMNC fold all of it up into eight diode-connected unit PMOS, which set the gate of the unit arrays. One unit therefore carries dI/8.
- Bit k has 2^k units on its own node, and two lvt PMOS switches steer that node to TRIMP or TRIMM. A local inverter drives the TRIMM switch.

One step moves two units from TRIMP to TRIMM, so the differential current changes by four units, dI/2. The step is

    Vstep = (7/3) (gmr 2 VDDA / 66) / (2 gm1) = (7/3) VDDA / (66 x 42.5) = 0.83e-3 VDDA

which is 1.50 mV at 1.8 V. gm1/gmr read 39.2, 42.5 and 43.3 at ss, tt and ff in a private deck of the whole top at trim 32 (with 2 VDDA/67 on the replica, not committed). gm1 cancels, and what is left is a resistor ratio and the ratio of two like devices at one current density.

The replica tail is drawn at l=4 for matching (see Mismatch). The buffer's own tail is l=1 and loses current at ss -40 C, where its Vds is 0.26 V (8.7 times IB_BUF against 10.0 at tt). The l=4 tail keeps its share, so gm1 falls against gmr there and the step per volt is 7.7% higher at ss than at tt. The step per volt spreads 9.5% over the three corners, within the 1.1x that the architecture allows besides VDDA. The tilt is largest where the supply is low and cold, where the span limit binds, and the step per volt is lowest at ff 1.98 V, where the step limit binds.

### Sizes

| Devices | Size | Reason |
|---|---|---|
| XMD1 .. XMD4 | pfet_01v8_lvt w=10 l=4 | IB_TRIM diode, four tail units |
| XMT | pfet_01v8_lvt w=10 l=4 | Replica tail, 2.6 uA at tt. l=4 for matching, w=10 for Vdsat 0.13 V at ss |
| XMRA_1, _2, XMRB_1, _2 | pfet_01v8_lvt w=40 l=15, two in series | W/L of w=8 l=6 at 25 times its area. Pair offset about 0.45 mV sigma against a 54.5 mV drive |
| XRD1 .. XRD66 | res_high_po w=0.69 l=100 | 47 kOhm each, 0.58 uA at 1.8 V |
| XMNB, XMNA, XMNX, XMNY | nfet_01v8 w=8 l=16, two in series | 3, 3, 2 and 2 units. Four times the area of the first cut |
| XMNC | nfet_01v8 w=1 l=2 | Cascode, gate on the replica tail |
| XMR1 .. XMR8, XMU | pfet_01v8_lvt w=0.75 l=20, two in series | Unit, about 0.075 uA at tt, 71 instances |
| XSP, XSM | pfet_01v8_lvt w=0.5 l=0.5 | Switches |
| XIP, XIN | pfet_01v8, nfet_01v8 w=0.42 l=0.15 | Inverters |

The wire loads are 20 fF on TRIMP and TRIMM, 30 fF on the unit gate and 5 fF on each replica gate.

A series pair of equal devices is used where one device would need a length beyond the kit's 20 um bins. In strong inversion at a fixed current, the current mismatch of a source falls with its total length and does not depend on its width, so the units are stacked for matching and widened only to keep Vdsat low.

### Headroom

A plain deck of the bias block and the DAC (build/opdeck, not committed) holds TRIMP and TRIMM at 0.2 V, loads IB_BUF with the buffer's reference diode and sets trim 32. At ss_n40C_1v62 without mismatch it gave these margins. For a series pair, Vds is taken across both devices and Vdsat from the lower one.

| Device | Current | Vds | Vdsat | Vds - Vdsat |
|---|---|---|---|---|
| XMT (replica tail) | 1.70 uA | 0.39 V | 0.13 V | 0.27 V |
| XMRA (replica, A side) | 1.10 uA | 0.57 V | 0.13 V | 0.44 V |
| XMRB (replica, B side) | 0.59 uA | 0.58 V | 0.10 V | 0.48 V |
| XMNA1 | 0.20 uA | 0.66 V | 0.07 V | 0.59 V |
| XMNY1 | 0.25 uA | 0.42 V | 0.08 V | 0.35 V |
| XMNC | 0.50 uA | 0.20 V | 0.09 V | 0.12 V |
| XMU5_1 (worst unit) | 0.063 uA | 0.67 V | 0.26 V | 0.40 V |

XMNC has the smallest margin. At ss the pair is driven 49 mV apart, so the A side carries 65% of the tail.

### Current

The same deck gives the block's supply current as 19.0 uA at tt, 13.6 uA at ss and 26.8 uA at ff, against a budget of 20 uA at tt. At tt this is 10.4 uA for IB_TRIM, 2.6 uA for the replica tail, 4.8 uA in the unit arrays, 0.6 uA in the reference units and 0.6 uA in the divider. The fold nodes receive 2.34 uA (TRIMP) and 2.42 uA (TRIMM) at trim 32. The IB_TRIM branch is the bias block's and cannot shrink here, and the unit current is fixed by the step.

## Testbench

`benches/trim.sp` includes the whole analog top from `top_dc.spice`. It first checks the span at codes 0 and 1023 with the trim at 32. It then sets code 512 and steps all 64 trim codes in place with `alter`, so that each operating point starts from the previous solution, and prints these figures:

| Figure | Meaning |
|---|---|
| span_mv | Half of Vd(63) - Vd(0), signed, so that a wrong polarity reads negative |
| largest_step_mv | Largest Vd(c+2) - Vd(c) over c = 0 .. 61, in magnitude |
| smallest_half_step_mv | Smallest Vd(c+1) - Vd(c), signed, negative if the DAC is not monotonic |
| midscale_step_mv | Vd(32) - Vd(30), the step into midscale, where every bit changes |
| step_per_volt_mv | Mean step, 2 span_mv / 31.5, divided by VDD |
| common_mode_error_mv | Largest distance of the output common mode from VDD/2 over all operating points |

The specification asks for a span of at least +-20 mV (span_mv at least 20). The largest step is held to 1.75 mV, so that half a step still fits the calibrated-offset limit of 2 mV. Both must also hold with mismatch: at ss_n40C_1v62 the span's mean - 3 sigma must be at least 20 mV, and at ff_105C_1v98 the largest step's mean + 3 sigma at most 1.75 mV. The bench refuses a DAC whose span at trim 32 is more than 2% from (4/3)(1023/1024) VDD or of the wrong sign, or whose output common mode is more than 50 mV from VDD/2. You can run it with:

    signoff sim signoff/ascr2r.toml trim --corner ss_n40C_1v62,ff_105C_1v98,tt_27C_1v80 --samples 30 --seed 7 -j 3

A run at ss_n40C_1v62 takes three to four minutes on one thread, because each of its operating points needs gmin stepping.

## Results

All figures come from `benches/trim.sp` through `signoff sim signoff/ascr2r.toml trim --corner ss_n40C_1v62,ff_105C_1v98,tt_27C_1v80 --samples 30 --seed 7 -j 3`, with the extracted ladder array and the schematics of the other blocks. Without mismatch it gave:

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 | Limit |
|---|---|---|---|---|
| span_mv | 23.49 | 22.76 | 25.41 | at least 20 |
| largest_step_mv | 1.493 | 1.449 | 1.615 | at most 1.75 |
| smallest_half_step_mv | 0.736 | 0.711 | 0.798 | above 0 |
| midscale_step_mv | 1.482 | 1.434 | 1.605 | |
| step_per_volt_mv | 0.828 | 0.892 | 0.815 | |
| common_mode_error_mv | 1.61 | 2.04 | 0.45 | at most 50 |

The same run's 30 mismatch samples at each corner (ngspice seeds 70001 to 70030) gave:

| Corner | span_mv mean | sigma | mean - 3 sigma | largest_step_mv mean | sigma | mean + 3 sigma |
|---|---|---|---|---|---|---|
| ss_n40C_1v62 | 22.81 | 0.805 | 20.39 | 1.490 | 0.062 | 1.677 |
| tt_27C_1v80 | 23.49 | 0.572 | 21.77 | 1.522 | 0.044 | 1.654 |
| ff_105C_1v98 | 25.39 | 0.448 | 24.04 | 1.636 | 0.034 | 1.739 |

The span at ss keeps 2.0% above its limit at mean - 3 sigma, and the step at ff 0.6% below its limit at mean + 3 sigma. The midscale step, where 32 units replace 30, spreads most (midscale_step_mv sigma 6.7% at ss and 3.5% at ff). Every sample was monotonic, with smallest_half_step_mv at least 0.548 mV.

CI's own draws (`signoff sim signoff/ascr2r.toml trim --corner ss_n40C_1v62,ff_105C_1v98,tt_27C_1v80 --samples 3 -j 3`, no seed) gave:

| Sample | ss span_mv | ss largest_step_mv | ff span_mv | ff largest_step_mv | tt span_mv | tt largest_step_mv |
|---|---|---|---|---|---|---|
| 1 | 23.42 | 1.525 | 25.67 | 1.650 | 23.88 | 1.543 |
| 2 | 23.27 | 1.488 | 25.70 | 1.639 | 23.87 | 1.524 |
| 3 | 23.40 | 1.523 | 25.84 | 1.661 | 23.99 | 1.550 |

These three samples lie within 0.8% of each other in span, far closer than the 30 samples of `--seed 7`, so they say little about the spread.

## Mismatch

The spread was traced with a private deck (not committed) that solves the whole top once at trim 32 and reads every device current, with the draws of `--seed 7` (ngspice seeds 70001 to 70030). The span and every 5-bit step follow from the unit currents and gm1 alone. On the first cut the deck reproduced the bench's mean and sigma of span_mv and largest_step_mv at ff_105C_1v98 within 0.1% (bench: `signoff sim signoff/ascr2r.toml trim --corner ff_105C_1v98 --samples 30 --seed 7 -j 3`, span_mv 27.31 with sigma 4.64%, largest_step_mv 1.780 with sigma 5.04%, mean + 3 sigma 2.049 mV).

The first cut had an l=1 tail (w=5), a w=8 l=6 replica at VDDA/33, NMOS units of one w=4 l=16 and units of one w=0.5 l=16. Its 30 draws at ff_105C_1v98 split as follows.

| Factor | Sigma |
|---|---|
| Tail copy, XMT against XMD | 3.5% of the tail current, about 2.1% of the step, because gmr follows the tail with an exponent of 0.61 |
| Replica offset, dI/gmr | 2.7% |
| NMOS difference mirror, XMNY against dI | 1.0% |
| Unit reference, mean unit against XMNY | 0.6% |
| Buffer and bias outside this block, IB_TRIM^0.6 against gm1 | 1.4% |
| Span, all together | 4.6% |
| Midscale units, 2 (S5 - S4..1) against four mean units | 4.0%, from 1.2% for each unit |
| Midscale step, all together | 6.9% |

The tail copy and the replica's offset set the common gain, and the 62 units that change at midscale set the step's own part. At ss_n40C_1v62 every factor is about twice as large. The units spread 2.4% each (l=2 tail variant), and the buffer and bias outside this block spread 2.7 to 2.8% in every variant. That outside part alone puts the span's mean - 3 sigma 8% below its mean, so the nominal span at ss must sit near 22.5 mV.

At l=1 and 2.6 uA the tail copy cannot match better within the budget, because the mismatch of a source in strong inversion falls with its length and the square root of its current and not with its width. A longer tail gives up the tracking of the buffer's starved tail at ss, which raises the step per volt at ss against ff. The variants below were run in the private deck on the same draws at ss_n40C_1v62 and ff_105C_1v98. Each row adds to the one above it.

| Variant | ss span mean - 3 sigma (mV) | ff largest step mean + 3 sigma (mV) |
|---|---|---|
| Replica of 3 by 3 w=8 l=6, NMOS units of 2 by 2 w=4 l=16, tail l=2 | 19.24 | 1.843 |
| Tail l=4 | 19.88 | 1.804 |
| Units of two w=0.5 l=20 in series | 19.64 | 1.733 |
| Eight reference units | 19.95 | 1.746 |
| Replica of two w=40 l=15 in series, tail and units wider (w=10, w=0.75) | 20.69 | 1.742 |
| Drive 2 VDDA/67 | 20.69 | 1.711 |

A drive of 2 VDDA/33 on the smaller replica cut its offset share by half but compressed the pair. The step per volt fell 5.6% at ss and 3.1% at ff, which took away part of the tilt that the span limit needs. A w=10 l=8 tail with the large replica reached 20.94 mV and 1.720 mV, but spread the step per volt by 10.7% over the three corners, beyond the 1.1x that is allowed. The last row was then moved to 2 VDDA/66 to bring the step closer to the centre of the window, and that is the netlist in the tables above. A bench run of the 2 VDDA/67 version was stopped after 23 samples at ss, where the span's mean - 3 sigma read 20.08 mV (`signoff sim signoff/ascr2r.toml trim --corner ss_n40C_1v62,ff_105C_1v98 --samples 30 --seed 7 -j 3`).

The remaining spread at ss is mostly outside this block (the bias block's IB_BUF and IB_TRIM mirrors and the buffer's 10:1 l=1 tail mirror), so the window cannot be widened much further here.

## Failures met and mended

**Time-out at ss in CI.** In the CI run of commit 878b57a the bench's four runs at ss_n40C_1v62 had not finished after the 5 minutes that the bench then allowed, so the trim rows gave no value. Run alone one after another (`signoff sim signoff/ascr2r.toml trim --corner ss_n40C_1v62 -j 1`, same commit), they took 3.1 minutes without mismatch and 3.7, 3.8 and 3.4 minutes for samples 1 to 3, with gmin stepping at all 66 operating points of each, and with eight runs side by side they take longer. The time-out is now 15 minutes, and in the CI run of commit 2120291 the ss runs took 4.7 to 6.3 minutes. Why every operating point now needs gmin stepping, where the in-place stepping first gave 48 seconds at tt, has not been looked into.

**Step spread from the fold-up mirror.** The first cut used nfet_01v8 w=2 l=4 throughout the NMOS mirror, with XMNY's drain straight on the unit gate. That drain sat 0.37 V above da at tt and 0.73 V at ff but level with it at ss, so the step per volt read 0.846 mV at ss and 0.872 mV at ff in a plain deck. The NMOS devices are now long, and the cascode XMNC holds XMNY's drain below da at every corner.

**Output common mode with the earlier buffer.** With the buffer's earlier, proportional-only CMFB, the constant trim current into each fold node moved the output common mode from 46 mV to 70 mV below VDD/2 at tt, and the bench refused. The present buffer's integral CMFB takes up the trim current, and the error stays near 2 mV at all three corners.

**Model check in plain decks.** A plain deck of the top at ss stops with `Fatal: Pclm ... is not positive` on the bias block's start-up pull-up (pfet_01v8 w=0.42 l=20). You must put `set ng_nomodcheck` in the deck's `.spiceinit`, as signoff's own start-up file does.

**Unit stacks too wide.** Units of three w=1.5 l=16 devices in series put about 40 pF on the unit gate, which XMNY charges with 0.3 uA. Where ngspice fell back to its transient operating point, the 30 us ramp left the gate unsettled, and a sweep of the whole top at tt read Vd(0) at -11 mV instead of -23 mV. With units of two w=0.5 l=20, a transient operating point at ss matched one with a 1 ms ramp within 0.01%. The present units (two w=0.75 l=20) carry less than half the area of the first stacks and 1.5 times that of the checked ones. They were not checked this way, and the bench's own sweep steps from the previous solution.
