# ascr2r

ascr2r is a self-calibrating 10-bit differential voltage DAC for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 105 C). It sets the reference of a fast dynamic-voltage-scaling buck's error amplifier at up to 5 MS/s, and it is built for linearity. Two segmented ladders of res_high_po, one driven by the code and one by its complement, feed a fully differential amplifier in the inverting connection with a gain of 2/3. In each ladder the three most significant bits drive seven equal unary legs of 8R, thermometer-coded so that the transfer curve is monotonic at the segment boundaries, and the seven lower bits drive an R-2R section that joins the summing node through a series 7R. Each leg is made of R' units plus the on-resistance of the inverter that switches it, so the switch is part of the leg and no longer bends the transfer curve. After reset a comparator across the outputs and a trim DAC in the amplifier's first stage cancel the midscale offset.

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

## Results

The figures below are from `signoff run` on `signoff/ascr2r.toml` and `signoff/ladder_array.toml`, run by `.ci/run` in a fresh clone of commit 5b96f02 with an empty HOME (their `build/signoff/*/spec/table.md`). This is the second release, with the thermometer-coded segment drawn and extracted. The array's configuration ended SIGNOFF PASS and the DAC's SIGNOFF OPEN, because three project rows of the output waveform's large-signal settling are missed (listed below and on `signoff/pending`). Every row of the specification that binds is met, and all five planted faults are caught. The ladder array is simulated from its drawn layout, extracted with capacitance only, in every bench. The buffer, bias, comparator, trim DAC and the kit's predrivers are simulated from their schematics with junction areas and estimated wire loads, so signoff marks those rows "met on the schematic", and the logic runs in Icarus through ngspice's d_cosim. The final run, of commit e90d439, gave the same figures in every row and took 129.7 CPU-minutes, over the 120 that the architecture allows, which stands open too (`doc/ci_time.md`; one of four runs of the same circuits took 116.5).

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Whole DAC at 5 MS/s after calibration, typical corner (function_typical) | at most 1 LSB | 0.0068 LSB | tt_27C_1v80 | extracted array |
| Whole DAC at 5 MS/s after calibration (function) | at most 1 LSB | 0.0524 LSB | ss_n40C_1v62 | extracted array |
| Supply current at 5 MS/s (supply_current) | at most 1.8 mA | 1.000 mA | tt_27C_1v80 | extracted array |
| Full-scale output, signed (full_scale) | within 1% | -0.149% | ff_105C_1v98 | extracted array |
| Major-carry step, 10 mismatch samples (major_carry) | 0.25 to 1.75 LSB | 0.917 to 1.016 LSB | lowest at ff_105C_1v98 sample 8 | extracted array |
| Largest INL over all codes, 10 mismatch samples (inl) | at most 1.5 LSB | 0.181 LSB | ss_n40C_1v62 sample 8 | model |
| Model against transistors on the major carry (model_agreement) | at most 0.2 LSB | 0.0008 LSB | ss_n40C_1v62 sample 5 | model and extracted array |
| Midscale offset after calibration, 10 mismatch samples, calibrated at that corner (midscale_offset_calibrated) | at most 2 mV | 0.76 mV | ss_n40C_1v62 sample 4 | extracted array |
| Full-scale settling to 0.5 LSB (settling) | at most 150 ns | 112.4 ns | ss_n40C_1v62, 105 C | extracted array |
| Differential loop phase margin (phase_margin_differential) | at least 55 deg | 68.4 deg | ss_n40C_1v62, -40 C | extracted array |
| CMFB loop phase margin (phase_margin_common_mode) | at least 55 deg | 60.4 deg | ff_105C_1v98, 105 C | extracted array |
| Reference up after the supply ramp (startup_time) | at most 10 us | 0.1 us | every corner | schematic |
| Reference current at the end of start-up (startup_current) | at least 2 uA | 6.6 uA | ss_n40C_1v62 | schematic |
| Calibration logic testbench (logic_bench) | 0 failures | 0 of 2172 cases | Icarus | logic |
| Outputs unknown after reset (logic_reset) | 0 | 0 | Icarus | logic |
| Flow violations (flow_violations) | 0 | 0 | slow and fast | flow |
| Worst slack with a 5% derate (flow_slack) | at least 0 ns | 0.100 ns (hold) | fast | flow |
| Midscale offset before trim, 10 samples (stretch) | printed | -9.80 to +9.62 mV | tt, ss and ff | both signs at every corner, extracted array |
| SFDR of a 2.489 MHz tone at 5 MS/s, period means of the output (stretch) | at least 62 dBc | 19.9 dBc | ss_n40C_1v62 sample 10 | missed, model (its settled samples read 80.1 to 82.1 dBc) |
| Output noise at 1 MHz (stretch) | at most 60 nV/rtHz | 53.5 nV/rtHz | ff_105C_1v98 | estimate from .noise |

