* ascr2r trim current DAC

* Step per 5-bit code, with gm1 the transconductance of one buffer input device:
*   the replica pair sees dV = VDDA/33 and its drains differ by dI = gmr dV,
*   where gmr is the replica's transconductance at the input device's
*   inversion level (gm1/gmr about 42, twice the 21.0 read for a pair at 1/20 of the current).
*   dI/2 reaches 4 unit sources, so one unit carries Ih = dI/8, and one step
*   moves two units from TRIMP to TRIMM: 4 Ih = dI/2 of differential current.
*   Vstep = (7/3) (dI/2) / gm1 = (7/3) VDDA / (33 * 2 * 42) = 0.84e-3 VDDA.
* gm1 cancels, so the step follows VDDA and the ratio of two like devices at
* one current density, 1.52 mV at 1.8 V less 1% of compression in the pair.

.subckt trim_dac T5 T4 T3 T2 T1 T0 TRIMP TRIMM IBIAS VDDA VSSA

* Bias the replica tail from IB_TRIM
* Four w=5 quarters, so the tail below is exactly one of them: 2.5 uA at tt, and
* each replica device carries 1/40 of a buffer input device's current.
XMD1 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD4 IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Replica pair
* w=8 l=6 runs at the inversion level of the buffer's w=80 l=1.5 device (I/(W/L)
* 0.94 against 0.98 uA). Its area, 16 times that of w=2 l=1.5, keeps the pair's
* offset near 2.2 mV sigma against the 55 mV drive.
* Body tied to source as in the buffer's own well.
XMRA da ga tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRB db gb tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Drive the replica gates with VDDA/33
* 33 equal segments, GA at 8/33 and GB at 9/33 of VDDA, so dV tracks VDDA
* by ratio alone. 95 kOhm each, 0.57 uA at 1.8 V. Beyond 60 mV the pair's
* compression starts to differ between ss -40 C and ff 105 C.
XRD1 tap1 VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD2 tap2 tap1 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD3 tap3 tap2 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD4 tap4 tap3 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD5 tap5 tap4 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD6 tap6 tap5 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD7 tap7 tap6 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD8 ga tap7 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD9 gb ga VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD10 tap10 gb VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD11 tap11 tap10 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD12 tap12 tap11 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD13 tap13 tap12 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD14 tap14 tap13 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD15 tap15 tap14 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD16 tap16 tap15 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD17 tap17 tap16 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD18 tap18 tap17 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD19 tap19 tap18 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD20 tap20 tap19 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD21 tap21 tap20 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD22 tap22 tap21 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD23 tap23 tap22 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD24 tap24 tap23 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD25 tap25 tap24 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD26 tap26 tap25 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD27 tap27 tap26 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD28 tap28 tap27 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD29 tap29 tap28 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD30 tap30 tap29 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD31 tap31 tap30 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD32 tap32 tap31 VSSA sky130_fd_pr__res_high_po w=0.69 l=200
XRD33 VDDA tap32 VSSA sky130_fd_pr__res_high_po w=0.69 l=200

* Take the drain difference
* XMNA copies the B current into node da, which leaves dI for XMNX. XMNX is
* two units against three in XMNB, so da and db sit within 45 mV and XMNA
* copies at nearly the diode's own Vds, within 0.5% of dI. Units of w=4 l=16
* keep the channel-length modulation of every copy in this chain low. The copy
* of the B current is about twice dI, so its mismatch reaches the step doubled.
XMNB1 db db VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB2 db db VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB3 db db VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA1 da db VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA2 da db VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA3 da db VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNX1 da da VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNX2 da da VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Fold dI/2 up to the unit gate
* The cascode XMNC has its gate on the replica tail, which holds XMNY's drain
* 0.2 to 0.25 V below da at every corner. Without it that drain sat up to 0.7 V
* above da and raised the ff step by about 1% against ss. XMNC is short, so its
* Vgs stays low and leaves it 0.23 V of Vds at ss.
XMNY cas da VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC gate tail cas VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Set the unit gate with 4 diode-connected units
* Unit pfet_01v8_lvt w=0.5 l=16 carries about 0.08 uA at tt in strong inversion
* (Vdsat 0.21 V at ss -40 C), so its mismatch stays near 3% at 8 um2.
XMR1 gate gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 gate gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 gate gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 gate gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Steer the unit arrays
* Bit k has 2^k units on node sk, and T0 is the half-weight bit. A high bit sends
* its current to TRIMM, which raises OUTP - OUTM. The switches only pass the
* current, so one small lvt size serves every bit, and with their gates at
* 0 or VDDA the sources sit below 1 V at ss with the fold nodes at 0.2 V,
* which leaves the units at least 0.6 V of Vds.
* bit 0, 1 unit
XMU0_1 s0 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP0 TRIMP T0 s0 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSM0 TRIMM tn0 s0 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 1, 2 units
XMU1_1 s1 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1_2 s1 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP1 TRIMP T1 s1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSM1 TRIMM tn1 s1 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 2, 4 units
XMU2_1 s2 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_2 s2 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_3 s2 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_4 s2 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP2 TRIMP T2 s2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSM2 TRIMM tn2 s2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 3, 8 units
XMU3_1 s3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_2 s3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_3 s3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_4 s3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_5 s3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_6 s3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_7 s3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_8 s3 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP3 TRIMP T3 s3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSM3 TRIMM tn3 s3 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 4, 16 units
XMU4_1 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_2 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_3 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_4 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_5 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_6 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_7 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_8 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_9 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_10 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_11 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_12 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_13 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_14 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_15 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_16 s4 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP4 TRIMP T4 s4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSM4 TRIMM tn4 s4 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 5, 32 units
XMU5_1 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_2 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_3 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_4 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_5 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_6 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_7 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_8 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_9 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_10 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_11 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_12 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_13 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_14 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_15 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_16 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_17 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_18 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_19 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_20 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_21 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_22 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_23 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_24 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_25 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_26 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_27 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_28 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_29 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_30 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_31 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU5_32 s5 gate VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP5 TRIMP T5 s5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSM5 TRIMM tn5 s5 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Invert the code for the TRIMM switches
* Minimum size, each drives one switch gate.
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
C3 gate VSSA 20f
C4 ga VSSA 5f
C5 gb VSSA 5f

.ends trim_dac
