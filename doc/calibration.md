# Midscale calibration

The calibration trims the buffer's offset at midscale with the trim DAC and the comparator that watches OUTP - OUTM. Two 5-bit successive-approximation searches find the trim code at which the comparator flips, one at code 512 with the comparator inputs straight and one at code 511 with them exchanged. The ideal outputs are +0.5 LSB at 512 and -0.5 LSB at 511, with 1 LSB = (4/3) VDD / 1024 of the differential output. The midpoint of the two thresholds cancels both the half-LSB midscale step and the comparator's own offset, and the loaded code puts the midpoint of codes 511 and 512 within half a trim step of zero.

## Search

A trial is a 5-bit value S on T5 .. T1 with T0 low, which is trim code 2S in half steps. Trial S = 16 is midscale (trim 32). Each search starts with S = 16 and decides one bit per step from bit 4 down to bit 0. When the decision is 0 the bit is kept, and when it is 1 the bit is cleared. The search therefore returns the largest S at which the decision is still 0, which is the largest code below the threshold.

The decision is COMP XOR SWAP, which is 1 when the comparator finds OUTP above OUTM in either SWAP state. The first search returns T1 and the second T2. Both thresholds lie between T and T + 1 in full steps, so their midpoint is T1 + T2 + 1 in half steps, and the logic loads that code with the half-weight bit T0. The loaded code is 1 to 63.

## Step order

The sequencer must follow this table. In the logic each strobed step takes two clocks, and its edge-by-edge timing is given in Calibration logic (section Sequence). Each step begins with an edge that sets the controls of its row, and a step with a strobe strobes the comparator at least 100 ns after that edge and reads COMP before the next edge. COMP is held by the comparator's SR latch through the precharge, so it can be read after COMP_CLK falls.

| Step | Code | SWAP | CONNECT | Trim set at the edge | Strobed | Decision rule | Result |
|---|---|---|---|---|---|---|---|
| 0 | 512 | 0 | 1 | 32 (S = 16) | nothing used | none | outputs settle |
| 1 | 512 | 0 | 1 | 32 (S = 16, bit 4 trial) | COMP | d = COMP | bit 4 of T1 = 1 if d = 0 |
| 2 | 512 | 0 | 1 | 2 x (T1 so far + 8) | COMP | d = COMP | bit 3 of T1 = 1 if d = 0 |
| 3 | 512 | 0 | 1 | 2 x (T1 so far + 4) | COMP | d = COMP | bit 2 of T1 = 1 if d = 0 |
| 4 | 512 | 0 | 1 | 2 x (T1 so far + 2) | COMP | d = COMP | bit 1 of T1 = 1 if d = 0 |
| 5 | 512 | 0 | 1 | 2 x (T1 so far + 1) | COMP | d = COMP | bit 0 of T1 = 1 if d = 0, T1 done |
| 6 | 511 | 1 | 1 | 32 (S = 16) | nothing used | none | outputs settle |
| 7 | 511 | 1 | 1 | 32 (S = 16, bit 4 trial) | COMP | d = COMP XOR SWAP | bit 4 of T2 = 1 if d = 0 |
| 8 | 511 | 1 | 1 | 2 x (T2 so far + 8) | COMP | d = COMP XOR SWAP | bit 3 of T2 = 1 if d = 0 |
| 9 | 511 | 1 | 1 | 2 x (T2 so far + 4) | COMP | d = COMP XOR SWAP | bit 2 of T2 = 1 if d = 0 |
| 10 | 511 | 1 | 1 | 2 x (T2 so far + 2) | COMP | d = COMP XOR SWAP | bit 1 of T2 = 1 if d = 0 |
| 11 | 511 | 1 | 1 | 2 x (T2 so far + 1) | COMP | d = COMP XOR SWAP | bit 0 of T2 = 1 if d = 0, T2 done |
| 12 | released | 0 | 0 | T1 + T2 + 1 | nothing | none | DONE raised |

The trim column is in half steps, so "2 x (T1 so far + 8)" sets T5 .. T1 to the kept bits of T1 with bit 3 added and T0 low. The whole sequence takes 13 steps, well inside the 64 clocks that the logic is given.

## Testbench