The project's own rows guard the architecture's budgets in the same runs:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Segment boundaries 128k - 1 to 128k, ladders alone, no mismatch | 0.85 to 1.15 LSB | 0.991 to 0.998 LSB | ff_105C_1v98, tt_27C_1v80 | extracted array |
| Binary carries 63 + 128k to 64 + 128k, ladders alone, no mismatch | 0.85 to 1.15 LSB | 0.995 to 1.000 LSB | ff_105C_1v98, ss_n40C_1v62 | extracted array |
| Smallest of the 1023 code steps, 10 mismatch samples (smallest_step) | at least 0.5 LSB | 0.849 LSB | ff_105C_1v98 sample 8 | model |
| Feedback factor at the summing node up to 30 MHz, against DC | at least 0.95 | 0.986 | ff_105C_1v98 | extracted array |
| Phase lag of that feedback factor up to 30 MHz | at most 5 deg | 0 deg (it leads) | every corner | extracted array |
| Rising clock edges from reset to DONE | at most 64 | 25 | every corner | extracted array, logic in Icarus |
| Midscale error after the logic's calibration, no mismatch, calibrated at that corner | at most 2 mV | 0.407 mV | ff_105C_1v98 | extracted array |
| Model INL without mismatch | at most 1.5 LSB at tt | 0.0018 LSB | tt_27C_1v80 | model |
| Driver on-resistance, binary and unary, share of the leg | at most 0.15% at tt | 0.099% | tt_27C_1v80 | extracted array |
| Major carry of the ladders alone, no mismatch | 0.85 to 1.15 LSB | 0.991 LSB | ff_105C_1v98 | extracted array |
| Ladder current at the worst code (42 and 981) | at most 460 uA at tt | 405.5 uA | tt_27C_1v80 | extracted array |
| Area of the drawn array | at most 0.15 mm2 | 0.131 mm2 | layout | layout |
| Comparator, wrong decisions at 0.3 mV | 0 | 0 | every corner | schematic |
| Comparator decision time at 0.3 mV | at most 20 ns | 1.15 ns | ss_n40C_1v62 | schematic |
| Amplifier DC gain at codes 0 and 1023 | at least 57 dB | 61.8 dB | ff_105C_1v98 | extracted array |
| Buffer CMFB control node from the nearer rail | at least 0.2 V | 0.287 V | ff_105C_1v98 | extracted array |
| Buffer current sources, smallest Vds - Vdsat | at least 0.1 V | 0.117 V | ss_n40C_1v62 | extracted array |
| Buffer output common-mode error at codes 0, 512 and 1023 | at most 10 mV | 2.05 mV | ss_n40C_1v62 | extracted array |
| Buffer quiescent current | at most 0.65 mA at tt | 0.646 mA | tt_27C_1v80 | extracted array |
| Trim span, half the range of 64 codes | at least 20 mV | 22.75 mV | ss_n40C_1v62 | extracted array |
| Largest trim step | at most 1.75 mV | 1.614 mV | ff_105C_1v98 | extracted array |
| Trim span, 3 mismatch samples | at least 20 mV | 21.77 mV | ss_n40C_1v62 sample 1 | extracted array |
| Largest trim step, 3 mismatch samples | at most 1.75 mV | 1.644 mV | ff_105C_1v98 sample 3 | extracted array |
| Comparator, straight against exchanged offset, 10 mismatch samples | at most 0.5 mV | 0.141 mV | ss_n40C_1v62 sample 4 | schematic |
| Signed error of code 512 after calibration, 10 mismatch samples, calibrated at that corner | within 2 mV | -0.64 to +0.72 mV | ss_n40C_1v62 sample 4 | extracted array |
| Signed error of code 511 after calibration, 10 mismatch samples, calibrated at that corner | within 2 mV | -0.58 to +0.76 mV | ss_n40C_1v62 sample 4 | extracted array |
| Output noise at 1 MHz, project row | at most 60 nV/rtHz | 53.5 nV/rtHz | ff_105C_1v98 | estimate from .noise |
| Steepest full-scale slope against the step over its final time constant (slew_rate) | at least 1.2 | 0.38 | ss_n40C_1v62, 105 C | missed, open, extracted array (0.38 to 0.82 over the corners) |
| SFDR of the period means of a 64-sample tone on transistors (tone_sfdr) | at least 62 dBc | 34.1 dBc | ss_n40C_1v62 | missed, open (39.7 at tt, 51.5 at ff; settled samples 69.1 to 70.0 dBc) |
| Model against transistors on that SFDR (tone_model_agreement) | at most 3 dB | 22.1 dB | ff_105C_1v98 | missed, open (13.3 at tt, 12.6 at ss), the model reads worse |

