* Ideal two-loop amplifier for the loop-gain measurement

* Known answers, from T(f) = T0 / ((1 + jf/f1) (1 + jf/f2)). With T0 f1 = GBW far above f1,
* the crossover x = fc/f2 solves x^2 (1 + x^2) = (GBW/f2)^2, and PM = 90 - atan(x) deg
* less the small atan(f1/fc).
*   differential: Ad = 1000, beta = 3/7, T0 = 428.6, f1 = 20 kHz, f2 = 10 MHz
*     GBW/f2 = 0.857, x = 0.7017, fc = 7.017 MHz, PM = 90 - 35.06 - 0.16 = 55.1 deg
*   common mode: T0 = 200, f1 = 25 kHz, f2 = 12 MHz
*     GBW/f2 = 0.417, x = 0.3884, fc = 4.661 MHz, PM = 90 - 21.22 - 0.31 = 69.1 deg

.param vdd=1.8 code=512 inject_v=1 inject_i=0 mode=1 cm_step=0

* supplies
Vdda vdda 0 {vdd}
Vcm vcm 0 {vdd/2}

* ladder Thevenin sources, Rs and Rf as in the DAC, so beta = (R || Rs) / (R || Rs + Rf) = 3/7
Vlp lp 0 {vdd*code/1024}
Vlm lm 0 {vdd*(1023-code)/1024}
Rlp lp inp 10k
Rlm lm inm 10k
Rsp inp 0 10k
Rsm inm 0 10k
Rfp outm inp 6666.667
Rfm outp inm 6666.667

* differential path, 1000 from input to output difference, poles at 20 kHz and 10 MHz
Ediff d1 0 inp inm 500
Rd1 d1 d2 1k
Cd1 d2 0 7.957747n
Ed2 d3 0 d2 0 1
Rd2 d3 d4 1k
Cd2 d4 0 15.91549p

* common-mode path, 200 from sensed error to output, poles at 25 kHz and 12 MHz
Bcm c1 0 v = 200 * (v(vcm) - (v(sensep) + v(sensem)) / 2)
Rc1 c1 c2 1k
Cc1 c2 0 6.366198n
Ec2 c3 0 c2 0 1
Rc2 c3 c4 1k
Cc2 c4 0 13.26291p

* amplifier outputs
Bampp amp_p 0 v = v(vcm) + v(d4) + v(c4)
Bampm amp_m 0 v = v(vcm) - v(d4) + v(c4)

* sense offset, break and injection as in the stability bench
Vsensep outp sensep dc {cm_step}
Vsensem outm sensem dc {cm_step}
Vinjp amp_p outp dc 0 ac {inject_v}
Vinjm amp_m outm dc 0 ac {inject_v*mode}
Iinjp 0 amp_p dc 0 ac {inject_i}
Iinjm 0 amp_m dc 0 ac {inject_i*mode}

* load
Rloadp outp vcm 20k
Cloadp outp vcm 5p
Rloadm outm vcm 20k
Cloadm outm vcm 5p
