* Ladder array reference current testbench
.include ../circuits/ladder_array.spice
.csparam vddc = {vdd}

* supplies and references
Vrefh vrefh 0 {vdd}
Vrefl vrefl 0 0
Vssa vssa 0 0

* amplifier virtual grounds and outputs
Vinp inp 0 {5*vdd/14}
Vinm inm 0 {5*vdd/14}
Voutp outp 0 {vdd/2}
Voutm outm 0 {vdd/2}

* code inputs
Vd9 d9 0 0
Vd8 d8 0 0
Vd7 d7 0 0
Vd6 d6 0 0
Vd5 d5 0 0
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vdn9 dn9 0 {vdd}
Vdn8 dn8 0 {vdd}
Vdn7 dn7 0 {vdd}
Vdn6 dn6 0 {vdd}
Vdn5 dn5 0 {vdd}
Vdn4 dn4 0 {vdd}
Vdn3 dn3 0 {vdd}
Vdn2 dn2 0 {vdd}
Vdn1 dn1 0 {vdd}
Vdn0 dn0 0 {vdd}

Xdut d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ vrefh vrefl inp inm outp outm vssa ladder_array

.control
let vdd = vddc
let worst = 0

* Solve the codes that draw the most, and both ends
foreach code 0 341 682 1023
  echo "code $code"
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let level = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let vhigh = level*vdd
    let vlow = (1-level)*vdd
    alter vd$bit dc = $&vhigh
    alter vdn$bit dc = $&vlow
  end
  op
  let iref = -i(vrefh)
  if iref > worst
    let worst = iref
  end
  destroy all
end

let worst_ua = 1e6*worst
echo "worst_ua = $&worst_ua"
.endc
.end
