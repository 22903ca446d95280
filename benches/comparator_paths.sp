* Comparator offset of the straight and exchanged paths

.include ../circuits/comparator.spice
.include ../circuits/bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies, the reference on its own source
Vdda vdda 0 {vdd}
Vbias vdda_bias 0 {vdd}
Vcm cm 0 {vdd/2}

* Differential source, set by the search
* The 1k source and 20k load divide by 20/21 at DC, so the pins see 20/21 of it.
Vsrcp srcp cm dc 0
Vsrcm cm srcm dc 0
Rsrcp srcp vinp 1k
Rsrcm srcm vinm 1k

* Output loads of the DAC
Cloadp vinp cm 5p
Rloadp vinp cm 20k
Cloadm vinm cm 5p
Rloadm vinm cm 20k

* Clock and controls through 50 Ohm
* CONNECT rises at 20 ns, and CLK strobes for 100 ns at 160 ns and every 200 ns after.
Vclk clk_src 0 pulse(0 {vdd} 160n 0.5n 0.5n 99.5n 200n)
Rclk clk_src clk 50
Vswap swap_src 0 dc 0
Rswap swap_src swap 50
Vconnect connect_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 1u 2u)
Rconnect connect_src connect 50

Xdut vinp vinm clk swap connect out ib_cmp vdda 0 comparator

* Preamplifier tail from the reference
Xbias ib_buf ib_trim ib_cmp vdda_bias 0 bias

* Logic input load
Xload out 0 0 vdda vdda out_load sky130_fd_sc_hd__buf_2

.save v(out) v(vdda) i(vdda) v(ib_cmp) v(xdut.pap) v(xdut.pam)

.control
let supply = @vdda[dc]
set supply = "$&supply"
set steps = 11
set range_mv = 12

* Search each path's threshold
* The search state is kept in variables, because vectors belong to a plot and every
* transient makes a new one. Each trial is its own transient from the operating
* point, so no decision carries over from the trial before. The strobe at 160 ns
* decides, and the SR latch holds the decision to the end at 290 ns.
foreach path 0 1
  let swap_volts = $path * $supply
  alter vswap dc = $&swap_volts
  set low_mv = -$range_mv
  set high_mv = $range_mv
  let trial = 0
  set trial = 0
  while $trial lt $steps
    let mid_mv = ($low_mv + $high_mv) / 2
    let half_source = mid_mv * 1e-3 * 21 / 20 / 2
    alter vsrcp dc = $&half_source
    alter vsrcm dc = $&half_source
    tran 1n 290n
    let last = length(time) - 1
    let level = v(out)[last] / $supply
    if level gt 0.2
      if level lt 0.8
        echo "Error: path $path trial $trial left OUT unresolved at $&level of VDDA"
      end
    end

    * read the supply current while connected, once
    if $path eq 0
      if $trial eq 0
        meas tran active_current avg i(vdda) from=60n to=150n
        let active = abs(active_current) * 1e6
        set active_current_ua = "$&active"
      end
    end

    * move the bound on the side of the decision
    * A straight decision is high above its threshold, an exchanged one below it.
    let above = (level gt 0.5) * (1 - $path) + (level lt 0.5) * $path
    if above eq 1
      set high_mv = "$&mid_mv"
    else
      set low_mv = "$&mid_mv"
    end
    let next = $trial + 1
    set trial = "$&next"
    destroy all
  end
  let threshold_mv = ($low_mv + $high_mv) / 2
  if abs(threshold_mv) gt $range_mv - 0.1
    echo "Error: path $path threshold at the edge of the +-$range_mv mV search range"
  end
  set threshold$path = "$&threshold_mv"
  echo "path $path searched, threshold $&threshold_mv mV at the pins"
end

* Read the idle current once the comparator is disconnected again
* The operating point can leave the SR latch metastable, so the comparator first
* decides once and then CONNECT falls.
alter @vconnect[pulse] = [ 0 $supply 20n 0.5n 0.5n 380n 2u ]
tran 1n 760n
meas tran idle_current avg i(vdda) from=700n to=755n
let idle = abs(idle_current) * 1e6
set idle_current_ua = "$&idle"
meas tran preamp_tail_v find v(ib_cmp) at=150n
meas tran preamp_output_p find v(xdut.pap) at=150n
meas tran preamp_output_m find v(xdut.pam) at=150n
let preamp_output_v = (preamp_output_p + preamp_output_m) / 2
echo "preamp_output_v = $&preamp_output_v"

* Refer each threshold to the latch's own inputs
* Straight, OUT is high when OUTP - OUTM exceeds the offset. Exchanged, the latch sees
* OUTM - OUTP, so its offset is the negative of the output threshold.
let offset_straight_mv = $threshold0
let offset_exchanged_mv = 0 - $threshold1
let path_difference_mv = abs(offset_straight_mv - offset_exchanged_mv)
let calibration_residual_mv = (offset_straight_mv - offset_exchanged_mv) / 2
echo "offset_straight_mv = $&offset_straight_mv"
echo "offset_exchanged_mv = $&offset_exchanged_mv"
echo "path_difference_mv = $&path_difference_mv"
echo "calibration_residual_mv = $&calibration_residual_mv"
echo "idle_current_ua = $idle_current_ua"
echo "active_current_ua = $active_current_ua"
.endc

.end
