* Divide-by-32 clock divider

* TSPC flip-flop, output is the inverted sample of d
* Keep the data pull-down (wd) small. Once the new output feeds back to d it discharges
* node a while b is still evaluating, and a strong one stalls the output near mid-rail.
.subckt divider_tspc ck d qb a b vdd vss wn=0.3u wp=0.4u wd=0.15u won=0.3u wop=0.4u
XM1 n1 d vdd vdd sg13_lv_pmos w={wp} l=0.13u
XM2 a ck n1 vdd sg13_lv_pmos w={wp} l=0.13u
XM3 a d vss vss sg13_lv_nmos w={wd} l=0.13u
XM4 b ck vdd vdd sg13_lv_pmos w={wp} l=0.13u
XM5 b a n2 vss sg13_lv_nmos w={wn} l=0.13u
XM6 n2 ck vss vss sg13_lv_nmos w={wn} l=0.13u
XM7 qb b vdd vdd sg13_lv_pmos w={wop} l=0.13u
XM8 qb ck n3 vss sg13_lv_nmos w={won} l=0.13u
XM9 n3 b vss vss sg13_lv_nmos w={won} l=0.13u
.ends divider_tspc

.subckt divider clk4g div_rst div div_b div8 vdd vss

* Ripple stages to div8
Xstage1 clk4g q1 q1 a_stage1 b_stage1 vdd vss divider_tspc wn=2.0u wp=1.2u won=1.0u wop=2.0u $ counts to 4.85 GHz at ss and -40 C and fails from 4.90 GHz, about 9% over the range top there
Xstage2 q1 q2 q2 a_stage2 b_stage2 vdd vss divider_tspc wn=0.8u wp=0.6u won=0.4u wop=1.0u $ light load on q1, full swing at 2.75 GHz, ss
Xstage3 q2 div8 div8 a_stage3 b_stage3 vdd vss divider_tspc wn=0.4u wp=0.5u won=0.6u wop=0.8u $ three counter clocks and the logic input

* Johnson counter on div8
* Flops two and three sample opposite data on the same div8 edge, so div and div_b
* switch together from matched output stages. Flop three has no state of its own.
Xcount1 div8 div_b count1 a_count1 b_count1 vdd vss divider_tspc $ minimum, one flop input
Xcount2 div8 count1 div a_count2 b_count2 vdd vss divider_tspc won=0.6u wop=1.0u $ 8 fF detector load, matched to the keeper
Xcount3 div8 count1_b div_b a_count3 b_count3 vdd vss divider_tspc won=0.6u wop=1.0u $ 8 fF detector load, matched to the keeper
XMinvp count1_b count1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ one flop input
XMinvn count1_b count1 vss vss sg13_lv_nmos w=0.15u l=0.13u $ one flop input

* Output keeper
* The TSPC output falls one gate delay before it rises. The cross-coupled pair lets the
* falling output pull the other one up, so div and div_b cross near mid-rail. A wider
* keeper PMOS moves the crossing above mid-rail and reverses the skew.
XMkeep_div_p div div_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ skew balance at tt
XMkeep_div_n div div_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds div low while the flop output floats
XMkeep_div_b_p div_b div vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ skew balance at tt
XMkeep_div_b_n div_b div vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds div_b low while the flop output floats

* Reset
* While div_rst is high every stage holds one state, q1 low, q2 and div8 high, and count1
* div div_b at 0 1 0. Each forced node sits on the side its own flop leaves undriven, so
* only stage 1 fights, against its precharge stack while clk4g runs. The counter then runs
* from that state, and div first rises on the 31st clk4g rise after the release, which puts
* the divider edge nearest the reference edge that follows over the three corners.
XMrst_inv_p div_rst_b div_rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ three PMOS gates
XMrst_inv_n div_rst_b div_rst vss vss sg13_lv_nmos w=0.15u l=0.13u
XMrst_stage1 a_stage1 div_rst vss vss sg13_lv_nmos w=1u l=0.13u $ holds node a below threshold against the 1.2 um stack
XMrst_stage2 q2 div_rst_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ q2 high while q1 is held low
XMrst_stage3 b_stage3 div_rst vss vss sg13_lv_nmos w=0.15u l=0.13u $ div8 high while q2 is held high
XMrst_count1_a a_count1 div_rst vss vss sg13_lv_nmos w=0.15u l=0.13u $ keeps b_count1 from discharging
XMrst_count1_b b_count1 div_rst_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ count1 low
XMrst_count2 b_count2 div_rst vss vss sg13_lv_nmos w=0.15u l=0.13u $ div high
XMrst_count3 b_count3 div_rst_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u $ div_b low, node a held low by count1_b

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
Cwire_rst div_rst vss 2f
Cwire_rst_b div_rst_b vss 1f
.ends divider
