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
Vd9 d9s 0 0
Vd8 d8s 0 0
Vd7 d7s 0 0
Vd6 d6s 0 0
Vd5 d5s 0 0
Vd4 d4s 0 0
Vd3 d3s 0 0
Vd2 d2s 0 0
Vd1 d1s 0 0
Vd0 d0s 0 0
Vdn9 dn9s 0 {vdd}
Vdn8 dn8s 0 {vdd}
Vdn7 dn7s 0 {vdd}
Vdn6 dn6s 0 {vdd}
Vdn5 dn5s 0 {vdd}
Vdn4 dn4s 0 {vdd}
Vdn3 dn3s 0 {vdd}
Vdn2 dn2s 0 {vdd}
Vdn1 dn1s 0 {vdd}
Vdn0 dn0s 0 {vdd}
Rd9 d9s d9 50
Rd8 d8s d8 50
Rd7 d7s d7 50
Rd6 d6s d6 50
Rd5 d5s d5 50
Rd4 d4s d4 50
Rd3 d3s d3 50
Rd2 d2s d2 50
Rd1 d1s d1 50
Rd0 d0s d0 50
Rdn9 dn9s dn9 50
Rdn8 dn8s dn8 50
Rdn7 dn7s dn7 50
Rdn6 dn6s dn6 50
Rdn5 dn5s dn5 50
Rdn4 dn4s dn4 50
Rdn3 dn3s dn3 50
Rdn2 dn2s dn2 50
Rdn1 dn1s dn1 50
Rdn0 dn0s dn0 50

Xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ vrefh vrefl inp inm outp outm vssa ladder_array

.control
let vdd = vddc
let codes = 1024
let ip = 0*vector(codes)
let im = 0*vector(codes)
let iref = 0*vector(codes)
let probe = vector(10)

* Solve the codes that the rows need
* The full sweep of all 1024 codes on the schematic drew its largest reference current at
* code 341 or 682 at every corner, so those two stand for the worst code. The extracted
* array takes about 0.3 s an operating point, too long for a full sweep at every corner.
foreach code 0 341 511 512 682 1023
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let vhigh = level*vdd
    let vlow = (1-level)*vdd
    alter vd$bit dc = $&vhigh
    alter vdn$bit dc = $&vlow
  end
  op
  let ip[$code] = i(vinp)
  let im[$code] = i(vinm)
  let iref[$code] = -i(vrefh)
  if $code = 512
    let probe[0] = v(vrefh)
    let probe[1] = v(vrefl)
    let probe[2] = v(xdut.legp9)
    let probe[3] = v(xdut.legm9)
    let probe[4] = v(inp)
    let probe[5] = v(inm)
    let probe[6] = (v(outm) - v(inp))/(-i(voutm))
    let probe[7] = (v(outp) - v(inm))/(-i(voutp))
  end
  destroy all
  echo "code $code solved"
end
let vrefhi = probe[0]
let vreflo = probe[1]
let legp = probe[2]
let legm = probe[3]
let sump = probe[4]
let summ = probe[5]
let rfp = probe[6]
let rfm = probe[7]

* unit and leg resistance from the feedback resistors
let runit = 0.75*(rfp + rfm)
let vdsp = vrefhi - legp
let vdsn = legm - vreflo
let ron_p_ohm = 2*runit*vdsp/(legp - sump)
let ron_n_ohm = 2*runit*vdsn/(summ - legm)
let rpair = 2*runit - 0.5*(ron_p_ohm + ron_n_ohm)
let ron_p_ohm = rpair*vdsp/(legp - sump)
let ron_n_ohm = rpair*vdsn/(summ - legm)
let ron_pct = 100*0.5*(ron_p_ohm + ron_n_ohm)/(2*runit)
echo "ron_p_ohm = $&ron_p_ohm"
echo "ron_n_ohm = $&ron_n_ohm"
echo "ron_pct = $&ron_pct"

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

* reference current
let worst = iref[341]
if iref[682] > worst
  let worst = iref[682]
end
let ladder_current_ua = 1e6*worst
let ladder_current_zero_ua = 1e6*iref[0]
let ladder_current_max_ua = 1e6*vecmax(iref)
echo "ladder_current_ua = $&ladder_current_ua"
echo "ladder_current_zero_ua = $&ladder_current_zero_ua"
echo "ladder_current_max_ua = $&ladder_current_max_ua"

* refuse a ladder that misses its span or polarity
if span_p <= 0
  echo "Error: ladder P output falls as the code rises"
end
if span_m >= 0
  echo "Error: ladder M output rises with the code"
end
if abs(span_error_pct) > 2
  echo "Error: differential span is $&span_error_pct % from ideal, limit 2 %"
end
.endc
.end