`benches/calibration.sp` runs the sequence on the analog top with mismatch. It first reads the outputs at codes 0, 511, 512 and 1023 at trim 32 by operating point, refuses a span more than 2% from (4/3)(1023/1024) VDD and a common mode more than 50 mV from VDD/2 at code 512, and prints the midpoint of codes 511 and 512 as `offset_untrimmed_mv`.

Steps 0 to 11 then run in one transient, which is paused at the end of each step while the next edges are set from the decision just read. Every control reaches the top through its own predriver with a 0.5 ns source edge: the trim bits, SWAP and CONNECT, the code and its complement, and COMP_CLK. The step timing is as follows.

| Event | Time in the 130 ns step |
|---|---|
| Code, trim, SWAP and CONNECT edges | 2 to 2.5 ns |
| COMP_CLK rises | 102 ns |
| COMP_CLK falls | 127.5 ns |
| COMP read at the logic input | 129.5 ns |

Each step prints the code, the trim, OUTP - OUTM at its end and the decision, and a step whose COMP sits between 20% and 80% of VDD at the read is reported as unresolved. After step 11 the bench loads T1 + T2 + 1, opens the comparator inputs and reads codes 511 and 512 by operating point. The figures are listed below.

| Figure | Meaning |
|---|---|
| `offset_untrimmed_mv` | Midpoint of codes 511 and 512 at trim 32, mV |
| `search_512`, `search_511` | T1 and T2 |
| `trim_loaded` | T1 + T2 + 1, half steps |
| `offset_trimmed_mv` | Midpoint of codes 511 and 512 at the loaded code, mV |
| `error_512_mv`, `error_511_mv` | Signed errors vd512 - 0.5 LSB and vd511 + 0.5 LSB, mV |
| `error_mv` | Larger of abs(vd512 - 0.5 LSB) and abs(vd511 + 0.5 LSB), mV |

You can run it with:

    signoff sim signoff/ascr2r.toml calibration --corner tt_27C_1v80 --samples 3

Every operating point of the bench is reached by ngspice's transient fallback with a supply ramp, because Newton's stepping methods fail at codes 511 and 512. A run took about 0.7 minutes on average in the CI run of commit 6b949e6, with one core and the extracted array. The bench reads no measure that can fail, so it needs no `may_fail` entry.

## Results

The figures below come from the calibration bench in the CI run of commit 540a1a5 (`.ci/run`, `signoff run signoff/ascr2r.toml`, ten mismatch samples at each corner, the ladder array from its extraction and every other block from its schematic). They were read from each run's log.

