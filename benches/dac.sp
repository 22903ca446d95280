* ascr2r whole DAC at 5 MS/s with its logic and calibration
.include ../circuits/ascr2r_analog.spice
.include dac_stimulus.spice

* supplies ramp from zero
Vdda vdda 0 pwl(0 0 1u {vdd})
Vrefh vrefh 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vdd})
Vcm vcm 0 pwl(0 0 1u {vdd/2})

* outputs loaded as in the application
Rloadp outp vcm 20k
Cloadp outp vcm 5p
Rloadm outm vcm 20k
Cloadm outm vcm 5p

* input receivers for clock, reset and code
Xrclk clk_pin 0 0 vddd vddd clk_in sky130_fd_sc_hd__buf_2
Xrrst rst_pin 0 0 vddd vddd rst_in sky130_fd_sc_hd__buf_2
Xr9 code9_pin 0 0 vddd vddd code9_in sky130_fd_sc_hd__buf_2
Xr8 code8_pin 0 0 vddd vddd code8_in sky130_fd_sc_hd__buf_2
Xr7 code7_pin 0 0 vddd vddd code7_in sky130_fd_sc_hd__buf_2
Xr6 code6_pin 0 0 vddd vddd code6_in sky130_fd_sc_hd__buf_2
Xr5 code5_pin 0 0 vddd vddd code5_in sky130_fd_sc_hd__buf_2
Xr4 code4_pin 0 0 vddd vddd code4_in sky130_fd_sc_hd__buf_2
Xr3 code3_pin 0 0 vddd vddd code3_in sky130_fd_sc_hd__buf_2
Xr2 code2_pin 0 0 vddd vddd code2_in sky130_fd_sc_hd__buf_2
Xr1 code1_pin 0 0 vddd vddd code1_in sky130_fd_sc_hd__buf_2
Xr0 code0_pin 0 0 vddd vddd code0_in sky130_fd_sc_hd__buf_2

* comparator output into a logic input
Xrcomp comp 0 0 vddd vddd comp_in sky130_fd_sc_hd__buf_2

* logic in Icarus through bridges with explicit edges
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n input_load=1f
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ascr2r_logic_cosim"]
Ain [clk_in rst_in code9_in code8_in code7_in code6_in code5_in code4_in code3_in code2_in code1_in code0_in comp_in]
+ [l_clk l_rst l_c9 l_c8 l_c7 l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_comp] to_logic
Alogic [l_clk l_rst l_c9 l_c8 l_c7 l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_comp]
+ [l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_dn6 l_dn5 l_dn4 l_dn3 l_dn2 l_dn1 l_dn0
+ l_u6 l_u5 l_u4 l_u3 l_u2 l_u1 l_u0 l_un6 l_un5 l_un4 l_un3 l_un2 l_un1 l_un0
+ l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 l_swap l_connect l_compclk l_done] logic
Aout [l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0 l_dn6 l_dn5 l_dn4 l_dn3 l_dn2 l_dn1 l_dn0
+ l_u6 l_u5 l_u4 l_u3 l_u2 l_u1 l_u0 l_un6 l_un5 l_un4 l_un3 l_un2 l_un1 l_un0
+ l_t5 l_t4 l_t3 l_t2 l_t1 l_t0 l_swap l_connect l_compclk l_done]
+ [d6 d5 d4 d3 d2 d1 d0 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ u6 u5 u4 u3 u2 u1 u0 un6 un5 un4 un3 un2 un1 un0
+ t5 t4 t3 t2 t1 t0 swap connect compclk done] from_logic
Cdone done 0 2f

* analog top
Xdut d6 d5 d4 d3 d2 d1 d0 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ u6 u5 u4 u3 u2 u1 u0 un6 un5 un4 un3 un2 un1 un0
+ t5 t4 t3 t2 t1 t0 swap connect compclk comp outp outm
+ vdda 0 vrefh 0 vddd 0 ascr2r_analog

.control
set num_threads=1
save v(outp) v(outm) i(Vdda) i(Vrefh) i(Vddd)
save v(clk_in) v(rst_in) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(swap) v(compclk) v(comp_in)
* Cap the time step at 4 ns rather than at TSTEP. The default cap of 0.5 ns took twice
* the CPU time of a 2 ns cap for the same samples, and 4 ns took 13% less than 2 ns with
* the same printed samples at tt. The source edges still set their breakpoints.
tran 0.5n $&stop_time 0 4n uic

* average supply current over the conversion window, every code included
meas tran idda avg i(Vdda) from=$&window_start to=$&stop_time
meas tran irefh avg i(Vrefh) from=$&window_start to=$&stop_time
meas tran iddd avg i(Vddd) from=$&window_start to=$&stop_time
let supply_ma = -(idda + irefh + iddd) * 1e3
echo "supply_ma = $&supply_ma"

* write the outputs and the logic's signals for the post
linearize v(outp) v(outm) v(clk_in) v(rst_in) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(swap) v(compclk) v(comp_in)
set wr_singlescale
set wr_vecnames
wrdata dac_outputs.txt v(outp) v(outm)
wrdata dac_logic.txt v(clk_in) v(rst_in) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(swap) v(compclk) v(comp_in)
.endc
.end
