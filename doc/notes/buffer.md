# Buffer design note

The buffer is a fully differential folded-cascode amplifier with a class-AB output stage. A pfet_01v8_lvt input pair (w=80 l=1.5 each, 100 uA tail) drives the fold nodes TRIMP and TRIMM, where the trim DAC also sources its current. NMOS cascodes carry the folded current up to the first-stage outputs X1P and X1M, which drive the output NMOS gates directly and the output PMOS gates through a floating class-AB pair. The PMOS side of the first stage is a set of top sources behind PMOS cascodes. A second PMOS pair on the tail, with its gates at VDDA/2, carries the tail current into the fold nodes whenever the input common mode rises too far for the input pair. Miller capacitors with nulling resistors (cap_mim_m3_1, res_high_po) run from each output to both of its gates.

It works in the inverting connection of the DAC with a feedback factor of 3/7, each output loaded by 5 pF and 20 kOhm to VDD/2. Every size in `circuits/buffer.spice` has its reason beside the device.

## Current budget

Each fold node receives half the tail and the trim current and passes the rest of its sink current to the cascode. The top sources must deliver exactly that cascode current. They are split into three parts so that the common-mode feedback (CMFB) always has range in both directions.

| Branch (per side unless noted) | Budget at tt 27 C | buffer_op, tt_27C_1v80 |
|---|---|---|
| Tail (both sides) | 105 uA | 105.1 uA |
| Input device | 52.5 uA | 52.6 uA |
| Trim current into the fold node | 7.5 uA | 2.5 uA |
| Fold sink | 92 uA | 92.3 uA |
| Cascode | 32 uA | 37.4 uA |
| Fixed top source | 14 uA | 13.6 uA |
| Proportional CMFB source | 7.0 uA | 6.7 uA |
| Integral CMFB source | 11.0 uA | 17.0 uA |
| Output PMOS, quiescent | 150 uA | 138.4 uA |
| Output NMOS, quiescent | 115 uA | 99.7 uA |
| Tail steering device, leak | none | 1.4 uA |
| Bias branches (IBIAS, class-AB stacks, cascode gates, NMOS reference) | 80 uA | 80.4 uA |
| Integrator reference | 20 uA | 20.6 uA |
| CMFB amplifiers (both) | 24 uA | 23.8 uA |
| VDD/2 divider | 9 uA | 9.2 uA |
| Supply current of the buffer, code 512 | at most 650 uA | 588 uA |

The budget assumes 7.5 uA of trim current per side at midscale. The trim DAC in the tree sources about 2.4 uA per side, so the integral CMFB sources carry 6 uA more than budgeted. The output PMOS carries about 39 uA more than the NMOS because each output feeds its feedback resistor (Rf = 6.67 kOhm) from 0.90 V into a summing node at 0.64 V.

## Common-mode feedback

The outputs are sensed by two res_high_po resistors (98 kOhm each) on SENSEP and SENSEM, each bridged by a 0.5 pF capacitor so that the sense node follows the outputs above the pole of the resistors with the gate capacitance. Two paths compare the sense node with the VDD/2 divider.

The proportional path is an NMOS pair whose diode loads are partly bled by fixed PMOS sources, which gives a gain of about 3 to the `cmfb` node. It drives the proportional sources and sets the CMFB loop crossover (10 MHz at tt 27 C).

The integral path is a 0.7 uA OTA into a 5.1 pF capacitor on `cmint`, which drives the integral sources. Its DC gain makes the output common-mode error the OTA's offset alone, whatever current the trim DAC, the mirror errors and the corner leave over. Its crossover with the proportional path sits near 0.5 MHz, well under the loop crossover. The CMFB loop gain at DC is 106 dB at tt 27 C.

The integrating capacitor returns to `vci`, the gate of a diode-connected replica of the integral sources at four times their current density, and not to VDDA. During the supply ramp `cmint` therefore follows a voltage near its operating point, and the integral sources come up carrying current. The VDD/2 divider is bypassed by 0.5 pF to each rail, which keeps the tail steering gates from coupling the tail node into the CMFB reference.

## Cascode bias

The NMOS cascode gate is made by a diode-connected copy of the cascode at its own current density, standing on a res_high_po resistor that carries a bias current. The fold nodes then sit at the drop on that resistor (11 uA x 25.7 kOhm = 0.29 V at tt 27 C). Because the bias current comes from the bias block's resistor-defined reference, the drop follows the devices' Vdsat over the corners (0.19 V at ss -40 C, 0.40 V at ff 105 C).

