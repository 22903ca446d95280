Design review
=============

The plan was read by reviewers who had no part in it and were given only the requirements and the plan. Each finding below was worked through a concrete failing case and the plan was changed before design work began. The last column names the bench, test or open item that shows the fix. Items marked open are on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim step made from bias currents follows kT/q or 1/(mu R), so it grows 1.6 to 2 times from ss at -40 C to ff at 105 C. Sized for +-20 mV at ss, the step is 2.1 to 2.6 mV at ff, over the 2 mV calibrated-offset limit on its own.
     - critical
     - The trim unit current tracks the first stage's gm and VDDA, so the step (1.29 mV at 1.8 V) scales with VDD alone, other spread at most 1.1 times.
     - Trim bench (``benches/trim.sp``): span and largest step at every corner. Calibration bench, a trim search on transistors with ten mismatch samples at each corner (``doc/calibration.md``).
   * - 2
     - Each 5-bit search returns the largest code below its threshold, so both searches err the same way and their midpoint can land 1.5 steps off (2.03 mV at tt with a +3.6 mV buffer and +0.9 mV comparator offset).
     - major
     - A half-weight trim bit. The logic loads T1 + T2 + 1 in half steps, which leaves at most half a step.
     - Trim DAC bit T0. Logic bench (``benches/logic/calibration_tb.sv``) with offsets at every half step and midway, both signs, three step sizes and five comparator offsets. Calibration bench with ten samples at each corner.
   * - 3
     - With the comparator inputs exchanged the loop sign reverses, and reusing the first search's rule drives the second search to a rail (T2 = 31, an 11 mV error).
     - major
     - The sequencer uses COMP XOR SWAP.
     - Logic bench with offsets of both signs, rail check on each search's threshold. Planted fault ``comp_xor_swap_dropped`` fails logic_bench.
   * - 4
     - Every 0.1% of the leg that the drivers' average Ron drifts against R moves the major carry by -0.34 LSB. At 0.5% of the leg, one of ten mismatch samples falls under 0.25 LSB in 30 to 43% of runs.
     - major
     - Ron at most 0.15% of the leg at tt, a drift budget of 0.011 LSB/Ohm (PMOS) plus 0.006 LSB/Ohm (NMOS) at most 0.1 LSB, lvt PMOS drivers allowed, unit area at least 1000 um2.
     - Ladder bench (``benches/ladder.sp``): Ron of both drivers and the systematic carry at every corner. Carry bench.
   * - 5
     - The error from the line through codes 0 and 1023 is zero for a flat or inverted output, and an unsigned full scale passes an inversion.
     - major
     - Fixed polarity in the netlists, a signed full scale, walking ones and zeros in the whole-circuit bench, and every bench refuses a span outside 2% or of the wrong sign, or a common mode 50 mV from VDD/2.
     - Full-scale bench (signed figure), span and common-mode checks in every bench, planted fault with D on ladder M.
   * - 6
     - R, Rf and Rs in parallel with 0.6 to 1.2 pF of summing-node capacitance make a 56 to 112 MHz pole that costs 14 to 26 degrees at ff -40 C.
     - major
     - Cf across each Rf with Rf Cf = (R || Rs) C_sum.
     - Stability bench at all six conditions, with Cf retuned to the summing-node capacitance of the operating point (0.81 pF at tt).
   * - 7
     - A single injection point in a fully differential loop reports a blend of the differential and common-mode loop gains.
     - major
     - Paired injection, anti-phase for the differential loop and in-phase for the CMFB loop, at codes 0, 512 and 1023.
     - Stability bench.
   * - 8
     - At codes 0 and 1023 at ss 1.62 V -40 C each output is 0.27 V from a rail and carries up to 132 uA. A gain of 50 dB there gives 2.2 LSB of endpoint error while the full-scale row still passes.
     - major
     - At least 57 dB at codes 0 and 1023 with the full load.
     - Stability bench prints the DC gain at codes 0 and 1023.
   * - 9
     - ngspice draws mismatch in netlist order, so a ladder-only deck and the whole-circuit deck get other unit values under one seed, and model and transistors then differ by 0.4 LSB sigma.
     - major
     - The model takes its parameters from the same run as the transistor carry.
     - Model bench (``ascr2r/model_bench.py``): the model's carry against the transistor carry of the same deck and sample, row model_agreement. A known wrong leg in ``tests/test_model.py`` is followed.
   * - 10
     - A configuration of kind models runs no DRC or LVS, so the drawn array and the layout fault would go unjudged.
     - major
     - The array gets its own configuration of kind analog.
     - ``signoff/ladder_array.toml``: DRC, LVS, extraction and the layout fault in CI.
   * - 11
     - The first per-run limits add to 222 CPU-minutes, over CI's time on two cores.
     - major
     - At most 120 CPU-minutes with faults, faults aimed at short rows, the calibration bench started from the operating point.
     - ``doc/ci_time.md`` from each check's seconds in ``report.json``.
   * - 12
     - Codes 0, 511, 512 and 1023 draw the ladders' least current, so the supply row read there is low by up to 0.28 mA.
     - minor
     - Ladder budget 0.46 mA, and the whole-circuit bench includes codes 341 and 682.
     - Whole-circuit bench (``benches/dac.sp``) supply current over all its codes.
   * - 13
     - A reference held up only by a start-up branch that never turns off passes both start-up rows.
     - minor
     - The start-up bench reads the start-up branch's current and fails the run if it still conducts.
     - Start-up bench.
   * - 14
     - Straight, exchanged and open comparator inputs need two control bits, and the ports gave one.
     - minor
     - CONNECT beside SWAP.
     - Comparator bench, both SWAP states and CONNECT low.
   * - 15
     - Ten mismatch seeds need not show both signs of untrimmed offset.
     - minor
     - The calibration bench prints the untrimmed offset of each sample, and its seeds are checked for both signs.
     - Calibration bench: both signs of untrimmed offset among the ten samples at each corner, and the search converging from each (``doc/calibration.md``).
   * - 16
     - R' = R - Ron/2 is not the same unit as R.
     - minor
     - Every unit has one width and layout. R' is the same unit shortened by the length worth Ron/2.
     - Ladder netlist comments, LVS of the array, and the unit lengths of the extraction compared with the schematic (``doc/notes/layout.md``).
   * - 17
     - RST_N had no minimum low time. Released at the end of the supply ramp, calibration at 5 MHz can finish in 2.6 us, before the reference (up to 10 us) and the buffer are valid, and a wrong trim stays until the next reset.
     - major
     - RST_N must stay low for at least 10 us after the supplies are valid. The whole-circuit bench releases it at exactly that time.
     - Whole-circuit bench (``ascr2r/stimulus.py``: reset released 10 us after the ramp), datasheet port table.

