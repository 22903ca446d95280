* ascr2r static code inputs

.param code=512
.param c9={floor(code/512)-2*floor(code/1024)} c8={floor(code/256)-2*floor(code/512)}
.param c7={floor(code/128)-2*floor(code/256)} c6={floor(code/64)-2*floor(code/128)}
.param c5={floor(code/32)-2*floor(code/64)} c4={floor(code/16)-2*floor(code/32)}
.param c3={floor(code/8)-2*floor(code/16)} c2={floor(code/4)-2*floor(code/8)}
.param c1={floor(code/2)-2*floor(code/4)} c0={code-2*floor(code/2)}

* code and its complement through 50 Ohm
Vd9 d9s 0 {vdd*c9}
Vd8 d8s 0 {vdd*c8}
Vd7 d7s 0 {vdd*c7}
Vd6 d6s 0 {vdd*c6}
Vd5 d5s 0 {vdd*c5}
Vd4 d4s 0 {vdd*c4}
Vd3 d3s 0 {vdd*c3}
Vd2 d2s 0 {vdd*c2}
Vd1 d1s 0 {vdd*c1}
Vd0 d0s 0 {vdd*c0}
Vn9 n9s 0 {vdd*(1-c9)}
Vn8 n8s 0 {vdd*(1-c8)}
Vn7 n7s 0 {vdd*(1-c7)}
Vn6 n6s 0 {vdd*(1-c6)}
Vn5 n5s 0 {vdd*(1-c5)}
Vn4 n4s 0 {vdd*(1-c4)}
Vn3 n3s 0 {vdd*(1-c3)}
Vn2 n2s 0 {vdd*(1-c2)}
Vn1 n1s 0 {vdd*(1-c1)}
Vn0 n0s 0 {vdd*(1-c0)}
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
Rn9 n9s dn9 50
Rn8 n8s dn8 50
Rn7 n7s dn7 50
Rn6 n6s dn6 50
Rn5 n5s dn5 50
Rn4 n4s dn4 50
Rn3 n3s dn3 50
Rn2 n2s dn2 50
Rn1 n1s dn1 50
Rn0 n0s dn0 50

