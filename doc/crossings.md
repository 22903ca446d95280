# Crossings

The three sign-off corners pair slow devices with cold and low supply, and fast devices with hot and high supply. The specification's ranges also allow the opposite pairings, so each block's shortest bench is run once, outside CI, at four crossings:

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_n40C_1v98 | ss | 1.98 V | -40 C | high |
| ff_105C_1v62 | ff | 1.62 V | 105 C | low |
| ss_n40C_1v62_passives_low | ss | 1.62 V | -40 C | low |
| ff_105C_1v98_passives_high | ff | 1.98 V | 105 C | high |

The corners are defined in `crossings/crossings.toml`, which includes the sign-off configuration and is kept out of `signoff/` so that CI does not run it. `make crossings` runs the ladder, startup, comparator, comparator_paths, buffer_op and trim benches at each crossing with `signoff sim`, writes each log to `build/crossings/`, and prints the table below with `crossings/table.py`. The ladder array is simulated from its extraction, every other block from its schematic, and no mismatch is applied.

## Results

Every block works at every crossing, and every budget row of the blocks is met there. The two source-margin misses of the buffer in the first release's runs (0.062 V at ss_n40C_1v62_passives_low on XMbfp and 0.089 V at ff_105C_1v62 on XMcmm) are mended by the buffer's own sink references and wider proportional CMFB sources. Their smallest margins are now 0.103 V and 0.109 V, and both crossings are rows of the crossings configuration (crossing_source_margin_ss_passives_low and crossing_source_margin_ff_low_supply). The PMOS cascodes, which are not current sources, sit 4 mV inside triode at ff_105C_1v98_passives_high, and the gain there was not measured.

The slew boost first cost the trim span at ff_105C_1v62, 15.1 mV against 20, because the boost devices' leakage at 105 C turned their mirrors on at idle (buffer design note, Failures). With the stronger bleeds the span there is 21.84 mV, as before the boost.

The rows that the configuration sets at tt_27C_1v80 alone (driver_on_resistance, driver_on_resistance_unary, ladder_current, buffer_quiescent) are printed at the crossings by `signoff sim` too, and they make those runs exit 1. They do not apply there, and the buffer's quiescent current of 0.93 mA at ff_105C_1v62 and 0.84 mA at ff_105C_1v98_passives_high is not a miss. The major carry of the ladders alone stays within the architecture's 1 +- 0.15 LSB at every crossing (0.875 to 1.069 LSB).

The segmented ladder array, drawn and extracted, keeps every ladder row at every crossing. Its segment steps and binary carries lie between 0.955 and 1.021 LSB without mismatch, both driver shares stay at most 0.131% of the leg, and the ladder current at its worst code reaches 441.8 uA at ss_n40C_1v62_passives_low, against the 460 uA that applies at tt.

The table was printed by `crossings/table.py` from the logs of one `make crossings` run (`CROSSING_JOBS=2`) on the tree of commit c3eb208, the drawn segmented array. The commits after it change none of the benches or blocks that it runs. The comparator decides 0.3 mV within 1.2 ns, and the trim span stays at least 21.8 mV and the largest step at most 1.66 mV at every crossing.

