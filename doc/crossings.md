# Crossings

The three sign-off corners pair slow devices with cold and low supply, and fast devices with hot and high supply. The specification's ranges also allow the opposite pairings, so each block's shortest bench is run once, outside CI, at four crossings:

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_n40C_1v98 | ss | 1.98 V | -40 C | high |
| ff_105C_1v62 | ff | 1.62 V | 105 C | low |
| ss_n40C_1v62_passives_low | ss | 1.62 V | -40 C | low |
| ff_105C_1v98_passives_high | ff | 1.98 V | 105 C | high |

The corners are defined in `crossings/crossings.toml`, which includes the sign-off configuration and is kept out of `signoff/` so that CI does not run it. `make crossings` runs the ladder, startup, comparator, buffer_op and trim benches at each crossing with `signoff sim`, writes each log to `build/crossings/`, and prints the table below with `crossings/table.py`. The ladder array is simulated from its extraction, every other block from its schematic, and no mismatch is applied.

## Results

Every block works at every crossing. Two budget rows of the buffer are missed, and they are listed on `signoff/pending`:

| Row | Limit | Crossing | Figure | Device |
|---|---|---|---|---|
| buffer_source_margin | at least 0.1 V | ss_n40C_1v62_passives_low | 0.062 V at code 512 | XMbfp, the sink of the PMOS class-AB bias stack |
| buffer_source_margin | at least 0.1 V | ff_105C_1v62 | 0.089 V at code 1023 | XMcmm, a proportional CMFB source |

With low resistors the bias reference runs at 9.5 uA instead of 7.0 uA at ss -40 C, so the PMOS replica stack above XMbfp drops more and leaves it less drain voltage. At ff 105 C and 1.62 V the output PMOS gate of the low output sits close to VDDA, and the top sources share that headroom.

The rows that the configuration sets at tt_27C_1v80 alone (driver_on_resistance, ladder_current, buffer_quiescent) are printed at the crossings by `signoff sim` too. They do not apply there, and the buffer's quiescent current of 0.85 mA at ff_105C_1v62 and 0.77 mA at ff_105C_1v98_passives_high is not a miss. The major carry of the ladders alone stays within the architecture's 1 +- 0.15 LSB at every crossing (0.875 to 1.069 LSB).

The table was printed by `crossings/table.py` from the logs of one `make crossings` run on the tree of commit 9e6792c, with the ladder array drawn with its new driver fingers and the buffer's tail steering at 0.47 VDDA. The two source-margin misses have the same figures as in the run before those changes.