Review of the first cut
-----------------------

The first cut was read block by block and the buffer's operating point was rerun at tt in its inverting network. A second reading covered the plans for corners, layout, calibration and the model. Both continue the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The fixed top sources of the folded cascode carried 30 uA each while the fold sinks less the half-tail left 15 uA for the cascodes, so the CMFB part would have had to go below zero. Its control node ran to 1.798 V and both outputs sat at 3 mV.
     - critical
     - The fixed top source carries about half of the cascode current and the CMFB part the other half, with at least +-100% range at every corner.
     - Buffer operating-point bench (``benches/buffer_op.sp``): every branch current and the CMFB control node's distance from both rails.
   * - 19
     - The fold sinks sat at a 0.157 V drain at tt, in triode, so the current balance moved with corner and code.
     - major
     - The NMOS cascode gate keeps every current source at least 0.1 V above its Vdsat at ss, 1.62 V, -40 C.
     - Buffer operating-point bench, Vds - Vdsat of every current source.
   * - 20
     - With only the fixed sources mended the output common mode sat 46 mV under VDD/2, 4 mV from the benches' refusal, because the CMFB pair's low gain turned the current imbalance into a common-mode error.
     - major
     - The CMFB current is centred on what the cascodes need, and the CMFB path has enough gain for a common-mode error under 10 mV at codes 0, 512 and 1023.
     - Buffer operating-point bench, full-scale and carry benches print the common-mode error.
   * - 21
     - The trim DAC did not exist, so no bench of the analog top could run.
     - major
     - A first-cut trim DAC whose unit current tracks the first stage's gm and VDDA (row 1), then the whole circuit at tt before any block is polished.
     - Row function_typical in CI, ``make typical``.
   * - 22
     - The table named a trim bench that did not exist.
     - minor
     - The trim bench is built under that name, with span and largest step over all 64 codes as project rows.
     - Trim bench (``benches/trim.sp``) in ``signoff/ascr2r.toml``.
   * - 23
     - A 1.29 mV step at 1.8 V that scales with VDD is 1.16 mV at 1.62 V, so 63 half steps span only +-18.3 mV there.
     - major
     - The step is sized for the span at 1.62 V (at least 1.29 mV there, about 1.43 mV at 1.8 V) and stays at most 1.75 mV at every corner.
     - Trim bench rows at the three corners.
   * - 24
     - Once the array is drawn, a fault patched into the ladder's schematic changes no bench, and one R' drawn at R's length moves the INL by only 0.04 LSB.
     - major
     - The fault that moves the model is a wiring slip in the analog top: two code bits exchanged at the predrivers.
     - Planted fault ``code_bits_exchanged`` fails model_inl_typical at tt as a figure (64 LSB).
   * - 25
     - A planted fault that makes a bench refuse voids the run, and a void run is not counted as a catch.
     - major
     - The start-up slip ties the start-up device's gate to its source, so the reference current reads far under 2 uA as a figure. The logic bench exits 0 whenever it completes.
     - Planted faults ``startup_gate_tied`` and ``comp_xor_swap_dropped``, both caught in CI as figures.
   * - 26
     - At the outermost in-range offsets both searches rightly return 0 or 31, so a rail check over the whole range fails a correct sequencer.
     - minor
     - No result at a rail is checked only while the offset lies at least one step inside the range.
     - Logic bench, rail check while a search's own threshold lies at least one full step inside the range.
   * - 27
     - Exchanging a unit of ladder P with its twin in ladder M leaves identical resistors between the same nets, so LVS still matches.
     - major
     - The layout fault shorts two adjacent unit ends of the two ladders and rebuilds the layout.
     - Planted layout fault ``ladder_p_m_short`` on LVS of the array (``signoff/ladder_array.toml``).
   * - 28
     - The CMFB sense resistors hung on the buffer's output ports, on the amplifier side of the stability bench's break, so the in-phase injection opened only the path through Rf and read no crossover.
     - major
     - The buffer has CMFB sense inputs of its own, which the analog top ties to the outputs and the stability bench puts on the load side of its break.
     - Stability bench in both injection modes, whose loop-gain measurement reads an ideal two-loop amplifier's hand-worked margins within 0.1 deg (``tests/test_stability.py``).
   * - 29
     - The whole-circuit and settling decks held their transient in the netlist and ran it again after ``.control``, with the logic simulator already finished, and the supply figure was read from netlist measures that ``.control`` cannot see.
     - major
     - Every analysis and measure sits in ``.control``.
     - Whole-circuit bench log shows one logic run and prints supply_ma.
   * - 30
     - The settling post refused an edge that fell between samples, and the noise deck read a noise plot with ``meas`` and failed its own operating point.
     - major
     - Each settling window starts at the last sample before the edge, with a test whose edge falls between samples. The noise density is interpolated from the spectrum, and the noise deck gets a convergent operating point.
     - Settling and noise benches, ``tests/test_measure.py``.
   * - 31
     - After the ladder drivers were redrawn, mismatch sample 5 at ss_n40C_1v62 left the output common mode swinging between the rails. With the outputs high the tail steering devices, gated at VDDA/2, held the tail node at 1.56 V, the tail source fell into triode, and the integrator overshot to the other rail.
     - major
     - The steering gates sit at 0.47 VDDA on a tap of the vcm divider.
     - Carry and calibration benches with ten samples at ss_n40C_1v62 in CI. A 10 mA pull of both outputs to either rail recovers within 6 us (``doc/notes/buffer.md``).
   * - 32
     - RST_N reached every register's asynchronous reset, so a release within the recovery time before a clock edge could start the sequencer from a mixed state.
     - minor
     - A two-flop synchronizer releases the other registers on the second clock edge, and DONE rises on edge 25.
     - Logic bench with resets at every clock, reset test, flow timing of the synchronizer's recovery, calibration_clocks row.