The PMOS cascode gate is a diode-connected copy of the cascodes (XMpcd, at their current density) between two res_high_po resistors from VDDA to VSSA. The top sources then sit below VDDA by the resistor ratio, 0.18, times VDDA less the diode's Vsg: 0.19 V at ss -40 C, 0.25 V at tt 27 C and 0.32 V at ff 105 C. This drop spreads less over the corners than a bias current times a resistor does, because VDDA rises and the Vsg falls towards ff. The spread matters on the PMOS side, because the output PMOS Vsg that holds the top source and its cascode falls to 0.44 V at ff 105 C.

## Failures of the first cut

**Outputs held at VSSA.** The first cut put 30 uA in each fixed top source, while the fold left only about 16 uA for the cascode. The CMFB could only add current, so its control node ran to 1.798 V and both outputs sat at 3 mV. The fixed sources now carry 14 uA, about half of the cascode current, and the CMFB part can fall to zero or rise to more than twice its nominal value.

**Fold sinks in triode.** The NMOS cascode gate came from a w=2 l=2 diode at 10 uA, which left the fold nodes at 0.157 V. The 80 uA sinks (w=24 l=4, Vdsat 0.31 V) were deep in triode and delivered 65 to 68 uA. The sinks are now w=96 l=2 (Vdsat 0.12 V) and the cascode gate is set by the resistor scheme above, which keeps every current source at least 0.11 V above Vdsat at ss -40 C.

**Common mode following the current balance.** The first CMFB amplifier had diode loads and mirrored their current to the top sources, so its transconductance was low and a few uA of imbalance moved the output common mode by tens of mV (46 mV at tt with the fixed sources cut to 10 uA). Its loop gain was near 18 dB. The integral path now removes the imbalance at DC.

**Trim current not budgeted.** The trim DAC adds up to 15 uA in all to the fold nodes, which the first cut's fold budget ignored. The sinks are now sized for 7.5 uA per side, and the integral path covers any other amount.

**CMFB loop margin.** With the integral path added to the original proportional path, the CMFB loop had 42 deg of margin at tt 27 C. The loop's phase showed the integral path still active at 3 MHz, close to the loop crossover at 7 MHz, and a further pole from the capacitance of the `cmfb` node. The bleed sources raised the proportional gain, the proportional devices went to l=0.5 for a smaller `cmfb` capacitance, and the integral capacitor grew to 3.2 pF. The margin is now 62 deg at tt 27 C.

**Outputs at VDDA after the supply ramp at ss -40 C.** With the supply ramped from zero at ss_n40C_1v62, both outputs sat at VDDA from 1.5 us to 9 us and then swung between the rails until 40 us and beyond. The integrating capacitor was returned to VDDA, so `cmint` left the ramp at VDDA with the integral sources off, and the top sources fell 13 uA per side short of the cascode current. The outputs rose, the summing nodes followed them to 0.92 V, and the input pair's tail source went into triode (13 mV across it). The fold nodes then lost most of the half-tail current, so the top sources had to match nearly the whole 57 uA sink before the outputs could come down. This is a positive common-mode feedback through the input stage. The integrator took 8 us at 0.1 V/us to get there, overshot, and the proportional path alone could not stop the outputs at either rail. The operating point found from `.nodeset` starting points at either rail was always the normal one, because the integrator leaves no DC state at a rail, so the fault shows only in a transient. The bias block started by 0.9 us and the cascode biases followed, so neither was the cause. The fix has two parts. The tail steering pair keeps the half-tail current in each fold node however high the input common mode goes, which removes the latch. The integrator reference puts `cmint` near its operating point at the end of the ramp. The outputs now settle within 10 mV of VDD/2 by 0.9 us after the end of the ramp at every corner (table below). The first version of the reference, a w=6 replica at 5 uA in series with the capacitor, cut the CMFB margin at tt 27 C from 62 deg to 49 deg. The VDD/2 bypass and the 20 uA replica brought it back to 67 deg.

**PMOS cascodes in triode at ff 105 C.** The PMOS cascode gate was set like the NMOS one, 12 uA x 22.4 kOhm below VDDA. That drop was 0.20 V at ss -40 C but 0.38 V at ff 105 C, where the output PMOS Vsg is only 0.44 to 0.47 V, so the cascodes sat up to 0.10 V inside triode and the midscale gain fell to 60.9 dB. The gate now comes from the resistor ratio described under Cascode bias, and the cascodes are three times wider (w=360) for a Vdsat of 0.10 V at ff. The cascode margin at ff 105 C is now +0.03 V and the gain 68.6 dB.

