* ascr2r buffer

* Currents are quoted at tt 27 C, where IBIAS carries 10.5 uA. The PMOS mirrors copy XMpd
* (10 uA per 40 um at l=1), the NMOS mirrors copy XMnd (10 uA per 12 um at l=2).
*
* Fold budget per side: sink 92 uA = half tail 52.5 + trim 7.5 + cascode 32.
* The cascode current comes from the top: fixed 14, proportional CMFB 7 and
* integral CMFB 11. The integral path takes up whatever the trim, the mirror
* errors and the corner leave over, so the fixed and the proportional parts
* need not match the fold exactly.
*
* The integrator reference takes 20 uA more at tt, the references of the fold sinks and
* the class-AB P-stack sink 12 uA each, and the tail steering none.

.subckt buffer INP INM OUTP OUTM SENSEP SENSEM TRIMP TRIMM IBIAS VDDA VSSA

* PMOS reference
* Density 10 uA per 40 um gives Vdsat 0.11 V, so that a source plus its cascode fit
* under the output PMOS Vsg at ss -40 C.
XMpd IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Tail, 100 uA
* Vds 0.51 V at tt and 0.24 V at ss -40 C, input common mode 0.58 V.
XMtail tail IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58

* Input pair
* Kept at w=80 l=1.5 and 50 uA each, gm 0.49 mS at tt, because the trim DAC unit is
* sized against it. The drains are the fold nodes that the trim current enters.
XMinp TRIMP INP tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMinm TRIMM INM tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Tail steering
* When the outputs sit high, the summing nodes rise to 0.92 V at ss -40 C and starve the
* pair, which takes its current out of the fold and holds the outputs there. These devices
* then carry the tail into the fold nodes instead. Same size as the pair, so that the tail
* source keeps most of its current while they carry it.
* Gates at 0.47 VDDA from the vcm divider, 0.11 VDDA above the input common mode, so they
* leak 3.5 uA at tt. At VDDA/2 the tail node rose to 1.56 V at ss -40 C once they carried
* the tail, the tail source fell into triode, and in one mismatch draw the common mode swung
* between the rails with the integrator as a relaxation oscillator.
XMstp TRIMP vst tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMstm TRIMM vst tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Fold sinks, 92 uA
* Sized for half tail, 7.5 uA of trim and 32 uA of cascode current. They were 72% of
* the output noise at 1 MHz undegenerated, because their gm is 3 times the pair's.
* XRsinkp and XRsinkm drop 0.06 V at tt and cut the sinks' thermal and flicker noise.
* W/L 96 for Vdsat 0.09 V at tt and 0.14 V at ff 105 C, which pays for the drop.
XMsinkp TRIMP vbs sinkp VSSA sky130_fd_pr__nfet_01v8 w=192 l=2 ad=55.68 as=55.68 pd=384.58 ps=384.58
XMsinkm TRIMM vbs sinkm VSSA sky130_fd_pr__nfet_01v8 w=192 l=2 ad=55.68 as=55.68 pd=384.58 ps=384.58
XRsinkp sinkp VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=4.44
XRsinkm sinkm VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=4.44

* Sink reference
* A diode of its own at the sinks' density on eight times their resistance, so that vbn
* stays plain for the other NMOS mirrors. XRnds is sized with the resistor heads counted,
* because the head is a sixth of the short XRsinkp.
XMbs vbs IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMnds vbs vbs nds VSSA sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRnds nds VSSA VSSA sky130_fd_pr__res_high_po w=1.41 l=21.36