| Corner | Sample | offset_untrimmed_mv | search_512 | search_511 | trim_loaded | offset_trimmed_mv | error_512_mv | error_511_mv | error_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1v80 | 1 | -1.15 | 14 | 18 | 33 | -0.39 | -0.40 | -0.39 | 0.40 |
| tt_27C_1v80 | 2 | -7.16 | 19 | 21 | 41 | -0.34 | -0.31 | -0.37 | 0.37 |
| tt_27C_1v80 | 3 | -2.29 | 17 | 17 | 35 | -0.01 | 0.36 | -0.37 | 0.37 |
| tt_27C_1v80 | 4 | +3.40 | 11 | 15 | 27 | -0.28 | 0.05 | -0.62 | 0.62 |
| tt_27C_1v80 | 5 | +3.01 | 14 | 13 | 28 | 0.02 | -0.15 | 0.19 | 0.19 |
| tt_27C_1v80 | 6 | +1.04 | 14 | 16 | 31 | 0.39 | 0.49 | 0.28 | 0.49 |
| tt_27C_1v80 | 7 | -0.68 | 14 | 18 | 33 | 0.05 | 0.04 | 0.07 | 0.07 |
| tt_27C_1v80 | 8 | -0.98 | 14 | 18 | 33 | -0.27 | -0.54 | 0.00 | 0.54 |
| tt_27C_1v80 | 9 | -0.65 | 14 | 17 | 32 | -0.65 | -0.95 | -0.35 | 0.95 |
| tt_27C_1v80 | 10 | -1.86 | 18 | 16 | 35 | 0.41 | 0.41 | 0.40 | 0.41 |
| ss_n40C_1v62 | 1 | -2.02 | 15 | 19 | 35 | 0.19 | 0.17 | 0.20 | 0.20 |
| ss_n40C_1v62 | 2 | -7.07 | 19 | 21 | 41 | -0.42 | -0.41 | -0.44 | 0.44 |
| ss_n40C_1v62 | 3 | -0.73 | 16 | 16 | 33 | 0.01 | 0.32 | -0.31 | 0.32 |
| ss_n40C_1v62 | 4 | +3.29 | 11 | 15 | 27 | -0.26 | 0.04 | -0.55 | 0.55 |
| ss_n40C_1v62 | 5 | +2.80 | 15 | 13 | 29 | 0.64 | 0.48 | 0.81 | 0.81 |
| ss_n40C_1v62 | 6 | +1.33 | 13 | 16 | 30 | 0.06 | 0.15 | -0.03 | 0.15 |
| ss_n40C_1v62 | 7 | -0.54 | 14 | 18 | 33 | 0.17 | 0.14 | 0.19 | 0.19 |
| ss_n40C_1v62 | 8 | -1.13 | 14 | 19 | 34 | 0.23 | -0.03 | 0.48 | 0.48 |
| ss_n40C_1v62 | 9 | +0.14 | 14 | 17 | 32 | 0.14 | -0.14 | 0.43 | 0.43 |
| ss_n40C_1v62 | 10 | -0.70 | 17 | 15 | 33 | 0.05 | 0.05 | 0.06 | 0.06 |
| ff_105C_1v98 | 1 | -0.43 | 14 | 18 | 33 | 0.39 | 0.35 | 0.42 | 0.42 |
| ff_105C_1v98 | 2 | -7.08 | 19 | 21 | 41 | 0.27 | 0.28 | 0.27 | 0.28 |
| ff_105C_1v98 | 3 | -3.51 | 18 | 17 | 36 | -0.24 | 0.13 | -0.61 | 0.61 |
| ff_105C_1v98 | 4 | +3.77 | 11 | 15 | 27 | -0.23 | 0.11 | -0.57 | 0.57 |
| ff_105C_1v98 | 5 | +3.07 | 14 | 13 | 28 | -0.16 | -0.38 | 0.06 | 0.38 |
| ff_105C_1v98 | 6 | +0.92 | 14 | 16 | 31 | 0.19 | 0.28 | 0.11 | 0.28 |
| ff_105C_1v98 | 7 | -0.78 | 14 | 18 | 33 | 0.01 | -0.03 | 0.06 | 0.06 |
| ff_105C_1v98 | 8 | -0.75 | 14 | 18 | 33 | 0.04 | -0.29 | 0.37 | 0.37 |
| ff_105C_1v98 | 9 | -1.19 | 15 | 17 | 33 | -0.36 | -0.72 | -0.00 | 0.72 |
| ff_105C_1v98 | 10 | -2.55 | 18 | 16 | 35 | -0.11 | -0.14 | -0.09 | 0.14 |

Every sample holds the specification's 2.0 mV, the worst being 0.95 mV at tt_27C_1v80 (sample 9, where code 512 ends 0.95 mV low and code 511 0.35 mV low, because that sample's major carry is 0.6 mV short of 1 LSB). Both signs of untrimmed offset appear at every corner, and the searches follow the sign: negative offsets load codes above 32 and positive ones codes below 32, except tt_27C_1v80 sample 9 and ss_n40C_1v62 sample 9, whose untrimmed offsets lie within a trim step of zero and which load 32. The 100-sample sweep at every corner is in `doc/mismatch.md`.

## Residual offset of the comparator

The midpoint of the two searches keeps half the difference between the comparator's offsets on its straight and exchanged paths. In the first release the input switches sat on the StrongARM latch's inputs, and at every strobe the latch's gate charge flowed through whichever pair of switches was closed. The two pairs are separate devices with their own on-resistance mismatch, so the two paths had different offsets, up to 1.26 mV apart in CI's ten draws at ss_n40C_1v62 and far enough apart in one draw outside them to leave 2.06 mV in the calibrated midscale. The switches now close onto a static preamplifier, which draws no gate current, and the latch's kickback stays behind it. The path difference is measured on the comparator alone by `benches/comparator_paths.sp` (row comparator_path_difference, at most 0.5 mV, ten samples at every corner), and `doc/notes/comparator.md` gives the design and the runs.

