# Calibration bench

The calibration bench runs the sequencer's trim search on the analog top with mismatch. The failures below were met while it was built.

## Failures met and mended

**A run of about two minutes.** The search was first written as one short transient per step, after alterparam and reset. Every transient starts from its own operating point, and at this top that point is found only by the transient fallback after gmin and source stepping fail. One such step took 10 s in a plain deck at tt, so ten steps and the six operating points would have taken the run past two minutes against the bench table's 1.5 minutes. Both searches now run in one transient that is paused at the end of each step by `stop when time > ...` and continued by `resume`, and the next edges are set while it is paused by altering the control sources into PWL waveforms. An altered PWL source sets no breakpoint of its own, so a 1 kOhm-loaded pulse source outside the top, `Vedge`, has its corners on every step's edges. One run then took 27 to 43 s on the schematic array. With the extracted array and the supply-ramp operating points it takes 1.7 minutes on average, listed with the CI time on `signoff/pending`.

**Alter addressed the wrong source.** In `alter @vt$k[pwl]` ngspice read `$k[pwl]` as an element of a list variable and altered nothing. The source is written `@vt{$k}[pwl]`.

**A convergence message at the first pause.** The first pause prints 'doAnalyses: Too many iterations without convergence', which is left over from the failed gmin stepping of the operating point, and the transient continues normally. So that a transient that really stops early voids the run, the bench checks after every step that the last time point has reached the step's end and prints an error line otherwise.

**Comparator offset left by SWAP.** At tt_27C_1v80 sample 9 of 10 ended at 2.07 mV against the 2.0 mV limit, with about -2 mV of the comparator's threshold left in the midpoint. The straight and crossed input switches are separate devices, and the input pair's gate charge at the strobe flows through whichever pair is closed, so the on-resistance mismatch of each pair gives an offset that does not change sign with SWAP. The switches went from w=4 to w=16, and the comparator bench still decides 0.3 mV within 2 ns at every corner. In the CI run of commit 3419d59 the worst of the thirty samples is 1.58 mV. Wider switches only shrank the term, and a draw at ss_n40C_1v62 outside CI's seeds still ended at 2.06 mV. The switches now close onto a static preamplifier ahead of the latch, which draws no gate current, so the term is gone (doc/notes/comparator.md).
