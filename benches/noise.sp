* ascr2r output noise at midscale
.include ../circuits/ascr2r_analog.spice
.include top_codes.spice

* KLU gives wrong noise, so this deck uses the sparse solver
.options sparse

* supplies
Vdda vdda 0 {vdd}
Vrefh vrefh 0 {vdd}
Vddd vddd 0 {vdd}

* The load reference carries the AC unit that .noise needs of its input source.
* Only the output density is used.
Vcm vcm 0 dc {vdd/2} ac 1

* ladders, amplifier, trim and reference as in the top
* The comparator is left out. It is disconnected in operation, and its floating latch
* inputs make the operating point need true gmin stepping, which .noise failed to
* reach in the whole top.
Xlad d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ vrefh 0 inp inm outp outm 0 ladder_array
Xbuf inp inm outp outm outp outm trimp trimm ib_buf vdda 0 buffer
Xtrim tr5 tr4 tr3 tr2 tr1 tr0 trimp trimm ib_trim vdda 0 trim_dac
Xbias ib_buf ib_trim ib_cmp vdda 0 bias

* midscale trim at the predrivers' levels
Vtrim_high tr5 0 {vdd}
Vtrim_low4 tr4 0 0
Vtrim_low3 tr3 0 0
Vtrim_low2 tr2 0 0
Vtrim_low1 tr1 0 0
Vtrim_low0 tr0 0 0

* outputs loaded as in the application
Rloadp outp vcm 20k
Cloadp outp vcm 5p
Rloadm outm vcm 20k
Cloadm outm vcm 5p

.control
set num_threads=1

* check span and common mode at the operating points
let worst_common_mv = 0
foreach code 0 1023 512
  alterparam code=$code
  reset
  op
  set supply = "$&v(vdda)"
  let vd = v(outp) - v(outm)
  let common_mv = 1e3 * ((v(outp) + v(outm)) / 2 - v(vdda) / 2)
  if abs(common_mv) > abs(worst_common_mv)
    let worst_common_mv = common_mv
  end
  set vd_code$code = "$&vd"
  destroy all
end
let span = $vd_code1023 - ($vd_code0)
let ideal = 4 / 3 * 1023 / 1024 * $supply
let span_error_pct = 100 * (span / ideal - 1)
let vd_lsb = $vd_code512 / (4 / 3 * $supply / 1024)
echo "span_error_pct = $&span_error_pct"
echo "common_mode_error_mv = $&worst_common_mv"
echo "vd_lsb_code512 = $&vd_lsb"
if abs(span_error_pct) > 2
  echo "Error: refused, the span $&span V is $&span_error_pct % from the ideal $&ideal V"
end
if abs(worst_common_mv) > 50
  echo "Error: refused, the output common mode is $&worst_common_mv mV from VDD/2"
end

* noise at midscale, the last code set
noise v(outp, outm) Vcm dec 20 10k 100meg
setplot noise1

* interpolate the density at 1 MHz on log axes
let index = 1
while frequency[index] < 1e6
  let index = index + 1
end
let low = index - 1
let fraction = (log10(1e6) - log10(frequency[low])) / (log10(frequency[index]) - log10(frequency[low]))
let density = exp(ln(onoise_spectrum[low]) + fraction * (ln(onoise_spectrum[index]) - ln(onoise_spectrum[low])))
let output_nv_rthz = density * 1e9
let density_10k = onoise_spectrum[0] * 1e9
echo "output_nv_rthz_10k = $&density_10k"
echo "output_nv_rthz = $&output_nv_rthz"
.endc
.end
