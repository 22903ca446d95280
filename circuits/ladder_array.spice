* R-2R ladder array

* Unit resistor R: res_high_po w=5.73 l=175.25 (1004 um2). At tt 27 C the head is
* 345.8/(5.729+0.156) = 58.8 Ohm and the body 325*(175.25+0.247)/5.729*0.99847
* = 9940.7 Ohm (tc1 from 30 C), so R = 9999.5 Ohm.
*
* Leg unit R' = R - Ron/2. Ron is the mean of the P and N driver on-resistance
* carrying the leg current (19.75 and 20.02 Ohm at tt 27 C, benches/ladder.sp),
* so Ron/2 = 9.94 Ohm. Only the body shortens, at 325/5.729*0.99847 = 56.64 Ohm/um,
* so l drops by 0.1755 um, 0.175 on the 5 nm grid: R' = 9989.6 Ohm at l=175.075
* (1003 um2). Each 2R leg is 2R' + Ron = 19999.1 Ohm against 2R = 19999.0 Ohm.

.subckt ladder_array D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ VREFH VREFL INP INM OUTP OUTM VSSA

* Build ladder P, legs high for CODE[i] = 1
* Drivers: pfet_01v8 at l=0.18, 19.7 Ohm. Its Ron rises at ss -40 C and falls
* at ff 105 C against the leg, opposite to the lvt NMOS, so the weighted drift
* of the major carry nearly cancels. At l=0.15 the off PMOS leaks about 14 uA
* at ff 105 C, 100 times more than at l=0.18. nfet_01v8_lvt w=36 gives 19.9 Ohm.
* Gate load is about 0.39 pF, which buf_4 drives with a 1.1 ns rise.
* Both are drawn as few tall fingers (4 of 48.75 um, one of 36 um) to keep the
* extracted netlist small. Poly bars above and below the devices, both contacted
* to the gate input, feed every finger from both ends, so its poly RC stays under 0.2 ns.
* Drive leg 9
XMPP9 legp9 DN9 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP9 legp9 DN9 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP9A legp9 midp9 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP9B midp9 INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP9S INP tapp8 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 8
XMPP8 legp8 DN8 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP8 legp8 DN8 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP8A legp8 midp8 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP8B midp8 tapp8 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP8S tapp8 tapp7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 7
XMPP7 legp7 DN7 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP7 legp7 DN7 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP7A legp7 midp7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP7B midp7 tapp7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP7S tapp7 tapp6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 6
XMPP6 legp6 DN6 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP6 legp6 DN6 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP6A legp6 midp6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP6B midp6 tapp6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP6S tapp6 tapp5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 5
XMPP5 legp5 DN5 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP5 legp5 DN5 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP5A legp5 midp5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP5B midp5 tapp5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP5S tapp5 tapp4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 4
XMPP4 legp4 DN4 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP4 legp4 DN4 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP4A legp4 midp4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP4B midp4 tapp4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP4S tapp4 tapp3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 3
XMPP3 legp3 DN3 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP3 legp3 DN3 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP3A legp3 midp3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP3B midp3 tapp3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP3S tapp3 tapp2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 2
XMPP2 legp2 DN2 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP2 legp2 DN2 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP2A legp2 midp2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP2B midp2 tapp2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP2S tapp2 tapp1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 1
XMPP1 legp1 DN1 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP1 legp1 DN1 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP1A legp1 midp1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP1B midp1 tapp1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP1S tapp1 tapp0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 0
XMPP0 legp0 DN0 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP0 legp0 DN0 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP0A legp0 midp0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP0B midp0 tapp0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
* Terminate with a dummy driver held low
XMPPT legpT VREFH VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNPT legpT VREFH VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRPTA legpT midpT VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRPTB midpT tapp0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075

* Build ladder M, legs high for CODE[i] = 0
* Drive leg 9
XMPM9 legm9 D9 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM9 legm9 D9 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM9A legm9 midm9 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM9B midm9 INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM9S INM tapm8 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 8
XMPM8 legm8 D8 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM8 legm8 D8 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM8A legm8 midm8 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM8B midm8 tapm8 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM8S tapm8 tapm7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 7
XMPM7 legm7 D7 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM7 legm7 D7 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM7A legm7 midm7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM7B midm7 tapm7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM7S tapm7 tapm6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 6
XMPM6 legm6 D6 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM6 legm6 D6 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM6A legm6 midm6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM6B midm6 tapm6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM6S tapm6 tapm5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 5
XMPM5 legm5 D5 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM5 legm5 D5 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM5A legm5 midm5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM5B midm5 tapm5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM5S tapm5 tapm4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 4
XMPM4 legm4 D4 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM4 legm4 D4 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM4A legm4 midm4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM4B midm4 tapm4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM4S tapm4 tapm3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 3
XMPM3 legm3 D3 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM3 legm3 D3 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM3A legm3 midm3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM3B midm3 tapm3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM3S tapm3 tapm2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 2
XMPM2 legm2 D2 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM2 legm2 D2 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM2A legm2 midm2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM2B midm2 tapm2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM2S tapm2 tapm1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 1
XMPM1 legm1 D1 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM1 legm1 D1 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM1A legm1 midm1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM1B midm1 tapm1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM1S tapm1 tapm0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
* Drive leg 0
XMPM0 legm0 D0 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM0 legm0 D0 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM0A legm0 midm0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM0B midm0 tapm0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
* Terminate with a dummy driver held low
XMPMT legmT VREFH VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNMT legmT VREFH VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRMTA legmT midmT VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRMTB midmT tapm0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075

* Feed back OUTM into INP
* Rf = R || 2R = 2R/3. Cf cancels the summing-node pole, Rf Cf = (R || Rs) Csum,
* so Cf = 0.75 Csum. Csum is 0.81 pF at tt 27 C: the input device's Cgg 0.494 pF
* at its operating point, five resistor ends of 54 fF and the 50 fF route.
* Cf = 0.610 pF.
XRFP1 OUTM INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRFP2 OUTM rfp VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRFP3 rfp INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XCFP INP OUTM sky130_fd_pr__cap_mim_m3_1 w=17.31 l=17.31

* Feed back OUTP into INM
XRFM1 OUTP INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRFM2 OUTP rfm VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRFM3 rfm INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XCFM INM OUTP sky130_fd_pr__cap_mim_m3_1 w=17.31 l=17.31

* Shift the input common mode
XRSP INP VSSA VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSM INM VSSA VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25

.ends ladder_array
