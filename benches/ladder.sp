* Ladder array testbench
.include ../circuits/ladder_array.spice
.csparam vddc = {vdd}

* supplies and references
Vdda vdda 0 {vdd}
Vrefh vrefh 0 {vdd}
Vrefl vrefl 0 0
Vssa vssa 0 0

* amplifier virtual grounds and outputs
Vinp inp 0 {5*vdd/14}
Vinm inm 0 {5*vdd/14}
Voutp outp 0 {vdd/2}
Voutm outm 0 {vdd/2}

* code inputs through 50 Ohm
Vd6 d6s 0 0
Vd5 d5s 0 0
Vd4 d4s 0 0
Vd3 d3s 0 0
Vd2 d2s 0 0
Vd1 d1s 0 0
Vd0 d0s 0 0
Vdn6 dn6s 0 {vdd}
Vdn5 dn5s 0 {vdd}
Vdn4 dn4s 0 {vdd}
Vdn3 dn3s 0 {vdd}
Vdn2 dn2s 0 {vdd}
Vdn1 dn1s 0 {vdd}
Vdn0 dn0s 0 {vdd}
Vu6 u6s 0 0
Vu5 u5s 0 0
Vu4 u4s 0 0
Vu3 u3s 0 0
Vu2 u2s 0 0
Vu1 u1s 0 0
Vu0 u0s 0 0
Vun6 un6s 0 {vdd}
Vun5 un5s 0 {vdd}
Vun4 un4s 0 {vdd}
Vun3 un3s 0 {vdd}
Vun2 un2s 0 {vdd}
Vun1 un1s 0 {vdd}
Vun0 un0s 0 {vdd}
Rd6 d6s d6 50
Rd5 d5s d5 50
Rd4 d4s d4 50
Rd3 d3s d3 50
Rd2 d2s d2 50
Rd1 d1s d1 50
Rd0 d0s d0 50
Rdn6 dn6s dn6 50
Rdn5 dn5s dn5 50
Rdn4 dn4s dn4 50
Rdn3 dn3s dn3 50
Rdn2 dn2s dn2 50
Rdn1 dn1s dn1 50
Rdn0 dn0s dn0 50
Ru6 u6s u6 50
Ru5 u5s u5 50
Ru4 u4s u4 50
Ru3 u3s u3 50
Ru2 u2s u2 50
Ru1 u1s u1 50
Ru0 u0s u0 50
Run6 un6s un6 50
Run5 un5s un5 50
Run4 un4s un4 50
Run3 un3s un3 50
Run2 un2s un2 50
Run1 un1s un1 50
Run0 un0s un0 50

Xdut d6 d5 d4 d3 d2 d1 d0 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ u6 u5 u4 u3 u2 u1 u0 un6 un5 un4 un3 un2 un1 un0
+ vrefh vrefl inp inm outp outm vssa ladder_array

.control
let vdd = vddc
let codes = 1024
let ip = 0*vector(codes)
let im = 0*vector(codes)
let iref = 0*vector(codes)
let probe = vector(20)

* Solve the codes that the rows need
* A sweep of all 1024 codes on the schematic drew its largest reference current at code 42
* and at its complement 981 at tt, ss and ff (405.5 uA at tt), so those two stand for the
* worst code. At tt every code whose binary part is 42 or 85 comes within 1 nA of them, because
* both ladders together draw the same current at every unary count.
foreach code 0 63 64 127 128 191 192 255 256 319 320 383 384 447 448 511 512 575 576 639 640 703 704 767 768 831 832 895 896 959 960 1023 42 981
  foreach bit 6 5 4 3 2 1 0
    let level = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let vhigh = level*vdd
    let vlow = (1-level)*vdd
    alter vd$bit dc = $&vhigh
    alter vdn$bit dc = $&vlow
  end
  let count = floor($code/128)
  foreach line 6 5 4 3 2 1 0
    let level = count gt $line
    let vhigh = level*vdd
    let vlow = (1-level)*vdd
    alter vu$line dc = $&vhigh
    alter vun$line dc = $&vlow
  end
  op
  let ip[$code] = i(vinp)
  let im[$code] = i(vinm)
  let iref[$code] = -i(vrefh)
  if $code = 64
    let probe[0] = v(vrefh)
    let probe[1] = v(vrefl)
    let probe[2] = v(xdut.legp6)
    let probe[3] = v(xdut.legm6)
    let probe[4] = v(xdut.tapp6)
    let probe[5] = v(xdut.tapm6)
    let probe[6] = (v(outm) - v(inp))/(-i(voutm))
    let probe[7] = (v(outp) - v(inm))/(-i(voutp))
  end
  if $code = 128
    let probe[8] = v(xdut.ulegp0)
    let probe[9] = v(xdut.ulegm0)
    let probe[10] = v(inp)
    let probe[11] = v(inm)
  end
  destroy all
  echo "code $code solved"
