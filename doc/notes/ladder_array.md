# ladder_array

The block contains both segmented 10-bit ladders of the ascr2r DAC, their 30 drivers, the two feedback networks and the two level-shift resistors. Each ladder has seven unary legs for CODE[9:7] and a 7-bit R-2R section for CODE[6:0]. Every resistor is its own res_high_po unit of width 3.5 um, so the layout script can draw the block as one unit array.

## Design

Ladder P drives summing node INP and ladder M drives INM. Each unary leg is eight R' units in series with a quarter-size driver, and it runs from its driver straight to the summing node. The binary section is the first release's ladder cut to seven bits, with its terminating leg and a dummy driver held low, and its top tap (tapp6 or tapm6) reaches the summing node through a series 7R. The summing node therefore sees eight branches of 8R, a Thevenin resistance of R, so the buffer, Rf, Rs and the gain of 2/3 are those of the first release. The open-circuit voltage is VREFH (128 M + L)/1024 for M unary legs high and binary code L.

| Port | Drives |
| --- | --- |
| DN[i], D[i] | binary leg i of ladder P (high for CODE[i] = 1) and of ladder M |
| UN[j], U[j] | unary leg j of ladder P (high for U[j] = 1) and of ladder M (high for UN[j] = 1) |
| VREFH, VREFL | driver sources |
| INP, INM | summing nodes |
| OUTP, OUTM | buffer outputs, fed back through Rf and Cf |
| VSSA | substrate, Rs and the NMOS bodies |

Ladder M has 7 - M unary legs high when ladder P has M. The nets that the model bench probes (legp0 to legp6, legpt, tapp0 to tapp6, ulegp0 to ulegp6 and the same with m) are labelled in the layout and keep their names in the extraction.

| Element | Device | Value at tt 27 C |
| --- | --- | --- |
| R (series, 7R, Rf, Rs) | res_high_po w=3.5 l=106.56 | 10000.1 Ohm, 373 um2 |
| R' (every leg unit) | res_high_po w=3.5 l=106.455 | 9990.3 Ohm |
| Binary driver | pfet_01v8 w=195 l=0.18 nf=4, nfet_01v8_lvt w=36 l=0.15 | 19.76 and 19.88 Ohm |
| Unary driver | pfet_01v8 w=48.75 l=0.18, nfet_01v8_lvt w=9 l=0.15 | 79.04 and 79.91 Ohm |
| Rf | R parallel 2R (3 units) | 6.67 kOhm |
| Cf | cap_mim_m3_1 14 x 46 um | 1.31 pF |
| Rs | 1 unit, summing node to VSSA | 10.0 kOhm |

The derivations of R, R', the quarter driver and Cf are in the netlist comments, together with the switching order of the unary legs.

### Unit

The array holds 178 units (85 in each ladder, 3 in each Rf and 1 in each Rs). The first release's 1004 um2 unit would take the whole 0.15 mm2 by itself, so the unit is 373 um2, inside the 300 to 450 um2 range that meets every matching budget of the segmented ladder. A unit's sigma is 2.06%/sqrt(373) = 0.107% plus about 0.03% from its contact heads. The width 3.5 um has no width-specific model, so Magic extracts the same generic sky130_fd_pr__res_high_po as the schematic.

### Drivers

A unary driver is one finger of the binary PMOS and a quarter of its NMOS (w=9 and w=36 share one kit bin), so its Ron is four times the binary driver's while the leg is four times longer. 8R' + 4 Ron = 8R then holds with the same R' = R - Ron/2 as the binary legs, and one unit length serves every leg. The PMOS stays at l=0.18 because a 0.15 um device leaks about 14 uA per driver at ff 105 C. The quarter gate load suits the quarter-size predriver.

### Feedback capacitor

Cf cancels the summing-node pole, Rf Cf = (R || Rs) Csum. Each unary leg is a chain of eight units whose driver end is at AC ground, so it loads the node with about 2.7 unit capacitances, and the 7R as much again. With about 23 unit capacitances of 40 fF, the input device's Cgg of 0.494 pF and 80 fF of route, the lumped sum asks for 1.12 pF. The AC run on the extracted array needed more, because the legs are distributed lines and not lumped capacitors (see the failure below), and Cf is 14 x 46 um, 1.31 pF.

## Testbenches

benches/ladder.sp holds INP and INM at (5/7) VDD/2 and OUTP and OUTM at VDD/2, and solves 34 codes through 50 Ohm sources: 0 and 1023, both sides of every segment boundary 128k, both sides of every binary carry 63 + 128k to 64 + 128k, and codes 42 and 981 for the current. The transfer is Rf times the current into each summing-node source, with Rf measured from the output source currents, and the LSB is the measured span over 1023. The binary drivers' Ron comes from leg 6 at code 64 and the unary drivers' from leg 0 at code 128. You can run it with:

    signoff sim signoff/ascr2r.toml ladder --corner tt_27C_1v80

