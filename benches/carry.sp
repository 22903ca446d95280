* ascr2r major-carry step
.include top_dc.spice

* Reach every operating point by the supply ramp of the transient fallback
* Newton's gmin and source stepping fail at codes 511 and 512 and take twice as long
* as the ramp before they give up.
.options noopiter gminsteps=0 srcsteps=0

.control
foreach code 0 511 512 1023
  alterparam code=$code
  reset
  op
  let vd = v(outp) - v(outm)
  let vc = (v(outp) + v(outm)) / 2 - v(vdda) / 2
  set vd$code = "$&vd"
  set vc$code = "$&vc"
  echo "vd_code$code = $&vd"
end

* step from the measured span
let ideal = 4 / 3 * 1023 / 1024 * v(vdda)
let span = $vd1023 - ($vd0)
let lsb = span / 1023
let step_lsb = ($vd512 - ($vd511)) / lsb
let common_mv = 1e3 * abs($vc512)
let span_error_pct = 100 * (span / ideal - 1)
echo "span_error_pct = $&span_error_pct"
echo "span_v = $&span"
echo "common_mode_error_mv = $&common_mv"
echo "step_lsb = $&step_lsb"
.endc
.end
