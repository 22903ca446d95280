# Whole-circuit benches

The four benches of the whole analog top are `benches/dac.sp` (function and supply current), `benches/settle.sp` (full-scale settling), `benches/stability.sp` (loop gains) and `benches/noise.sp` (output noise). Each runs its analyses from its `.control` section, so that ngspice runs each of them once.

## Fixtures and refusal

The benches reach the circuit through three shared files, so that the wiring, the code decode and the refusal are written once.

| File | Holds | Used by |
|---|---|---|
| `benches/top_codes.spice` | the static code as `.param code`, decoded into D[6:0] = CODE[6:0], U[j] = 1 when CODE[9:7] > j, and their complements, each through 50 Ohm | every bench with a static code |
| `benches/top_fixture.spice` | the analog top in its application: supplies, 5 pF and 20 kOhm loads to VDD/2, the trim code and the comparator controls through 50 Ohm | fullscale, carry, calibration, trim, settle, model and tone |
| `benches/block_fixture.spice` | the analog top's blocks wired as in the top (code predrivers, ladder array, trim DAC and reference), with the supplies, the loads and the midscale trim; the bench adds the amplifier and, where it wants it, the comparator | stability (amplifier outputs apart from their loads), noise (comparator left out) and buffer_op (amplifier on its own supply) |

The code predrivers are their own subcircuit (`circuits/code_predrivers.spice`), which the analog top and the block fixture both instantiate. A bench that steps the code itself (settle, calibration, the model bench) drives the same D, DN, U and UN nets.

Every static bench prints `span_v`, the measured OUTP - OUTM span from code 0 to 1023 with its sign, and `common_mode_error_mv`, and its post `python3 -m ascr2r.post refusal` refuses the run when the span is more than 2% from (4/3)(1023/1024) VDD or of the wrong sign, or the common mode is more than 50 mV from VDD/2. The post also refuses a run that printed neither figure. The full-scale bench is refused on its common mode alone (`common_mode_refusal`), because its span is the row that it judges and the planted bus exchange must fail that row as a figure. The settle and DAC posts judge their own records in the same way.

## Loop gains

The stability bench breaks both loops at the amplifier outputs. The amplifier drives `amp_p` and `amp_m`, and the loads, the feedback network and the CMFB sense inputs sit on `outp` and `outm`, so that one break opens the differential and the CMFB loop together. A voltage source and a current source are injected in pairs at each side, anti-phase for the differential loop and in phase for the CMFB loop, and the two runs are combined after Tian into the loop gain of each half circuit. This is done at codes 0, 512 and 1023, and the worst margin of each loop is the figure.

