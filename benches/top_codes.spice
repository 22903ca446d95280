* ascr2r static code inputs

.param code=512
* binary section CODE[6:0]
.param c6={floor(code/64)-2*floor(code/128)}
.param c5={floor(code/32)-2*floor(code/64)}
.param c4={floor(code/16)-2*floor(code/32)}
.param c3={floor(code/8)-2*floor(code/16)}
.param c2={floor(code/4)-2*floor(code/8)}
.param c1={floor(code/2)-2*floor(code/4)}
.param c0={floor(code/1)-2*floor(code/2)}
* thermometer lines, U[j] high when CODE[9:7] > j
.param u6={floor(code/128) > 6 ? 1 : 0}
.param u5={floor(code/128) > 5 ? 1 : 0}
.param u4={floor(code/128) > 4 ? 1 : 0}
.param u3={floor(code/128) > 3 ? 1 : 0}
.param u2={floor(code/128) > 2 ? 1 : 0}
.param u1={floor(code/128) > 1 ? 1 : 0}
.param u0={floor(code/128) > 0 ? 1 : 0}

* binary code and its complement through 50 Ohm
Vd6 d6s 0 {vdd*c6}
Vd5 d5s 0 {vdd*c5}
Vd4 d4s 0 {vdd*c4}
Vd3 d3s 0 {vdd*c3}
Vd2 d2s 0 {vdd*c2}
Vd1 d1s 0 {vdd*c1}
Vd0 d0s 0 {vdd*c0}
Vn6 n6s 0 {vdd*(1-c6)}
Vn5 n5s 0 {vdd*(1-c5)}
Vn4 n4s 0 {vdd*(1-c4)}
Vn3 n3s 0 {vdd*(1-c3)}
Vn2 n2s 0 {vdd*(1-c2)}
Vn1 n1s 0 {vdd*(1-c1)}
Vn0 n0s 0 {vdd*(1-c0)}
Rd6 d6s d6 50
Rd5 d5s d5 50
Rd4 d4s d4 50
Rd3 d3s d3 50
Rd2 d2s d2 50
Rd1 d1s d1 50
Rd0 d0s d0 50
Rn6 n6s dn6 50
Rn5 n5s dn5 50
Rn4 n4s dn4 50
Rn3 n3s dn3 50
Rn2 n2s dn2 50
Rn1 n1s dn1 50
Rn0 n0s dn0 50

* thermometer lines and their complement through 50 Ohm
Vu6 u6s 0 {vdd*u6}
Vu5 u5s 0 {vdd*u5}
Vu4 u4s 0 {vdd*u4}
Vu3 u3s 0 {vdd*u3}
Vu2 u2s 0 {vdd*u2}
Vu1 u1s 0 {vdd*u1}
Vu0 u0s 0 {vdd*u0}
Vun6 un6s 0 {vdd*(1-u6)}
Vun5 un5s 0 {vdd*(1-u5)}
Vun4 un4s 0 {vdd*(1-u4)}
Vun3 un3s 0 {vdd*(1-u3)}
Vun2 un2s 0 {vdd*(1-u2)}
Vun1 un1s 0 {vdd*(1-u1)}
Vun0 un0s 0 {vdd*(1-u0)}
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
