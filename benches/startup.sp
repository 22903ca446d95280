* Bias start-up from a supply ramp

.include ../circuits/bias.spice

* Supply ramp and sense
Vdda vdda 0 pwl(0 0 1u {vdd})
Vsupply vdda vdda_dut 0
Xdut ib_buf ib_trim ib_cmp vdda_dut 0 bias

* Consumer loads
Vbuf buf_load ib_buf 0
XPBUF buf_load buf_load vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vtrim trim_load ib_trim 0
XPTRIM trim_load trim_load vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save i(vbuf) i(vsupply) @m.xdut.xmstart.msky130_fd_pr__nfet_01v8[id]

.control
* Ramp from zero with no operating point
tran 5n 20u 0 5n uic

* Read the final currents
let iref = i(vbuf)
let isup = i(vsupply)
let istart = @m.xdut.xmstart.msky130_fd_pr__nfet_01v8[id]
let last = length(time) - 1
let ref_final = iref[last]
let reference_ua = ref_final * 1e6
let supply_ua = isup[last] * 1e6
let startup_ua = abs(istart[last]) * 1e6

* Find when the reference last leaves 10% of its final value
* Round the time up to the end of its 0.1 us window after the ramp, so a reference that is settled
* before the ramp ends reads 0.1 us rather than zero.
let outside = abs(iref - ref_final) gt 0.1 * abs(ref_final)
let last_outside = vecmax(outside * time)
let after_ramp = (last_outside - 1u) * 1e6
let time_us = 0.1 * (floor(after_ramp / 0.1) + 1)
if time_us lt 0.1
  let time_us = 0.1
end

echo "time_us = $&time_us"
echo "reference_ua = $&reference_ua"
echo "startup_ua = $&startup_ua"
echo "supply_ua = $&supply_ua"

* Refuse a start-up branch that still conducts (over 1% of the reference)
if startup_ua gt 0.01 * reference_ua
  echo "Error: start-up injector still conducts $&startup_ua uA at the end of the run"
end
.endc

.end
