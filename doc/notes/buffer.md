# Buffer and trim DAC design notes

## Buffer first cut holds its outputs at VSSA

The first cut in `circuits/buffer.spice` is a folded-cascode PMOS-input first stage (pfet_01v8_lvt pair, 100 uA tail) with NMOS cascodes, a floating class-AB control and a resistive-sense CMFB on the top current sources. Its operating point at tt_27C_1v80, in the inverting network with 5 pF and 20 kOhm loads (deck `build/run_buffer/op_tt.sp`, not committed), puts both outputs at 3.0 mV and the first-stage outputs X1P and X1M at 1.68 V, with the CMFB control node at 1.798 V. The CMFB loop has run to its rail, so the output stage is held off and the input pair sits at 0.26 V.

Cause: not yet found. The CMFB sense (0 V at the outputs) asks for more pull-up, but its control node has no range left, which points at the sign of the CMFB loop or at the split between the fixed and the controlled top sources. The design session that wrote this cut ended before the fault was traced.

Fix: open. The buffer is listed as `buffer_first_cut` on `signoff/pending`, and every row that needs the analog top is open until it works.

## Trim DAC not built

`circuits/trim_dac.spice` does not exist yet, so the analog top cannot be read and every bench that includes it stops at its first line. It is listed as `trim_dac` on `signoff/pending`.
