* Divide-by-32 clock divider

* TSPC flip-flop, output is the inverted sample of d
.subckt divider_tspc ck d qb vdd vss wn=0.3u wp=0.4u won=0.3u wop=0.4u
XM1 n1 d vdd vdd sg13_lv_pmos w={wp} l=0.13u
XM2 a ck n1 vdd sg13_lv_pmos w={wp} l=0.13u
XM3 a d vss vss sg13_lv_nmos w={wn/2} l=0.13u
XM4 b ck vdd vdd sg13_lv_pmos w={wp} l=0.13u
XM5 b a n2 vss sg13_lv_nmos w={wn} l=0.13u
XM6 n2 ck vss vss sg13_lv_nmos w={wn} l=0.13u
XM7 qb b vdd vdd sg13_lv_pmos w={wop} l=0.13u
XM8 qb ck n3 vss sg13_lv_nmos w={won} l=0.13u
XM9 n3 b vss vss sg13_lv_nmos w={won} l=0.13u
.ends divider_tspc

.subckt divider clk4g div div_b div8 vdd vss

* Ripple stages to div8
* Stage 1 is sized for 5 GHz at ss, the later stages for their own load
Xstage1 clk4g q1 q1 vdd vss divider_tspc wn=0.8u wp=1.0u won=0.8u wop=1.0u
Xstage2 q1 q2 q2 vdd vss divider_tspc wn=0.4u wp=0.5u won=0.4u wop=0.5u
Xstage3 q2 div8 div8 vdd vss divider_tspc wn=0.4u wp=0.5u won=0.6u wop=0.8u

* Johnson counter on div8
* Flops two and three sample opposite data on the same div8 edge, so div and div_b
* switch together from matched output stages. Flop three has no state of its own.
Xcount1 div8 div_b count1 vdd vss divider_tspc
Xcount2 div8 count1 div vdd vss divider_tspc won=0.6u wop=1.0u
Xcount3 div8 count1_b div_b vdd vss divider_tspc won=0.6u wop=1.0u
XMinvp count1_b count1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMinvn count1_b count1 vss vss sg13_lv_nmos w=0.15u l=0.13u

* Output keeper
* The TSPC output falls one gate delay before it rises. The cross-coupled pair lets
* the falling output pull the other one up, so div and div_b cross near mid-rail.
XMkeep_div_p div div_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMkeep_div_n div div_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMkeep_div_b_p div_b div vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMkeep_div_b_n div_b div vss vss sg13_lv_nmos w=0.3u l=0.13u

* Estimated wire loads
* Junction areas come from the kit's automatic calculation.
Cwire_clk clk4g vss 2f
Cwire_q1 q1 vss 1f
Cwire_q2 q2 vss 1f
Cwire_div8 div8 vss 2f
Cwire_count1 count1 vss 0.5f
Cwire_count1_b count1_b vss 0.5f
Cwire_div div vss 1f
Cwire_div_b div_b vss 1f
.ends divider
