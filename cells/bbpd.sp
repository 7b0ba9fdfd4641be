* Bang-bang phase detector

.subckt bbpd ref_clk div div_b bb_up vdd vss

* Input inverters
* Each side is inverted and fed to the opposite half of the latch. The inverter delay offsets the
* latch's own sampling delay, and it keeps the latch kickback off the divider outputs.
XMDN div_inv div vss vss sg13_lv_nmos w=1.5u l=0.13u        ; 25 ps into the input pair, threshold near 11 ps at tt
XMDP div_inv div vdd vdd sg13_lv_pmos w=2.25u l=0.13u
XMBN div_b_inv div_b vss vss sg13_lv_nmos w=1.5u l=0.13u
XMBP div_b_inv div_b vdd vdd sg13_lv_pmos w=2.25u l=0.13u

* Sense amplifier
XM1 tail ref_clk vss vss sg13_lv_nmos w=6u l=0.13u ng=6          ; fast turn-on, shortens the aperture
XM2 early_int div_b_inv tail vss sg13_lv_nmos w=4u l=0.13u ng=4  ; input pair
XM3 late_int div_inv tail vss sg13_lv_nmos w=4u l=0.13u ng=4
XM4 early_n late_n early_int vss sg13_lv_nmos w=2u l=0.13u       ; regeneration
XM5 late_n early_n late_int vss sg13_lv_nmos w=2u l=0.13u
XM6 early_n late_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XM7 late_n early_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XM8 early_n ref_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u          ; precharge within half a cycle
XM9 late_n ref_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM10 early_int ref_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; clears the internal nodes, so no memory of the last decision
XM11 late_int ref_clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* Output inverters
* The latch must not load the sense amplifier directly, since a gate's input capacitance follows
* its state and gave the detector 4 ps of hysteresis.
XMSN set late_n vss vss sg13_lv_nmos w=0.5u l=0.13u             ; equal small loads on both outputs
XMSP set late_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMRN reset early_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMRP reset early_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* Set-reset latch
Xset bb_up reset bb_down vdd vss sg13g2_nor2_1
Xreset bb_down set bb_up vdd vss sg13g2_nor2_1

* Wire loads
* Junction areas come from the kit's own calculation (as=0).
C1 early_n vss 2f
C2 late_n vss 2f
C3 early_int vss 1f
C4 late_int vss 1f
C5 tail vss 1f
C6 bb_down vss 1f
C7 div_inv vss 1f
C8 div_b_inv vss 1f
C9 set vss 1f
C10 reset vss 1f

.ends bbpd
