Loop logic co-simulation smoke test

.param vdd=1.2

* Library on LD_LIBRARY_PATH, built by the cosim target
.model logic_model d_cosim simulation="fuslo_cosim.so" delay=100p
.model to_logic adc_bridge in_low=0.48 in_high=0.72 rise_delay=10p fall_delay=10p
.model to_bank dac_bridge out_low=0 out_high={vdd} out_undef=0.6 input_load=1f t_rise=20p t_fall=20p
.model tie_high d_pullup load=1f
.model tie_low d_pulldown load=1f

* Analog stimuli through 50 ohm and an estimated 5 fF of wire
Vrst rst_src 0 PWL(0 0 18n 0 18.05n {vdd})
Rrst rst_src rst_n 50
Crst rst_n 0 5f
Vclk clk_src 0 PULSE(0 {vdd} 4n 50p 50p 3.95n 8n)
Rclk clk_src ref_clk 50
Cclk ref_clk 0 5f
Vbb bb_src 0 PULSE(0 {vdd} 6n 50p 50p 23.95n 32n)
Rbb bb_src bb_up 50
Cbb bb_up 0 5f
abridge_in [rst_n ref_clk bb_up] [rst_n_d ref_clk_d bb_up_d] to_logic

* Presets: coarse 21, inter 5, fine 16.5 (5.3 code 132); div8 and hold low
adiv8 div8_d tie_low
ahold hold_d tie_low
apc4 pc4 tie_high
apc3 pc3 tie_low
apc2 pc2 tie_high
apc1 pc1 tie_low
apc0 pc0 tie_high
api2 pi2 tie_high
api1 pi1 tie_low
api0 pi0 tie_high
apf7 pf7 tie_high
apf6 pf6 tie_low
apf5 pf5 tie_low
apf4 pf4 tie_low
apf3 pf3 tie_low
apf2 pf2 tie_high
apf1 pf1 tie_low
apf0 pf0 tie_low

* Loop logic
alogic [rst_n_d ref_clk_d bb_up_d div8_d hold_d pc4 pc3 pc2 pc1 pc0 pi2 pi1 pi0
+ pf7 pf6 pf5 pf4 pf3 pf2 pf1 pf0]
+ [c4 c3 c2 c1 c0 i2 i1 i0 n4 n3 n2 n1 n0
+ f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] logic_model

* Bank codes to analog
abridge_out [c4 c3 c2 c1 c0 i2 i1 i0 n4 n3 n2 n1 n0
+ f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0]
+ [code_c4 code_c3 code_c2 code_c1 code_c0 code_i2 code_i1 code_i0 integer4 integer3 integer2 integer1 integer0
+ code_f30 code_f29 code_f28 code_f27 code_f26 code_f25 code_f24 code_f23 code_f22 code_f21 code_f20 code_f19 code_f18 code_f17 code_f16 code_f15 code_f14 code_f13 code_f12 code_f11 code_f10 code_f9 code_f8 code_f7 code_f6 code_f5 code_f4 code_f3 code_f2 code_f1 code_f0] to_bank

* Code readouts
Bcoarse coarse 0 V=(16*v(code_c4)+8*v(code_c3)+4*v(code_c2)+2*v(code_c1)+v(code_c0))/{vdd}
Binter inter 0 V=(4*v(code_i2)+2*v(code_i1)+v(code_i0))/{vdd}
Bfine fine 0 V=(v(code_f0)+v(code_f1)+v(code_f2)+v(code_f3)+v(code_f4)+v(code_f5)+v(code_f6)+v(code_f7)+v(code_f8)+v(code_f9)+v(code_f10)+v(code_f11)+v(code_f12)+v(code_f13)+v(code_f14)+v(code_f15)+v(code_f16)+v(code_f17)+v(code_f18)+v(code_f19)+v(code_f20)+v(code_f21)+v(code_f22)+v(code_f23)+v(code_f24)+v(code_f25)+v(code_f26)+v(code_f27)+v(code_f28)+v(code_f29)+v(code_f30))/{vdd}
Binteger integer 0 V=(16*v(integer4)+8*v(integer3)+4*v(integer2)+2*v(integer1)+v(integer0))/{vdd}

.options method=trap
.control
set num_threads=1
tran 10p 200n

* Print codes midway between edges
let cycle = 0
while cycle < 24
  let sample = 8n * cycle + 8n
  meas tran coarse_now find v(coarse) at=$&sample
  meas tran inter_now find v(inter) at=$&sample
  meas tran fine_now find v(fine) at=$&sample
  meas tran integer_now find v(integer) at=$&sample
  echo cycle $&cycle coarse $&coarse_now inter $&inter_now fine $&fine_now integer $&integer_now
  let cycle = cycle + 1
end

* Fail unless the presets arrived
if abs(coarse_now - 21) > 0.1 | abs(inter_now - 5) > 0.1
  echo smoke test failed: presets not at the outputs
  quit 1
end
echo smoke test passed
quit 0
.endc
.end
