* Comparator decisions at 0.3 mV

.include ../circuits/comparator.spice
.include ../circuits/bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supply and input common mode
Vdda vdda 0 {vdd}
Vcm cm 0 {vdd/2}

* Differential source, 0.315 mV at the sources for 0.3 mV at the pins after the 1k and 20k divider
* sign by decision: - + - - + +
Vsrcp srcp cm pwl(0 -0.1575m 210n -0.1575m 210.5n 0.1575m 410n 0.1575m 410.5n -0.1575m 810n -0.1575m 810.5n 0.1575m)
Vsrcm srcm cm pwl(0 0.1575m 210n 0.1575m 210.5n -0.1575m 410n -0.1575m 410.5n 0.1575m 810n 0.1575m 810.5n -0.1575m)
Rsrcp srcp vinp 1k
Rsrcm srcm vinm 1k

* Output loads of the DAC
Cloadp vinp cm 5p
Rloadp vinp cm 20k
Cloadm vinm cm 5p
Rloadm vinm cm 20k

* Clock and controls through 50 Ohm
* CLK rises at 100 ns and every 200 ns after. SWAP is high for decisions 3 and 4.
Vclk clk_src 0 pulse(0 {vdd} 100n 0.5n 0.5n 99.5n 200n)
Rclk clk_src clk 50
Vswap swap_src 0 pwl(0 0 610n 0 610.5n {vdd} 1010n {vdd} 1010.5n 0)
Rswap swap_src swap 50
Vconnect connect_src 0 pwl(0 0 40n 0 40.5n {vdd})
Rconnect connect_src connect 50

Xdut vinp vinm clk swap connect out ib_cmp vdda 0 comparator

* Preamplifier tail from the reference
Xbias ib_buf ib_trim ib_cmp vdda 0 bias

* Logic input load
Xload out 0 0 vdda vdda out_load sky130_fd_sc_hd__buf_2

.save v(out) v(vinp) v(vinm) v(vdda)

.control
tran 20p 1.3u 0 50p

* Expected OUT after each decision
compose expect values 0 1 0 1 0 1
compose sign values (-1) 1 (-1) (-1) 1 1
let half = 0.5 * v(vdda)
let out_high = v(out) gt half
let diff_pin = v(vinp) - v(vinm)
let common_pin = 0.5 * (v(vinp) + v(vinm)) - half
let wrong_decisions = 0
let decide_ns = 0
let kickback_mv = 0
let kickback_cm_mv = 0

* Check each decision and its hold through precharge
foreach k 0 1 2 3 4 5
  let edge = 100.25n + 200n * $k
  let hold = (time gt edge + 110n) * (time lt edge + 195n)
  let held_high = vecmin(out_high + 1 - hold)
  let held_low = vecmin(1 - out_high + 1 - hold)
  let wanted = expect[$k]
  let right = wanted * held_high + (1 - wanted) * held_low
  if right lt 1
    let wrong_decisions = wrong_decisions + 1
    echo "decision $k wrong"
  end
  if $k gt 0
    let reached = (time gt edge) * (time lt edge + 100n) * (out_high eq wanted)
    let delay_ns = (vecmin(time + 1 - reached) - edge) * 1e9
    if delay_ns gt decide_ns
      let decide_ns = delay_ns
    end
  end
  let window = (time gt edge) * (time lt edge + 90n)
  let kick = vecmax(window * abs(diff_pin - 0.3m * sign[$k])) * 1e3
  let kick_cm = vecmax(window * abs(common_pin)) * 1e3
  if kick gt kickback_mv
    let kickback_mv = kick
  end
  if kick_cm gt kickback_cm_mv
    let kickback_cm_mv = kick_cm
  end
  echo "decision $k done"
end

echo "decide_ns = $&decide_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "kickback_mv = $&kickback_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
if wrong_decisions gt 0
  echo "Error: $&wrong_decisions of 6 decisions wrong at 0.3 mV"
end
.endc

.end
