* ascr2r midscale calibration
.include top_dc.spice

* Reach every operating point by the supply ramp of the transient fallback
* Newton's gmin and source stepping fail at codes 511 and 512 and take twice as long
* as the ramp before they give up.
.options noopiter gminsteps=0 srcsteps=0

* Mark each step's control edge as a time point
* The controls are altered into new PWL edges while the transient is paused, and a
* source altered there sets no breakpoint of its own, so this pulse, whose corners
* fall on the edges of every 130 ns step, forces the time points.
Vedge edge 0 pulse(0 1 2n 0.5n 0.5n 1n 130n)
Redge edge 0 1k

.control
save outp outm comp_in vdda

* read the untrimmed outputs
foreach code 0 511 512 1023
  alterparam code=$code
  reset
  op
  let vd = v(outp) - v(outm)
  let vc = (v(outp) + v(outm)) / 2 - v(vdda) / 2
  set vd$code = "$&vd"
  set vc$code = "$&vc"
  echo "vd_code$code = $&vd"
end
let supply = v(vdda)
set supply = "$&supply"

* print the span and common mode that the post judges
let span = $vd1023 - ($vd0)
let common_mv = 1e3 * abs($vc512)
echo "span_v = $&span"
echo "common_mode_error_mv = $&common_mv"

* print the midpoint of codes 511 and 512 before trim
let offset_untrimmed_mv = 1e3 * ($vd512 + $vd511) / 2
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"

* start from code 512, trim 32 and the comparator inputs open
* The search state is kept in variables, because vectors belong to a plot and the
* transient makes a new one.
alterparam code=512
alterparam trim=32
reset
alter @vcompclk[pulse] = [ 0 $supply 102n 0.5n 0.5n 25n 130n ]
set code_now = 512
set trim_now = 32
set swap_now = 0
set connect_now = 0
set result = 0
set trial = 16

* Run both searches in one transient, paused at the end of every step
* A fresh transient per step would start from its own operating point, which this
* top finds only by the transient fallback, at about 9 s each. Steps 0 to 5 search
* at code 512 and steps 6 to 11 at code 511. Step 0 of each search sets the code,
* SWAP, CONNECT and trim 32 and is given one clock to settle, and its strobe is not
* used. Steps 1 to 5 each apply the trial of one bit, strobe 100 ns after the edge
* and read COMP at the step's end, where the SR latch holds the decision.
foreach step 0 1 2 3 4 5 6 7 8 9 10 11
  let search = floor($step / 6)
  let phase = $step - 6 * search
  let code_next = 512 - search
  let swap_next = search
  if phase eq 0
    set result = 0
    set trial = 16
  end
  if phase gt 1
    let next = $result + 2 ^ (5 - phase)
    set trial = "$&next"
  end
  let trim_next = 2 * $trial
  let edge_start = $step * 130e-9 + 2e-9
  let edge_end = edge_start + 0.5e-9
  let step_end = $step * 130e-9 + 129.5e-9
  set phase = "$&phase"
  set code_next = "$&code_next"
  set swap_next = "$&swap_next"
  set trim_next = "$&trim_next"
  set step_end = "$&step_end"

  * drive the trim bits
  foreach k 0 1 2 3 4 5
    let before = $supply * (floor($trim_now / 2 ^ $k) - 2 * floor($trim_now / 2 ^ ($k + 1)))
    let after = $supply * (floor($trim_next / 2 ^ $k) - 2 * floor($trim_next / 2 ^ ($k + 1)))
    alter @vt{$k}[pwl] = [ 0 $&before $&edge_start $&before $&edge_end $&after ]
  end

  * drive the code and its complement
  foreach k 0 1 2 3 4 5 6
    let before = floor($code_now / 2 ^ $k) - 2 * floor($code_now / 2 ^ ($k + 1))
    let after = floor($code_next / 2 ^ $k) - 2 * floor($code_next / 2 ^ ($k + 1))
    let high_before = $supply * before
    let high_after = $supply * after
    let low_before = $supply * (1 - before)
    let low_after = $supply * (1 - after)
    alter @vd{$k}[pwl] = [ 0 $&high_before $&edge_start $&high_before $&edge_end $&high_after ]
    alter @vn{$k}[pwl] = [ 0 $&low_before $&edge_start $&low_before $&edge_end $&low_after ]

    * U[k] is high when CODE[9:7] > k
    let before = floor($code_now / 128) gt $k
    let after = floor($code_next / 128) gt $k
    let high_before = $supply * before
    let high_after = $supply * after
    let low_before = $supply * (1 - before)
    let low_after = $supply * (1 - after)
    alter @vu{$k}[pwl] = [ 0 $&high_before $&edge_start $&high_before $&edge_end $&high_after ]
    alter @vun{$k}[pwl] = [ 0 $&low_before $&edge_start $&low_before $&edge_end $&low_after ]
  end

  * drive SWAP and CONNECT
  let before = $supply * $swap_now
  let after = $supply * $swap_next
  alter @vswap[pwl] = [ 0 $&before $&edge_start $&before $&edge_end $&after ]
  let before = $supply * $connect_now
  alter @vconnect[pwl] = [ 0 $&before $&edge_start $&before $&edge_end $supply ]

  * run to the step's end
  delete all
  stop when time > $step_end
  if $step eq 0
    tran 2n 1.57u
  else
    resume
  end
  let last = length(time) - 1
  if time[last] lt $step_end
    echo "Error: the transient stopped before the end of step $step"
  end

  * read the decision as COMP XOR SWAP
  let comp = v(comp_in)[last] gt $supply / 2
  let level = v(comp_in)[last] / $supply
  if level gt 0.2
    if level lt 0.8
      echo "step $step: COMP is unresolved at the end of the step"
    end
  end
  let decision = comp * (1 - $swap_next) + (1 - comp) * $swap_next
  let vd_mv = 1e3 * (v(outp)[last] - v(outm)[last])
  set code_now = $code_next
  set trim_now = $trim_next
  set swap_now = $swap_next
  set connect_now = 1
  if $phase eq 0
    echo "step $step: code $code_now, SWAP $swap_now, trim $trim_now settles, OUTP - OUTM $&vd_mv mV"
  else
    echo "step $step: code $code_now, trim $trim_now, OUTP - OUTM $&vd_mv mV, decision $&decision"
    if decision eq 0
      set result = $trial
    end
  end
  if $phase eq 5
    set search$code_now = $result
  end
end
echo "search_512 = $search512"
echo "search_511 = $search511"

* load T1 + T2 + 1 half steps
let trim_loaded = $search512 + $search511 + 1
set trim_loaded = "$&trim_loaded"
echo "trim_loaded = $trim_loaded"

* read the trimmed outputs with the comparator inputs open
foreach code 511 512
  alterparam trim=$trim_loaded
  alterparam code=$code
  reset
  op
  let vd = v(outp) - v(outm)
  set trimmed$code = "$&vd"
end

* judge the distance from the ideal +-0.5 LSB
let half_lsb = 4 / 3 * $supply / 1024 / 2
let error512 = abs($trimmed512 - half_lsb)
let error511 = abs($trimmed511 + half_lsb)
let error_mv = 1e3 * error512
if error511 gt error512
  let error_mv = 1e3 * error511
end
let offset_trimmed_mv = 1e3 * ($trimmed512 + $trimmed511) / 2
let error_512_mv = 1e3 * ($trimmed512 - half_lsb)
let error_511_mv = 1e3 * ($trimmed511 + half_lsb)
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "error_512_mv = $&error_512_mv"
echo "error_511_mv = $&error_511_mv"
echo "error_mv = $&error_mv"
.endc
.end
