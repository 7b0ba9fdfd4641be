* Bang-bang phase detector

.subckt bbpd ref_clk div div_b bb_up vdd vss

* Sense amplifier
XM1 tail ref_clk vss vss sg13_lv_nmos w=6u l=0.13u ng=6          ; fast turn-on, shortens the aperture
XM2 early_int div tail vss sg13_lv_nmos w=4u l=0.13u ng=4        ; input pair
XM3 late_int div_b tail vss sg13_lv_nmos w=4u l=0.13u ng=4
XM4 early_n late_n early_int vss sg13_lv_nmos w=2u l=0.13u       ; regeneration
XM5 late_n early_n late_int vss sg13_lv_nmos w=2u l=0.13u
XM6 early_n late_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XM7 late_n early_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XM8 early_n ref_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u          ; precharge within half a cycle
XM9 late_n ref_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM10 early_int ref_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; clears the internal nodes, so no memory of the last decision
XM11 late_int ref_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* Set-reset latch
Xset bb_up late_n bb_down vdd vss sg13g2_nand2_1
Xreset bb_down early_n bb_up vdd vss sg13g2_nand2_1

* Wire loads
* Junction areas come from the kit's own calculation (as=0).
C1 early_n vss 2f
C2 late_n vss 2f
C3 early_int vss 1f
C4 late_int vss 1f
C5 tail vss 1f
C6 bb_down vss 1f

.ends bbpd