* NMOS cascodes
* Wide for Vdsat 0.07 V, since their drain is only one output NMOS Vgs (0.60 V) high.
* Low threshold against the standard XMncd, which lifts the fold nodes by a nearly
* constant 0.09 to 0.11 V above XRncs, room for the sinks' degeneration.
XMncp X1M vbnc TRIMP VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMncm X1P vbnc TRIMM VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Floating class-AB control
* Replicas XMfpr and XMfnr set their gates; about 15 uA each.
XMfpp X1M vfp gatep VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMfnp gatep vfn X1M VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfpm X1P vfp gatem VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMfnm gatem vfn X1P VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Fixed top sources, 14 uA
* About half of the cascode current, mirrored from XMpd.
XMtopp topp IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
XMtopm topm IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=56 l=1 ad=16.24 as=16.24 pd=112.58 ps=112.58

* Proportional CMFB sources, 7 uA
* Short, so that the cmfb node pole stays well above the CMFB crossover. At w=12 the
* proportional path lost its hold at ss -40 C in some mismatch draws, and the common mode
* swung between the rails with the integrator as a relaxation oscillator.
* w=18 on XMcd at w=12 keeps that ratio at a lower Vdsat, for 0.1 V of margin at
* code 1023 at ff 105 C and 1.62 V, where the top sources sit 0.26 V below VDDA.
XMcmp topp cmfb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMcmm topm cmfb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* Integral CMFB sources, 11 uA
* They carry more when the trim DAC sources less than 7.5 uA per side.
* Wide for Vdsat 0.08 V at the large end of their range at ss -40 C.
XMcip topp cmint VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMcim topm cmint VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* PMOS cascodes
* At ff 105 C the output PMOS Vsg falls to 0.44 V on the low output, which must hold
* the top sources' drop and the cascode's Vdsat. w=360 brings that Vdsat to 0.10 V there.
XMpcp gatep vbpc topp VDDA sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 ad=104.4 as=104.4 pd=720.58 ps=720.58
XMpcm gatem vbpc topm VDDA sky130_fd_pr__pfet_01v8_lvt w=360 l=0.5 ad=104.4 as=104.4 pd=720.58 ps=720.58

* Class-AB outputs, 100 uA (NMOS) and 140 uA (PMOS) quiescent
* The difference feeds Rf from each output into its summing node.
* l=0.5 for a lower gds than at l=0.35, so the replicas at 0.6 V set the current
* closely. PMOS Vsg 0.60 V leaves room for the top stack.
XMopp OUTP gatep VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMonp OUTP X1M VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMopm OUTM gatem VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMonm OUTM X1P VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Miller compensation with nulling resistors
XRzap OUTP zap VSSA sky130_fd_pr__res_high_po w=1.41 l=10
* 0.62 pF each, for a loop bandwidth of 15.6 MHz at ss -40 C.
XCcap zap gatep sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XRzbp OUTP zbp VSSA sky130_fd_pr__res_high_po w=1.41 l=10
XCcbp zbp X1M sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XRzam OUTM zam VSSA sky130_fd_pr__res_high_po w=1.41 l=10
XCcam zam gatem sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5
XRzbm OUTM zbm VSSA sky130_fd_pr__res_high_po w=1.41 l=10
XCcbm zbm X1P sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5

* Class-AB bias stacks
* Replicas at 1/6.4 of the output devices and equal to the floating devices.
XMbfn vfn IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMfnr vfn vfn nrep VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMonr nrep nrep VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* vfp sits two PMOS Vsg below VDDA, only 0.15 V at ss -40 C with low resistors. XMbfp
* therefore has its own diode at an eighth of the vbn density, which brings its Vdsat
* there from 0.09 V to 0.06 V.
XMbfp vfp vbf VSSA VSSA sky130_fd_pr__nfet_01v8 w=144 l=2 ad=41.76 as=41.76 pd=288.58 ps=288.58
XMbfr vbf IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMbfd vbf vbf VSSA VSSA sky130_fd_pr__nfet_01v8 w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMfpr vfp vfp prep VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMopr prep prep VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS reference
* XMbn runs 13% above XMpd at tt from its higher Vds. The integral CMFB absorbs it.
XMbn vbn IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMnd vbn vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS cascode gate
* XMncd has the cascode's current density, so the fold nodes sit at the drop on XRncs,
* 11 uA x 18.5 kOhm = 0.21 V, plus the threshold difference of XMncd and the cascodes.
* The bias current times a res_high_po tracks Vdsat over corners, and the threshold
* difference does not, so the fold nodes sit at 0.24 V at ss -40 C, 0.31 V at tt and
* 0.40 V at ff 105 C. A longer XRncs alone put the cascodes in triode at ff.
XMbnc vbnc IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMncd vbnc vbnc ncs VSSA sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRncs ncs VSSA VSSA sky130_fd_pr__res_high_po w=1 l=56