benches/summing_node.sp drives OUTM and OUTP in antiphase with 1 V of AC and prints the feedback factor v(INP)/v(OUTM) and v(INM)/v(OUTP) from 1 kHz to 30 MHz at codes 512, 0 and 1023. The outputs sit at the DC levels where the loop would hold the summing nodes at 5/14 VDD. Each summing node carries a pfet_01v8_lvt w=80 l=1.5, the buffer's input device, at half the 105 uA tail with its drain at the fold node (0.31 V) and its source bypassed, because the tail is an AC ground for the differential loop, and 50 fF for the route to the buffer. The lag is counted against the 1 kHz phase, and a lead counts as none. You can run it with:

    signoff sim signoff/ladder_array.toml summing_node --corner tt_27C_1v80

Both benches print `Error: refused, ...` for a circuit that misses its span or polarity by more than 2 % (ladder) or whose DC feedback factor is more than 2 % from 3/7 or of the wrong sign (summing node).

## Results

Extracted array, no mismatch, from `signoff sim signoff/ascr2r.toml ladder --corner tt_27C_1v80,ss_n40C_1v62,ff_105C_1v98 -j 2` and `signoff run signoff/ladder_array.toml` (summing node), on commit 26888dc.

| Figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 | Row |
| --- | --- | --- | --- | --- |
| ron_pct (binary) | 0.0991 | 0.0979 | 0.1090 | at most 0.15 at tt |
| ron_unary_pct | 0.0993 | 0.0983 | 0.1090 | at most 0.15 at tt |
| carry_lsb (511 to 512) | 0.9979 | 0.9946 | 0.9906 | 0.85 to 1.15 |
| segment_step_min_lsb, segment_step_max_lsb | 0.9979 | 0.9946 | 0.9906 | 0.85 to 1.15 |
| binary_carry_lsb (63 to 64) | 0.9993 | 0.9999 | 0.9954 | 0.85 to 1.15 |
| span_error_pct | -0.0016 | -0.0045 | -0.0073 | |
| ladder_current_max_ua (codes 42 and 981) | 405.5 | 331.0 | 501.6 | at most 460 at tt |
| ladder_current_zero_ua | 175.4 | 143.2 | 218.9 | |
| beta_ratio_min | 0.9898 | 0.9948 | 0.9856 | at least 0.95 |
| beta_lag_deg_max | 0 | 0 | 0 | at most 5 deg |
| lead at 30 MHz (code 512) | 4.7 deg | 6.7 deg | 2.7 deg | |

Without mismatch the seven segment steps come out equal and so do the eight binary carries 63 + 128k to 64 + 128k, because the network is linear apart from the drivers. A sweep of all 1024 codes on the schematic drew the largest reference current at code 42 and its complement 981 at every corner, which the bench now solves in place of a sweep.

With mismatch (30 samples, seed 11, a copy of the array configuration with samples on the step rows, tt_27C_1v80 and ss_n40C_1v62), the smallest segment step spread with a sigma of 0.028 LSB and the largest with 0.036 LSB, and the binary carry 63 to 64 with 0.049 LSB (0.889 to 1.122 LSB), inside the 0.1 LSB budget.

## Failures met

**Thermometer lines left at their start values.** The first ladder bench set U[j] with `sgn()`, which ngspice's control language does not have. Every `alter` of the unary sources failed, the unary legs of ladder P stayed low and those of ladder M high, and a full sweep printed a unary Ron of -217,000 Ohm and steps of -1023 LSB. The lines now use `count gt $line`.

**Feedback factor low with the lumped Cf.** With Cf from the lumped sum (12 x 46 um, 1.12 pF) the feedback factor on the extracted array fell to 0.94 of its DC value at 30 MHz at tt, although it led by 2.5 deg there, so the 0.95 row failed. A copy of the run deck with only Cf changed gave a ratio of 0.82 at 8 um, 0.88 at 10 um, 0.988 at 14 um and no dip at all at 16 um, with a 6.1 deg lead at 30 MHz. Cf is 14 um wide, the smallest of these that keeps the ratio above 0.95 without lag.

**Vector element in an echo.** The summing-node bench first echoed `$&beta[0]`, which ngspice refused ('no such variable'), so no figure came out. The bench copies the element into a scalar before it echoes it.

The drawn array is described in its layout note.
