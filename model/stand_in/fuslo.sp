* Fuslo settling stand-ins

* Loop with the oscillator and dividers behavioural
* Reference buffer, detector and bank drivers are the transistor cells.
.subckt fuslo_settle ref_in ref_clk bb_up div8 div_rst code_c0 code_c1 code_c2 code_c3 code_c4
+ code_i0 code_i1 code_i2 code_f0 code_f1 code_f2 code_f3 code_f4 code_f5 code_f6 code_f7 code_f8
+ code_f9 code_f10 code_f11 code_f12 code_f13 code_f14 code_f15 code_f16 code_f17 code_f18 code_f19
+ code_f20 code_f21 code_f22 code_f23 code_f24 code_f25 code_f26 code_f27 code_f28 code_f29 code_f30
+ vdd vss
+ params: base=0.0625 coarse_0=0 coarse_1=0 coarse_2=0 coarse_3=0 coarse_4=0 inter_0=0 inter_1=0
+ inter_2=0 fine_unit=0 stage=10e-12 edge=30e-12

* reference path and detector
Xrefbuf ref_in ref_clk vdd vss refbuf
Xbbpd ref_clk div div_b bb_up vdd vss bbpd

* bank drivers
Xbank_driver code_c0 code_c1 code_c2 code_c3 code_c4 code_i0 code_i1 code_i2 code_f0 code_f1 code_f2
+ code_f3 code_f4 code_f5 code_f6 code_f7 code_f8 code_f9 code_f10 code_f11 code_f12 code_f13
+ code_f14 code_f15 code_f16 code_f17 code_f18 code_f19 code_f20 code_f21 code_f22 code_f23 code_f24
+ code_f25 code_f26 code_f27 code_f28 code_f29 code_f30 coarse0 coarse1 coarse2 coarse3 coarse4
+ inter0 inter1 inter2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 vdd vss bank_driver

* oscillator and dividers
Xoscillator coarse0 coarse1 coarse2 coarse3 coarse4 inter0 inter1 inter2 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18
+ fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 div_rst div
+ div_b div8 vdd vss oscillator_stand_in base={base} coarse_0={coarse_0} coarse_1={coarse_1}
+ coarse_2={coarse_2} coarse_3={coarse_3} coarse_4={coarse_4} inter_0={inter_0} inter_1={inter_1}
+ inter_2={inter_2} fine_unit={fine_unit} stage={stage} edge={edge}
.ends fuslo_settle

* Oscillator, DCO buffer and divider
* 1/f^2 in ns^2 is linear in the bank gate levels, since the tank capacitance adds unit by unit.
* A digital oscillator carries the phase, because it places every clock edge exactly where a
* transient with a long time step would blur an analog one. The divider reset is not modelled,
* so the bench checks that it never rises.
.subckt oscillator_stand_in coarse0 coarse1 coarse2 coarse3 coarse4 inter0 inter1 inter2 fine0 fine1
+ fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16
+ fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30
+ div_rst div div_b div8 vdd vss
+ params: base=0.0625 coarse_0=0 coarse_1=0 coarse_2=0 coarse_3=0 coarse_4=0 inter_0=0 inter_1=0
+ inter_2=0 fine_unit=0 stage=10e-12 edge=30e-12

* bank codes from the gate levels
Bcoarse coarse vss V=({coarse_0}*v(coarse0)+{coarse_1}*v(coarse1)+{coarse_2}*v(coarse2)+{coarse_3}*v(coarse3)
+ +{coarse_4}*v(coarse4))/v(vdd)
Binter inter vss V={inter_0}*(1-v(inter0)/v(vdd))+{inter_1}*(1-v(inter1)/v(vdd))+{inter_2}*(1-v(inter2)/v(vdd))
Bfine fine vss V=31-(v(fine0)+v(fine1)+v(fine2)+v(fine3)+v(fine4)+v(fine5)+v(fine6)+v(fine7)+v(fine8)
+ +v(fine9)+v(fine10)+v(fine11)+v(fine12)+v(fine13)+v(fine14)+v(fine15)+v(fine16)+v(fine17)+v(fine18)
+ +v(fine19)+v(fine20)+v(fine21)+v(fine22)+v(fine23)+v(fine24)+v(fine25)+v(fine26)+v(fine27)
+ +v(fine28)+v(fine29)+v(fine30))/v(vdd)

