# Midscale calibration

The calibration trims the buffer's offset at midscale with the trim DAC and the comparator that watches OUTP - OUTM. Two 5-bit successive-approximation searches find the trim code at which the comparator flips, one at code 512 with the comparator inputs straight and one at code 511 with them exchanged. The ideal outputs are +0.5 LSB at 512 and -0.5 LSB at 511, with 1 LSB = (4/3) VDD / 1024 of the differential output. The midpoint of the two thresholds cancels both the half-LSB midscale step and the comparator's own offset, and the loaded code puts the midpoint of codes 511 and 512 within half a trim step of zero.

## Search

A trial is a 5-bit value S on T5 .. T1 with T0 low, which is trim code 2S in half steps. Trial S = 16 is midscale (trim 32). Each search starts with S = 16 and decides one bit per step from bit 4 down to bit 0. When the decision is 0 the bit is kept, and when it is 1 the bit is cleared. The search therefore returns the largest S at which the decision is still 0, which is the largest code below the threshold.

The decision is COMP XOR SWAP, which is 1 when the comparator finds OUTP above OUTM in either SWAP state. The first search returns T1 and the second T2. Both thresholds lie between T and T + 1 in full steps, so their midpoint is T1 + T2 + 1 in half steps, and the logic loads that code with the half-weight bit T0. The loaded code is 1 to 63.

## Step order

The sequencer must follow this table. Each step begins with an edge that sets the controls of its row, and a step with a strobe strobes the comparator at least 100 ns after that edge and reads COMP before the next edge. COMP is held by the comparator's SR latch through the precharge, so it can be read after COMP_CLK falls.

| Step | Code | SWAP | CONNECT | Trim set at the edge | Strobed | Decision rule | Result |
|---|---|---|---|---|---|---|---|
| 0 | 512 | 0 | 1 | 32 (S = 16) | nothing used | none | outputs settle |
| 1 | 512 | 0 | 1 | 32 (S = 16, bit 4 trial) | COMP | d = COMP | bit 4 of T1 = 1 if d = 0 |
| 2 | 512 | 0 | 1 | 2 (T1 so far + 8) | COMP | d = COMP | bit 3 of T1 = 1 if d = 0 |
| 3 | 512 | 0 | 1 | 2 (T1 so far + 4) | COMP | d = COMP | bit 2 of T1 = 1 if d = 0 |
| 4 | 512 | 0 | 1 | 2 (T1 so far + 2) | COMP | d = COMP | bit 1 of T1 = 1 if d = 0 |
| 5 | 512 | 0 | 1 | 2 (T1 so far + 1) | COMP | d = COMP | bit 0 of T1 = 1 if d = 0, T1 done |
| 6 | 511 | 1 | 1 | 32 (S = 16) | nothing used | none | outputs settle |
| 7 | 511 | 1 | 1 | 32 (S = 16, bit 4 trial) | COMP | d = COMP XOR SWAP | bit 4 of T2 = 1 if d = 0 |
| 8 | 511 | 1 | 1 | 2 (T2 so far + 8) | COMP | d = COMP XOR SWAP | bit 3 of T2 = 1 if d = 0 |
| 9 | 511 | 1 | 1 | 2 (T2 so far + 4) | COMP | d = COMP XOR SWAP | bit 2 of T2 = 1 if d = 0 |
| 10 | 511 | 1 | 1 | 2 (T2 so far + 2) | COMP | d = COMP XOR SWAP | bit 1 of T2 = 1 if d = 0 |
| 11 | 511 | 1 | 1 | 2 (T2 so far + 1) | COMP | d = COMP XOR SWAP | bit 0 of T2 = 1 if d = 0, T2 done |
| 12 | released | 0 | 0 | T1 + T2 + 1 | nothing | none | DONE raised |

The trim column is in half steps, so "2 (T1 so far + 8)" sets T5 .. T1 to the kept bits of T1 with bit 3 added and T0 low. The whole sequence takes 13 steps, well inside the 64 clocks that the logic is given.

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
| `error_mv` | Larger of abs(vd512 - 0.5 LSB) and abs(vd511 + 0.5 LSB), mV |