Review of the signed-off first release
--------------------------------------

The signed-off first release was run on mismatch draws outside CI's seeds and on a near-Nyquist tone on transistors, and the orders that followed were read against the specification and the built project. The findings that the calibration work covers continue the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - In ten mismatch draws outside CI's seeds at ss_n40C_1v62, one draw ended 2.06 mV from the ideal midscale. Its two searches put the comparator's offset on the straight path 2.6 to 5.1 mV away from its offset on the exchanged path, so SWAP left about 2 mV. The input switches sat on the latch's inputs, and the latch's gate charge at each strobe flowed through whichever pair was closed, whose on-resistance mismatch differs between the pairs.
     - critical
     - A static preamplifier stands between the switches and the StrongARM latch, so the switches carry no current and every offset behind them changes sign with SWAP.
     - Row comparator_path_difference (``benches/comparator_paths.sp``, ten samples at every corner). Calibration rows with ten samples at every corner, and ``make mismatch`` with 100 samples at each corner (``doc/mismatch.md``).
   * - 38
     - Trim samples at three corners, comparator samples and a long tone record would take CI from 69 to 140 CPU-minutes before the second release.
     - major
     - Trim samples only where each trim limit binds, and comparator samples on a deck of the comparator alone, within 15 CPU-minutes for the calibration work.
     - ``doc/ci_time.md`` from the final CI run.
   * - 39
     - One trim mismatch draw moved the step by -7.8%, which takes the span at ss to about its 20 mV limit. A check of the step alone passes that draw, because the step shrinks.
     - major
     - Mismatch samples on both trim rows, the span at ss and the step at ff in CI, and both at three sigma at every corner in the sweep.
     - Rows trim_span_mismatch and trim_step_mismatch, and ``make mismatch``.
   * - 42
     - A lone maximum on a signed path difference fails a comparator whose difference is -0.1 mV, and a signed midscale error needs the magnitude of its mean beside three sigma.
     - minor
     - The path-difference row judges a magnitude, and the sweep judges abs(mean) + 3 sigma of the signed errors at codes 511 and 512.
     - Row comparator_path_difference, rows midscale_error_512 and midscale_error_511, ``make mismatch``.

