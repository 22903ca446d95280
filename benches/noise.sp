* ascr2r output noise at midscale
.include top_dc.spice

* KLU gives wrong noise, so this deck uses the sparse solver
.options sparse

.control
op
let vd = v(outp) - v(outm)
let vc = (v(outp) + v(outm)) / 2 - v(vdda) / 2
let common_mv = 1e3 * abs(vc)
if common_mv > 50
  echo "Error: refused, the output common mode is $&common_mv mV from VDD/2"
end
noise v(outp, outm) Vd9 dec 20 10k 100meg
setplot noise1
meas noise density find onoise_spectrum at=1meg
let output_nv_rthz = density * 1e9
echo "output_nv_rthz = $&output_nv_rthz"
.endc
.end
