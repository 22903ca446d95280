# Calibration logic

The calibration logic (`rtl/ascr2r_logic.sv`, module `ascr2r_logic`) drives the code into the ladders and runs the calibration of the document Midscale calibration (sections Search and Step order). When RST_N is released it holds code 512, closes the comparator's input switches straight and runs a 5-bit successive-approximation search of the trim code. It then holds code 511, exchanges the comparator inputs and runs the same search with the decision COMP XOR SWAP. It loads T1 + T2 + 1 in half steps, opens the comparator's input switches, raises DONE and from then on passes CODE to the ladders. The output stays at codes 511 and 512 until DONE.

## Code decode

Each ladder has a binary section for CODE[6:0] and seven unary legs for CODE[9:7]. The logic passes CODE[6:0] to D and decodes CODE[9:7] into seven thermometer lines U, where U[j] is 1 when CODE[9:7] is greater than j. DN and UN are the complements of D and U. All four are registered on the same rising edge of CLK, so the ladders see a new code one clock after it is sampled.

| CODE[9:7] | U[6:0] | Unary legs high in ladder P | Unary legs high in ladder M |
|---|---|---|---|
| 0 | 0000000 | 0 | 7 |
| 1 | 0000001 | 1 | 6 |
| 2 | 0000011 | 2 | 5 |
| 3 | 0000111 | 3 | 4 |
| 4 | 0001111 | 4 | 3 |
| 5 | 0011111 | 5 | 2 |
| 6 | 0111111 | 6 | 1 |
| 7 | 1111111 | 7 | 0 |