* PMOS cascode gate
* The top sources sit at 0.19 of (VDDA - Vsg of XMpcd) below VDDA, set by the ratio of
* XRpcs to XRpcb: 0.19 V at ss -40 C, 0.26 V at tt and 0.33 V at ff 105 C. At 0.18 the
* top sources kept only 0.09 V over Vdsat at ss -40 C with low resistors. A drop of
* bias current times a resistor spread 0.20 to 0.38 V and put the cascodes in triode at ff.
* XMpcd runs near the cascodes' current density.
XMpcd vbpc vbpc pcs VDDA sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58
XRpcs VDDA pcs VSSA sky130_fd_pr__res_high_po w=1 l=60
XRpcb vbpc VSSA VSSA sky130_fd_pr__res_high_po w=1 l=260

* Common-mode reference VDDA/2
* The lower half is tapped at 0.47 VDDA for the tail steering gates.
XRvh VDDA vcm VSSA sky130_fd_pr__res_high_po w=1 l=300
XRvl vcm vst VSSA sky130_fd_pr__res_high_po w=1 l=18
XRvs vst vcmin VSSA sky130_fd_pr__res_high_po w=1 l=67.4
* Tapped at 0.357 VDDA, the summing nodes' common mode, for the slew boost. The two
* parts sum to 1.2 squares less than 282 to make up for the extra pair of ends.
XRvi vcmin VSSA VSSA sky130_fd_pr__res_high_po w=1 l=213.4
* Split bypass, so that vcm follows VDDA/2 and the tail steering gates do not couple
* the tail node into the CMFB reference.
XCvh VDDA vcm sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCvl vcm VSSA sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Output common-mode sense
* The capacitors keep cmsense on the outputs above the pole of 49 kOhm with the gates.
XRsp SENSEP cmsense VSSA sky130_fd_pr__res_high_po w=1 l=300
XRsm SENSEM cmsense VSSA sky130_fd_pr__res_high_po w=1 l=300
XCsp SENSEP cmsense sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCsm SENSEM cmsense sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* Proportional CMFB amplifier, 23 uA
* XMcb and XMcrb take 6 of the 11.5 uA of each side, so the diodes run at 5.5 uA and
* the gain to cmfb is about 3. This sets the CMFB loop crossover, 10 MHz at tt.
XMct ctail vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMcs cmfb cmsense ctail VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcr cmref vcm ctail VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcd cmfb cmfb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcrd cmref cmref VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcb cmfb IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMcrb cmref IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Integral CMFB amplifier, 0.7 uA
* An OTA into XCint makes the DC error its offset alone. Its gm of 8 uS on 5.1 pF
* puts the integral-to-proportional crossover near 0.5 MHz, well under the loop's.
XMit itail vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=2 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMis cmint cmsense itail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMir imir vcm itail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMid imir imir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMio cmint imir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCint cmint vci sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Integrator reference, 20 uA
* XCint returns to this replica of the integral sources instead of VDDA, so that cmint
* leaves the supply ramp near its operating point rather than at VDDA with the integral
* sources off. The replica runs at 4 times their density, because the gate capacitance of
* the integral sources still pulls cmint towards VDDA, and an excess of integral current
* only sends the outputs low, where nothing latches. 20 uA holds the replica near 5 kOhm.
* At 5 uA the resistance in series with XCint cost 5 deg of CMFB margin at tt.
XMcir vci vci VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMcin vci vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Slew boost
* A full-scale step leaves up to 0.7 V of differential error at the inputs, far past the
* pair's linear range, and the full tail overfills one fold node. These devices idle in
* weak inversion at a tenth of the replica's density and grow as a square law beyond about
* 0.2 V of error, where the pair runs out. They add no idle current to the gates.
XMbsp boostp INP boostsrc boostsrc sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMbsm boostm INM boostsrc boostsrc sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Boost source, 25 uA
* The replica's gate sits at the summing nodes' common mode, so boostsrc is that plus the
* replica's Vsg. XMbsh mirrors the replica current 14 times and gives it up to the boost
* devices, which keeps boostsrc steady up to the 25 uA of XMbsu. At 45 uA the slope at
* tt 105 C was 272 V/us instead of 202, but the buffer drew 0.667 mA against its 0.65 mA.
XMbsu boostsrc IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=88 l=1 ad=25.52 as=25.52 pd=176.58 ps=176.58
XMbrf boostref vcmin boostsrc boostsrc sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 ad=92.8 as=92.8 pd=640.58 ps=640.58
XMbrd boostref boostref VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbsh boostsrc boostref VSSA VSSA sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 2 pF carries the first ns of a step until the shunt mirror backs off
XCbs boostsrc VSSA sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Boost mirrors
* Each side's current pulls both gates of the other output stage 8 times and pushes into
* both gates of its own 6 times. Driving all four nodes keeps the two outputs slewing
* alike. Short devices keep the mirror poles high.
* The pulls must outweigh the pushes. With the outputs near VSSA both boost devices
* conduct, and at equal ratios the pushes, with more Vds, held the outputs there.
XMdnp boostp boostp VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMplp X1P boostp VSSA VSSA sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98
XMgpp gatem boostp VSSA VSSA sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98
XMdnm boostm boostm VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMplm X1M boostm VSSA VSSA sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98
XMgpm gatep boostm VSSA VSSA sky130_fd_pr__nfet_01v8 w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98
* The push side runs its diode at 4 times the boost current. At 1 times it lagged the
* pulls by 3 ns, and the outputs' common mode rose 130 mV on every full-scale step.
* The push mirror is l=0.5. At l=0.35 an idle device leaked 2.9 uA with 2.8 uS into the
* gates at ff 105 C and took the gain at codes 0 and 1023 to 53.9 dB. A pfet_01v8 mirror
* leaks far less but slowed the pushes back to the common-mode rise.
XMfdp pushp boostp VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMdpp pushp pushp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpsp gatep pushp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMpxp X1M pushp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMfdm pushm boostm VSSA VSSA sky130_fd_pr__nfet_01v8 w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMdpm pushm pushm VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMpsm gatem pushm VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMpxm X1P pushm VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Mirror bleeds, 2.5 uA on the NMOS diodes and 1 uA on the PMOS ones
* A diode left to discharge its own gate in weak inversion decays as 1/t, which left a
* 40 ns tail on every step. The bleeds hold the mirrors off at idle and pull their gates
* back within a few ns, at the cost of the first uA of boost current. The NMOS bleeds
* must outweigh the boost devices' leakage, 1.5 to 2.1 uA at ff 105 C, or the mirrors
* idle on and add gm to the gate nodes (trim span 15 mV at ff_105C_1v62 with 1 uA).
XMbnp boostp vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMbnm boostm vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMbpp pushp IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbpm pushm IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Wire loads
C1 TRIMP VSSA 20f
C2 TRIMM VSSA 20f
C3 X1P VSSA 10f
C4 X1M VSSA 10f
C5 gatep VSSA 10f
C6 gatem VSSA 10f
C7 OUTP VSSA 30f
C8 OUTM VSSA 30f

.ends buffer
