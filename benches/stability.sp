* ascr2r loop gains by paired injection
.include block_fixture.spice

.param inject_v=1 inject_i=0 mode=1 cm_step=0

* amplifier and the disconnected comparator as in the top
* The amplifier drives amp_p and amp_m. Its CMFB sense inputs sit on the load side of
* the break, so that the one break at the outputs opens the differential and the CMFB loop.
Xbuf inp inm amp_p amp_m sensep sensem trimp trimm ib_buf vdda 0 buffer
Xcmp outp outm 0 0 0 comp ib_cmp vdda 0 comparator
Xcompin comp 0 0 vddd vddd comp_in sky130_fd_sc_hd__buf_2
Ccompin comp_in 0 2f

* offset both sense inputs, which steps the CMFB reference by cm_step
Vsensep outp sensep dc {cm_step}
Vsensem outm sensem dc {cm_step}

* break both loops between the amplifier outputs and their loads
Vinjp amp_p outp dc 0 ac {inject_v}
Vinjm amp_m outm dc 0 ac {inject_v*mode}
Iinjp 0 amp_p dc 0 ac {inject_i}
Iinjm 0 amp_m dc 0 ac {inject_i*mode}

.control
set num_threads=1

* check span and common mode at the operating points
let worst_common_mv = 0
foreach code 0 512 1023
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
echo "span_error_pct = $&span_error_pct"
echo "span_v = $&span"
echo "common_mode_error_mv = $&worst_common_mv"

* step the CMFB reference at midscale
alterparam code=512
alterparam cm_step=0
reset
op
let common_before = (v(outp) + v(outm)) / 2
set common_before = "$&common_before"
destroy all
alterparam cm_step=0.02
reset
op
let cm_tracking = ((v(outp) + v(outm)) / 2 - $common_before) / 0.02
echo "cm_tracking = $&cm_tracking"
destroy all
alterparam cm_step=0

* Combine voltage and current injection after Tian. Anti-phase pairs (mode -1) give the
* differential loop, in-phase pairs (mode 1) the CMFB loop, each as its half circuit.
* tests/test_stability.py runs this control section on an ideal two-loop amplifier and
* reads its hand-worked margins within 0.1 deg.
let beta = 3 / 7
let pm_diff = 180
let pm_cm = 180
let crossings = 0
foreach code 0 512 1023
  foreach mode -1 1
    alterparam code=$code
    alterparam mode=$mode
    alterparam inject_v=1
    alterparam inject_i=0
    reset
    ac dec 40 10 2g
    set first = $curplot
    let vx1 = (v(amp_p) + $mode * v(amp_m)) / 2
    let iv1 = (i(vinjp) + $mode * i(vinjm)) / 2
    alterparam inject_v=0
    alterparam inject_i=1
    reset
    ac dec 40 10 2g
    let vx2 = (v(amp_p) + $mode * v(amp_m)) / 2
    let iv2 = (i(vinjp) + $mode * i(vinjm)) / 2
    let loop = -1 / (1 - 1 / (2 * ({$first}.iv1 * vx2 - {$first}.vx1 * iv2) + {$first}.vx1 + iv2))
    let magnitude = mag(loop)
    let phase = 180 / pi * cph(loop)
    let gain_db = 20 * log10(magnitude[0])
    if $mode < 0
      set loop_name = diff
    else
      set loop_name = cm
    end
    echo "loop_gain_db_{$loop_name}_code$code = $&gain_db"

    * A loop without gain at DC has no crossover, so no margin is printed for it.
    if magnitude[0] > 1
      meas ac crossover when magnitude=1 fall=1
      meas ac phase_at_crossover find phase at=crossover
      let margin = 180 + phase_at_crossover
      let crossover_mhz = crossover / 1e6
      let crossings = crossings + 1
      echo "pm_{$loop_name}_code$code = $&margin"
      echo "ugf_{$loop_name}_mhz_code$code = $&crossover_mhz"
      if $mode < 0
        if margin < pm_diff
          let pm_diff = margin
        end
      else
        if margin < pm_cm
          let pm_cm = margin
        end
      end
    else
      echo "No crossover in the $loop_name loop at code $code"
    end

    * amplifier gain with its load, from the differential loop gain
    if $mode < 0
      let amplifier_db = gain_db - 20 * log10(beta)
      echo "dc_gain_db_code$code = $&amplifier_db"
    end
    destroy all
  end
end
if crossings = 6
  echo "pm_diff_deg = $&pm_diff"
  echo "pm_cm_deg = $&pm_cm"
end
.endc
.end