The segment has done what it is for: the major carry's spread over ten samples a corner fell from 0.72 to 1.31 LSB in the first release to 0.92 to 1.02 LSB, and no code step is smaller than 0.85 LSB in any sample. Its larger Cf (1.31 pF, sized by the summing node's feedback factor) slows the output, so the full-scale settling at ss rose from 72 to 112 ns and the tone's SFDR moved from 37.6 to 46.4 dBc to 34.1 to 51.5 dBc.

The logic is not on transistors in the whole-circuit run, so its supply comes from the flow's power report: 67.6 uW at 5 MHz at the flow's fast corner, about 0.04 mA at 1.8 V, which brings the DAC to about 1.04 mA at tt. `doc/datasheet.md` is the user guide with every characteristic over the corners and its plots. The crossings of the specification's ranges are recorded in `doc/crossings.md`, `doc/mismatch_segmented.md` holds the 100-sample sweep of the carry and the model on the segmented array, and `doc/mismatch.md` the first release's sweep of every row. The design notes in `doc/notes/` give each block's derivation, its failures with their cause and fix, and the runs behind its figures.

## Use

You need the tools that this machine image carries: ngspice 45 with its d_cosim Icarus bridge, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off command that judges the design. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

Run the whole DAC at the typical corner, with its calibration, and print its figures:

    make typical

Pass the tests:

    make test

Both commands install the Python packages that they need (numpy, scipy, pytest, matplotlib) with pip. The other targets are listed below. `.ci/run` builds, tests and signs off every configuration in CI.

| Target | What it does |
|---|---|
| `make signoff` | Draws the ladder array and runs `signoff run` on every configuration in `signoff/` |
| `make layout` | Draws the ladder array into `build/gds/ladder_array.gds` |
| `make logic`, `make flow` | Runs the calibration logic's testbench in Icarus, and the stock OpenROAD flow on the logic at the slow and fast corners |
| `make plots` | Runs the settle, calibration and model benches at tt and writes the datasheet's plots into `doc/plots/` |
| `make mismatch` | Runs the carry, calibration, comparator_paths, model and trim benches with 100 mismatch samples at each of the three corners, outside CI, and writes `doc/mismatch.md`. Its parts `mismatch-linearity` (carry and model), `mismatch-calibration` (calibration and comparator_paths), `mismatch-trim` and `mismatch-table` can be run alone. `SAMPLES` and `TRIM_SAMPLES` set the counts and `JOBS` the parallel runs, and `MISMATCH_PARTS`, `MISMATCH_ROWS` and `MISMATCH_TABLE` let the table take some of the parts into a file of its own |
| `make crossings` | Runs each block's shortest bench at the crossings of the specification's ranges, outside CI |

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Sampling and calibration clock, up to 5 MHz |
| RST_N | in | Asynchronous reset, low active, synchronized inside the logic. It must stay low for at least 10 us after VDDA, VREFH and VDDD are valid, so that the reference and the amplifier have settled before calibration starts when it is released. DONE rises 25 clocks after the release |
| CODE[9:0] | in | Input code, straight binary, sampled on the rising edge of CLK once DONE is high |
| DONE | out | High once calibration has loaded its trim code |
| OUTP, OUTM | out | Differential output, common mode VDD/2, for 5 pF and 20 kOhm to VDD/2 on each side |
| VDDA, VSSA | supply | Amplifier, bias, comparator and trim DAC |
| VREFH, VREFL | supply | Ladder drivers only, tied to VDDA and VSSA by separate wires at the top level |
| VDDD, VSSD | supply | Logic and predrivers |

The ideal output is OUTP - OUTM = (4/3) VDD (N - 511.5)/1024, so one LSB is 2.344 mV at 1.8 V. Code 512 gives +0.5 LSB and code 511 gives -0.5 LSB.

## Files

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block (the code predrivers included), and `ascr2r_analog.spice`, the analog top, which holds only instances |
| `rtl/ascr2r_logic.sv` | Code register with the thermometer decode of CODE[9:7], reset synchronizer and calibration sequencer |
| `benches/` | ngspice benches of the sign-off with their shared fixtures (`top_fixture.spice`, `block_fixture.spice`, `top_codes.spice`), and the Icarus testbench and reset test of the logic (`benches/logic/`) |
| `flow/` | The OpenROAD flow settings, constraints and run script of the logic |
| `ascr2r/` | The model of errors and noise and its bench, the measurements (INL, DNL, endpoint error, settling, spectrum), the whole-circuit bench's code schedule, the mismatch table and the plots |
| `signoff/` | Locked limits, the project's configurations and the list of open items |
| `tests/` | pytest cases of the measurements and the model, and the planted faults (`tests/faults/`, each a patch applied to a copy) |
| `layout/` | The ladder array's layout script (klayout.db) and the script that plots it |
| `crossings/` | The crossings configuration, its run script and its table |
| `doc/` | Datasheet, design review, design notes, model, calibration sequence and logic, crossings, mismatch sweep and CI time |
