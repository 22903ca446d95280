* ascr2r trim current DAC

* Step per 5-bit code, with gm1 the transconductance of one buffer input device:
*   the replica pair sees dV = 2 VDDA/66 and its drains differ by dI = gmr dV,
*   where gmr is the replica's large-signal transconductance at the input device's
*   inversion level (gm1/gmr reads 39.2, 42.5 and 43.3 at ss, tt and ff).
*   dI reaches 8 unit sources, so one unit carries Iu = dI/8, and one step
*   moves two units from TRIMP to TRIMM: 4 Iu = dI/2 of differential current.
*   Vstep = (7/3) (dI/2) / gm1 = (7/3) 2 VDDA / (66 * 2 * 42.5) = 0.83e-3 VDDA.
* gm1 cancels, so the step follows VDDA and the ratio of two like devices at
* one current density, 1.50 mV at 1.8 V.

.subckt trim_dac T5 T4 T3 T2 T1 T0 TRIMP TRIMM IBIAS VDDA VSSA

* Bias the replica tail from IB_TRIM
* l=4 for matching: the tail copy was the largest share of the spread at l=1.
* The buffer's own l=1 tail loses current at ss -40 C, which this tail no longer
* follows, so the step per volt rises 8% there against tt.
XMD1 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD2 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD3 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMD4 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Replica pair
* Two w=40 l=15 in series act as w=40 l=30, the W/L of w=8 l=6 at 25 times its
* area, which brings the pair's offset to about 0.45 mV sigma.
* Body tied to source as in the buffer's own well.
XMRA_1 ma ga tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMRA_2 da ga ma tail sky130_fd_pr__pfet_01v8_lvt w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMRB_1 mb gb tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMRB_2 db gb mb tail sky130_fd_pr__pfet_01v8_lvt w=40 l=15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Drive the replica gates with 2 VDDA/66
* 66 equal segments, GA at 16/66 and GB at 18/66 of VDDA. 47 kOhm each,
* 0.58 uA at 1.8 V.
XRD1 tap1 VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD2 tap2 tap1 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD3 tap3 tap2 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD4 tap4 tap3 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD5 tap5 tap4 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD6 tap6 tap5 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD7 tap7 tap6 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD8 tap8 tap7 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD9 tap9 tap8 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD10 tap10 tap9 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD11 tap11 tap10 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD12 tap12 tap11 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD13 tap13 tap12 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD14 tap14 tap13 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD15 tap15 tap14 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD16 ga tap15 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD17 tap17 ga VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD18 gb tap17 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD19 tap19 gb VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD20 tap20 tap19 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD21 tap21 tap20 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD22 tap22 tap21 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD23 tap23 tap22 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD24 tap24 tap23 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD25 tap25 tap24 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD26 tap26 tap25 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD27 tap27 tap26 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD28 tap28 tap27 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD29 tap29 tap28 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD30 tap30 tap29 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD31 tap31 tap30 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD32 tap32 tap31 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD33 tap33 tap32 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD34 tap34 tap33 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD35 tap35 tap34 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD36 tap36 tap35 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD37 tap37 tap36 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD38 tap38 tap37 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD39 tap39 tap38 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD40 tap40 tap39 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD41 tap41 tap40 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD42 tap42 tap41 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD43 tap43 tap42 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD44 tap44 tap43 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD45 tap45 tap44 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD46 tap46 tap45 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD47 tap47 tap46 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD48 tap48 tap47 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD49 tap49 tap48 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD50 tap50 tap49 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD51 tap51 tap50 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD52 tap52 tap51 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD53 tap53 tap52 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD54 tap54 tap53 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD55 tap55 tap54 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD56 tap56 tap55 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD57 tap57 tap56 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD58 tap58 tap57 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD59 tap59 tap58 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD60 tap60 tap59 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD61 tap61 tap60 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD62 tap62 tap61 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD63 tap63 tap62 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD64 tap64 tap63 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD65 tap65 tap64 VSSA sky130_fd_pr__res_high_po w=0.69 l=100
XRD66 VDDA tap65 VSSA sky130_fd_pr__res_high_po w=0.69 l=100

