* Fuslo top
.subckt fuslo ref_in ref_clk bb_up div8 div_rst code_c0 code_c1 code_c2 code_c3 code_c4 code_i0 code_i1
+ code_i2 code_f0 code_f1 code_f2 code_f3 code_f4 code_f5 code_f6 code_f7 code_f8 code_f9 code_f10
+ code_f11 code_f12 code_f13 code_f14 code_f15 code_f16 code_f17 code_f18 code_f19 code_f20 code_f21
+ code_f22 code_f23 code_f24 code_f25 code_f26 code_f27 code_f28 code_f29 code_f30 out_p out_n vdd
+ vss

* reference path and detector
Xrefbuf ref_in ref_clk vdd vss refbuf
Xbbpd ref_clk div div_b bb_up vdd vss bbpd

* oscillator
Xbank_driver code_c0 code_c1 code_c2 code_c3 code_c4 code_i0 code_i1 code_i2 code_f0 code_f1 code_f2
+ code_f3 code_f4 code_f5 code_f6 code_f7 code_f8 code_f9 code_f10 code_f11 code_f12 code_f13
+ code_f14 code_f15 code_f16 code_f17 code_f18 code_f19 code_f20 code_f21 code_f22 code_f23 code_f24
+ code_f25 code_f26 code_f27 code_f28 code_f29 code_f30 coarse0 coarse1 coarse2 coarse3 coarse4
+ inter0 inter1 inter2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 vdd vss bank_driver
Xcoil tank_p tank_n vss coil
Xdco_core tank_p tank_n
+ inter0 inter1 inter2
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30
+ code_i0 code_i1 code_i2
+ code_f0 code_f1 code_f2 code_f3 code_f4 code_f5 code_f6 code_f7 code_f8 code_f9 code_f10 code_f11 code_f12
+ code_f13 code_f14 code_f15 code_f16 code_f17 code_f18 code_f19 code_f20 code_f21 code_f22 code_f23 code_f24
+ code_f25 code_f26 code_f27 code_f28 code_f29 code_f30
+ vdd vss dco_core
Xcoarse_bank tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4 vbias vss coarse_bank
Xdco_buffer tank_p tank_n clk4g drv_p drv_n vdd vss dco_buffer

* feedback divider
Xdivider clk4g div_rst div div_b div8 vdd vss divider

* output
Xbias ibias vbias vdd vss bias
Xdriver drv_p drv_n out_p out_n ibias vdd vss driver
.ends fuslo
