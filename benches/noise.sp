* ascr2r output noise at midscale
.include block_fixture.spice

* KLU gives wrong noise, so this deck uses the sparse solver
.options sparse

* amplifier as in the top
* The comparator is left out. It is disconnected in operation, and its floating latch
* inputs make the operating point need true gmin stepping, which .noise failed to
* reach in the whole top.
Xbuf inp inm outp outm outp outm trimp trimm ib_buf vdda 0 buffer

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
echo "span_v = $&span"
echo "common_mode_error_mv = $&worst_common_mv"
echo "vd_lsb_code512 = $&vd_lsb"

* noise at midscale, the last code set
* The load reference carries the AC unit that .noise needs of its input source.
* Only the output density is used.
alter @vcm[acmag] = 1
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
