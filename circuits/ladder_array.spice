* Segmented R-2R ladder array

* Unit resistor R: res_high_po w=3.5 l=106.56 (373 um2). The array holds 178 units
* (two ladders of 85, Rf and Rs), which must fit 0.15 mm2 with the drivers, the channel
* and the dummy ring, so the first release's 1004 um2 unit is too large. A unit sigma of
* 2.06%/sqrt(373) = 0.107%, plus 0.03% from the contact heads, lies inside the 300 to
* 450 um2 range that meets every matching budget of the segmented ladder. At w=3.5,
* which has no width-specific model, Magic extracts the generic model of the schematic.
* At tt 27 C the head is 345.8/(3.499+0.156) = 94.6 Ohm and the body
* 325*(106.56+0.247)/3.499*0.99847 = 9905.5 Ohm (tc1 from 30 C), so R = 10000.1 Ohm.
*
* Leg unit R' = R - Ron/2, with Ron = 19.8 Ohm, the mean of the P and N binary drivers
* carrying the leg current (benches/ladder.sp). The body costs 92.74 Ohm/um, so l drops
* by 0.107 um, 0.105 on the 5 nm grid: R' = 9990.3 Ohm at l=106.455 (373 um2). A binary
* leg is 2R' + Ron = 20000.4 Ohm against 2R = 20000.1 Ohm.
*
* Unary leg: eight R' units and a quarter-size driver, one 48.75 um finger of the binary
* PMOS and an nfet_01v8_lvt w=9 (a quarter of w=36, in the same kit bin). Its Ron is
* 4 Ron = 79 Ohm, so 8R' + 4 Ron = 8R with the same R' as the binary legs, and one unit
* cell serves every leg. The quarter gate load also suits the quarter predriver.
*
* The binary section (bits 0 to 6) has Thevenin resistance R at tapp6, and the series
* 7R makes it an eighth branch of 8R beside the seven unary legs. The summing node
* therefore sees R, and the open-circuit voltage is VREFH (128 M + L)/1024 for M unary
* legs high and binary code L.
*
* Unary placement, in leg pitches from the array's centre (positive towards ladder M's
* binary section). A linear gradient cancels in pairs along each ladder's thermometer,
* and the legs that switch on the same code edge (U[j] in ladder P, UN[j] in ladder M)
* sit at mirror images, so the gradient leaves only a constant in OUTP - OUTM.
*
*   | j | ladder P leg (gate UN[j]) | ladder M leg (gate U[j]) |
*   |---|---------------------------|--------------------------|
*   | 0 | +0.5                      | -0.5                     |
*   | 1 | -1.5                      | +1.5                     |
*   | 2 | +2.5                      | -2.5                     |
*   | 3 | -3.5                      | +3.5                     |
*   | 4 | +4.5                      | -4.5                     |
*   | 5 | -5.5                      | +5.5                     |
*   | 6 | +6.5                      | -6.5                     |

.subckt ladder_array D6 D5 D4 D3 D2 D1 D0 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ U6 U5 U4 U3 U2 U1 U0 UN6 UN5 UN4 UN3 UN2 UN1 UN0
+ VREFH VREFL INP INM OUTP OUTM VSSA

* Binary drivers: pfet_01v8 at l=0.18, 19.7 Ohm. Its Ron rises at ss -40 C and falls
* at ff 105 C against the leg, opposite to the lvt NMOS, so the weighted drift of the
* carries nearly cancels. At l=0.15 the off PMOS leaks about 14 uA at ff 105 C, 100 times
* more than at l=0.18. nfet_01v8_lvt w=36 gives 19.9 Ohm. Both are drawn as few tall
* fingers (4 of 48.75 um, one of 36 um) to keep the extracted netlist small. Poly bars
* above and below the devices, both contacted to the gate input, feed every finger from
* both ends, so its poly RC stays under 0.2 ns.

