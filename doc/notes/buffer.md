# Buffer design note

The buffer is a fully differential folded-cascode amplifier with a class-AB output stage. A pfet_01v8_lvt input pair (w=80 l=1.5 each, 100 uA tail) drives the fold nodes TRIMP and TRIMM, where the trim DAC also sources its current. NMOS cascodes carry the folded current up to the first-stage outputs X1P and X1M, which drive the output NMOS gates directly and the output PMOS gates through a floating class-AB pair. The PMOS side of the first stage is a set of top sources behind PMOS cascodes. Miller capacitors with nulling resistors (cap_mim_m3_1, res_high_po) run from each output to both of its gates.

It works in the inverting connection of the DAC with a feedback factor of 3/7, each output loaded by 5 pF and 20 kOhm to VDD/2. Every size in `circuits/buffer.spice` has its reason beside the device.

## Current budget

Each fold node receives half the tail and the trim current and passes the rest of its sink current to the cascode. The top sources must deliver exactly that cascode current. They are split into three parts so that the common-mode feedback (CMFB) always has range in both directions.

| Branch (per side unless noted) | Budget at tt 27 C | buffer_op, tt_27C_1v80 |
|---|---|---|
| Tail (both sides) | 105 uA | 105.1 uA |
| Input device | 52.5 uA | 52.6 uA |
| Trim current into the fold node | 7.5 uA | 2.5 uA |
| Fold sink | 92 uA | 92.3 uA |
| Cascode | 32 uA | 37.3 uA |
| Fixed top source | 14 uA | 13.8 uA |
| Proportional CMFB source | 7 uA | 6.9 uA |
| Integral CMFB source | 11 uA | 16.6 uA |
| Output PMOS, quiescent | 150 uA | 138.5 uA |
| Output NMOS, quiescent | 115 uA | 99.8 uA |
| Bias branches (IBIAS, class-AB stacks, cascode gates, NMOS reference) | 80 uA | 79.4 uA |
| CMFB amplifiers (both) | 24 uA | 23.8 uA |
| VDD/2 divider | 9 uA | 9.2 uA |
| Supply current of the buffer, code 512 | at most 650 uA | 569 uA |

The budget assumes 7.5 uA of trim current per side at midscale. The trim DAC in the tree sources about 2.5 uA per side, so the integral CMFB sources carry 5.5 uA more than budgeted. The output PMOS carries about 39 uA more than the NMOS because each output feeds its feedback resistor (Rf = 6.67 kOhm) from 0.90 V into a summing node at 0.64 V.

## Common-mode feedback

The outputs are sensed by two res_high_po resistors (98 kOhm each) on SENSEP and SENSEM, each bridged by a 0.5 pF capacitor so that the sense node follows the outputs above the pole of the resistors with the gate capacitance. Two paths compare the sense node with the VDD/2 divider.

The proportional path is an NMOS pair whose diode loads are partly bled by fixed PMOS sources, which gives a gain of about 3 to the `cmfb` node. It drives the proportional sources and sets the CMFB loop crossover (10 MHz at tt 27 C).

The integral path is a 0.7 uA OTA into a 3.2 pF capacitor on `cmint`, which drives the integral sources. Its DC gain makes the output common-mode error the OTA's offset alone, whatever current the trim DAC, the mirror errors and the corner leave over. Its crossover with the proportional path sits near 1 MHz, a decade under the loop crossover. The CMFB loop gain at DC is 106 dB at tt 27 C.

## Cascode bias

Each cascode gate is made by a diode-connected copy of the cascode at its own current density, standing on a res_high_po resistor that carries a bias current. The fold nodes then sit at the drop on that resistor (11 uA x 25.7 kOhm = 0.29 V at tt 27 C), and the top sources 0.27 V below VDDA. Because the bias current comes from the bias block's resistor-defined reference, the drop follows the devices' Vdsat over the corners (0.19 V at ss -40 C, 0.40 V at ff 105 C on the NMOS side).

## Failures of the first cut

**Outputs held at VSSA.** The first cut put 30 uA in each fixed top source, while the fold left only about 16 uA for the cascode. The CMFB could only add current, so its control node ran to 1.798 V and both outputs sat at 3 mV. The fixed sources now carry 14 uA, about half of the cascode current, and the CMFB part can fall to zero or rise to more than twice its nominal value.

