* DCO buffers

.subckt dco_buffer tank_p tank_n clk4g drv_p drv_n vdd vss

* Junction areas are left to the kit's calculation from w and ng.

* divider tap
XMDN tap tank_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ 0.7 Vpp to full swing at 5 GHz, ss, about 15 fF on the tank
XMDP tap tank_p vdd vdd sg13_lv_pmos w=5.25u l=0.13u ng=2 $ centres the large-signal output on the second stage's threshold
XMDN2 clk4g tap vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 $ sg13g2_inv_4 strength, full swing into the divider at 5 GHz, ss
XMDP2 clk4g tap vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=4

* dummy tap to balance the tank
XMBN dummy tank_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMBP dummy tank_n vdd vdd sg13_lv_pmos w=5.25u l=0.13u ng=2
XCBD dummy vss cap_cmim w=2.6u l=2.6u $ stands in for the second stage's gate, so tank_n sees the same Miller load

* driver outputs
* Each output inverter sits on its tank side, apart from the divider tap, since its load on the tap
* slowed clk4g until the divider missed 4.61 GHz at ss and -40 C.
XMRN_P drv_p tank_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ on the slow tank edge, 1.5u put one ss sample at 51.7% duty
XMRP_P drv_p tank_p vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XMRN_N drv_n tank_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMRP_N drv_n tank_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2

* wire loads
Cwire_tap tap vss 1f
Cwire_clk clk4g vss 3f
Cwire_dummy dummy vss 1f
Cwire_dp drv_p vss 3f
Cwire_dn drv_n vss 3f

.ends dco_buffer
