# Calibration logic

The sequencer passed its testbench as written. The failures below were met in the testbench, the flow script and a later reading of the reset path.

## Failures met and mended

**Rail check on the output offset.** The rail check was first applied to every case whose output offset lay at least one full step inside the trim range. A correct sequencer then failed it, because the two search thresholds lie 0.5 LSB plus the comparator offset away from the midpoint, on either side. At 1.43 mV steps and no comparator offset that is 0.82 full steps, so at an output offset two half steps inside the range the first search rightly returns 0. With 2 mV of comparator offset and 1.29 mV steps it is 2.5 full steps. The check now uses each search's own threshold, computed from the model with the half LSB and the comparator offset that the search sees.

**Midpoint error at the range ends.** With a positive comparator offset the two thresholds move apart, and near either end of the range one of them leaves its search's range while the midpoint is still inside. That search stops at 0 or 31 and the loaded code follows the other search alone. In a Python model of the two searches the loaded code then lay up to 2.5 half steps from the ideal code, for output offsets within 1.25 full steps of either end at +2 mV (10 of 125 positions at 1.29 mV steps, 8 at 1.43 mV), and never with a comparator offset of 0 or below. This comes from the searches themselves, so the testbench judges the midpoint only where both thresholds are inside their ranges and checks the load, the trials and the clamp everywhere. The calibration bench's untrimmed offsets, at most 7.14 mV in magnitude in the CI run of commit 6b949e6, are far from these ends.

**Hold slack missing from the report.** `6_finish.rpt` lists `worst slack max` for setup but no line for hold. The flow script reads both from the slack lines of the min and max path reports, which OpenSTA gives as the worst path of each group over both corners, and it fails when either is missing.

**Power of one corner.** With two corners the final report lists the power of each, but `finish__power__total` in `6_report.json` holds one value, which equals the fast corner's total (60.6 uW against 36.6 uW at the slow corner before the synchronizer, 57.4 uW after), the last that the report writes. The figure is therefore named in the documentation as the fast corner's power.

**Reset released without a synchronizer.** RST_N went straight to every register's asynchronous reset, so a release inside the recovery time before a clock edge could let some registers start the sequence one clock before the others. The flow timed it only because RST_N was constrained as an input launched by CLK, which an application need not meet. A two-flop synchronizer now releases the other registers on the second rising edge after RST_N rises, while RST_N still clears them at once. DONE moved from edge 23 to edge 25, the whole-circuit schedule with it, and the testbench expects CONNECT only from edge 3. The testbench (2170 cases, 0 failures), the reset test and the flow (worst slack 0.080 ns) passed after the change.

**A 38-bit d_cosim port hangs ngspice.** With the thermometer lines the co-simulation wrapper first had one output port of 38 bits. A deck of the wrapper alone between bridges then ran without end at its first time point (a 300 ns transient was stopped after 60 s, where the 30-bit wrapper finishes in 0.03 s), and a padded copy of the first release's wrapper did the same at 33 bits and ran at 32. The Icarus shim of d_cosim keeps each Verilog port's value in one 32-bit word, so a wider port is cut, and its loop over the changed bits never ends. The wrapper now has two output ports, {d, dn, u, un} of 28 bits and {trim, swap, connect, comp_clk, done} of 10 bits. The shim places them one after the other in the output list, so ngspice sees the same 38-bit vector. The order was checked in that deck with known patterns: at reset it read U = 0001111, UN = 1110000, D = 0000000, DN = 1111111 and trim 32, and after DONE at code 691 it read U = 0011111, D = 0110011 and their complements.