* tank clock in GHz
Bfrequency frequency vss V=1/sqrt({base}+v(coarse)+v(inter)+{fine_unit}*v(fine))
Aclock frequency d_clk clock
.model clock d_osc(cntl_array=[3 5] freq_array=[3e9 5e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12
+ fall_delay=1e-12)

* ripple divider, whose stage delays add up to the measured divider delay
Astage1 d_one d_clk d_zero d_zero d_q1 d_q1b toggle
Astage2 d_one d_q1b d_zero d_zero d_q2 d_q2b toggle
Astage3 d_one d_q2b d_zero d_zero d_q3 d_q3b toggle
Astage4 d_one d_q3b d_zero d_zero d_q4 d_q4b toggle
Astage5 d_one d_q4b d_zero d_zero d_q5 d_q5b toggle
.model toggle d_tff(clk_delay={stage} set_delay={stage} reset_delay={stage} ic=0 rise_delay={stage}
+ fall_delay={stage})
Azero d_zero pull_down
.model pull_down d_pulldown(load=0)
Aone d_one pull_up
.model pull_up d_pullup(load=0)
Aout [d_q5 d_q5b d_q3] [div div_b div8] divider_out
.model divider_out dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})

* bank gate loads
Cgate_c0 coarse0 vss 80f $ varactor channels and wire, 80 fF a unit
Cgate_c1 coarse1 vss 160f
Cgate_c2 coarse2 vss 320f
Cgate_c3 coarse3 vss 640f
Cgate_c4 coarse4 vss 1.28p
Cgate_i0 inter0 vss 4f $ two 1.5 um switch gates and wire a unit
Cgate_i1 inter1 vss 7f
Cgate_i2 inter2 vss 13f
Cgate_f0 fine0 vss 1.5f $ one 0.5 um switch gate and wire
Cgate_f1 fine1 vss 1.5f
Cgate_f2 fine2 vss 1.5f
Cgate_f3 fine3 vss 1.5f
Cgate_f4 fine4 vss 1.5f
Cgate_f5 fine5 vss 1.5f
Cgate_f6 fine6 vss 1.5f
Cgate_f7 fine7 vss 1.5f
Cgate_f8 fine8 vss 1.5f
Cgate_f9 fine9 vss 1.5f
Cgate_f10 fine10 vss 1.5f
Cgate_f11 fine11 vss 1.5f
Cgate_f12 fine12 vss 1.5f
Cgate_f13 fine13 vss 1.5f
Cgate_f14 fine14 vss 1.5f
Cgate_f15 fine15 vss 1.5f
Cgate_f16 fine16 vss 1.5f
Cgate_f17 fine17 vss 1.5f
Cgate_f18 fine18 vss 1.5f
Cgate_f19 fine19 vss 1.5f
Cgate_f20 fine20 vss 1.5f
Cgate_f21 fine21 vss 1.5f
Cgate_f22 fine22 vss 1.5f
Cgate_f23 fine23 vss 1.5f
Cgate_f24 fine24 vss 1.5f
Cgate_f25 fine25 vss 1.5f
Cgate_f26 fine26 vss 1.5f
Cgate_f27 fine27 vss 1.5f
Cgate_f28 fine28 vss 1.5f
Cgate_f29 fine29 vss 1.5f
Cgate_f30 fine30 vss 1.5f
Cdiv_rst div_rst vss 2f $ first divider stage reset gates
.ends oscillator_stand_in
