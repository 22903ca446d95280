* ascr2r buffer operating point
.include block_fixture.spice

* the buffer on its own source
Vbuf vdda_buf 0 {vdd}

* amplifier and comparator wired as in the top
Xbuf inp inm outp outm outp outm trimp trimm ib_buf vdda_buf 0 buffer
Xcmp outp outm 0 0 0 comp ib_cmp vdda 0 comparator
Xcompin comp 0 0 vddd vddd comp_in sky130_fd_sc_hd__buf_2
Ccompin comp_in 0 2f

* start the Newton search near the operating point
* Without it the midscale operating point falls back to a transient one, whose
* supply current carries a few uA of capacitor current.
.nodeset v(xbuf.cmint)={vdd-0.5} v(xbuf.cmfb)={vdd-0.48} v(xbuf.x1p)=0.6 v(xbuf.x1m)=0.6
+ v(xbuf.gatep)={vdd-0.6} v(xbuf.gatem)={vdd-0.6}

.control
* Device probes use the schematic names. Once the buffer has an extracted netlist,
* run this bench with --schematic.
let worst_common_mv = 0
let worst_headroom = 10
let worst_margin = 10
set worst_source = none
let worst_cascode = 10
set worst_cascode_name = none
let quiescent_ma = 0

foreach code 0 512 1023
  alterparam code=$code
  reset
  op
  echo "code $code"

  * check the output common mode and span
  let vd = v(outp) - v(outm)
  set supply = "$&v(vdda)"
  let common_mv = 1e3 * ((v(outp) + v(outm)) / 2 - v(vdda) / 2)
  set vd_code$code = "$&vd"
  echo "  outputs $&v(outp) V and $&v(outm) V, common mode $&common_mv mV from VDD/2"
  if abs(common_mv) > abs(worst_common_mv)
    let worst_common_mv = common_mv
  end

  * measure both CMFB control nodes against the rails
  let cmfb_low = v(xbuf.cmfb)
  let cmfb_high = v(vdda_buf) - v(xbuf.cmfb)
  let cmint_low = v(xbuf.cmint)
  let cmint_high = v(vdda_buf) - v(xbuf.cmint)
  echo "  cmfb $&v(xbuf.cmfb) V, cmint $&v(xbuf.cmint) V"
  foreach room cmfb_low cmfb_high cmint_low cmint_high
    if $room < worst_headroom
      let worst_headroom = $room
    end
  end

  * find the smallest Vds - Vdsat of the current sources
  foreach dev xmtail.msky130_fd_pr__pfet_01v8_lvt xmsinkp.msky130_fd_pr__nfet_01v8 xmsinkm.msky130_fd_pr__nfet_01v8 xmtopp.msky130_fd_pr__pfet_01v8_lvt xmtopm.msky130_fd_pr__pfet_01v8_lvt xmcmp.msky130_fd_pr__pfet_01v8_lvt xmcmm.msky130_fd_pr__pfet_01v8_lvt xmcip.msky130_fd_pr__pfet_01v8_lvt xmcim.msky130_fd_pr__pfet_01v8_lvt xmbfn.msky130_fd_pr__pfet_01v8_lvt xmbfp.msky130_fd_pr__nfet_01v8 xmbn.msky130_fd_pr__pfet_01v8_lvt xmbnc.msky130_fd_pr__pfet_01v8_lvt xmct.msky130_fd_pr__nfet_01v8 xmcb.msky130_fd_pr__pfet_01v8_lvt xmcrb.msky130_fd_pr__pfet_01v8_lvt xmit.msky130_fd_pr__nfet_01v8 xmcin.msky130_fd_pr__nfet_01v8 xmbs.msky130_fd_pr__pfet_01v8_lvt xmbfr.msky130_fd_pr__pfet_01v8_lvt xmbsu.msky130_fd_pr__pfet_01v8_lvt
    let margin = @m.xbuf.{$dev}[vds] - @m.xbuf.{$dev}[vdsat]
    if margin < worst_margin
      let worst_margin = margin
      set worst_source = "$dev at code $code"
    end
  end

  * find the same for the cascodes
  foreach dev xmncp.msky130_fd_pr__nfet_01v8_lvt xmncm.msky130_fd_pr__nfet_01v8_lvt xmpcp.msky130_fd_pr__pfet_01v8_lvt xmpcm.msky130_fd_pr__pfet_01v8_lvt
    let margin = @m.xbuf.{$dev}[vds] - @m.xbuf.{$dev}[vdsat]
    if margin < worst_cascode
      let worst_cascode = margin
      set worst_cascode_name = "$dev at code $code"
    end
  end

  * list the branch currents at midscale against their budget
  * Budgets are those of tt 27 C, scaled by the reference current (10.5 uA there).
  if $code = 512
    let scale = @m.xbuf.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] / 10.5e-6
    let reference_ua = 1e6 * @m.xbuf.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  reference current $&reference_ua uA, budgets scaled by $&scale"
    echo "  branch: measured uA (P side, M side), budget uA"
    let budget = 105 * scale
    let current_p = 1e6 * @m.xbuf.xmtail.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  tail: $&current_p, budget $&budget"
    let budget = 52.5 * scale
    let current_p = 1e6 * @m.xbuf.xminp.msky130_fd_pr__pfet_01v8_lvt[id]
    let current_m = 1e6 * @m.xbuf.xminm.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  input devices: $&current_p, $&current_m, budget $&budget"
    let budget = 92 * scale
    let current_p = 1e6 * @m.xbuf.xmsinkp.msky130_fd_pr__nfet_01v8[id]
    let current_m = 1e6 * @m.xbuf.xmsinkm.msky130_fd_pr__nfet_01v8[id]
    echo "  fold sinks: $&current_p, $&current_m, budget $&budget"
    let budget = 32 * scale
    let current_p = 1e6 * @m.xbuf.xmncp.msky130_fd_pr__nfet_01v8_lvt[id]
    let current_m = 1e6 * @m.xbuf.xmncm.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "  cascodes: $&current_p, $&current_m, budget $&budget"
    let budget = 14 * scale
    let current_p = 1e6 * @m.xbuf.xmtopp.msky130_fd_pr__pfet_01v8_lvt[id]
    let current_m = 1e6 * @m.xbuf.xmtopm.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  fixed top sources: $&current_p, $&current_m, budget $&budget"
    let budget = 7.0 * scale
    let current_p = 1e6 * @m.xbuf.xmcmp.msky130_fd_pr__pfet_01v8_lvt[id]
    let current_m = 1e6 * @m.xbuf.xmcmm.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  proportional CMFB sources: $&current_p, $&current_m, budget $&budget"
    let budget = 11.0 * scale
    let current_p = 1e6 * @m.xbuf.xmcip.msky130_fd_pr__pfet_01v8_lvt[id]
    let current_m = 1e6 * @m.xbuf.xmcim.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  integral CMFB sources: $&current_p, $&current_m, budget $&budget"
    let budget = 150 * scale
    let current_p = 1e6 * @m.xbuf.xmopp.msky130_fd_pr__pfet_01v8_lvt[id]
    let current_m = 1e6 * @m.xbuf.xmopm.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  output PMOS: $&current_p, $&current_m, budget $&budget"
    let budget = 115 * scale
    let current_p = 1e6 * @m.xbuf.xmonp.msky130_fd_pr__nfet_01v8_lvt[id]
    let current_m = 1e6 * @m.xbuf.xmonm.msky130_fd_pr__nfet_01v8_lvt[id]
    echo "  output NMOS: $&current_p, $&current_m, budget $&budget"
    let budget = 16 * scale
    let current_p = 1e6 * @m.xbuf.xmbfn.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  class-AB bias, N stack: $&current_p, budget $&budget"
    let budget = 18 * scale
    let current_p = 1e6 * @m.xbuf.xmbfp.msky130_fd_pr__nfet_01v8[id]
    echo "  class-AB bias, P stack: $&current_p, budget $&budget"
    let budget = 12 * scale
    let current_p = 1e6 * @m.xbuf.xmbfr.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  class-AB P-stack sink reference: $&current_p, budget $&budget"
    let budget = 12 * scale
    let current_p = 1e6 * @m.xbuf.xmbn.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  NMOS reference: $&current_p, budget $&budget"
    let budget = 12 * scale
    let current_p = 1e6 * @m.xbuf.xmbs.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  fold sink reference: $&current_p, budget $&budget"
    let budget = 11 * scale
    let current_p = 1e6 * @m.xbuf.xmbnc.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  NMOS cascode gate: $&current_p, budget $&budget"
    let budget = 12 * scale
    let current_p = 1e6 * @m.xbuf.xmpcd.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  PMOS cascode gate: $&current_p, budget $&budget"
    let budget = 23 * scale
    let current_p = 1e6 * @m.xbuf.xmct.msky130_fd_pr__nfet_01v8[id]
    echo "  proportional CMFB tail: $&current_p, budget $&budget"
    let budget = 0.7 * scale
    let current_p = 1e6 * @m.xbuf.xmit.msky130_fd_pr__nfet_01v8[id]
    echo "  integral CMFB tail: $&current_p, budget $&budget"
    let budget = 20 * scale
    let current_p = 1e6 * @m.xbuf.xmcin.msky130_fd_pr__nfet_01v8[id]
    echo "  integrator reference: $&current_p, budget $&budget"
    let current_p = 1e6 * @m.xbuf.xmstp.msky130_fd_pr__pfet_01v8_lvt[id]
    let current_m = 1e6 * @m.xbuf.xmstm.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  tail steering leak: $&current_p, $&current_m, none budgeted"
    let budget = 25 * scale
    let current_p = 1e6 * @m.xbuf.xmbsu.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  boost source supply: $&current_p, budget $&budget"
    let budget = 1.5 * scale
    let current_p = 1e6 * @m.xbuf.xmbrf.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  boost replica: $&current_p, budget $&budget"
    let budget = 0.3 * scale
    let current_p = 1e6 * @m.xbuf.xmbsp.msky130_fd_pr__pfet_01v8_lvt[id]
    let current_m = 1e6 * @m.xbuf.xmbsm.msky130_fd_pr__pfet_01v8_lvt[id]
    echo "  boost devices, idle: $&current_p, $&current_m, budget $&budget, under the 2.5 uA NMOS bleeds"
    let current_p = 1e6 * @m.xbuf.xmpsp.msky130_fd_pr__pfet_01v8_lvt[id]
    let current_m = 1e6 * @m.xbuf.xmplm.msky130_fd_pr__nfet_01v8[id]
    echo "  boost push and pull on the P side, idle: $&current_p, $&current_m, none budgeted"
    let trim_p = 1e6 * (@m.xbuf.xmsinkp.msky130_fd_pr__nfet_01v8[id] - @m.xbuf.xminp.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xbuf.xmstp.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xbuf.xmncp.msky130_fd_pr__nfet_01v8_lvt[id])
    echo "  trim into TRIMP (sink less input device, steering and cascode) $&trim_p uA, budget 7.5 uA"
    let quiescent_ma = -1e3 * i(vbuf)
  end
  destroy all
end

* report the figures
let worst_common_abs = abs(worst_common_mv)
echo "smallest source margin at $worst_source"
echo "smallest cascode margin at $worst_cascode_name"
echo "cmfb_headroom_v = $&worst_headroom"
echo "source_margin_v = $&worst_margin"
echo "cascode_margin_v = $&worst_cascode"
echo "common_mode_error_mv = $&worst_common_abs"
echo "quiescent_ma = $&quiescent_ma"

* print the span that the post judges
let span = $vd_code1023 - ($vd_code0)
let ideal = 4 / 3 * 1023 / 1024 * $supply
let span_error_pct = 100 * (span / ideal - 1)
echo "span_error_pct = $&span_error_pct"
echo "span_v = $&span"
.endc
.end
