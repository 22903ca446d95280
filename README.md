# ascr2r

ascr2r is a self-calibrating 10-bit differential voltage DAC for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 105 C). It sets the reference of a fast dynamic-voltage-scaling buck's error amplifier at up to 5 MS/s, and it is built for linearity. Two R-2R ladders of res_high_po, one driven by the code and one by its complement, feed a fully differential amplifier in the inverting connection with a gain of 2/3. Each 2R leg is two R' units plus the on-resistance of the inverter that switches it, so the switch is part of the leg and no longer bends the transfer curve. After reset a comparator across the outputs and a trim DAC in the amplifier's first stage cancel the midscale offset.

```
                ┌─────────────────── ascr2r_logic ───────────────────┐
  CODE[9:0] ──► │ code register, calibration sequencer, trim register │ ──► DONE
  CLK, RST_N ─► │                                                     │
                └───┬──────────────┬──────────────┬──────────────▲────┘
               D, DN[9:0]      TRIM[5:0]   SWAP, CONNECT,       COMP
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
                        │ bias ├────────┴── bias currents to buffer and trim_dac
                        └──────┘
```

## Results

The figures below are from `signoff run` on `signoff/ascr2r.toml` and `signoff/ladder_array.toml`, run by `.ci/run` in a fresh clone of commit 3419d59 with an empty HOME (their `build/signoff/*/spec/table.md`). The ladder array is simulated from its drawn layout, extracted with capacitance only, in every bench. The buffer, bias, comparator, trim DAC and the kit's predrivers are simulated from their schematics with junction areas and estimated wire loads. The ascr2r run ended SIGNOFF OPEN, with both planted circuit faults caught, and the ladder_array run ended SIGNOFF PASS, with its layout fault caught. The model, the calibration logic and its flow are not built yet, so their rows are not measured. Every item that is not met is on `signoff/pending` with its reason.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Whole DAC at 5 MS/s, typical corner (function_typical) | at most 1 LSB | 0.0056 LSB | tt_27C_1v80 | met, extracted array |
| Whole DAC at 5 MS/s (function) | at most 1 LSB | 0.0413 LSB | ss_n40C_1v62 | met, extracted array |
| Supply current at 5 MS/s (supply_current) | at most 1.8 mA | 0.963 mA | tt_27C_1v80 | met, extracted array |
| Full-scale output, signed (full_scale) | within 1% | -0.125% | ff_105C_1v98 | met, extracted array |
| Major-carry step, 10 mismatch samples (major_carry) | 0.25 to 1.75 LSB | 0.717 to 1.521 LSB | tt_27C_1v80 sample 10 | met, extracted array |
| Midscale offset after calibration, 10 mismatch samples (midscale_offset_calibrated) | at most 2 mV | 1.58 mV | ss_n40C_1v62 sample 2 | met, extracted array |
| Full-scale settling to 0.5 LSB (settling) | at most 150 ns | 101.4 ns | ss_n40C_1v62, -40 C | met, extracted array |
| Differential loop phase margin (phase_margin_differential) | at least 55 deg | 66.5 deg | ss_n40C_1v62, -40 C | met, extracted array |
| CMFB loop phase margin (phase_margin_common_mode) | at least 55 deg | 58.9 deg | ff_105C_1v98, 105 C | met, extracted array |
| Reference up after the supply ramp (startup_time) | at most 10 us | 0.1 us | every corner | met, schematic |
| Reference current at the end of start-up (startup_current) | at least 2 uA | 6.6 uA | ss_n40C_1v62 | met, schematic |
| Outputs unknown after reset in Icarus (logic_reset) | 0 | 0 | Icarus | met |
| Midscale offset before trim, 10 samples (stretch) | printed | -5.79 to +6.35 mV | tt, ss and ff | both signs at every corner |
| Output noise at 1 MHz (stretch) | at most 60 nV/rtHz | 73.6 nV/rtHz | ff_105C_1v98 | missed (59.5 to 73.6 over the corners), extracted array |
| INL, model agreement, SFDR, logic bench, flow | see `signoff/ascr2r.limits.toml` | not measured | | open: not built yet |

