* ascr2r full-scale output
.include top_dc.spice

.control
alterparam code=0
reset
op
let vd = v(outp) - v(outm)
let vc = (v(outp) + v(outm)) / 2
set low = "$&vd"
set low_common = "$&vc"

alterparam code=1023
reset
op
let vd = v(outp) - v(outm)
let vc = (v(outp) + v(outm)) / 2
set high = "$&vd"
set high_common = "$&vc"

* judge the span with its sign
let supply = v(vdda)
let ideal = 4 / 3 * 1023 / 1024 * supply
let span = $high - ($low)
let error_pct = 100 * (span / ideal - 1)
let common_mv = 1e3 * abs($low_common - supply / 2)
let common_high_mv = 1e3 * abs($high_common - supply / 2)
if common_high_mv > common_mv
  let common_mv = common_high_mv
end
echo "vd_code0 = $low"
echo "vd_code1023 = $high"
echo "span_v = $&span"
echo "common_mode_error_mv = $&common_mv"
echo "error_pct = $&error_pct"
.endc
.end