| Bench | Crossing | Figures | Rows |
|---|---|---|---|
| ladder | ss_n40C_1v98 | ron_p_ohm=18.029, ron_n_ohm=16.176, ron_pct=0.077546, ron_unary_p_ohm=72.124, ron_unary_n_ohm=65.267, ron_unary_pct=0.07787, span_error_pct=0.016333, span_p_error_pct=0.016333, span_m_error_pct=0.016333, carry_lsb=1.0212, segment_step_min_lsb=1.0212, segment_step_max_lsb=1.0212, binary_carry_lsb=1.008, binary_carry_min_lsb=1.008, binary_carry_max_lsb=1.008, ladder_current_zero_ua=175.02, ladder_current_max_ua=404.58 | driver_on_resistance met (0.0775458 % (at most 0.15)); carry_systematic met (1.02117 LSB (at least 0.85, at most 1.15)); ladder_current met (404.582 uA (at most 460)); driver_on_resistance_unary met (0.0778703 % (at most 0.15)); segment_step_min met (1.02117 LSB (at least 0.85)); segment_step_max met (1.02117 LSB (at most 1.15)); binary_carry met (1.00796 LSB (at least 0.85, at most 1.15)); binary_carry_min met (1.00796 LSB (at least 0.85)); binary_carry_max met (1.00796 LSB (at most 1.15)) |
| ladder | ff_105C_1v62 | ron_p_ohm=21.446, ron_n_ohm=25.468, ron_pct=0.13104, ron_unary_p_ohm=85.75, ron_unary_n_ohm=101.97, ron_unary_pct=0.13108, span_error_pct=-0.027068, span_p_error_pct=-0.027068, span_m_error_pct=-0.027068, carry_lsb=0.96503, segment_step_min_lsb=0.96503, segment_step_max_lsb=0.96503, binary_carry_lsb=0.98652, binary_carry_min_lsb=0.98652, binary_carry_max_lsb=0.98652, ladder_current_zero_ua=178.06, ladder_current_max_ua=409.36 | driver_on_resistance met (0.131039 % (at most 0.15)); carry_systematic met (0.965027 LSB (at least 0.85, at most 1.15)); ladder_current met (409.361 uA (at most 460)); driver_on_resistance_unary met (0.131081 % (at most 0.15)); segment_step_min met (0.965027 LSB (at least 0.85)); segment_step_max met (0.965027 LSB (at most 1.15)); binary_carry met (0.986517 LSB (at least 0.85, at most 1.15)); binary_carry_min met (0.986517 LSB (at least 0.85)); binary_carry_max met (0.986517 LSB (at most 1.15)) |
| ladder | ss_n40C_1v62_passives_low | ron_p_ohm=24.784, ron_n_ohm=18.401, ron_pct=0.13073, ron_unary_p_ohm=99.164, ron_unary_n_ohm=74.282, ron_unary_pct=0.13126, span_error_pct=-0.034982, span_p_error_pct=-0.034982, span_m_error_pct=-0.034982, carry_lsb=0.95533, segment_step_min_lsb=0.95533, segment_step_max_lsb=0.95533, binary_carry_lsb=0.98681, binary_carry_min_lsb=0.98681, binary_carry_max_lsb=0.98681, ladder_current_zero_ua=191.1, ladder_current_max_ua=441.76 | driver_on_resistance met (0.130729 % (at most 0.15)); carry_systematic met (0.955326 LSB (at least 0.85, at most 1.15)); ladder_current met (441.757 uA (at most 460)); driver_on_resistance_unary met (0.131262 % (at most 0.15)); segment_step_min met (0.955326 LSB (at least 0.85)); segment_step_max met (0.955326 LSB (at most 1.15)); binary_carry met (0.98681 LSB (at least 0.85, at most 1.15)); binary_carry_min met (0.98681 LSB (at least 0.85)); binary_carry_max met (0.98681 LSB (at most 1.15)) |
| ladder | ff_105C_1v98_passives_high | ron_p_ohm=17.454, ron_n_ohm=21.598, ron_pct=0.081692, ron_unary_p_ohm=69.741, ron_unary_n_ohm=86.514, ron_unary_pct=0.081715, span_error_pct=0.016182, span_p_error_pct=0.016182, span_m_error_pct=0.016182, carry_lsb=1.021, segment_step_min_lsb=1.021, segment_step_max_lsb=1.021, binary_carry_lsb=1.0063, binary_carry_min_lsb=1.0063, binary_carry_max_lsb=1.0063, ladder_current_zero_ua=164.77, ladder_current_max_ua=376.58 | driver_on_resistance met (0.0816917 % (at most 0.15)); carry_systematic met (1.02104 LSB (at least 0.85, at most 1.15)); ladder_current met (376.583 uA (at most 460)); driver_on_resistance_unary met (0.0817155 % (at most 0.15)); segment_step_min met (1.02104 LSB (at least 0.85)); segment_step_max met (1.02104 LSB (at most 1.15)); binary_carry met (1.00633 LSB (at least 0.85, at most 1.15)); binary_carry_min met (1.00633 LSB (at least 0.85)); binary_carry_max met (1.00633 LSB (at most 1.15)) |
| startup | ss_n40C_1v98 | time_us=0.1, reference_ua=7.4524, startup_ua=8.0121e-11, supply_ua=15.492 | startup_time met (0.1 us (at most 10)); startup_current met (7.45242 uA (at least 2)) |
| startup | ff_105C_1v62 | time_us=0.1, reference_ua=14.244, startup_ua=5.4447e-06, supply_ua=28.927 | startup_time met (0.1 us (at most 10)); startup_current met (14.2442 uA (at least 2)) |
| startup | ss_n40C_1v62_passives_low | time_us=0.1, reference_ua=9.4712, startup_ua=3.0228e-11, supply_ua=20.003 | startup_time met (0.1 us (at most 10)); startup_current met (9.4712 uA (at least 2)) |
| startup | ff_105C_1v98_passives_high | time_us=0.1, reference_ua=10.709, startup_ua=8.8033e-06, supply_ua=21.493 | startup_time met (0.1 us (at most 10)); startup_current met (10.7088 uA (at least 2)) |
| comparator | ss_n40C_1v98 | decide_ns=0.66879, wrong_decisions=0, kickback_mv=0.019688, kickback_cm_mv=0.30765 | comparator_decisions met (0 (at most 0)); comparator_decision_time met (0.668788 ns (at most 20)) |
| comparator | ff_105C_1v62 | decide_ns=1.0702, wrong_decisions=0, kickback_mv=0.031964, kickback_cm_mv=0.21008 | comparator_decisions met (0 (at most 0)); comparator_decision_time met (1.07016 ns (at most 20)) |
| comparator | ss_n40C_1v62_passives_low | decide_ns=1.1605, wrong_decisions=0, kickback_mv=0.0064112, kickback_cm_mv=0.18724 | comparator_decisions met (0 (at most 0)); comparator_decision_time met (1.16055 ns (at most 20)) |
| comparator | ff_105C_1v98_passives_high | decide_ns=0.70978, wrong_decisions=0, kickback_mv=0.041095, kickback_cm_mv=0.30994 | comparator_decisions met (0 (at most 0)); comparator_decision_time met (0.709782 ns (at most 20)) |
| comparator_paths | ss_n40C_1v98 | active_current=-7.2015e-06, idle_current=-1.5066e-10, preamp_tail_v=0.39109, preamp_output_p=1.6832, preamp_output_m=1.6832, preamp_output_v=1.6832, offset_straight_mv=-0.0058594, offset_exchanged_mv=-0.0058594, path_difference_mv=0, calibration_residual_mv=0, idle_current_ua=0.00015066, active_current_ua=7.2015 | none |
| comparator_paths | ff_105C_1v62 | active_current=-1.435e-05, idle_current=-4.6839e-07, preamp_tail_v=0.30802, preamp_output_p=1.1416, preamp_output_m=1.1417, preamp_output_v=1.1417, offset_straight_mv=0.0058594, offset_exchanged_mv=-0.0058594, path_difference_mv=0.011719, calibration_residual_mv=0.0058594, idle_current_ua=0.46839, active_current_ua=14.35 | none |
| comparator_paths | ss_n40C_1v62_passives_low | active_current=-9.2952e-06, idle_current=-2.3355e-10, preamp_tail_v=0.22543, preamp_output_p=1.3329, preamp_output_m=1.3329, preamp_output_v=1.3329, offset_straight_mv=-0.0058594, offset_exchanged_mv=0.0058594, path_difference_mv=0.011719, calibration_residual_mv=-0.0058594, idle_current_ua=0.00023355, active_current_ua=9.2952 | none |
| comparator_paths | ff_105C_1v98_passives_high | active_current=-1.1436e-05, idle_current=-9.2329e-07, preamp_tail_v=0.47958, preamp_output_p=1.5031, preamp_output_m=1.503, preamp_output_v=1.503, offset_straight_mv=0.0058594, offset_exchanged_mv=0.0058594, path_difference_mv=0, calibration_residual_mv=0, idle_current_ua=0.92329, active_current_ua=11.436 | none |
| buffer_op | ss_n40C_1v98 | cmfb_headroom_v=0.66226, source_margin_v=0.14858, cascode_margin_v=0.27332, common_mode_error_mv=2.2869, quiescent_ma=0.47022, span_error_pct=-0.028887, span_v=2.6367 | buffer_cmfb_headroom met (0.662256 V (at least 0.2)); buffer_source_margin met (0.148583 V (at least 0.1)); buffer_common_mode met (2.28688 mV (at most 10)); buffer_quiescent met (0.470219 mA (at most 0.65)); crossing_source_margin_ss_passives_low met (0.148583 V (at least 0.1)); crossing_source_margin_ff_low_supply met (0.148583 V (at least 0.1)) |
| buffer_op | ff_105C_1v62 | cmfb_headroom_v=0.27033, source_margin_v=0.10895, cascode_margin_v=0.051112, common_mode_error_mv=0.092111, quiescent_ma=0.9312, span_error_pct=-0.21181, span_v=2.1533 | buffer_cmfb_headroom met (0.270326 V (at least 0.2)); buffer_source_margin met (0.108953 V (at least 0.1)); buffer_common_mode met (0.092111 mV (at most 10)); buffer_quiescent missed (0.931196 mA (at most 0.65)); crossing_source_margin_ss_passives_low met (0.108953 V (at least 0.1)); crossing_source_margin_ff_low_supply met (0.108953 V (at least 0.1)) |
| buffer_op | ss_n40C_1v62_passives_low | cmfb_headroom_v=0.66061, source_margin_v=0.10312, cascode_margin_v=0.28578, common_mode_error_mv=2.1005, quiescent_ma=0.48425, span_error_pct=-0.12701, span_v=2.1551 | buffer_cmfb_headroom met (0.660607 V (at least 0.2)); buffer_source_margin met (0.103122 V (at least 0.1)); buffer_common_mode met (2.10048 mV (at most 10)); buffer_quiescent met (0.484252 mA (at most 0.65)); crossing_source_margin_ss_passives_low met (0.103122 V (at least 0.1)); crossing_source_margin_ff_low_supply met (0.103122 V (at least 0.1)) |
| buffer_op | ff_105C_1v98_passives_high | cmfb_headroom_v=0.26209, source_margin_v=0.12425, cascode_margin_v=-0.0041351, common_mode_error_mv=0.24275, quiescent_ma=0.8436, span_error_pct=-0.13467, span_v=2.6339 | buffer_cmfb_headroom met (0.262085 V (at least 0.2)); buffer_source_margin met (0.124247 V (at least 0.1)); buffer_common_mode met (0.242749 mV (at most 10)); buffer_quiescent missed (0.843602 mA (at most 0.65)); crossing_source_margin_ss_passives_low met (0.124247 V (at least 0.1)); crossing_source_margin_ff_low_supply met (0.124247 V (at least 0.1)) |
| trim | ss_n40C_1v98 | span_mv=26.05, largest_step_mv=1.6582, smallest_half_step_mv=0.81698, midscale_step_mv=1.6436, step_per_volt_mv=0.83535, common_mode_error_mv=2.286, span_v=2.6367 | trim_span met (26.0503 mV (at least 20)); trim_step met (1.65824 mV (at most 1.75)) |
| trim | ff_105C_1v62 | span_mv=21.84, largest_step_mv=1.3881, smallest_half_step_mv=0.68456, midscale_step_mv=1.3782, step_per_volt_mv=0.85597, common_mode_error_mv=0.087277, span_v=2.1533 | trim_span met (21.84 mV (at least 20)); trim_step met (1.38812 mV (at most 1.75)) |
| trim | ss_n40C_1v62_passives_low | span_mv=22.916, largest_step_mv=1.4581, smallest_half_step_mv=0.71386, midscale_step_mv=1.4414, step_per_volt_mv=0.89813, common_mode_error_mv=2.0996, span_v=2.1551 | trim_span met (22.9157 mV (at least 20)); trim_step met (1.45808 mV (at most 1.75)) |
| trim | ff_105C_1v98_passives_high | span_mv=24.513, largest_step_mv=1.5581, smallest_half_step_mv=0.76987, midscale_step_mv=1.5483, step_per_volt_mv=0.78605, common_mode_error_mv=0.23766, span_v=2.6339 | trim_span met (24.513 mV (at least 20)); trim_step met (1.55809 mV (at most 1.75)) |
