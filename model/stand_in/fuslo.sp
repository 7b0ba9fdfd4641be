* Fuslo behavioural stand-ins
* Each block below can be swapped for its transistor cell by renaming its instance's subcircuit.

.subckt fuslo ref_in ref_clk bb_up div8 code_c0 code_c1 code_c2 code_c3 code_c4 code_i0 code_i1
+ code_i2 code_f0 code_f1 code_f2 code_f3 code_f4 code_f5 code_f6 code_f7 code_f8 code_f9 code_f10
+ code_f11 code_f12 code_f13 code_f14 code_f15 code_f16 code_f17 code_f18 code_f19 code_f20 code_f21
+ code_f22 code_f23 code_f24 code_f25 code_f26 code_f27 code_f28 code_f29 code_f30 out_p out_n vdd
+ vss
Xrefbuf ref_in ref_clk vdd vss refbuf_stand_in
Xbbpd ref_clk div div_b bb_up vdd vss bbpd_stand_in
Xdco code_c0 code_c1 code_c2 code_c3 code_c4 code_i0 code_i1 code_i2 code_f0 code_f1 code_f2 code_f3
+ code_f4 code_f5 code_f6 code_f7 code_f8 code_f9 code_f10 code_f11 code_f12 code_f13 code_f14
+ code_f15 code_f16 code_f17 code_f18 code_f19 code_f20 code_f21 code_f22 code_f23 code_f24 code_f25
+ code_f26 code_f27 code_f28 code_f29 code_f30 tank_p tank_n vdd vss dco_stand_in
Xdco_buffer tank_p tank_n clk4g drv_p drv_n vdd vss dco_buffer_stand_in
Xdivider clk4g div div_b div8 vdd vss divider_stand_in
Xbias ibias vdd vss bias_stand_in
Xdriver drv_p drv_n out_p out_n ibias vdd vss driver_stand_in
.ends fuslo

* reference squarer with 20 ps edges
.subckt refbuf_stand_in ref_in ref_clk vdd vss
Bref ref_sq vss V=v(vdd)*u(v(ref_in)-0.6)
Rref ref_sq ref_clk 1k
Cref ref_clk vss 20f
.ends refbuf_stand_in

* detector: bb_up is div_b sampled on the reference edge
.subckt bbpd_stand_in ref_clk div div_b bb_up vdd vss
Asample [ref_clk div_b] [d_ref d_late] detector_in
.model detector_in adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)
Aflop d_late d_ref d_zero d_zero d_up d_up_b detector
.model detector d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0 rise_delay=10e-12 fall_delay=10e-12)
Azero d_zero pull_down
.model pull_down d_pulldown(load=0)
Aout [d_up] [bb_up] detector_out
.model detector_out dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
Cdiv div vss 5f
Cdiv_b div_b vss 5f
.ends bbpd_stand_in

* oscillator from the code sums, phase in cycles less 4 GHz times time
.subckt dco_stand_in code_c0 code_c1 code_c2 code_c3 code_c4 code_i0 code_i1 code_i2 code_f0 code_f1
+ code_f2 code_f3 code_f4 code_f5 code_f6 code_f7 code_f8 code_f9 code_f10 code_f11 code_f12
+ code_f13 code_f14 code_f15 code_f16 code_f17 code_f18 code_f19 code_f20 code_f21 code_f22 code_f23
+ code_f24 code_f25 code_f26 code_f27 code_f28 code_f29 code_f30 tank_p tank_n vdd vss
Bcoarse coarse vss
+ V=1*u(v(code_c0)-0.6)+2*u(v(code_c1)-0.6)+4*u(v(code_c2)-0.6)+8*u(v(code_c3)-0.6)+16*u(v(code_c4)-0.6)
Binter inter vss V=1*u(v(code_i0)-0.6)+2*u(v(code_i1)-0.6)+4*u(v(code_i2)-0.6)
Bfine fine vss
+ V=u(v(code_f0)-0.6)+u(v(code_f1)-0.6)+u(v(code_f2)-0.6)+u(v(code_f3)-0.6)+u(v(code_f4)-0.6)+u(v(code_f5)-0.6)+u(v(code_f6)-0.6)+u(v(code_f7)-0.6)+u(v(code_f8)-0.6)+u(v(code_f9)-0.6)+u(v(code_f10)-0.6)+u(v(code_f11)-0.6)+u(v(code_f12)-0.6)+u(v(code_f13)-0.6)+u(v(code_f14)-0.6)+u(v(code_f15)-0.6)+u(v(code_f16)-0.6)+u(v(code_f17)-0.6)+u(v(code_f18)-0.6)+u(v(code_f19)-0.6)+u(v(code_f20)-0.6)+u(v(code_f21)-0.6)+u(v(code_f22)-0.6)+u(v(code_f23)-0.6)+u(v(code_f24)-0.6)+u(v(code_f25)-0.6)+u(v(code_f26)-0.6)+u(v(code_f27)-0.6)+u(v(code_f28)-0.6)+u(v(code_f29)-0.6)+u(v(code_f30)-0.6)
Bphase 0 phase I=(3.997e9+17e6*(v(coarse)-16)+3.5e6*(v(inter)-1)+0.5e6*(v(fine)-16)-4e9)*u(time-1e-12)
Cphase phase 0 1
Rphase phase 0 1e12
Btank_p tank_p vss V=0.6+0.49*sin(2*pi*(4e9*time+v(phase)))
Btank_n tank_n vss V=0.6-0.49*sin(2*pi*(4e9*time+v(phase)))
.ends dco_stand_in

* buffers with 10 ps edges
.subckt dco_buffer_stand_in tank_p tank_n clk4g drv_p drv_n vdd vss
Bclk clk_sq vss V=v(vdd)*u(v(tank_p)-v(tank_n))
Rclk clk_sq clk4g 1k
Cclk clk4g vss 10f
Bdrv_p drv_p vss V=0.6+0.5*tanh(10*(v(tank_p)-v(tank_n)))
Bdrv_n drv_n vss V=0.6-0.5*tanh(10*(v(tank_p)-v(tank_n)))
.ends dco_buffer_stand_in

* divider from toggle flops on clk4g
.subckt divider_stand_in clk4g div div_b div8 vdd vss
Aclock [clk4g] [d_clk] divider_in
.model divider_in adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1e-12 fall_delay=1e-12)
Astage1 d_one d_clk d_zero d_zero d_q1 d_q1b stage
Astage2 d_one d_q1b d_zero d_zero d_q2 d_q2b stage
Astage3 d_one d_q2b d_zero d_zero d_q3 d_q3b stage
Astage4 d_one d_q3b d_zero d_zero d_q4 d_q4b stage
Astage5 d_one d_q4b d_zero d_zero d_q5 d_q5b stage
.model stage d_tff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0 rise_delay=5e-12 fall_delay=5e-12)
Azero d_zero pull_down
.model pull_down d_pulldown(load=0)
Aone d_one pull_up
.model pull_up d_pullup(load=0)
Aout [d_q5 d_q5b d_q3] [div div_b div8] divider_out
.model divider_out dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
Cclk clk4g vss 5f
.ends divider_stand_in

* bias and driver stand-ins draw nothing
.subckt bias_stand_in ibias vdd vss
Ribias ibias vss 1meg
.ends bias_stand_in

.subckt driver_stand_in in_p in_n out_p out_n ibias vdd vss
Rout_p out_p vss 1k
Rout_n out_n vss 1k
Cin_p in_p vss 10f
Cin_n in_n vss 10f
.ends driver_stand_in
