* ascr2r full-scale settling
.include top_fixture.spice

.param rise=50n fall=450n edge=0.5n stop=850n

* every line steps together through 50 Ohm, so code 0 goes to 1023 and back
Vcode code_source 0 pwl(0 0 {rise} 0 {rise+edge} {vdd} {fall} {vdd} {fall+edge} 0)
Vcomplement complement_source 0 pwl(0 {vdd} {rise} {vdd} {rise+edge} 0 {fall} 0 {fall+edge} {vdd})
Rd6 code_source d6 50
Rd5 code_source d5 50
Rd4 code_source d4 50
Rd3 code_source d3 50
Rd2 code_source d2 50
Rd1 code_source d1 50
Rd0 code_source d0 50
Ru6 code_source u6 50
Ru5 code_source u5 50
Ru4 code_source u4 50
Ru3 code_source u3 50
Ru2 code_source u2 50
Ru1 code_source u1 50
Ru0 code_source u0 50
Rn6 complement_source dn6 50
Rn5 complement_source dn5 50
Rn4 complement_source dn4 50
Rn3 complement_source dn3 50
Rn2 complement_source dn2 50
Rn1 complement_source dn1 50
Rn0 complement_source dn0 50
Run6 complement_source un6 50
Run5 complement_source un5 50
Run4 complement_source un4 50
Run3 complement_source un3 50
Run2 complement_source un2 50
Run1 complement_source un1 50
Run0 complement_source un0 50

* values that the control section reads
.csparam stop={stop} half={vdd/2}

.control
set num_threads=1
save v(outp) v(outm) v(code_source)
tran 0.1n $&stop

* time the input edges at half swing
meas tran edge_up when v(code_source)=$&half rise=1
meas tran edge_down when v(code_source)=$&half fall=1
print edge_up edge_down > settle_edges.txt

set wr_singlescale
set wr_vecnames
wrdata settle_outputs.txt v(outp) v(outm)
.endc
.end