You can run it with:

    signoff sim signoff/ascr2r.toml calibration --corner tt_27C_1v80 --samples 3

A run takes 31 to 43 s at tt_27C_1v80, about 43 s at ss_n40C_1v62 and about 27 s at ff_105C_1v98 with one core. The bench reads no measure that can fail, so it needs no `may_fail` entry.

## Results

All runs are `signoff sim` of the calibration bench on the schematic netlists with mismatch, one sample per seed.

Bench calibration, tt_27C_1v80, 10 samples:

| Sample | offset_untrimmed_mv | search_512 | search_511 | trim_loaded | offset_trimmed_mv | error_mv |
|---|---|---|---|---|---|---|
| 1 | 1.318 | 14 | 16 | 31 | 0.500 | 0.898 |
| 2 | 5.626 | 12 | 10 | 23 | -0.352 | 0.736 |
| 3 | -1.346 | 16 | 17 | 34 | 0.145 | 0.147 |
| 4 | -8.518 | 20 | 21 | 42 | -0.785 | 1.221 |
| 5 | -0.138 | 15 | 16 | 32 | -0.138 | 0.195 |
| 6 | 7.083 | 10 | 13 | 24 | 1.205 | 1.477 |
| 7 | 4.785 | 11 | 13 | 25 | -0.264 | 0.364 |
| 8 | -5.627 | 20 | 20 | 41 | 0.817 | 0.821 |
| 9 | -2.629 | 16 | 16 | 33 | -1.972 | 2.073 |
| 10 | 3.899 | 12 | 12 | 25 | -1.467 | 1.645 |

Sample 9 misses the specification's 2.0 mV. Its search at code 512 flips between -1.52 and -0.22 mV and its search at code 511 between -3.66 and -2.36 mV, so the comparator's threshold does not change sign with SWAP and about -2 mV of it is left in the midpoint. The cause is described under Known limits.

The searches follow the sign of the offset. Negative untrimmed offsets (samples 3, 4, 8 and 9) load codes above 32 and positive ones (samples 1, 2, 6, 7 and 10) load codes below 32.

Bench calibration, ss_n40C_1v62 and ff_105C_1v98, 3 samples each:

| Corner | Sample | offset_untrimmed_mv | search_512 | search_511 | trim_loaded | offset_trimmed_mv | error_mv |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v62 | 1 | 1.764 | 12 | 17 | 30 | 0.254 | 0.625 |
| ss_n40C_1v62 | 2 | 5.664 | 13 | 7 | 21 | -1.030 | 1.406 |
| ss_n40C_1v62 | 3 | -1.665 | 18 | 16 | 35 | 0.378 | 0.392 |
| ff_105C_1v98 | 1 | 1.165 | 14 | 15 | 30 | -0.571 | 1.032 |
| ff_105C_1v98 | 2 | 5.901 | 13 | 11 | 25 | 0.398 | 0.867 |
| ff_105C_1v98 | 3 | -1.165 | 16 | 17 | 34 | 0.507 | 0.534 |

Every sample holds the 2.0 mV limit at both corners, and both signs of untrimmed offset appear at each corner.

## Known limits

The comparator's offset is only partly cancelled by SWAP. At the strobe the input pair draws its gate charge through the input switches, and the straight and the crossed switches are different devices whose on-resistances do not match. The resulting offset belongs to the switch pair in use and keeps its sign in the external frame, so the midpoint keeps half of the difference. In a plain deck of the comparator alone with the bench's 1 kOhm and 5 pF source (not committed), seeds 1 to 6 left 1.09, 0.61, -0.97, 0.36, 0.37 and 1.21 mV in the midpoint. Input switches four times as wide (w=16) left 0.12 and 0.24 mV for seeds 1 and 6. In a plain ngspice copy of one sample's deck of this bench, the same change took the trimmed midpoint from 1.39 mV to -0.09 mV and error_mv from 1.69 to 0.40 mV. The error budget of half a step, half the carry's distance from 1 LSB and 0.3 mV holds only once this term is small.