The formula and its sign were checked on an ideal two-loop amplifier built from controlled sources, resistors and capacitors (differential gain 1000 with poles at 10 kHz and 4 MHz, common-mode gain 100 with poles at 100 kHz and 8 MHz, 1 kOhm output resistance, the bench's feedback network with R = 10 kOhm and the 20 kOhm loads). Worked by hand, its margins are 53.19 deg (differential) and 50.76 deg (common mode). The bench's formula read 53.19 deg and 50.75 deg, and its DC loop gain of 51.54 dB matches A0 k 3/7 with k = 0.8805 the loading of the 1 kOhm output, so the feedback factor is 3/7 (the ladder and Rs give R/2 at each summing node against Rf = 2R/3).

The amplifier's DC gain with its load (`dc_gain_db_codeN`) is the differential loop gain at 10 Hz divided by 3/7.

At some codes and temperatures ngspice finds the operating point only by its transient fallback, which the log notes as 'Transient op started'. The figures from those points agree with the mirrored code (0 against 1023) to the printed digits.

The CMFB reference is stepped by offsetting both sense inputs by 20 mV, which moves the point that the CMFB holds exactly as a reference step would. `cm_tracking` is the ratio of the output common-mode step to it, and it must be close to 1. With an earlier version of the buffer it read 1.04, because that amplifier had a positive common-mode gain of its own through Rf (about 25 dB at -40 C, from a second break at the sense inputs), which its CMFB path overrode.

## Tone on transistors

The tone bench (`ascr2r/tone_bench.py`) is a command bench like the model bench, whose deck and functions it imports. Its one transient runs the model bench's operating points and full-scale steps and then a 64-sample tone of 31 cycles at 5 MS/s, and it compares the SFDR of the transistors' period means with that of the model built from the same deck. `doc/model.md` lists its figures. The record itself has no forced time points. At tt_27C_1v80 its transistors' SFDR read 28.66 dBc, against 28.87 dBc with a breakpoint every 1 ns over the record and 28.86 dBc with one every 0.5 ns and reltol 1e-4, and those two runs took 300 s and 666 s against 40 s.

## Results

All runs are on the schematic netlists with `signoff sim` and the bench named, and the stability and settling rows are judged at -40 C and 105 C at each corner. The 27 C column is from `--at temp=27`.

| Figure | Limit | tt 27 C | tt -40 C | tt 105 C | ss_n40C_1v62 -40 C, 105 C | ff_105C_1v98 -40 C, 105 C |
|---|---|---|---|---|---|---|
| stability.pm_diff_deg | at least 55 deg | 75.0 | 73.6 | 76.0 | 71.5, 76.3 | 73.5, 74.0 |
| stability.pm_cm_deg | at least 55 deg | 62.4 | 64.0 | 60.8 | 65.4, 64.1 | 60.4, 56.2 |
| stability.dc_gain_db_code0 and code1023 | budget 57 dB | 72.4 | 74.8 | 65.3 | 73.7, 69.0 | 74.9, 58.5 |
| stability.dc_gain_db_code512 | budget 66 dB | 74.3 | 74.0 | 67.7 | 70.1, 71.9 | 76.1, 61.2 |
| stability.cm_tracking | close to 1 | 1.0003 | 1.0003 | 1.0004 | 1.0004, 1.0004 | 1.0002, 1.0005 |
| settle.time_ns | at most 150 ns | 66.1 | 80.7 | 56.4 | 116.6, 83.0 | 49.2, 54.7 |

| Figure | Limit | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|---|
| noise.output_nv_rthz at 1 MHz | at most 60 nV/rtHz (stretch) | 65.5 | 59.0 | 71.4 |
| dac.max_error_lsb | at most 1 LSB | 0.0022 | refused | 0.015 |
| dac.supply_ma | at most 1.8 mA at tt | 0.941 | refused | 1.461 |

The DAC bench refused the ss_n40C_1v62 run of that time because the output common mode was 216 mV low at the first sample (code 0, 11.49 us), with both outputs at a rail until about 1 us after reset was released. That fault no longer appears. In the CI run of commit 6b949e6, with the calibration by the logic in the run and the extracted array, the dac bench gave max_error_lsb 0.0069, 0.0413 and 0.0233 and supply_ma 0.964, 0.629 and 1.501 at tt_27C_1v80, ss_n40C_1v62 and ff_105C_1v98, and the outputs rest at VDD/2 from 5 us on at ss_n40C_1v62.

signoff prints the note 'resistors were typical in every run: no corner sets res' (and the same for capacitors) for the ladder array's configuration, although its ss and ff corners set res and cap. The deck of one ladder-bench run at ff_105C_1v98, under a copy of that configuration, was read: it includes the kit's parameters_res_low and parameters_cap_low, so the corners do reach the simulation and the note is wrong. It changes no check.

## Failures met and mended

**Stability bench blind to the CMFB loop.** The sense inputs were tied inside the buffer to its own outputs, on the amplifier side of the break, so that the in-phase injection could not see the CMFB loop and read no crossover. The buffer now has separate sense inputs, and the bench places them on the load side of the break.

**Two transients with the logic.** With `.tran` in the netlist and `run` in `.control`, ngspice -b ran the transient twice, and d_cosim refused the second Icarus run. The DAC bench's supply current was read from netlist `.meas` results, which are no vectors in `.control`, so it printed nothing. Both transient benches now run `tran` and `meas` in `.control` alone, and the window times reach it through `.csparam`.

**Settling edge between time points.** The settle post started each window at the first sample after the input edge, so the settling time, which needs a sample at or before the edge, refused every record whose edge fell between time points. Each window now starts at the last sample before the edge.

**No noise figure.** `meas` cannot read a noise plot, and the operating point of `.noise` did not converge in the whole top, where a plain operating point needed true gmin stepping for the comparator's floating latch inputs. The noise bench now interpolates `onoise_spectrum` at 1 MHz on log axes, and leaves the comparator out. A 10 kOhm res_high_po unit gives 12.87 nV/rtHz at 27 C in .noise with the sparse solver, so the poly resistors' thermal noise is counted.

**Operating points left mid-swing.** At codes 511 and 512 the analog top's operating point fails Newton's direct iteration, gmin stepping and source stepping, and ngspice falls back to a transient of 10 us with fixed supplies. That transient can end while the CMFB integrator is still slewing, and in two of ten mismatch draws of the carry bench at ss_n40C_1v62 it returned both outputs near VSSA, so the bench refused the run. A `.nodeset` of the buffer's and comparator's nodes did not make the stepping converge. The sign-off configuration now sets the fallback (`optran` in `[spice] init`) to ramp the supplies over 10 us and settle for 20 us more, which is a power-up of the whole top. The carry and calibration benches, which run ten mismatch draws at each corner, skip the stepping methods altogether (`.options noopiter gminsteps=0 srcsteps=0`), because the stepping took about twice as long as the ramp before it failed. In a copy of the failing draw the ramp gave the same outputs at code 512 as the stepping-free run within 30 nV.

**Plots stopped by an open row.** Once the slew-rate row was added and missed, `signoff sim` of the settle bench exited 1, and `make plots` stopped before it drew any curve. The plot target now goes on after that one run with a message that names the open row, and the plot script still refuses a run folder without records.

**Step area read from the first sample before the edge.** The first estimate of a full-scale step's error area integrated from the last record point before the code edge, which in the model bench's coarse transient lay up to 70 ns earlier, and gave 165 V ns where the step left 36. The area is now the step's mean from the edge itself to the window's end (`measure.period_means`), taken against its final value.

**Calibration bench stepping removed sources.** With the segmented ports the calibration bench still stepped the code by altering the PWL of the sources of bits 0 to 9, and every run ended with 'no such device or model name vd7' before a figure was printed. The bench now steps D[6:0] and DN[6:0] from CODE[6:0] and U[6:0] and UN[6:0] from CODE[9:7] in the same loop, which `signoff sim signoff/ascr2r.toml calibration --corner tt_27C_1v80 --schematic --samples 2` then ran to its figures (calibrated errors of 0.53 and 0.61 mV).
