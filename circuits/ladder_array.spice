* Ladder array, first cut of the segmented release with the first release's units
.subckt ladder_array D6 D5 D4 D3 D2 D1 D0 DN6 DN5 DN4 DN3 DN2 DN1 DN0 U6 U5 U4 U3 U2 U1 U0 UN6 UN5 UN4 UN3 UN2 UN1 UN0
+ VREFH VREFL INP INM OUTP OUTM VSSA
XMPUP0 ulegp0 UN0 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUP0 ulegp0 UN0 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUP00 ulegp0 up0n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP01 up0n1 up0n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP02 up0n2 up0n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP03 up0n3 up0n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP04 up0n4 up0n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP05 up0n5 up0n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP06 up0n6 up0n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP07 up0n7 INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUP1 ulegp1 UN1 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUP1 ulegp1 UN1 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUP10 ulegp1 up1n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP11 up1n1 up1n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP12 up1n2 up1n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP13 up1n3 up1n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP14 up1n4 up1n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP15 up1n5 up1n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP16 up1n6 up1n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP17 up1n7 INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUP2 ulegp2 UN2 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUP2 ulegp2 UN2 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUP20 ulegp2 up2n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP21 up2n1 up2n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP22 up2n2 up2n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP23 up2n3 up2n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP24 up2n4 up2n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP25 up2n5 up2n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP26 up2n6 up2n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP27 up2n7 INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUP3 ulegp3 UN3 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUP3 ulegp3 UN3 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUP30 ulegp3 up3n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP31 up3n1 up3n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP32 up3n2 up3n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP33 up3n3 up3n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP34 up3n4 up3n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP35 up3n5 up3n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP36 up3n6 up3n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP37 up3n7 INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUP4 ulegp4 UN4 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUP4 ulegp4 UN4 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUP40 ulegp4 up4n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP41 up4n1 up4n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP42 up4n2 up4n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP43 up4n3 up4n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP44 up4n4 up4n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP45 up4n5 up4n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP46 up4n6 up4n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP47 up4n7 INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUP5 ulegp5 UN5 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUP5 ulegp5 UN5 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUP50 ulegp5 up5n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP51 up5n1 up5n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP52 up5n2 up5n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP53 up5n3 up5n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP54 up5n4 up5n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP55 up5n5 up5n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP56 up5n6 up5n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP57 up5n7 INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUP6 ulegp6 UN6 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUP6 ulegp6 UN6 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUP60 ulegp6 up6n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP61 up6n1 up6n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP62 up6n2 up6n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP63 up6n3 up6n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP64 up6n4 up6n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP65 up6n5 up6n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP66 up6n6 up6n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUP67 up6n7 INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRSP0 tapp6 serp1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSP1 serp1 serp2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSP2 serp2 serp3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSP3 serp3 serp4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSP4 serp4 serp5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSP5 serp5 serp6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSP6 serp6 INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPP0 legp0 DN0 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP0 legp0 DN0 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP0A legp0 midp0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP0B midp0 tapp0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP0S tapp1 tapp0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPP1 legp1 DN1 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP1 legp1 DN1 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP1A legp1 midp1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP1B midp1 tapp1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP1S tapp2 tapp1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPP2 legp2 DN2 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP2 legp2 DN2 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP2A legp2 midp2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP2B midp2 tapp2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP2S tapp3 tapp2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPP3 legp3 DN3 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP3 legp3 DN3 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP3A legp3 midp3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP3B midp3 tapp3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP3S tapp4 tapp3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPP4 legp4 DN4 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP4 legp4 DN4 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP4A legp4 midp4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP4B midp4 tapp4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP4S tapp5 tapp4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPP5 legp5 DN5 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP5 legp5 DN5 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP5A legp5 midp5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP5B midp5 tapp5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP5S tapp6 tapp5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPP6 legp6 DN6 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNP6 legp6 DN6 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRP6A legp6 midp6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRP6B midp6 tapp6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPPT legpt VREFH VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNPT legpt VREFH VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRPTA legpt midpt VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRPTB midpt tapp0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUM0 ulegm0 U0 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUM0 ulegm0 U0 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUM00 ulegm0 um0n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM01 um0n1 um0n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM02 um0n2 um0n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM03 um0n3 um0n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM04 um0n4 um0n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM05 um0n5 um0n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM06 um0n6 um0n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM07 um0n7 INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUM1 ulegm1 U1 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUM1 ulegm1 U1 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUM10 ulegm1 um1n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM11 um1n1 um1n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM12 um1n2 um1n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM13 um1n3 um1n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM14 um1n4 um1n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM15 um1n5 um1n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM16 um1n6 um1n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM17 um1n7 INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUM2 ulegm2 U2 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUM2 ulegm2 U2 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUM20 ulegm2 um2n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM21 um2n1 um2n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM22 um2n2 um2n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM23 um2n3 um2n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM24 um2n4 um2n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM25 um2n5 um2n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM26 um2n6 um2n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM27 um2n7 INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUM3 ulegm3 U3 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUM3 ulegm3 U3 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUM30 ulegm3 um3n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM31 um3n1 um3n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM32 um3n2 um3n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM33 um3n3 um3n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM34 um3n4 um3n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM35 um3n5 um3n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM36 um3n6 um3n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM37 um3n7 INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUM4 ulegm4 U4 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUM4 ulegm4 U4 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUM40 ulegm4 um4n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM41 um4n1 um4n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM42 um4n2 um4n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM43 um4n3 um4n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM44 um4n4 um4n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM45 um4n5 um4n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM46 um4n6 um4n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM47 um4n7 INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUM5 ulegm5 U5 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUM5 ulegm5 U5 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUM50 ulegm5 um5n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM51 um5n1 um5n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM52 um5n2 um5n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM53 um5n3 um5n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM54 um5n4 um5n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM55 um5n5 um5n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM56 um5n6 um5n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM57 um5n7 INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPUM6 ulegm6 U6 VREFH VREFH sky130_fd_pr__pfet_01v8 w=48.75 l=0.18 nf=1 ad=14.14 as=14.14 pd=98.08 ps=98.08
XMNUM6 ulegm6 U6 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XRUM60 ulegm6 um6n1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM61 um6n1 um6n2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM62 um6n2 um6n3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM63 um6n3 um6n4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM64 um6n4 um6n5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM65 um6n5 um6n6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM66 um6n6 um6n7 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRUM67 um6n7 INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRSM0 tapm6 serm1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSM1 serm1 serm2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSM2 serm2 serm3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSM3 serm3 serm4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSM4 serm4 serm5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSM5 serm5 serm6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSM6 serm6 INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPM0 legm0 D0 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM0 legm0 D0 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM0A legm0 midm0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM0B midm0 tapm0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM0S tapm1 tapm0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPM1 legm1 D1 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM1 legm1 D1 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM1A legm1 midm1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM1B midm1 tapm1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM1S tapm2 tapm1 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPM2 legm2 D2 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM2 legm2 D2 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM2A legm2 midm2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM2B midm2 tapm2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM2S tapm3 tapm2 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPM3 legm3 D3 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM3 legm3 D3 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM3A legm3 midm3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM3B midm3 tapm3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM3S tapm4 tapm3 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPM4 legm4 D4 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM4 legm4 D4 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM4A legm4 midm4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM4B midm4 tapm4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM4S tapm5 tapm4 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPM5 legm5 D5 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM5 legm5 D5 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM5A legm5 midm5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM5B midm5 tapm5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM5S tapm6 tapm5 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XMPM6 legm6 D6 VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNM6 legm6 D6 VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRM6A legm6 midm6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRM6B midm6 tapm6 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XMPMT legmt VREFH VREFH VREFH sky130_fd_pr__pfet_01v8 w=195 l=0.18 nf=4 ad=28.275 as=42.4125 pd=196.16 ps=294.24
XMNMT legmt VREFH VREFL VSSA sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XRMTA legmt midmt VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRMTB midmt tapm0 VSSA sky130_fd_pr__res_high_po w=5.73 l=175.075
XRFP1 OUTM INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRFP2 OUTM rfp VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRFP3 rfp INP VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XCFP INP OUTM sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XRFM1 OUTP INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRFM2 OUTP rfm VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRFM3 rfm INM VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XCFM INM OUTP sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XRSP INP VSSA VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
XRSM INM VSSA VSSA sky130_fd_pr__res_high_po w=5.73 l=175.25
.ends ladder_array
