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

The rows that the configuration sets at tt_27C_1v80 alone (driver_on_resistance, ladder_current, buffer_quiescent) are printed at the crossings by `signoff sim` too. They do not apply there, and the buffer's quiescent current of 0.85 mA at ff_105C_1v62 and 0.77 mA at ff_105C_1v98_passives_high is not a miss. The major carry of the ladders alone stays within the architecture's 1 +- 0.15 LSB at every crossing (0.871 to 1.070 LSB).

The table was printed by `crossings/table.py` from the logs of one `make crossings` run on the tree of commit f4d12e3. The ladder bench at ss_n40C_1v98 and ff_105C_1v62 ran while it still swept all 1024 codes, so those two rows also hold its INL, DNL and mean current. Its last two crossings ran with the six-code bench of commit 8e05ab2. The two buffer_op rows of the misses were run again alone to name the device, with the same figures.

| Bench | Crossing | Figures | Rows |
|---|---|---|---|
| ladder | ss_n40C_1v98 | ron_p_ohm=18.125, ron_n_ohm=16.599, ron_pct=0.078639, span_error_pct=0.013058, span_p_error_pct=0.013058, span_m_error_pct=0.013058, carry_lsb=1.0661, inl_lsb=0.033349, dnl_lsb=0.066103, ladder_current_ua=454.06, ladder_current_zero_ua=174.83, ladder_current_mean_ua=374.33, ladder_current_max_ua=454.06 | driver_on_resistance met (0.0786388 % (at most 0.15)); carry_systematic met (1.0661 LSB (at least 0.85, at most 1.15)); ladder_current met (454.06 uA (at most 460)) |
| ladder | ff_105C_1v62 | ron_p_ohm=21.312, ron_n_ohm=24.847, ron_pct=0.12909, span_error_pct=-0.018198, span_p_error_pct=-0.018198, span_m_error_pct=-0.018198, carry_lsb=0.90829, inl_lsb=0.046912, dnl_lsb=0.091713, ladder_current_ua=459.85, ladder_current_zero_ua=177.85, ladder_current_mean_ua=379.34, ladder_current_max_ua=459.85 | driver_on_resistance met (0.129089 % (at most 0.15)); carry_systematic met (0.908287 LSB (at least 0.85, at most 1.15)); ladder_current met (459.852 uA (at most 460)) |
| ladder | ss_n40C_1v62_passives_low | ron_p_ohm=24.864, ron_n_ohm=18.812, ron_pct=0.13209, span_error_pct=-0.025647, span_p_error_pct=-0.025647, span_m_error_pct=-0.025647, carry_lsb=0.87091, ladder_current_ua=495.86, ladder_current_zero_ua=190.94, ladder_current_max_ua=495.86 | driver_on_resistance met (0.13209 % (at most 0.15)); carry_systematic met (0.87091 LSB (at least 0.85, at most 1.15)); ladder_current missed (495.859 uA (at most 460)) |
| ladder | ff_105C_1v98_passives_high | ron_p_ohm=17.316, ron_n_ohm=21.419, ron_pct=0.081116, span_error_pct=0.013701, span_p_error_pct=0.013701, span_m_error_pct=0.013701, carry_lsb=1.0698, ladder_current_ua=422.08, ladder_current_zero_ua=163.87, ladder_current_max_ua=422.08 | driver_on_resistance met (0.0811162 % (at most 0.15)); carry_systematic met (1.06983 LSB (at least 0.85, at most 1.15)); ladder_current met (422.08 uA (at most 460)) |
| startup | ss_n40C_1v98 | time_us=0.1, reference_ua=7.4524, startup_ua=8.0121e-11, supply_ua=15.492 | startup_time met (0.1 us (at most 10)); startup_current met (7.45241 uA (at least 2)) |
| startup | ff_105C_1v62 | time_us=0.1, reference_ua=14.244, startup_ua=5.4447e-06, supply_ua=28.927 | startup_time met (0.1 us (at most 10)); startup_current met (14.2442 uA (at least 2)) |
| startup | ss_n40C_1v62_passives_low | time_us=0.1, reference_ua=9.4712, startup_ua=3.0228e-11, supply_ua=20.003 | startup_time met (0.1 us (at most 10)); startup_current met (9.47121 uA (at least 2)) |
| startup | ff_105C_1v98_passives_high | time_us=0.1, reference_ua=10.709, startup_ua=8.8033e-06, supply_ua=21.493 | startup_time met (0.1 us (at most 10)); startup_current met (10.7088 uA (at least 2)) |
| comparator | ss_n40C_1v98 | decide_ns=0.89457, wrong_decisions=0, kickback_mv=1.6043, kickback_cm_mv=8.2533 | comparator_decisions met (0 (at most 0)); comparator_decision_time met (0.894568 ns (at most 20)) |
| comparator | ff_105C_1v62 | decide_ns=1.3057, wrong_decisions=0, kickback_mv=1.7564, kickback_cm_mv=6.3686 | comparator_decisions met (0 (at most 0)); comparator_decision_time met (1.30573 ns (at most 20)) |
| comparator | ss_n40C_1v62_passives_low | decide_ns=1.9218, wrong_decisions=0, kickback_mv=1.2242, kickback_cm_mv=4.8488 | comparator_decisions met (0 (at most 0)); comparator_decision_time met (1.92184 ns (at most 20)) |
| comparator | ff_105C_1v98_passives_high | decide_ns=0.86967, wrong_decisions=0, kickback_mv=2.057, kickback_cm_mv=9.7354 | comparator_decisions met (0 (at most 0)); comparator_decision_time met (0.86967 ns (at most 20)) |
| buffer_op | ss_n40C_1v98 | cmfb_headroom_v=0.6727, source_margin_v=0.14621, cascode_margin_v=0.30753, common_mode_error_mv=0.36028, quiescent_ma=0.43228, span_error_pct=-0.033437 | buffer_cmfb_headroom met (0.672702 V (at least 0.2)); buffer_source_margin met (0.146205 V (at least 0.1)); buffer_common_mode met (0.360284 mV (at most 10)); buffer_quiescent met (0.432285 mA (at most 0.65)) |
| buffer_op | ff_105C_1v62 | cmfb_headroom_v=0.28511, source_margin_v=0.089259, cascode_margin_v=0.06055, common_mode_error_mv=1.3498, quiescent_ma=0.84657, span_error_pct=-0.17659 | buffer_cmfb_headroom met (0.285113 V (at least 0.2)); buffer_source_margin missed (0.089259 V (at least 0.1)); buffer_common_mode met (1.34982 mV (at most 10)); buffer_quiescent missed (0.846566 mA (at most 0.65)) |
| buffer_op | ss_n40C_1v62_passives_low | cmfb_headroom_v=0.67095, source_margin_v=0.062423, cascode_margin_v=0.32718, common_mode_error_mv=0.4241, quiescent_ma=0.44152, span_error_pct=-0.12237 | buffer_cmfb_headroom met (0.670946 V (at least 0.2)); buffer_source_margin missed (0.0624226 V (at least 0.1)); buffer_common_mode met (0.4241 mV (at most 10)); buffer_quiescent met (0.441517 mA (at most 0.65)) |
| buffer_op | ff_105C_1v98_passives_high | cmfb_headroom_v=0.27666, source_margin_v=0.13883, cascode_margin_v=0.0019225, common_mode_error_mv=1.3894, quiescent_ma=0.76565, span_error_pct=-0.11003 | buffer_cmfb_headroom met (0.276664 V (at least 0.2)); buffer_source_margin met (0.138826 V (at least 0.1)); buffer_common_mode met (1.38936 mV (at most 10)); buffer_quiescent missed (0.765646 mA (at most 0.65)) |
| trim | ss_n40C_1v98 | span_mv=26.052, largest_step_mv=1.6584, smallest_half_step_mv=0.81698, midscale_step_mv=1.6436, step_per_volt_mv=0.83541, common_mode_error_mv=0.35945 | trim_span met (26.0522 mV (at least 20)); trim_step met (1.65839 mV (at most 1.75)) |
| trim | ff_105C_1v62 | span_mv=22.14, largest_step_mv=1.4071, smallest_half_step_mv=0.69443, midscale_step_mv=1.3976, step_per_volt_mv=0.86774, common_mode_error_mv=1.3502 | trim_span met (22.1403 mV (at least 20)); trim_step met (1.40713 mV (at most 1.75)) |
| trim | ss_n40C_1v62_passives_low | span_mv=21.698, largest_step_mv=1.3806, smallest_half_step_mv=0.67343, midscale_step_mv=1.3625, step_per_volt_mv=0.85039, common_mode_error_mv=0.4232 | trim_span met (21.6978 mV (at least 20)); trim_step met (1.38062 mV (at most 1.75)) |
| trim | ff_105C_1v98_passives_high | span_mv=25.875, largest_step_mv=1.6446, smallest_half_step_mv=0.81407, midscale_step_mv=1.6356, step_per_volt_mv=0.82973, common_mode_error_mv=1.3897 | trim_span met (25.8752 mV (at least 20)); trim_step met (1.64463 mV (at most 1.75)) |
