* ascr2r midscale offset
.include top_dc.spice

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

* refuse a wrong span or common mode
let ideal = 4 / 3 * 1023 / 1024 * v(vdda)
let span = $vd1023 - ($vd0)
let common_mv = 1e3 * abs($vc512)
if abs(span / ideal - 1) > 0.02
  echo "Error: refused, the span $&span V is more than 2% from its ideal $&ideal V or of the wrong sign"
end
if common_mv > 50
  echo "Error: refused, the output common mode at code 512 is $&common_mv mV from VDD/2"
end

* offset of the midpoint of codes 511 and 512 before trim
let offset_untrimmed_mv = 1e3 * ($vd512 + $vd511) / 2
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
.endc
.end
