* ascr2r analog top in its application

.include ../circuits/ascr2r_analog.spice

.param trim=32
.param t5={floor(trim/32)-2*floor(trim/64)} t4={floor(trim/16)-2*floor(trim/32)}
.param t3={floor(trim/8)-2*floor(trim/16)} t2={floor(trim/4)-2*floor(trim/8)}
.param t1={floor(trim/2)-2*floor(trim/4)} t0={trim-2*floor(trim/2)}

* supplies
Vdda vdda 0 {vdd}
Vrefh vrefh 0 {vdd}
Vddd vddd 0 {vdd}
Vcm vcm 0 {vdd/2}

* outputs loaded as in the application
Rloadp outp vcm 20k
Cloadp outp vcm 5p
Rloadm outm vcm 20k
Cloadm outm vcm 5p

* trim code and comparator controls through 50 Ohm
Vt5 t5s 0 {vdd*t5}
Vt4 t4s 0 {vdd*t4}
Vt3 t3s 0 {vdd*t3}
Vt2 t2s 0 {vdd*t2}
Vt1 t1s 0 {vdd*t1}
Vt0 t0s 0 {vdd*t0}
Rt5 t5s tr5 50
Rt4 t4s tr4 50
Rt3 t3s tr3 50
Rt2 t2s tr2 50
Rt1 t1s tr1 50
Rt0 t0s tr0 50
Vswap swap 0 0
Vconnect connect 0 0
Vcompclk compclk 0 0

* comparator output into a logic input
Xcompin comp 0 0 vddd vddd comp_in sky130_fd_sc_hd__buf_2
Ccompin comp_in 0 2f

* analog top
Xdut d6 d5 d4 d3 d2 d1 d0 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ u6 u5 u4 u3 u2 u1 u0 un6 un5 un4 un3 un2 un1 un0
+ tr5 tr4 tr3 tr2 tr1 tr0 swap connect compclk comp outp outm
+ vdda 0 vrefh 0 vddd 0 ascr2r_analog