Ladder P's unary leg j is high when U[j] is 1 and its binary leg i when D[i] is 1. Ladder M's unary leg j is high when UN[j] is 1 and its binary leg i when DN[i] is 1. The two calibration codes lie on a segment boundary: code 512 is U = 0001111 with D = 0000000, and code 511 is U = 0000111 with D = 1111111.

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk` (CLK) | in | Sampling and calibration clock, up to 5 MHz |
| `rst_n` (RST_N) | in | Asynchronous reset, active low. Calibration starts when it is released |
| `code[9:0]` (CODE) | in | DAC code, sampled on the rising edge of CLK once DONE is high |
| `comp` (COMP) | in | Comparator decision, held by the comparator's SR latch through the precharge |
| `d[6:0]`, `dn[6:0]` (D, DN) | out | CODE[6:0] and its complement to the binary legs' predrivers |
| `u[6:0]`, `un[6:0]` (U, UN) | out | Thermometer lines of CODE[9:7] and their complements to the unary legs' predrivers, from the same edge as D and DN |
| `trim[5:0]` (TRIM) | out | T5 .. T1, the 5-bit trim in full steps, and T0, the half-weight bit. Code 32 is midscale |
| `swap` (SWAP) | out | High to exchange the comparator inputs |
| `connect` (CONNECT) | out | High to close the comparator's input switches |
| `comp_clk` (COMP_CLK) | out | Comparator strobe, high to decide |
| `done` (DONE) | out | High once the trim code is loaded |

While RST_N is low the outputs hold code 512 (U = 0001111, D = 0000000), trim 32, and SWAP, CONNECT, COMP_CLK and DONE low. RST_N clears every register at once, and its release passes through a two-flop synchronizer, so the other registers leave reset on the second rising edge of CLK after RST_N rises. RST_N can therefore rise at any time. It must stay low for at least 10 us after the supplies are valid, so that the reference and the buffer are valid before the search.

## Sequence

Edge n is the n-th rising edge of CLK after RST_N rises. Edges 1 and 2 clock the reset synchronizer, and the sequence starts on edge 3. Each search step of the step table (Midscale calibration, Step order) takes two clocks here. The trial is set on one edge, COMP_CLK rises on the next, and on the edge after that COMP_CLK falls, COMP is read and the next trial is set. The controls are then stable for a full clock (200 ns at 5 MHz) before the strobe, and COMP is read a full clock after it, against the 100 ns that the step table asks for.

| Edge | Code | SWAP | CONNECT | Trim set at the edge | COMP_CLK | Action |
|---|---|---|---|---|---|---|
| reset | 512 | 0 | 0 | 32 | low | |
| 1, 2 | 512 | 0 | 0 | 32 | low | reset synchronizer |
| 3 | 512 | 0 | 1 | 32 (S = 16) | low | first search starts |
| 4 | 512 | 0 | 1 | | low | outputs settle |
| 5, 7, 9, 11, 13 | 512 | 0 | 1 | | rises | strobe of bits 4 to 0 of T1 |
| 6, 8, 10, 12 | 512 | 0 | 1 | next trial of T1 | falls | bits 4 to 1 of T1 decided on COMP |
| 14 | 511 | 1 | 1 | 32 (S = 16) | falls | bit 0 of T1 decided, second search starts |
| 15 | 511 | 1 | 1 | | low | outputs settle |
| 16, 18, 20, 22, 24 | 511 | 1 | 1 | | rises | strobe of bits 4 to 0 of T2 |
| 17, 19, 21, 23 | 511 | 1 | 1 | next trial of T2 | falls | bits 4 to 1 of T2 decided on COMP XOR SWAP |
| 25 | 511 | 0 | 0 | T1 + T2 + 1 | falls | bit 0 of T2 decided, DONE rises |
| 26 on | CODE | 0 | 0 | held | low | D, DN, U and UN follow CODE sampled at the edge |

A bit is kept when its decision is 0 and cleared when it is 1, so each search returns the largest trial below its threshold. DONE rises 25 clocks after the release (5.0 us at 5 MHz), inside the 64 clocks that the logic is given. Note that the outputs still hold code 511 at the edge that raises DONE and follow CODE from the next edge.

## Co-simulation

`benches/cosim/ascr2r_logic_cosim.sv` wraps the logic for ngspice's d_cosim with one input vector {clk, rst_n, code[9:0], comp} of 13 bits and one output vector {d, dn, u, un, trim, swap, connect, comp_clk, done} of 38 bits. The first node of each bracketed list in the deck is the highest bit, so the output list begins with D6 and ends with DONE. The outputs leave the wrapper as two ports, {d, dn, u, un} and {trim, swap, connect, comp_clk, done}, because the Icarus shim of d_cosim holds each port in one 32-bit word and hangs on a wider one. The shim lists the two ports one after the other, so the deck sees a single vector. `make build/ascr2r_logic_cosim` compiles it with `iverilog -g2012 -Wall`.

## Testbench

`benches/logic/calibration_tb.sv` runs the logic in Icarus Verilog against a behavioural model of the analog top. The model reads the code of each ladder back from its drives, 128 for every unary line high plus the binary code (U and D for ladder P, UN and DN for ladder M), and gives OUTP - OUTM as half the difference of the two in LSB plus the output offset plus (trim - 32) half steps, with 1 LSB = 2.344 mV. Code 512 then gives +0.5 LSB and code 511 gives -0.5 LSB. At each rising edge of COMP_CLK it adds the comparator offset in the comparator's own frame, so that it changes sign against OUTP - OUTM when SWAP is high, and sets COMP 5 ns later. With CONNECT low it sets COMP unknown.

The bench sweeps the output offset over every half step of the trim range and midway between them (125 positions from -31 to +31 half steps), and over 16 offsets beyond the range, from 31.5 to 90 half steps in both signs. This is done with comparator offsets of -2.0, -0.6, 0, +0.6 and +2.0 mV, at full steps of 1.43 mV (typical at 1.8 V), 1.29 mV and 1.75 mV. Every case is a full calibration from reset, and the following is checked.

| Check | Rule |
|---|---|
| Strobes | Ten strobes, five at code 512 with SWAP low and five at code 511 with SWAP high, CONNECT high at each |
| Settling | Code, trim, SWAP and CONNECT unchanged for at least 100 ns before each strobe |
| Trials | Each trial follows from the previous one and the decision COMP XOR SWAP, starting at trim 32 with T0 low |
| Load | The loaded code is T1 + T2 + 1 of the two searches |
| Midpoint | The loaded code lies within one half step of the code that zeroes the midpoint of codes 511 and 512 |
| Clamp | The loaded code is 1 when both thresholds lie below the range and 63 when both lie above it |
| Rails | No search returns 0 or 31 while its own threshold lies at least one full step inside the range |
| DONE | DONE rises within 64 clocks |
| Reset | U = 0001111, UN = 1110000, D = 0000000, DN = 1111111, trim 32, SWAP, CONNECT, COMP_CLK and DONE low |
| Outputs | DN is the complement of D and UN of U at every edge, U and D give code 512 with SWAP low and 511 with SWAP high until DONE, and CONNECT is high from edge 3 until DONE |
| Release | For four clocks after DONE, D, DN, U and UN follow CODE, CONNECT, SWAP and COMP_CLK stay low and the trim holds |
| Decode | After DONE, every one of the 1024 codes is applied once in ascending order and once in a scrambled order (stride 389), each between two edges. At each code the drives still hold the previous code before the edge, and after the edge U and D decode the new code as in the table of Code decode, with DN = ~D and UN = ~U. This is run after one calibration with a positive and one with a negative output offset |
| Edges | D, DN, U and UN change only at a rising edge of CLK while RST_N is high |

The midpoint is judged where both searches can reach their thresholds. A search's threshold, in full steps, is where the decision changes, and it includes the half LSB and the comparator offset that the search sees. The rail check uses the same threshold, because with 0.5 LSB and 2 mV of comparator offset a search threshold lies up to 2.5 full steps from the midpoint, so a rule on the output offset alone would fail a correct sequencer.

Near the ends of the range, with a positive comparator offset, one search can reach its rail while the midpoint is still inside the range. The loaded code then follows the other search alone and can lie up to 2.5 half steps from the ideal (at 1.29 mV and +2 mV, output offsets within 1.25 full steps of either end). This is a property of the two searches, not of the logic, and these cases are judged by the load and trial checks only. The bench prints how many cases were judged against the ideal code.

The bench then cuts the sequence by reset at every clock from the release to one clock after DONE, 50 ns after the edge, for two offsets, and once exactly at edge 12. Each time it checks the reset state of the outputs and then runs and checks a full calibration.

The bench prints a line for each step size and comparator offset, a line for the decode, then `cases = M` and `failures = N`. Its script, `benches/logic/logic.sh`, exits 0 whenever the bench completes, failures included, and fails only when the bench cannot be compiled or run or prints no failure count. You can run it with:

    signoff sim signoff/ascr2r.toml logic

The reset test, `benches/logic/reset.sh`, checks that no bit of D, DN, U, UN, TRIM, SWAP, CONNECT, COMP_CLK and DONE is unknown or floating under reset with unknown inputs, after release and after reset is asserted again (`signoff sim signoff/ascr2r.toml reset`).

### Results

The figures below come from `signoff sim signoff/ascr2r.toml logic reset flow --corner tt_27C_1v80` on the thermometer-coded logic, in Icarus Verilog 13, where no process corner applies.

| Figure | Value | Run |
|---|---|---|
| `logic.cases` | 2172 | logic bench |
| `logic.failures` | 0 | logic bench |
| Worst midpoint error | 0.50 half steps in each of the 15 sweeps | logic bench |
| Cases judged against the ideal code | 1799 of 2115 in the sweeps | logic bench |
| Clocks to DONE | 25 | logic bench |
| Decode checks | 4096 (1024 codes in two orders after each of two calibrations), 0 failures | logic bench |
| `reset.unknown_outputs` | 0 of 4 checks of 38 output bits | reset test |

With the planted fault `tests/faults/comp_xor_swap_dropped.patch` applied to a copy of the tree, which makes the decision COMP alone, `bash benches/logic/logic.sh` completes and prints `failures = 12862` over 2172 cases (a case can fail several checks), and exits 0. Copies of the logic with other errors in the decode were run through the same bench and each failed it: U[j] high from a count of j rather than j + 1 (7252 decode failures), UN or DN registered one clock after U or D (4133 and 8202), U5 and U6 exchanged in U or in UN (1027 each) and a reset code of 384 on U (10). With U and UN left out of the reset, the reset test printed `unknown_outputs = 28`.

## Flow

`flow/run.sh` runs the stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) on the logic up to the final report, and stops before the flow's own DRC and LVS. It works in `${SIGNOFF_DIR:-build}/flow`, which it empties first, and needs `FLOW_HOME` and `PDK_ROOT`. The design is read with the slang front end of Yosys. `flow/config.mk` places it on a 100 um by 100 um die with a core from 10 um to 90 um, and times two corners, slow (`ss_n40C_1v60`) and fast (`ff_100C_1v95`), the Liberty corners nearest to the analog ss_n40C_1v62 and ff_105C_1v98. Hold is repaired to a margin of 0.1 ns.

`flow/constraint.sdc` sets the following.

| Item | Value |
|---|---|
| Clock `clk` | 200 ns (5 MHz), 0.25 ns uncertainty |
| Derate | 1.05 late, 0.95 early, on every path |
| CODE and RST_N | input delay 40 ns max, 0 min |
| COMP | input delay 50 ns max, 0 min (the comparator decides within 20 ns of the strobe) |
| Inputs | driven by `sky130_fd_sc_hd__inv_2` |
| D, DN, U, UN, TRIM, SWAP, CONNECT, COMP_CLK, DONE | output delay 40 ns max, 0 min, 20 fF load |

RST_N is timed as an input launched by CLK, so the recovery and removal checks of the synchronizer's two flops are counted.

The script prints three figures.

| Figure | Meaning |
|---|---|
| `violations` | `detailedroute__route__drc_errors` and `detailedroute__antenna__violating__nets` of the detailed route (`5_2_route.json`), plus `finish__timing__drv__setup_violation_count` and `finish__timing__drv__hold_violation_count` of the final report (`6_report.json`) |
| `worst_slack_ns` | Lowest slack of the setup and hold path reports in `6_finish.rpt`, over both corners with the derate, ns |
| `power_uw` | `finish__power__total` of `6_report.json`, which is the fast corner's total power at 5 MHz with the flow's default switching activity, uW |

It exits non-zero when the flow fails or a figure cannot be read. You can run it with:

    signoff sim signoff/ascr2r.toml flow

### Results

The figures below come from the flow bench (`signoff sim signoff/ascr2r.toml logic reset flow --corner tt_27C_1v80`, OpenROAD-flow-scripts as installed, no analog corner) on the thermometer-coded logic, and `bash flow/run.sh` on its own gave the same figures. The flow took 114 s.

| Figure | Value |
|---|---|
| `flow.violations` | 0 (0 route DRC errors, 0 antenna nets, 0 setup and 0 hold violations) |
| `flow.worst_slack_ns` | 0.100 (hold, fast corner). Setup: 144.54 ns at the slow corner |
| `flow.power_uw` | 67.6 at the fast corner |
| Standard cells | 382 cells, 57 of them sequential, 3645 um2 at 58% of the core |