* Take the drain difference
* XMNA copies the B current into node da, which leaves dI for XMNX. Each unit is
* two w=8 l=16 in series, four times the area of the first cut, because the copy
* of the B current is about twice dI and its mismatch reaches the step doubled.
XMNB1_1 nb1 db VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB1_2 db db nb1 VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB2_1 nb2 db VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB2_2 db db nb2 VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB3_1 nb3 db VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNB3_2 db db nb3 VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNA1_1 na1 db VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNA1_2 da db na1 VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNA2_1 na2 db VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNA2_2 da db na2 VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNA3_1 na3 db VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNA3_2 da db na3 VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNX1_1 nx1 da VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNX1_2 da da nx1 VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNX2_1 nx2 da VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNX2_2 da da nx2 VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Fold dI up to the unit gate
* The cascode XMNC has its gate on the replica tail and holds the drains of XMNY
* near da. l=2 raises its Vgs, so that it keeps 0.1 V above Vdsat at ss -40 C
* under the taller unit diodes.
XMNY1_1 ny1 da VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNY1_2 cas da ny1 VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNY2_1 ny2 da VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNY2_2 cas da ny2 VSSA sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC gate tail cas VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Set the unit gate with 8 diode-connected units
* A unit is two w=0.75 l=20 in series, about 0.075 uA at tt. In strong inversion
* its mismatch falls with the total length alone, so the stack halves it against
* w=0.5 l=16, and the width holds Vdsat near 0.26 V at ss -40 C.
XMR1_1 r1 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR1_2 gate gate r1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR2_1 r2 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR2_2 gate gate r2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR3_1 r3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR3_2 gate gate r3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR4_1 r4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR4_2 gate gate r4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR5_1 r5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR5_2 gate gate r5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR6_1 r6 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR6_2 gate gate r6 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR7_1 r7 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR7_2 gate gate r7 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR8_1 r8 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMR8_2 gate gate r8 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* Steer the unit arrays
* Bit k has 2^k units on node sk, and T0 is the half-weight bit. A high bit sends
* its current to TRIMM, which raises OUTP - OUTM. The switches only pass the
* current, so one small lvt size serves every bit.
* bit 0, 1 unit
XMU0_1_1 u0_1 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU0_1_2 s0 gate u0_1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XSP0 TRIMP T0 s0 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSM0 TRIMM tn0 s0 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 1, 2 units
XMU1_1_1 u1_1 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU1_1_2 s1 gate u1_1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU1_2_1 u1_2 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU1_2_2 s1 gate u1_2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XSP1 TRIMP T1 s1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSM1 TRIMM tn1 s1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 2, 4 units
XMU2_1_1 u2_1 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU2_1_2 s2 gate u2_1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU2_2_1 u2_2 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU2_2_2 s2 gate u2_2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU2_3_1 u2_3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU2_3_2 s2 gate u2_3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU2_4_1 u2_4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU2_4_2 s2 gate u2_4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XSP2 TRIMP T2 s2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSM2 TRIMM tn2 s2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 3, 8 units
XMU3_1_1 u3_1 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_1_2 s3 gate u3_1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_2_1 u3_2 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_2_2 s3 gate u3_2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_3_1 u3_3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_3_2 s3 gate u3_3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_4_1 u3_4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_4_2 s3 gate u3_4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_5_1 u3_5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_5_2 s3 gate u3_5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_6_1 u3_6 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_6_2 s3 gate u3_6 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_7_1 u3_7 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_7_2 s3 gate u3_7 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_8_1 u3_8 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU3_8_2 s3 gate u3_8 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XSP3 TRIMP T3 s3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSM3 TRIMM tn3 s3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 4, 16 units
XMU4_1_1 u4_1 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_1_2 s4 gate u4_1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_2_1 u4_2 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_2_2 s4 gate u4_2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_3_1 u4_3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_3_2 s4 gate u4_3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_4_1 u4_4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_4_2 s4 gate u4_4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_5_1 u4_5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_5_2 s4 gate u4_5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_6_1 u4_6 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_6_2 s4 gate u4_6 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_7_1 u4_7 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_7_2 s4 gate u4_7 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_8_1 u4_8 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_8_2 s4 gate u4_8 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_9_1 u4_9 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_9_2 s4 gate u4_9 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_10_1 u4_10 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_10_2 s4 gate u4_10 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_11_1 u4_11 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_11_2 s4 gate u4_11 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_12_1 u4_12 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_12_2 s4 gate u4_12 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_13_1 u4_13 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_13_2 s4 gate u4_13 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_14_1 u4_14 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_14_2 s4 gate u4_14 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_15_1 u4_15 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_15_2 s4 gate u4_15 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_16_1 u4_16 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU4_16_2 s4 gate u4_16 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XSP4 TRIMP T4 s4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSM4 TRIMM tn4 s4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 5, 32 units
XMU5_1_1 u5_1 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_1_2 s5 gate u5_1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_2_1 u5_2 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_2_2 s5 gate u5_2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_3_1 u5_3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_3_2 s5 gate u5_3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_4_1 u5_4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_4_2 s5 gate u5_4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_5_1 u5_5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_5_2 s5 gate u5_5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_6_1 u5_6 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_6_2 s5 gate u5_6 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_7_1 u5_7 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_7_2 s5 gate u5_7 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_8_1 u5_8 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_8_2 s5 gate u5_8 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_9_1 u5_9 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_9_2 s5 gate u5_9 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_10_1 u5_10 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_10_2 s5 gate u5_10 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_11_1 u5_11 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_11_2 s5 gate u5_11 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_12_1 u5_12 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_12_2 s5 gate u5_12 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_13_1 u5_13 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_13_2 s5 gate u5_13 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_14_1 u5_14 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_14_2 s5 gate u5_14 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_15_1 u5_15 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_15_2 s5 gate u5_15 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_16_1 u5_16 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_16_2 s5 gate u5_16 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_17_1 u5_17 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_17_2 s5 gate u5_17 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_18_1 u5_18 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_18_2 s5 gate u5_18 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_19_1 u5_19 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_19_2 s5 gate u5_19 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_20_1 u5_20 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_20_2 s5 gate u5_20 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_21_1 u5_21 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_21_2 s5 gate u5_21 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_22_1 u5_22 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_22_2 s5 gate u5_22 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_23_1 u5_23 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_23_2 s5 gate u5_23 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_24_1 u5_24 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_24_2 s5 gate u5_24 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_25_1 u5_25 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_25_2 s5 gate u5_25 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_26_1 u5_26 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_26_2 s5 gate u5_26 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_27_1 u5_27 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_27_2 s5 gate u5_27 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_28_1 u5_28 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_28_2 s5 gate u5_28 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_29_1 u5_29 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_29_2 s5 gate u5_29 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_30_1 u5_30 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_30_2 s5 gate u5_30 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_31_1 u5_31 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_31_2 s5 gate u5_31 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_32_1 u5_32 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMU5_32_2 s5 gate u5_32 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XSP5 TRIMP T5 s5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSM5 TRIMM tn5 s5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Invert the code for the TRIMM switches
XIP0 tn0 T0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN0 tn0 T0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 tn1 T1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1 tn1 T1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 tn2 T2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2 tn2 T2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 tn3 T3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN3 tn3 T3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 tn4 T4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN4 tn4 T4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP5 tn5 T5 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN5 tn5 T5 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
* routes to the buffer's fold nodes
C1 TRIMP VSSA 20f
C2 TRIMM VSSA 20f
* unit gate line and replica gates
C3 gate VSSA 30f
C4 ga VSSA 5f
C5 gb VSSA 5f

.ends trim_dac