**Fold sinks in triode.** The NMOS cascode gate came from a w=2 l=2 diode at 10 uA, which left the fold nodes at 0.157 V. The 80 uA sinks (w=24 l=4, Vdsat 0.31 V) were deep in triode and delivered 65 to 68 uA. The sinks are now w=96 l=2 (Vdsat 0.12 V) and the cascode gate is set by the resistor scheme above, which keeps every current source at least 0.11 V above Vdsat at ss -40 C.

**Common mode following the current balance.** The first CMFB amplifier had diode loads and mirrored their current to the top sources, so its transconductance was low and a few uA of imbalance moved the output common mode by tens of mV (46 mV at tt with the fixed sources cut to 10 uA). Its loop gain was near 18 dB. The integral path now removes the imbalance at DC.

**Trim current not budgeted.** The trim DAC adds up to 15 uA in all to the fold nodes, which the first cut's fold budget ignored. The sinks are now sized for 7.5 uA per side, and the integral path covers any other amount.

**CMFB loop margin.** With the integral path added to the original proportional path, the CMFB loop had 42 deg of margin at tt 27 C. The loop's phase showed the integral path still active at 3 MHz, close to the loop crossover at 7 MHz, and a further pole from the capacitance of the `cmfb` node. The bleed sources raised the proportional gain, the proportional devices went to l=0.5 for a smaller `cmfb` capacitance, and the integral capacitor grew to 3.2 pF. The margin is now 62 deg at tt 27 C.

## Results

All runs are on the schematic netlists, with the trim DAC in the tree at midscale. The bench figures come from `signoff sim` with the bench and corner named, settling at the temperatures named.

| Figure | Limit | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|---|
| buffer_op.cmfb_headroom_v | at least 0.2 V | 0.478 | 0.653 | 0.302 |
| buffer_op.source_margin_v | at least 0.1 V | 0.162 | 0.112 | 0.145 |
| buffer_op.cascode_margin_v | | 0.169 | 0.334 | -0.104 |
| buffer_op.common_mode_error_mv | at most 10 mV | 0.18 | 0.44 | 1.61 |
| buffer_op.quiescent_ma | at most 0.65 mA at tt | 0.569 | 0.308 | 0.979 |
| fullscale.error_pct | | -0.057 | | |
| fullscale.common_mode_error_mv | | 0.18 | | |
| settle.time_ns | at most 150 ns | 80.7 at -40 C, 56.4 at 105 C | 116.6 | |

At ff 105 C the PMOS cascodes enter triode by up to 0.10 V at codes 0 and 1023, because the output PMOS Vsg falls to 0.51 V there while the bias current rises to 15.8 uA.

The loop gains below come from a copy of the stability bench's loop-gain section (Tian's method at codes 0, 512 and 1023) run as a plain deck on this buffer, not from `signoff sim`. The loop bandwidth is the differential loop's crossover, 3/7 of the amplifier's GBW.

| Figure | Target | tt 27 C | tt -40 C | tt 105 C | ss -40 C, 1.62 V | ff 105 C, 1.98 V |
|---|---|---|---|---|---|---|
| Differential phase margin | 60 deg | 75.0 | 73.6 | 76.0 | 71.4 | 74.0 |
| CMFB phase margin | 60 deg | 62.4 | 64.0 | 60.8 | 65.4 | 56.2 |
| Loop bandwidth, code 512 | 15 MHz | 19.3 | 19.3 | 19.5 | 13.9 | 25.0 |
| DC gain, code 512 | 66 dB | 74.3 | 74.0 | 67.7 | 70.1 | 61.2 |
| DC gain, codes 0 and 1023 | 57 dB | 72.4 | 74.8 | 65.3 | 73.7 | 58.5 |

## Bench notes

`benches/buffer_op.sp` builds the analog top from its blocks, as the stability bench does, so that the buffer has its own supply source. It reads Vdsat and the branch currents from the devices by their schematic names. This works with and without `--schematic` as long as the buffer has no extracted netlist. Once it has one, you must run the bench with `--schematic`. A `.nodeset` near the operating point is needed, because without it the midscale operating point falls back to a transient one whose supply current carries a few uA of capacitor current.
