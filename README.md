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

The figures below are from `signoff run signoff/ascr2r.toml` on the configured (schematic) netlists, as committed with this table. That run ended SIGNOFF OPEN. Only the bias, the ladder array and the logic's reset test are working so far. The trim DAC is not built, and the buffer's first cut does not yet hold its output common mode, so no bench of the whole analog top runs yet. Every row that is not met is on `signoff/pending` with its reason.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Reference up after the supply ramp (startup_time) | at most 10 us | 0.1 us | every corner | met on the schematic |
| Reference current at the end of the start-up run (startup_current) | at least 2 uA | 6.6 to 15.3 uA | ss_n40C_1v62 to ff_105C_1v98 | met on the schematic |
| Outputs unknown after reset in Icarus (logic_reset) | 0 | 0 | Icarus | met |
| Full scale, major carry, settling, phase margins, supply current, function | see `signoff/ascr2r.limits.toml` | not measured | | open: no working analog top yet |
| Calibrated offset, INL, model agreement, logic bench, flow | see `signoff/ascr2r.limits.toml` | not measured | | open: not built yet |

The ladder array alone meets its own budgets in `benches/ladder.sp` (`signoff sim signoff/ascr2r.toml ladder`, schematic, no mismatch): driver Ron 0.099% of the leg at tt (limit 0.15%), systematic major carry 0.9995, 0.988 and 0.980 LSB at tt_27C_1v80, ss_n40C_1v62 and ff_105C_1v98, and 455.6 uA of ladder current at the worst code at tt (budget 460 uA). See `doc/notes/ladder_array.md`.

## Use

You need the tools that this machine image carries: ngspice 45 with its d_cosim Icarus bridge, Icarus Verilog, the SKY130 kit under `PDK_ROOT`, and `signoff`, the sign-off command that judges the design. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

Run the whole DAC at the typical corner and print its figures:

    make typical

Pass the tests:

    make test

Both commands install the Python packages that they need (numpy, scipy, pytest, matplotlib) with pip. `make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` does all of the above in CI.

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
| `tests/` | pytest cases of the measurements, and the planted faults |
| `doc/` | Design review, design notes and CI time |