end
let vrefhi = probe[0]
let vreflo = probe[1]
let rfp = probe[6]
let rfm = probe[7]

* binary driver resistance from leg 6 at code 64
let runit = 0.75*(rfp + rfm)
let vdsp = vrefhi - probe[2]
let vdsn = probe[3] - vreflo
let ron_p_ohm = 2*runit*vdsp/(probe[2] - probe[4])
let ron_n_ohm = 2*runit*vdsn/(probe[5] - probe[3])
let rpair = 2*runit - 0.5*(ron_p_ohm + ron_n_ohm)
let ron_p_ohm = rpair*vdsp/(probe[2] - probe[4])
let ron_n_ohm = rpair*vdsn/(probe[5] - probe[3])
let ron_pct = 100*0.5*(ron_p_ohm + ron_n_ohm)/(2*runit)
echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"
echo "ron_pct = $&ron_pct"

* unary driver resistance from leg 0 at code 128, eight R' in the leg
let rchain = 4*rpair
let vdsp = vrefhi - probe[8]
let vdsn = probe[9] - vreflo
let ron_unary_p_ohm = rchain*vdsp/(probe[8] - probe[10])
let ron_unary_n_ohm = rchain*vdsn/(probe[11] - probe[9])
let ron_unary_pct = 100*0.5*(ron_unary_p_ohm + ron_unary_n_ohm)/(8*runit)
echo "ron_unary_p_ohm = $&ron_unary_p_ohm"
echo "ron_unary_n_ohm = $&ron_unary_n_ohm"
echo "ron_unary_pct = $&ron_unary_pct"

* transfer as the buffer would see it
let vref = vrefhi - vreflo
let vp = rfp*ip
let vm = rfm*im
let vd = vp - vm
let ideal = (4/3)*vref*1023/1024
let span = vd[1023] - vd[0]
let span_p = vp[1023] - vp[0]
let span_m = vm[1023] - vm[0]
let span_error_pct = 100*(span/ideal - 1)
let span_p_error_pct = 100*(2*span_p/ideal - 1)
let span_m_error_pct = 100*(-2*span_m/ideal - 1)
let lsb = span/1023
let carry_lsb = (vd[512] - vd[511])/lsb
echo "span_error_pct = $&span_error_pct"
echo "span_p_error_pct = $&span_p_error_pct"
echo "span_m_error_pct = $&span_m_error_pct"
echo "carry_lsb = $&carry_lsb"

* segment boundaries and binary carries
let segment_step_min_lsb = 1e9
let segment_step_max_lsb = -1e9
let binary_carry_min_lsb = 1e9
let binary_carry_max_lsb = -1e9
foreach segment 0 1 2 3 4 5 6 7
  let upper = 128*$segment + 64
  let step = (vd[upper] - vd[upper - 1])/lsb
  if step < binary_carry_min_lsb
    let binary_carry_min_lsb = step
  end
  if step > binary_carry_max_lsb
    let binary_carry_max_lsb = step
  end
  if $segment > 0
    let upper = 128*$segment
    let step = (vd[upper] - vd[upper - 1])/lsb
    if step < segment_step_min_lsb
      let segment_step_min_lsb = step
    end
    if step > segment_step_max_lsb
      let segment_step_max_lsb = step
    end
  end
end
let binary_carry_lsb = (vd[64] - vd[63])/lsb
echo "segment_step_min_lsb = $&segment_step_min_lsb"
echo "segment_step_max_lsb = $&segment_step_max_lsb"
echo "binary_carry_lsb = $&binary_carry_lsb"
echo "binary_carry_min_lsb = $&binary_carry_min_lsb"
echo "binary_carry_max_lsb = $&binary_carry_max_lsb"

* reference current
let ladder_current_zero_ua = 1e6*iref[0]
let ladder_current_max_ua = 1e6*vecmax(iref)
echo "ladder_current_zero_ua = $&ladder_current_zero_ua"
echo "ladder_current_max_ua = $&ladder_current_max_ua"

* refuse a ladder that misses its span or polarity
if span_p <= 0
  echo "Error: refused, ladder P output falls as the code rises"
end
if span_m >= 0
  echo "Error: refused, ladder M output rises with the code"
end
if abs(span_error_pct) > 2
  echo "Error: refused, differential span is $&span_error_pct % from ideal, limit 2 %"
end
.endc
.end