* Build ladder P, legs high for CODE[i] = 1 and U[j] = 1
* Drive unary leg 0
XMPPU0 ulegp0 UN0 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNPU0 ulegp0 UN0 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRPU0A ulegp0 up0_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU0B up0_1 up0_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU0C up0_2 up0_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU0D up0_3 up0_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU0E up0_4 up0_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU0F up0_5 up0_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU0G up0_6 up0_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU0H up0_7 INP VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Drive unary leg 1
XMPPU1 ulegp1 UN1 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNPU1 ulegp1 UN1 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRPU1A ulegp1 up1_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU1B up1_1 up1_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU1C up1_2 up1_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU1D up1_3 up1_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU1E up1_4 up1_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU1F up1_5 up1_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU1G up1_6 up1_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU1H up1_7 INP VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Drive unary leg 2
XMPPU2 ulegp2 UN2 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNPU2 ulegp2 UN2 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRPU2A ulegp2 up2_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU2B up2_1 up2_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU2C up2_2 up2_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU2D up2_3 up2_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU2E up2_4 up2_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU2F up2_5 up2_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU2G up2_6 up2_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU2H up2_7 INP VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Drive unary leg 3
XMPPU3 ulegp3 UN3 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNPU3 ulegp3 UN3 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRPU3A ulegp3 up3_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU3B up3_1 up3_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU3C up3_2 up3_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU3D up3_3 up3_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU3E up3_4 up3_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU3F up3_5 up3_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU3G up3_6 up3_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU3H up3_7 INP VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Drive unary leg 4
XMPPU4 ulegp4 UN4 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNPU4 ulegp4 UN4 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRPU4A ulegp4 up4_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU4B up4_1 up4_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU4C up4_2 up4_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU4D up4_3 up4_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU4E up4_4 up4_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU4F up4_5 up4_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU4G up4_6 up4_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU4H up4_7 INP VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Drive unary leg 5
XMPPU5 ulegp5 UN5 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNPU5 ulegp5 UN5 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRPU5A ulegp5 up5_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU5B up5_1 up5_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU5C up5_2 up5_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU5D up5_3 up5_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU5E up5_4 up5_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU5F up5_5 up5_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU5G up5_6 up5_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU5H up5_7 INP VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Drive unary leg 6
XMPPU6 ulegp6 UN6 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNPU6 ulegp6 UN6 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRPU6A ulegp6 up6_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU6B up6_1 up6_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU6C up6_2 up6_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU6D up6_3 up6_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU6E up6_4 up6_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU6F up6_5 up6_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU6G up6_6 up6_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPU6H up6_7 INP VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Join the binary section through the series 7R
XRPS1 tapp6 sp1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRPS2 sp1 sp2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRPS3 sp2 sp3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRPS4 sp3 sp4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRPS5 sp4 sp5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRPS6 sp5 sp6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRPS7 sp6 INP VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 6
XMPP6 legp6 DN6 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP6 legp6 DN6 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP6A legp6 midp6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP6B midp6 tapp6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP6S tapp6 tapp5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 5
XMPP5 legp5 DN5 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP5 legp5 DN5 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP5A legp5 midp5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP5B midp5 tapp5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP5S tapp5 tapp4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 4
XMPP4 legp4 DN4 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP4 legp4 DN4 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP4A legp4 midp4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP4B midp4 tapp4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP4S tapp4 tapp3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 3
XMPP3 legp3 DN3 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP3 legp3 DN3 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP3A legp3 midp3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP3B midp3 tapp3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP3S tapp3 tapp2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 2
XMPP2 legp2 DN2 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP2 legp2 DN2 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP2A legp2 midp2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP2B midp2 tapp2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP2S tapp2 tapp1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 1
XMPP1 legp1 DN1 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP1 legp1 DN1 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP1A legp1 midp1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP1B midp1 tapp1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP1S tapp1 tapp0 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 0
XMPP0 legp0 DN0 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP0 legp0 DN0 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP0A legp0 midp0 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRP0B midp0 tapp0 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Terminate with a dummy driver held low
XMPPT legpt VREFH VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNPT legpt VREFH VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRPTA legpt midpt VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRPTB midpt tapp0 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455