Review of the faster and quieter buffer
---------------------------------------

The near-Nyquist tone on transistors showed that the first release's spectrum described settled samples only. The buffer work that followed met its noise and margin budgets, and three of its rows were found to ask for more than the buffer, or the model's form, can give. Those findings continue the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - A 128-sample full-scale tone of 63 cycles at 5 MS/s on the analog top at tt_27C_1v80 read 70.0 dBc sampled 1 ns before each code edge but 29 dBc averaged over each period, with the third harmonic folded next to the tone, because the buffer slewed at about 52 V/us. The model settled each sample linearly and read its end, so its 75.5 dBc described only settled samples.
     - major
     - The model settles each period with a slew rate and a time constant taken from full-scale steps in its own deck and reads the SFDR of the period means, with the settled samples' SFDR beside it. A slew boost in the buffer's first stage raises the steepest slope of a full-scale step 3 to 8 times.
     - Tone bench with rows tone_sfdr and tone_model_agreement, settle bench with row slew_rate, model bench's sfdr_dbc and sfdr_settled_dbc, ``tests/test_model.py``. tone_sfdr (37.6 to 46.4 dBc against 62 in the CI run of commit 5054862) and slew_rate are open.
   * - 43
     - The slew-rate row compares the steepest slope of a full-scale step with the step over its final time constant. A linear loop with 65 to 75 deg of margin reads 0.6 to 0.95 on that ratio by itself, so 1.2 can only be reached by a large step that runs faster than the linear one. The boosted buffer reads 0.52 to 2.67 over the six conditions of the CI run of commit 5054862, mostly as its final time constant, read from a late ripple, moves between 4.6 and 22.2 ns, while the period means of its tone read 38 to 46 dBc, so a met ratio does not show linear settling.
     - major
     - The row is kept as written and stands open. The tone bench judges linear settling directly, and the settle bench prints the slope, the time constant and the linear slope, so you can read how far a step is from linear.
     - Row slew_rate, open with its best figures.
   * - 44
     - A model with one slew rate and one time constant cannot follow a first stage whose current bends twice against its input error. With the slew rate taken as the steepest slope the model read the boosted buffer's tone 7 to 28 dB too well, and with the slew rate that gives a step the same error area it reads 3.6 to 11.6 dB too poorly (CI run of commit 5054862).
     - minor
     - The model takes the slew rate from the steps' error area, so that it errs on the safe side, and the agreement row stands open.
     - Row tone_model_agreement, open with its best figures.

