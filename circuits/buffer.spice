* ascr2r buffer

.subckt buffer INP INM OUTP OUTM SENSEP SENSEM TRIMP TRIMM IBIAS VDDA VSSA

* bias reference diode, 10 uA from the bias block
XMpd IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, 100 uA; kept wide for 0.2 V of headroom at ss -40 C
XMtail tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58

* input pair in its own well; 120 um2 each for 1 mV sigma
XMinp TRIMP INP tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMinm TRIMM INM tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* fold sinks, 80 uA; long and low gm so that their mismatch stays small
XMsinkp TRIMP vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMsinkm TRIMM vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* NMOS cascodes
XMncp X1M vbnc TRIMP VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMncm X1P vbnc TRIMM VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* floating class-AB control
XMfpp X1M vfp gatep VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMfnp gatep vfn X1M VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfpm X1P vfp gatem VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMfnm gatem vfn X1P VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* top sources, fixed part and CMFB part, with PMOS cascodes
XMtopp topp IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtopm topm IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcmp topp cmfb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcmm topm cmfb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpcp gatep vbpc topp VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMpcm gatem vbpc topm VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* class-AB outputs, 120 uA quiescent
XMopp OUTP gatep VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 ad=40.6 as=40.6 pd=280.58 ps=280.58
XMonp OUTP X1M VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMopm OUTM gatem VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 ad=40.6 as=40.6 pd=280.58 ps=280.58
XMonm OUTM X1P VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Miller compensation with nulling resistors
XRzap OUTP zap VSSA sky130_fd_pr__res_high_po w=1.41 l=10
XCcap zap gatep sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XRzbp OUTP zbp VSSA sky130_fd_pr__res_high_po w=1.41 l=10
XCcbp zbp X1M sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XRzam OUTM zam VSSA sky130_fd_pr__res_high_po w=1.41 l=10
XCcam zam gatem sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XRzbm OUTM zbm VSSA sky130_fd_pr__res_high_po w=1.41 l=10
XCcbm zbm X1P sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* class-AB bias stacks, replicas of the output and floating devices at 10 uA
XMbfn vfn IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMfnr vfn vfn nrep VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMonr nrep nrep VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.35 ad=0.97 as=0.97 pd=7.46 ps=7.46
XMbfp vfp vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMfpr vfp vfp prep VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMopr prep prep VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=11.67 l=0.35 ad=3.38 as=3.38 pd=23.92 ps=23.92

* NMOS bias and cascode gates
XMbn vbn IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMnd vbn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMbnc vbnc IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMncd vbnc vbnc VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbpc vbpc vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpcd vbpc vbpc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode reference VDDA/2
XRvh VDDA vcm VSSA sky130_fd_pr__res_high_po w=1 l=300
XRvl vcm VSSA VSSA sky130_fd_pr__res_high_po w=1 l=300

* output common-mode sense
XRsp SENSEP cmsense VSSA sky130_fd_pr__res_high_po w=1 l=300
XRsm SENSEM cmsense VSSA sky130_fd_pr__res_high_po w=1 l=300

* CMFB amplifier, 20 uA
XMct ctail vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcs cmfb cmsense ctail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcr cmref vcm ctail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcd cmfb cmfb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcrd cmref cmref VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends buffer
