# DAC bench

The DAC bench (`benches/dac.sp`) runs the whole circuit as it starts in the application. The supplies ramp over 1 us, RST_N is held low for 10 us more, and the sequencer in `rtl/ascr2r_logic.sv` then calibrates the transistor circuit through d_cosim. Every logic input, including the comparator output COMP, enters the logic through a sky130_fd_sc_hd__buf_2 receiver. The codes start two clocks after the edge on which DONE is expected and are applied at 5 MS/s: 0 and 1023, walking ones and zeros, 511, 512, 341, 682 and four full-scale steps. Each code is sampled 190 ns after its clock edge. The schedule is kept in `ascr2r/stimulus.py`, which writes `benches/dac_stimulus.spice` (`make stimulus`) and gives the post its sample instants.

| Event | Time at every corner |
|---|---|
| Supplies valid | 1.0 us |
| RST_N released | 11.0 us |
| First rising CLK edge after the release | 11.1 us |
| DONE expected (25th edge) | 15.9 us |
| First code | 16.3 us |
| End of the run | 22.3 us |

## Figures

The deck prints the supply current, and `python3 -m ascr2r.post dac` reads the rest from the two records that the deck writes (`dac_outputs.txt` and `dac_logic.txt`).

| Figure | Meaning |
|---|---|
| done_clocks | Rising CLK edges after the release of RST_N up to and including the rise of DONE, counted in the record |
| trim_loaded | Trim code on T5 .. T0 at the end of the run |
| midscale_error_mv | Larger of abs(vd(512) - 0.5 LSB) and abs(vd(511) + 0.5 LSB) over every sample of the two codes, with the ideal LSB of (4/3) VDD/1024 |
| max_error_lsb | Largest settled error of a sampled code from the line through codes 0 and 1023 |
| supply_ma | Average current of VDDA, VREFH and VDDD from the first code's edge to the end, so the calibration is left out |
| span_error_pct, common_mode_error_mv, worst_code | Span against (4/3)(1023/1024) VDD, worst output common mode against VDD/2, and the code of max_error_lsb |

The post refuses a run (a line that begins with 'Error: refused' and exit status 1) when RST_N is never released, DONE is high at the release, never rises, falls again, or rises after the first code's edge. It also refuses a span more than 2% from its ideal or of the wrong sign, and a common mode more than 50 mV from VDD/2. For every edge of the calibration the post log lists the trim code, SWAP and COMP_CLK that the edge set, and COMP as the next edge reads it.

## Results

Each run is `signoff sim` of the bench at one corner without mismatch. The extracted runs take the ladder array from its layout, and the other blocks from their schematics.

| Figure | Limit | tt_27C_1v80 schematic | tt_27C_1v80 extracted | ss_n40C_1v62 extracted | ff_105C_1v98 extracted |
|---|---|---|---|---|---|
| done_clocks | at most 64 | 23 | 23 | 23 | 23 |
| trim_loaded | | 31 | 31 | 31 | 31 |
| midscale_error_mv | at most 2 mV | 0.373 | 0.373 | 0.352 | 0.440 |
| max_error_lsb | at most 1 LSB | 0.0061 | 0.0059 | 0.0406 | 0.0225 |
| supply_ma | at most 1.8 mA at tt | 0.959 | 0.962 | 0.627 | 1.493 |
| span_error_pct | within 2% | -0.066 | -0.066 | -0.084 | -0.125 |
| common_mode_error_mv | at most 50 mV | 0.90 | 0.90 | 5.74 | 2.04 |
| CPU time | | 3.4 min | 11.2 min | 12.4 min | 10.3 min |

These runs were made before the logic's reset synchronizer, when DONE rose on edge 23. With the synchronizer the same bench at tt_27C_1v80 on the schematic (`signoff sim` of the dac bench with `--schematic`) counted 25 clocks and gave midscale_error_mv 0.372, max_error_lsb 0.006 and supply_ma 0.959.

Codes 512 and 511 sit 0.32 to 0.44 mV below their ideal at every corner. That is about half a step of the 6-bit trim code (0.76 mV at 1.8 V, in proportion to VDDA), so the circuit without mismatch needs a trim near 31.5, and the loaded 31 is as close as the code allows. At ss_n40C_1v62 the outputs rest at VDD/2 from 5 us on, well before the release of RST_N.

## Failures met and mended

**COMP without a receiver.** The comparator output went straight into the d_cosim input bridge, so the logic read an ideal threshold where the chip has a standard-cell input. COMP now passes through a buf_2 receiver as the other inputs do.

**A DONE that never rises could pass.** A post that counted every clock edge in the record when DONE never rises would have printed 55, because the record holds only 54 edges after the release, and that meets the budget of 64 clocks. The post refuses such a run instead, and also one whose DONE rises after the first code's edge, because the code register would then drop codes.

**Twice the CPU time for the same samples.** `tran 0.5n` caps the time step at 0.5 ns, which held the 10 us of reset and every settled code to that step. With a cap of 2 ns, in a copy of the run deck at tt_27C_1v80 on the schematic array, the samples agreed within 1 uV and the run took 2.8 minutes in place of 5.3. A cap of 5 ns gave a quarter fewer time points but took no less time.