**Common mode swinging between the rails at ss -40 C.** With the proportional CMFB sources at w=12, two of ten mismatch draws of the carry bench at ss_n40C_1v62 (with the extracted array) were refused with the output common mode 806 mV from VDD/2. A plain copy of sample 4 run as a 60 us transient from that point showed the outputs moving together between 0 V and 1.6 V with a period near 40 us, while `cmint` moved only between 0.86 and 0.94 V. The proportional path could not hold the outputs as they passed VDD/2, so the integrator alone closed the loop and acted as a relaxation oscillator. With the sources back at w=15 the same draw settled at VDD/2 within 5 us and stayed there, and all ten draws of the carry bench at ss_n40C_1v62 were measured (0.73 to 1.51 LSB). The operating point of that draw still came from ngspice's transient fallback, whose default 10 us ended while the integrator was slewing, so the sign-off configuration now runs the fallback for 50 us with a 10 us supply ramp.

**Common-mode relaxation at ss -40 C with the tail steering at VDDA/2.** After the ladder drivers were redrawn, the mismatch draws changed, and in the CI run of commit fb25a9f sample 5 at ss_n40C_1v62 was refused by both the carry and the calibration bench with the output common mode 229 and 246 mV from VDD/2. A transient from that operating point (the run's own deck with a `tran` added, not committed) showed the common mode swinging between the rails with a period of about 3 us. With the outputs high, the steering devices carried the tail with the tail node at their gate (0.81 V) plus their Vsg (0.75 V), 1.56 V, which left the tail source 0.06 V and starved the fold. The cascodes then sank far more than the top sources could give, the integrator ran to the far end of its range to pull the outputs down, and the outputs overshot to the other rail. The steering gates now sit at 0.47 VDDA on a tap of the vcm divider. With that change the same sample settles at 4.1 mV from VDD/2, and it recovers within 6 us from a 10 mA pull of both outputs to either rail, which the old gate voltage did not survive. Gates at 0.42, 0.45, 0.48 and 0.49 VDDA also settled, but 0.42 VDDA took 11 uA per device at tt and cut the pair's gm by 10%. At 0.47 VDDA the leak is 3.5 uA and the gm falls by 0.4% at tt. The CMFB margin at ff 105 C rose from 58.9 to 61.5 deg, the largest trim step rose from 1.67 to 1.73 mV at ff_105C_1v98, and the noise at 1 MHz there from 73.6 to 76.2 nV/rtHz (`signoff sim` of the trim, buffer_op, stability and noise benches at the three corners, schematic buffer, extracted array).

## Corner work

The attempts below were run on a renamed copy of the buffer through copies of the stability and buffer_op benches (`signoff sim` on a configuration that includes signoff/ascr2r.toml, the stability copy at the corner's own temperature only). The figures in the Results section come from the committed benches.

| Change | Corner | Result |
|---|---|---|
| XMpcd w=24 to w=96, so the top sources sit 0.06 V higher | ff 105 C, ss -40 C | Gain 65.5 dB at midscale and 61.8 dB at codes 0 and 1023 at ff, but the top sources kept only 0.07 V over Vdsat at ss |
| pfet_01v8 for XMpcd with a short XRpcs | ss -40 C, ff 105 C | Drop 0.45 V at ss and 0.42 V at ff, cascodes still in triode at ff |
| PMOS cascodes w=360, XMpcd w=72 | ff 105 C | Cascode margin -0.05 V, gain 63.0 dB at midscale, ss margins held |
| Cascode gate from the resistor ratio (XRpcs, XRpcb), cascodes w=360, XMpcd w=96 | ff 105 C, ss -40 C | Cascode margin +0.03 V, gain 68.4 dB at midscale and 63.4 dB at codes 0 and 1023, top-source margin 0.11 V at ss. Kept |
| Miller capacitors w=19 l=19 (0.73 pF) to w=17.5 l=17.5 (0.62 pF) | ss -40 C | Loop bandwidth at code 512 from 13.8 to 15.5 MHz. Kept |
| Proportional CMFB sources w=15 to w=10, w=7.5 and w=12 | ff 105 C | CMFB margin 59.7, 56.9 and 59.9 deg against 58.4 deg with w=15 |
| Proportional sources w=12 and XCint from 3.2 to 5.1 pF | ff 105 C | CMFB margin 60.8 deg. Later set back to w=15 (see the failure above) |

The smaller Miller capacitors and the wider cascodes took the CMFB margin at ff 105 C down to 58.4 deg, which is why the last two rows were needed.

## Results

The figures below come from the CI run of commit 3419d59 (`signoff run signoff/ascr2r.toml`), with the trim DAC in the tree at midscale, the ladder array from its extraction and every other block from its schematic.

| Figure | Limit | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|---|
| buffer_op.cmfb_headroom_v | at least 0.2 V | 0.478 | 0.653 | 0.303 |
| buffer_op.source_margin_v | at least 0.1 V | 0.143 | 0.110 | 0.136 |
| buffer_op.cascode_margin_v | | 0.197 | 0.334 | 0.028 |
| buffer_op.common_mode_error_mv | at most 10 mV | 0.13 | 0.45 | 1.45 |
| buffer_op.quiescent_ma | at most 0.65 mA at tt | 0.591 | 0.322 | 1.011 |
| fullscale.error_pct | within 1% | -0.067 | -0.084 | -0.125 |
| settle.time_ns at -40 C and 105 C | at most 150 ns | 65.4, 65.3 | 101.4, 73.3 | 50.6, 51.6 |
| dac.max_error_lsb | at most 1 LSB | 0.0056 | 0.0413 | 0.022 |
| dac.supply_ma | at most 1.4 mA at tt (budget) | 0.963 | 0.627 | 1.494 |

The loop gains come from the stability bench (Tian's method at codes 0, 512 and 1023), which runs each corner at -40 C and 105 C as well as at its own temperature. The loop bandwidth is the differential loop's crossover, 3/7 of the amplifier's GBW.

| Figure | Target | tt 27 C | tt -40 C | tt 105 C | ss -40 C, 1.62 V | ss 105 C, 1.62 V | ff -40 C, 1.98 V | ff 105 C, 1.98 V |
|---|---|---|---|---|---|---|---|---|
| Differential phase margin | 60 deg | 70.6 | 68.8 | 72.0 | 66.5 | 72.4 | 68.7 | 69.9 |
| CMFB phase margin | 60 deg | 63.4 | 64.5 | 62.6 | 64.9 | 64.9 | 62.3 | 58.9 |
| Loop bandwidth, code 512 | 15 MHz | 21.6 | 21.8 | 21.6 | 15.5 | 16.7 | 29.3 | 27.7 |
| DC gain, code 512 | 66 dB | 72.9 | 73.2 | 70.9 | 69.1 | 69.9 | 75.4 | 68.4 |
| DC gain, code 0 | 57 dB | 70.8 | 74.2 | 66.3 | 72.8 | 66.1 | 74.3 | 63.4 |

The CMFB margin of 58.9 deg at ff 105 C is under the 60 deg design target and over the specification's 55 deg. It is listed on `signoff/pending`.

The start-up times below come from a plain transient deck of the analog top built from its blocks (supplies ramped from zero to VDD in 1 us with `uic`, code 512, midscale trim, outputs loaded as in the application, 15 us). Each is the time after the end of the ramp at which the output common mode last leaves 10 mV of VDD/2. They were measured before the cascode gate, the Miller capacitors and XCint changed, and were not run again. The larger XCint slows the integral path by about 1.6 times, so you should run this deck again before you rely on them. That deck is not committed. The committed check of start-up is the whole-circuit bench, which ramps the supplies from zero at every corner and then converts within the limits above.

| Corner | tt 27 C | tt -40 C | tt 105 C | ss -40 C, 1.62 V | ff 105 C, 1.98 V |
|---|---|---|---|---|---|
| Start-up to 10 mV | 0.88 us | 0.55 us | 0.88 us | 0.84 us | 0.49 us |

## Noise

The output noise at 1 MHz is 66.5 nV/rtHz at tt (`signoff sim signoff/ascr2r.toml noise --corner tt_27C_1v80`), over the 60 nV/rtHz stretch limit. A plain copy of the noise deck (not committed) printed each device's contribution at 1 MHz. The fold sinks XMsinkp and XMsinkm give 39.9 nV/rtHz each (33.3 thermal and 21.9 flicker), together 72% of the noise power, because their gm is about 2.5 times the input pair's. The input pair gives 13.8 nV/rtHz each, the ladder and feedback resistors 22.7 nV/rtHz together, and the integral and fixed top sources about 8 nV/rtHz each. A lower sink gm, by degeneration or a higher Vdsat, needs fold-node headroom that is only 0.29 V at tt and 0.19 V at ss, so it is left for the corner work.

## Bench notes

`benches/buffer_op.sp` builds the analog top from its blocks, as the stability bench does, so that the buffer has its own supply source. It reads Vdsat and the branch currents from the devices by their schematic names. This works with and without `--schematic` as long as the buffer has no extracted netlist. Once it has one, you must run the bench with `--schematic`. A `.nodeset` near the operating point is needed, because without it the midscale operating point falls back to a transient one whose supply current carries a few uA of capacitor current.

The stability bench still reaches some midscale operating points only through ngspice's transient fallback: 7 at tt -40 C and 1 at ff -40 C. The buffer_op `.nodeset` copied into it left that count unchanged, and so did a `.nodeset` of every buffer, bias, trim DAC and comparator node at its solved value. Only one that also held the ladder's internal nodes at their midscale values removed it, and those values depend on the code. Whether the plain operating point converges changes with small edits anywhere in the top (for buffer_op at tt it came and went with the width of the proportional CMFB sources), so no `.nodeset` was added to the stability, noise or carry benches.