| Bench | Crossing | Figures | Rows |
|---|---|---|---|
| ladder | ss_n40C_1v98 | ron_p_ohm=18.031, ron_n_ohm=16.174, ron_pct=0.077465, span_error_pct=0.0137, span_p_error_pct=0.0137, span_m_error_pct=0.0137, carry_lsb=1.0694, ladder_current_ua=454.06, ladder_current_zero_ua=174.83, ladder_current_max_ua=454.06 | driver_on_resistance met (0.0774646 % (at most 0.15)); carry_systematic met (1.06938 LSB (at least 0.85, at most 1.15)); ladder_current met (454.063 uA (at most 460)) |
| ladder | ff_105C_1v62 | ron_p_ohm=21.437, ron_n_ohm=25.473, ron_pct=0.13119, span_error_pct=-0.019364, span_p_error_pct=-0.019364, span_m_error_pct=-0.019364, carry_lsb=0.90278, ladder_current_ua=460.5, ladder_current_zero_ua=178.51, ladder_current_max_ua=460.5 | driver_on_resistance met (0.131191 % (at most 0.15)); carry_systematic met (0.902779 LSB (at least 0.85, at most 1.15)); ladder_current missed (460.503 uA (at most 460)) |
| ladder | ss_n40C_1v62_passives_low | ron_p_ohm=24.791, ron_n_ohm=18.398, ron_pct=0.13062, span_error_pct=-0.024861, span_p_error_pct=-0.024861, span_m_error_pct=-0.024861, carry_lsb=0.87493, ladder_current_ua=495.86, ladder_current_zero_ua=190.94, ladder_current_max_ua=495.86 | driver_on_resistance met (0.13062 % (at most 0.15)); carry_systematic met (0.874928 LSB (at least 0.85, at most 1.15)); ladder_current missed (495.863 uA (at most 460)) |
| ladder | ff_105C_1v98_passives_high | ron_p_ohm=17.434, ron_n_ohm=21.611, ron_pct=0.081766, span_error_pct=0.013251, span_p_error_pct=0.013251, span_m_error_pct=0.013251, carry_lsb=1.0682, ladder_current_ua=423.59, ladder_current_zero_ua=165.38, ladder_current_max_ua=423.59 | driver_on_resistance met (0.0817664 % (at most 0.15)); carry_systematic met (1.06822 LSB (at least 0.85, at most 1.15)); ladder_current met (423.588 uA (at most 460)) |
| startup | ss_n40C_1v98 | time_us=0.1, reference_ua=7.4524, startup_ua=8.0121e-11, supply_ua=15.492 | startup_time met (0.1 us (at most 10)); startup_current met (7.45241 uA (at least 2)) |
| startup | ff_105C_1v62 | time_us=0.1, reference_ua=14.244, startup_ua=5.4447e-06, supply_ua=28.927 | startup_time met (0.1 us (at most 10)); startup_current met (14.2442 uA (at least 2)) |
| startup | ss_n40C_1v62_passives_low | time_us=0.1, reference_ua=9.4712, startup_ua=3.0228e-11, supply_ua=20.003 | startup_time met (0.1 us (at most 10)); startup_current met (9.47121 uA (at least 2)) |
| startup | ff_105C_1v98_passives_high | time_us=0.1, reference_ua=10.709, startup_ua=8.8033e-06, supply_ua=21.493 | startup_time met (0.1 us (at most 10)); startup_current met (10.7088 uA (at least 2)) |
| comparator | ss_n40C_1v98 | decide_ns=0.89457, wrong_decisions=0, kickback_mv=1.6043, kickback_cm_mv=8.2533 | comparator_decisions met (0 (at most 0)); comparator_decision_time met (0.894568 ns (at most 20)) |
| comparator | ff_105C_1v62 | decide_ns=1.3057, wrong_decisions=0, kickback_mv=1.7564, kickback_cm_mv=6.3686 | comparator_decisions met (0 (at most 0)); comparator_decision_time met (1.30573 ns (at most 20)) |
| comparator | ss_n40C_1v62_passives_low | decide_ns=1.9218, wrong_decisions=0, kickback_mv=1.2242, kickback_cm_mv=4.8488 | comparator_decisions met (0 (at most 0)); comparator_decision_time met (1.92184 ns (at most 20)) |
| comparator | ff_105C_1v98_passives_high | decide_ns=0.86967, wrong_decisions=0, kickback_mv=2.057, kickback_cm_mv=9.7354 | comparator_decisions met (0 (at most 0)); comparator_decision_time met (0.86967 ns (at most 20)) |
| buffer_op | ss_n40C_1v98 | cmfb_headroom_v=0.67273, source_margin_v=0.14621, cascode_margin_v=0.30751, common_mode_error_mv=2.3056, quiescent_ma=0.43254, span_error_pct=-0.033058 | buffer_cmfb_headroom met (0.672727 V (at least 0.2)); buffer_source_margin met (0.146208 V (at least 0.1)); buffer_common_mode met (2.30556 mV (at most 10)); buffer_quiescent met (0.432538 mA (at most 0.65)) |
| buffer_op | ff_105C_1v62 | cmfb_headroom_v=0.28514, source_margin_v=0.089394, cascode_margin_v=0.060766, common_mode_error_mv=0.1824, quiescent_ma=0.84718, span_error_pct=-0.18447 | buffer_cmfb_headroom met (0.285136 V (at least 0.2)); buffer_source_margin missed (0.0893941 V (at least 0.1)); buffer_common_mode met (0.182404 mV (at most 10)); buffer_quiescent missed (0.847183 mA (at most 0.65)) |
| buffer_op | ss_n40C_1v62_passives_low | cmfb_headroom_v=0.67099, source_margin_v=0.062423, cascode_margin_v=0.32719, common_mode_error_mv=2.0627, quiescent_ma=0.42573, span_error_pct=-0.12376 | buffer_cmfb_headroom met (0.67099 V (at least 0.2)); buffer_source_margin missed (0.0624226 V (at least 0.1)); buffer_common_mode met (2.0627 mV (at most 10)); buffer_quiescent met (0.425734 mA (at most 0.65)) |
| buffer_op | ff_105C_1v98_passives_high | cmfb_headroom_v=0.27667, source_margin_v=0.13884, cascode_margin_v=0.002039, common_mode_error_mv=0.43649, quiescent_ma=0.76597, span_error_pct=-0.11458 | buffer_cmfb_headroom met (0.276674 V (at least 0.2)); buffer_source_margin met (0.138836 V (at least 0.1)); buffer_common_mode met (0.436491 mV (at most 10)); buffer_quiescent missed (0.765966 mA (at most 0.65)) |
| trim | ss_n40C_1v98 | span_mv=26.308, largest_step_mv=1.6747, smallest_half_step_mv=0.82499, midscale_step_mv=1.6597, step_per_volt_mv=0.8436, common_mode_error_mv=2.3047 | trim_span met (26.3077 mV (at least 20)); trim_step met (1.67469 mV (at most 1.75)) |
| trim | ff_105C_1v62 | span_mv=23.114, largest_step_mv=1.4691, smallest_half_step_mv=0.72498, midscale_step_mv=1.459, step_per_volt_mv=0.90591, common_mode_error_mv=0.17804 | trim_span met (23.1143 mV (at least 20)); trim_step met (1.46908 mV (at most 1.75)) |
| trim | ss_n40C_1v62_passives_low | span_mv=22.118, largest_step_mv=1.4074, smallest_half_step_mv=0.68646, midscale_step_mv=1.3888, step_per_volt_mv=0.86686, common_mode_error_mv=2.0619 | trim_span met (22.1178 mV (at least 20)); trim_step met (1.40737 mV (at most 1.75)) |
| trim | ff_105C_1v98_passives_high | span_mv=26.698, largest_step_mv=1.697, smallest_half_step_mv=0.83997, midscale_step_mv=1.6877, step_per_volt_mv=0.85613, common_mode_error_mv=0.43248 | trim_span met (26.6985 mV (at least 20)); trim_step met (1.69698 mV (at most 1.75)) |
