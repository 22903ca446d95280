* Summing-node feedback factor testbench
.include ../circuits/ladder_array.spice
.csparam vddc = {vdd}

* supplies and references
Vdda vdda 0 {vdd}
Vrefh vrefh 0 {vdd}
Vrefl vrefl 0 0
Vssa vssa 0 0

* outputs in antiphase, at the levels where the loop holds the summing nodes at 5/14 VDD
Voutm outm 0 dc {vdd/2} ac 1
Voutp outp 0 dc {vdd/2} ac 1 180

* static code inputs through 50 Ohm
.include top_codes.spice

Xdut d6 d5 d4 d3 d2 d1 d0 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ u6 u5 u4 u3 u2 u1 u0 un6 un5 un4 un3 un2 un1 un0
+ vrefh vrefl inp inm outp outm vssa ladder_array

* Load each summing node with the buffer's input device at its operating point, half of
* the 105 uA tail with the drain at the fold node (0.31 V at tt). The tail is an AC ground
* for the differential loop, so each source has its own current source and bypass.
XMinp foldp inp tailp tailp sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMinm foldm inm tailm tailm sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
Itailp vdda tailp 52.5u
Itailm vdda tailm 52.5u
Ctailp tailp 0 1u
Ctailm tailm 0 1u
Vfoldp foldp 0 0.31
Vfoldm foldm 0 0.31

* route from the array to the buffer's input, beside the extracted wiring
Croutep inp 0 50f
Croutem inm 0 50f

.control
let vdd = vddc
let ratio_min = 1e9
let lag_max = 0
let beta_low = 1e9
let beta_high = -1e9
let sign_wrong = 0

* Solve the feedback factor at midscale and at both ends
foreach code 512 0 1023
  alterparam code=$code
  reset
  let outm_dc = vdd*(5/6 - (2/3)*$code/1024)
  let outp_dc = vdd*(5/6 - (2/3)*(1023 - $code)/1024)
  alter voutm dc = $&outm_dc
  alter voutp dc = $&outp_dc
  ac dec 20 1k 30meg
  let beta_p = v(inp)/v(outm)
  let beta_m = v(inm)/v(outp)
  foreach side p m
    let beta = beta_$side
    let ratio = mag(beta)/mag(beta[0])
    let lag = -(180/pi)*(ph(beta) - ph(beta[0]))
    if vecmin(ratio) < ratio_min
      let ratio_min = vecmin(ratio)
    end
    if vecmax(lag) > lag_max
      let lag_max = vecmax(lag)
    end
    if mag(beta[0]) < beta_low
      let beta_low = mag(beta[0])
    end
    if mag(beta[0]) > beta_high
      let beta_high = mag(beta[0])
    end
    if real(beta[0]) <= 0
      let sign_wrong = 1
    end
    let top = length(ratio) - 1
    let beta_dc = mag(beta[0])
    let ratio_top = ratio[top]
    let lag_top = lag[top]
    echo "code $code ladder $side: dc $&beta_dc, ratio at 30 MHz $&ratio_top, lag $&lag_top deg"
  end
  destroy all
end

echo "beta_dc_min = $&beta_low"
echo "beta_dc_max = $&beta_high"
echo "beta_ratio_min = $&ratio_min"
echo "beta_lag_deg_max = $&lag_max"

* refuse a network whose DC feedback factor misses (R || Rs)/(R || Rs + Rf) = 3/7
if sign_wrong
  echo "Error: refused, feedback factor has the wrong sign"
end
let beta_error_pct = 100*(beta_low/(3/7) - 1)
if abs(beta_error_pct) > 2
  echo "Error: refused, DC feedback factor is $&beta_error_pct % from 3/7, limit 2 %"
end
let beta_error_pct = 100*(beta_high/(3/7) - 1)
if abs(beta_error_pct) > 2
  echo "Error: refused, DC feedback factor is $&beta_error_pct % from 3/7, limit 2 %"
end
.endc
.end
