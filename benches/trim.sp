* ascr2r trim DAC transfer
.include top_dc.spice

.control
let codes = 64
let vd = vector(codes)
let vc = vector(codes)
let ends = vector(5)

* check the span and common mode at trim 32
echo "checking the span at trim 32"
alterparam trim=32
alterparam code=0
reset
op
let ends[0] = v(outp) - v(outm)
let ends[1] = (v(outp) + v(outm)) / 2 - v(vdda) / 2
let ends[4] = v(vdda)
destroy all
alterparam code=1023
reset
op
let ends[2] = v(outp) - v(outm)
let ends[3] = (v(outp) + v(outm)) / 2 - v(vdda) / 2
destroy all

* sweep every trim code at code 512
echo "sweeping trim codes 0 to 63 at code 512"
alterparam code=512
let index = 0
while index < codes
  * Step the trim sources in place, so each op starts from the last solution
  foreach bit 5 4 3 2 1 0
    let level = floor(index/2^$bit) - 2*floor(index/2^($bit+1))
    let volts = level * ends[4]
    alter vt$bit dc = $&volts
  end
  op
  let vd[index] = v(outp) - v(outm)
  let vc[index] = (v(outp) + v(outm)) / 2 - v(vdda) / 2
  destroy all
  if index - 16 * floor(index / 16) = 15
    echo "trim codes up to $&index done"
  end
  let index = index + 1
end
echo "sweep done"

* find the largest 5-bit step and the smallest half step
let vdmv = 1e3 * vd
let largest = 0
let k = 0
while k < codes - 2
  let step = abs(vdmv[k+2] - vdmv[k])
  if step > largest
    let largest = step
  end
  let k = k + 1
end
let smallest = vdmv[1] - vdmv[0]
let k = 1
while k < codes - 1
  let half = vdmv[k+1] - vdmv[k]
  if half < smallest
    let smallest = half
  end
  let k = k + 1
end

* derive the span, the midscale step and the step per volt
let span_mv = (vdmv[63] - vdmv[0]) / 2
let midscale_step_mv = vdmv[32] - vdmv[30]
let step_per_volt_mv = 2 * span_mv / 31.5 / ends[4]
let common_mv = 1e3 * vecmax(abs(vc))
if 1e3 * abs(ends[1]) > common_mv
  let common_mv = 1e3 * abs(ends[1])
end
if 1e3 * abs(ends[3]) > common_mv
  let common_mv = 1e3 * abs(ends[3])
end
let largest_step_mv = largest
let smallest_half_step_mv = smallest
echo "span_mv = $&span_mv"
echo "largest_step_mv = $&largest_step_mv"
echo "smallest_half_step_mv = $&smallest_half_step_mv"
echo "midscale_step_mv = $&midscale_step_mv"
echo "step_per_volt_mv = $&step_per_volt_mv"
echo "common_mode_error_mv = $&common_mv"

* print the span at trim 32 that the post judges
let span = ends[2] - ends[0]
echo "span_v = $&span"
.endc
.end
