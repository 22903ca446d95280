* ascr2r blocks wired as in the analog top, for the benches that open it
.include ../circuits/ascr2r_analog.spice
.include top_codes.spice

* supplies
Vdda vdda 0 {vdd}
Vrefh vrefh 0 {vdd}
Vddd vddd 0 {vdd}
Vcm vcm 0 {vdd/2}

* code predrivers and ladders
Xpre d6 d5 d4 d3 d2 d1 d0 dn6 dn5 dn4 dn3 dn2 dn1 dn0 u6 u5 u4 u3 u2 u1 u0 un6 un5 un4 un3 un2 un1 un0
+ db6 db5 db4 db3 db2 db1 db0 dnb6 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0 ub6 ub5 ub4 ub3 ub2 ub1 ub0 unb6 unb5 unb4 unb3 unb2 unb1 unb0 vddd 0 code_predrivers
Xlad db6 db5 db4 db3 db2 db1 db0 dnb6 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0
+ ub6 ub5 ub4 ub3 ub2 ub1 ub0 unb6 unb5 unb4 unb3 unb2 unb1 unb0
+ vrefh 0 inp inm outp outm 0 ladder_array

* trim and reference
Xtrim tr5 tr4 tr3 tr2 tr1 tr0 trimp trimm ib_trim vdda 0 trim_dac
Xbias ib_buf ib_trim ib_cmp vdda 0 bias

* midscale trim at the predrivers' levels
Vtrim_high tr5 0 {vdd}
Vtrim_low4 tr4 0 0
Vtrim_low3 tr3 0 0
Vtrim_low2 tr2 0 0
Vtrim_low1 tr1 0 0
Vtrim_low0 tr0 0 0

* outputs loaded as in the application
Rloadp outp vcm 20k
Cloadp outp vcm 5p
Rloadm outm vcm 20k
Cloadm outm vcm 5p