* Build ladder M, legs high for CODE[i] = 0 and UN[j] = 1
* Drive unary leg 0
XMPMU0 ulegm0 U0 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNMU0 ulegm0 U0 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRMU0A ulegm0 um0_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU0B um0_1 um0_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU0C um0_2 um0_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU0D um0_3 um0_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU0E um0_4 um0_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU0F um0_5 um0_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU0G um0_6 um0_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU0H um0_7 INM VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Drive unary leg 1
XMPMU1 ulegm1 U1 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNMU1 ulegm1 U1 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRMU1A ulegm1 um1_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU1B um1_1 um1_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU1C um1_2 um1_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU1D um1_3 um1_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU1E um1_4 um1_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU1F um1_5 um1_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU1G um1_6 um1_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU1H um1_7 INM VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Drive unary leg 2
XMPMU2 ulegm2 U2 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNMU2 ulegm2 U2 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRMU2A ulegm2 um2_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU2B um2_1 um2_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU2C um2_2 um2_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU2D um2_3 um2_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU2E um2_4 um2_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU2F um2_5 um2_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU2G um2_6 um2_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU2H um2_7 INM VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Drive unary leg 3
XMPMU3 ulegm3 U3 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNMU3 ulegm3 U3 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRMU3A ulegm3 um3_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU3B um3_1 um3_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU3C um3_2 um3_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU3D um3_3 um3_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU3E um3_4 um3_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU3F um3_5 um3_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU3G um3_6 um3_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU3H um3_7 INM VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Drive unary leg 4
XMPMU4 ulegm4 U4 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNMU4 ulegm4 U4 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRMU4A ulegm4 um4_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU4B um4_1 um4_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU4C um4_2 um4_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU4D um4_3 um4_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU4E um4_4 um4_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU4F um4_5 um4_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU4G um4_6 um4_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU4H um4_7 INM VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Drive unary leg 5
XMPMU5 ulegm5 U5 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNMU5 ulegm5 U5 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRMU5A ulegm5 um5_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU5B um5_1 um5_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU5C um5_2 um5_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU5D um5_3 um5_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU5E um5_4 um5_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU5F um5_5 um5_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU5G um5_6 um5_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU5H um5_7 INM VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Drive unary leg 6
XMPMU6 ulegm6 U6 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XMNMU6 ulegm6 U6 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRMU6A ulegm6 um6_1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU6B um6_1 um6_2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU6C um6_2 um6_3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU6D um6_3 um6_4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU6E um6_4 um6_5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU6F um6_5 um6_6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU6G um6_6 um6_7 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMU6H um6_7 INM VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Join the binary section through the series 7R
XRMS1 tapm6 sm1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRMS2 sm1 sm2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRMS3 sm2 sm3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRMS4 sm3 sm4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRMS5 sm4 sm5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRMS6 sm5 sm6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRMS7 sm6 INM VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 6
XMPM6 legm6 D6 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM6 legm6 D6 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM6A legm6 midm6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM6B midm6 tapm6 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM6S tapm6 tapm5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 5
XMPM5 legm5 D5 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM5 legm5 D5 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM5A legm5 midm5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM5B midm5 tapm5 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM5S tapm5 tapm4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 4
XMPM4 legm4 D4 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM4 legm4 D4 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM4A legm4 midm4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM4B midm4 tapm4 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM4S tapm4 tapm3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 3
XMPM3 legm3 D3 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM3 legm3 D3 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM3A legm3 midm3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM3B midm3 tapm3 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM3S tapm3 tapm2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 2
XMPM2 legm2 D2 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM2 legm2 D2 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM2A legm2 midm2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM2B midm2 tapm2 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM2S tapm2 tapm1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 1
XMPM1 legm1 D1 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM1 legm1 D1 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM1A legm1 midm1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM1B midm1 tapm1 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM1S tapm1 tapm0 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
* Drive binary leg 0
XMPM0 legm0 D0 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM0 legm0 D0 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM0A legm0 midm0 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRM0B midm0 tapm0 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
* Terminate with a dummy driver held low
XMPMT legmt VREFH VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNMT legmt VREFH VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRMTA legmt midmt VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455
XRMTB midmt tapm0 VSSA sky130_fd_pr__res_high_po w=3.5 l=106.455

* Feed back OUTM into INP
* Rf = R || 2R = 2R/3. Cf cancels the summing-node pole, Rf Cf = (R || Rs) Csum, so
* Cf = 0.75 Csum. Each unary leg is a chain of eight units whose driver end is at AC
* ground, and it loads the node with about 2.7 unit capacitances. The 7R does the same,
* so the legs give about 23 unit capacitances of 40 fF (0.107 fF/um2), 0.92 pF. With the
* input device's Cgg of 0.494 pF at its operating point and 80 fF of route, Csum is
* 1.49 pF at tt 27 C, which asks for Cf = 1.12 pF.
* The lumped sum undercounts the distributed legs. An AC run of the feedback factor on
* the extracted array (benches/summing_node.sp) left it 0.94 of its DC value at 30 MHz
* with w=12 (1.12 pF), and 0.988 at worst with no lag and a 4.6 deg lead at 30 MHz with
* w=14, so Cf is 14 x 46 um, 1.31 pF.
XRFP1 OUTM INP VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRFP2 OUTM rfp VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRFP3 rfp INP VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XCFP INP OUTM sky130_fd_pr__cap_mim_m3_1 w=14 l=46

* Feed back OUTP into INM
XRFM1 OUTP INM VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRFM2 OUTP rfm VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRFM3 rfm INM VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XCFM INM OUTP sky130_fd_pr__cap_mim_m3_1 w=14 l=46

* Shift the input common mode
XRSP INP VSSA VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56
XRSM INM VSSA VSSA sky130_fd_pr__res_high_po w=3.5 l=106.56

.ends ladder_array