Review of the second release
----------------------------

The thermometer-coded MSB segment was read by one reviewer who had no part in it, working by nodal solves and small AC runs on the kit's res_high_po. The open-circuit voltage and the Thevenin resistance R at every code, the quarter drivers, the ladder current, units of 300 to 450 um2 against the matching budgets, the calibration codes, the reset code and the co-simulation port count were found sound. Three faults were found and fixed before the segment was built. A fourth was found on the built release, and its fix is in the documents.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - The model bench's first-release codes (0, 511, 512, 1023 and the one-hot codes) give unary counts 0, 1, 2, 3, 4 and 7 only, so three unary legs always switch together and KCL at the summing node fixes only their sum. With 0.1% unit mismatch and 1 uV of noise on the node voltages their conductances came back 11 900% to 65 100% off, one negative, and the bench refused every run.
     - major
     - Codes 384, 640, 768 and 896 are added, so every count from 0 to 7 appears. Leg states are thermometer functions of CODE[9:7], and the bench fails when two legs share one state pattern over its codes.
     - The model bench at every corner with 10 mismatch samples (rows inl, model_agreement and smallest_step) in the CI run recorded in ``doc/ci_time.md``, and the model tests of a known wrong unary leg and of a code list without the four codes (``tests/test_model.py``).
   * - 36
     - Sizing Cf from the resistor ends alone undercounts the summing node, because each unary leg is a chain of eight units with its driver end at AC ground and the 7R loads the node as much again. The lumped estimate left the feedback factor 11% low at 15 MHz in the review, and on the drawn array the formula's 1.12 pF left it at 0.940 of its DC value at 30 MHz.
     - major
     - Cf is 14 x 46 um (1.31 pF), sized by an AC run of the feedback factor on the extracted array with the buffer's input device as its load.
     - The summing-node bench of the array's configuration (rows summing_node_beta_ratio and summing_node_beta_lag at every corner), and the stability and settle rows, in the CI run recorded in ``doc/ci_time.md``.
   * - 37
     - With the unary legs of both ladders switched in the same order, a linear gradient along the array leaves a code-dependent error in OUTP - OUTM, because ladder M turns its legs on in the order that ladder P turns them off. A first wording of the fix paired the wrong lines.
     - minor
     - The leg driven by UN[j] in ladder M sits at the mirror image, about the array's centre, of ladder P's leg for U[j], the two that switch on the same code edge, and along each ladder the legs alternate sides from the centre out.
     - The order table in ``circuits/ladder_array.spice`` and the model's leg map, and the model test with a planted linear gradient (``tests/test_model.py``): constant error only with the mirrored order, INL with the same order in both ladders.
   * - 59
     - A trim code found at 27 C, held to -40 C and 1.62 V, leaves some mismatch samples over 2 mV.
     - minor
     - The documents state that the figures hold where calibration ran, and that RST_N recalibrates.
     - Datasheet, Calibration.
