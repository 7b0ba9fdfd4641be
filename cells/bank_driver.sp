* Bank drivers

.subckt bank_driver code_c0 code_c1 code_c2 code_c3 code_c4 code_i0 code_i1 code_i2 code_f0 code_f1 code_f2 code_f3 code_f4 code_f5 code_f6 code_f7 code_f8 code_f9 code_f10 code_f11 code_f12 code_f13 code_f14 code_f15 code_f16 code_f17 code_f18 code_f19 code_f20 code_f21 code_f22 code_f23 code_f24 code_f25 code_f26 code_f27 code_f28 code_f29 code_f30
+ coarse0 coarse1 coarse2 coarse3 coarse4 inter0 inter1 inter2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 vdd vss

* coarse, non-inverting
XC0 coarse0 code_c0 vdd vss sg13g2_buf_1 $ drive grows with the group so every group settles within 1 ns
XC1 coarse1 code_c1 vdd vss sg13g2_buf_1
XC2 coarse2 code_c2 vdd vss sg13g2_buf_2
XC3 coarse3 code_c3 vdd vss sg13g2_buf_4
XC4 coarse4 code_c4 vdd vss sg13g2_buf_8 $ buf_1 took 8 ns to charge the 16-unit group

* intermediate, inverting
XI0 inter0 code_i0 vdd vss sg13g2_inv_1
XI1 inter1 code_i1 vdd vss sg13g2_inv_1
XI2 inter2 code_i2 vdd vss sg13g2_inv_1

* fine, inverting
XF0 fine0 code_f0 vdd vss sg13g2_inv_1
XF1 fine1 code_f1 vdd vss sg13g2_inv_1
XF2 fine2 code_f2 vdd vss sg13g2_inv_1
XF3 fine3 code_f3 vdd vss sg13g2_inv_1
XF4 fine4 code_f4 vdd vss sg13g2_inv_1
XF5 fine5 code_f5 vdd vss sg13g2_inv_1
XF6 fine6 code_f6 vdd vss sg13g2_inv_1
XF7 fine7 code_f7 vdd vss sg13g2_inv_1
XF8 fine8 code_f8 vdd vss sg13g2_inv_1
XF9 fine9 code_f9 vdd vss sg13g2_inv_1
XF10 fine10 code_f10 vdd vss sg13g2_inv_1
XF11 fine11 code_f11 vdd vss sg13g2_inv_1
XF12 fine12 code_f12 vdd vss sg13g2_inv_1
XF13 fine13 code_f13 vdd vss sg13g2_inv_1
XF14 fine14 code_f14 vdd vss sg13g2_inv_1
XF15 fine15 code_f15 vdd vss sg13g2_inv_1
XF16 fine16 code_f16 vdd vss sg13g2_inv_1
XF17 fine17 code_f17 vdd vss sg13g2_inv_1
XF18 fine18 code_f18 vdd vss sg13g2_inv_1
XF19 fine19 code_f19 vdd vss sg13g2_inv_1
XF20 fine20 code_f20 vdd vss sg13g2_inv_1
XF21 fine21 code_f21 vdd vss sg13g2_inv_1
XF22 fine22 code_f22 vdd vss sg13g2_inv_1
XF23 fine23 code_f23 vdd vss sg13g2_inv_1
XF24 fine24 code_f24 vdd vss sg13g2_inv_1
XF25 fine25 code_f25 vdd vss sg13g2_inv_1
XF26 fine26 code_f26 vdd vss sg13g2_inv_1
XF27 fine27 code_f27 vdd vss sg13g2_inv_1
XF28 fine28 code_f28 vdd vss sg13g2_inv_1
XF29 fine29 code_f29 vdd vss sg13g2_inv_1
XF30 fine30 code_f30 vdd vss sg13g2_inv_1

* routing to the banks
Cwire_c0 coarse0 vss 4f
Cwire_c1 coarse1 vss 5f
Cwire_c2 coarse2 vss 6f
Cwire_c3 coarse3 vss 8f
Cwire_c4 coarse4 vss 12f
Cwire_i0 inter0 vss 3f
Cwire_i1 inter1 vss 3f
Cwire_i2 inter2 vss 3f
Cwire_f0 fine0 vss 2f
Cwire_f1 fine1 vss 2f
Cwire_f2 fine2 vss 2f
Cwire_f3 fine3 vss 2f
Cwire_f4 fine4 vss 2f
Cwire_f5 fine5 vss 2f
Cwire_f6 fine6 vss 2f
Cwire_f7 fine7 vss 2f
Cwire_f8 fine8 vss 2f
Cwire_f9 fine9 vss 2f
Cwire_f10 fine10 vss 2f
Cwire_f11 fine11 vss 2f
Cwire_f12 fine12 vss 2f
Cwire_f13 fine13 vss 2f
Cwire_f14 fine14 vss 2f
Cwire_f15 fine15 vss 2f
Cwire_f16 fine16 vss 2f
Cwire_f17 fine17 vss 2f
Cwire_f18 fine18 vss 2f
Cwire_f19 fine19 vss 2f
Cwire_f20 fine20 vss 2f
Cwire_f21 fine21 vss 2f
Cwire_f22 fine22 vss 2f
Cwire_f23 fine23 vss 2f
Cwire_f24 fine24 vss 2f
Cwire_f25 fine25 vss 2f
Cwire_f26 fine26 vss 2f
Cwire_f27 fine27 vss 2f
Cwire_f28 fine28 vss 2f
Cwire_f29 fine29 vss 2f
Cwire_f30 fine30 vss 2f

.ends bank_driver