The project's own rows guard the architecture's budgets in the same runs:

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Driver on-resistance, share of the 2R leg | at most 0.15% at tt | 0.099% | tt_27C_1v80 | extracted array |
| Major carry of the ladders alone, no mismatch | 0.85 to 1.15 LSB | 0.981 LSB | ff_105C_1v98 | extracted array |
| Ladder current at the worst code | at most 460 uA at tt | 455.6 uA | tt_27C_1v80 | extracted array |
| Area of the drawn array | at most 0.15 mm2 | 0.126 mm2 | layout | layout |
| Comparator, wrong decisions at 0.3 mV | 0 | 0 | every corner | schematic |
| Comparator decision time at 0.3 mV | at most 20 ns | 1.92 ns | ss_n40C_1v62 | schematic |
| Amplifier DC gain at codes 0 and 1023 | at least 57 dB | 63.4 dB | ff_105C_1v98 | extracted array |
| Buffer CMFB control node from the nearer rail | at least 0.2 V | 0.303 V | ff_105C_1v98 | extracted array |
| Buffer current sources, smallest Vds - Vdsat | at least 0.1 V | 0.110 V | ss_n40C_1v62 | extracted array |
| Buffer output common-mode error at codes 0, 512 and 1023 | at most 10 mV | 1.45 mV | ff_105C_1v98 | extracted array |
| Buffer quiescent current | at most 0.65 mA at tt | 0.591 mA | tt_27C_1v80 | extracted array |
| Trim span, half the range of 64 codes | at least 20 mV | 21.7 mV | ss_n40C_1v62 | extracted array |
| Largest trim step | at most 1.75 mV | 1.67 mV | ff_105C_1v98 | extracted array |

The array passes DRC in KLayout's deck and Magic's rules and matches its schematic in LVS. The stability bench of the same run reads the buffer's midscale gain as 68.4 dB at its lowest (ff_105C_1v98, 105 C, budget 66 dB) and its loop bandwidth as 15.5 MHz at its lowest (ss_n40C_1v62, -40 C, budget 15 MHz). The crossings of the specification's ranges are recorded in `doc/crossings.md`, where the buffer misses its 0.1 V source margin at two of them. Budgets of the architecture that are not yet held are listed on `signoff/pending`. The design notes in `doc/notes/` give each block's derivation, its failures with their cause and fix, and the runs behind its figures, and `doc/calibration.md` gives the calibration sequence.

## Use

You need the tools that this machine image carries: ngspice 45 with its d_cosim Icarus bridge, Icarus Verilog, the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off command that judges the design. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

Run the whole DAC at the typical corner and print its figures:

    make typical

Pass the tests:

    make test

Both commands install the Python packages that they need (numpy, scipy, pytest, matplotlib) with pip. `make layout` draws the ladder array into `build/gds/ladder_array.gds`, `make signoff` draws it and runs `signoff run` on every configuration in `signoff/`, and `.ci/run` does all of the above in CI. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | Sampling and calibration clock, up to 5 MHz |
| RST_N | in | Asynchronous reset, low active. It must stay low for at least 10 us after VDDA, VREFH and VDDD are valid, so that the reference and the amplifier have settled before calibration starts when it is released |
| CODE[9:0] | in | Input code, straight binary, sampled on the rising edge of CLK |
| DONE | out | High once calibration has loaded its trim code |
| OUTP, OUTM | out | Differential output, common mode VDD/2, for 5 pF and 20 kOhm to VDD/2 on each side |
| VDDA, VSSA | supply | Amplifier, bias, comparator and trim DAC |
| VREFH, VREFL | supply | Ladder drivers only, tied to VDDA and VSSA by separate wires at the top level |
| VDDD, VSSD | supply | Logic and predrivers |

The ideal output is OUTP - OUTM = (4/3) VDD (N - 511.5)/1024, so one LSB is 2.344 mV at 1.8 V. Code 512 gives +0.5 LSB and code 511 gives -0.5 LSB.

## Files

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, and `ascr2r_analog.spice`, the analog top, which holds only instances |
| `rtl/ascr2r_logic.sv` | Code register and control logic |
| `benches/` | ngspice benches of the sign-off, and the Icarus reset test |
| `ascr2r/` | Measurements (INL, DNL, endpoint error, settling) and the whole-circuit bench's code schedule |
| `signoff/` | Locked limits, the project's configuration and the list of open items |
| `tests/` | pytest cases of the measurements, and the planted faults (`tests/faults/`, each a patch applied to a copy) |
| `layout/` | The ladder array's layout script (klayout.db) and the script that plots it |
| `crossings/` | The crossings configuration, its run script and its table |
| `doc/` | Design review, design notes, calibration sequence, crossings and CI time |
