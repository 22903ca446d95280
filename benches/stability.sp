* ascr2r loop gains by paired injection
.include ../circuits/ascr2r_analog.spice
.include top_codes.spice

.param inject_v=1 inject_i=0 mode=1

* supplies
Vdda vdda 0 {vdd}
Vrefh vrefh 0 {vdd}
Vddd vddd 0 {vdd}
Vcm vcm 0 {vdd/2}

* ladders, amplifier, trim, reference and comparator as in the top
Xlad d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ vrefh 0 inp inm outp outm 0 ladder_array
Xbuf inp inm amp_p amp_m x1p x1m ib_buf vdda 0 buffer
Xtrim tr5 tr4 tr3 tr2 tr1 tr0 x1p x1m ib_trim vdda 0 trim_dac
Xbias ib_buf ib_trim vdda 0 bias
Xcmp outp outm 0 connect 0 comp vdda 0 comparator
Xcompin comp 0 0 vddd vddd comp_in sky130_fd_sc_hd__buf_2
Ccompin comp_in 0 2f
Vconnect connect 0 {vdd}

* midscale trim through the predrivers' levels
Vtrim_high tr5 0 {vdd}
Vtrim_low4 tr4 0 0
Vtrim_low3 tr3 0 0
Vtrim_low2 tr2 0 0
Vtrim_low1 tr1 0 0
Vtrim_low0 tr0 0 0

* break each loop between the amplifier output and its loads
Vinjp amp_p outp dc 0 ac {inject_v}
Vinjm amp_m outm dc 0 ac {inject_v*mode}
Iinjp 0 amp_p dc 0 ac {inject_i}
Iinjm 0 amp_m dc 0 ac {inject_i*mode}

* outputs loaded as in the application
Rloadp outp vcm 20k
Cloadp outp vcm 5p
Rloadm outm vcm 20k
Cloadm outm vcm 5p

.control
* combine voltage and current injection as Tian's method does
* feedback factor of the resistor network
let beta = 3 / 7
let pm_diff = 180
let pm_cm = 180
foreach code 0 512 1023
  foreach mode -1 1
    alterparam code=$code
    alterparam mode=$mode
    alterparam inject_v=1
    alterparam inject_i=0
    reset
    ac dec 20 10 2g
    set first = $curplot
    let vx1 = (v(amp_p) + $mode * v(amp_m)) / 2
    let iv1 = (i(vinjp) + $mode * i(vinjm)) / 2
    alterparam inject_v=0
    alterparam inject_i=1
    reset
    ac dec 20 10 2g
    let vx2 = (v(amp_p) + $mode * v(amp_m)) / 2
    let iv2 = (i(vinjp) + $mode * i(vinjm)) / 2
    let loop = -1 / (1 - 1 / (2 * ({$first}.iv1 * vx2 - {$first}.vx1 * iv2) + {$first}.vx1 + iv2))
    let magnitude = mag(loop)
    let phase = 180 / pi * cph(loop)
    meas ac crossover when magnitude=1 fall=1
    meas ac phase_at_crossover find phase at=crossover
    let margin = 180 + phase_at_crossover
    let gain_db = 20 * log10(magnitude[0])
    if $mode < 0
      echo "pm_diff_code$code = $&margin"
      let crossover_mhz = crossover / 1e6
      echo "ugf_diff_mhz_code$code = $&crossover_mhz"
      let amplifier_db = gain_db - 20 * log10(beta)
      echo "dc_gain_db_code$code = $&amplifier_db"
      if margin < pm_diff
        let pm_diff = margin
      end
    else
      echo "pm_cm_code$code = $&margin"
      if margin < pm_cm
        let pm_cm = margin
      end
    end
    destroy all
  end
end
echo "pm_diff_deg = $&pm_diff"
echo "pm_cm_deg = $&pm_cm"
.endc
.end
