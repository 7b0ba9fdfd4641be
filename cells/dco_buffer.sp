* DCO buffers

.subckt dco_buffer tank_p tank_n clk4g drv_p drv_n vdd vss

* Junction areas are left to the kit's calculation from w and ng.

* divider tap
XMDN clk4g tank_p vss vss sg13_lv_nmos w=1u l=0.13u $ 15 ps into the divider input and wire
XMDP clk4g tank_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* dummy tap to balance the tank
XMBN dummy tank_n vss vss sg13_lv_nmos w=1u l=0.13u
XMBP dummy tank_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* driver path, true side
XCCP tank_p in_p cap_cmim w=3.7u l=3.7u $ 20 fF, four times the inverter input
XRBP in_p mid_p vss rppd w=0.5u l=60u $ about 31 kOhm, corner well below 4 GHz
XMAN_P mid_p in_p vss vss sg13_lv_nmos w=1u l=0.13u
XMAP_P mid_p in_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMON_P drv_p mid_p vss vss sg13_lv_nmos w=2u l=0.13u $ 10 fF driver input and wire
XMOP_P drv_p mid_p vdd vdd sg13_lv_pmos w=3u l=0.13u

* driver path, complement side
XCCN tank_n in_n cap_cmim w=3.7u l=3.7u
XRBN in_n mid_n vss rppd w=0.5u l=60u
XMAN_N mid_n in_n vss vss sg13_lv_nmos w=1u l=0.13u
XMAP_N mid_n in_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMON_N drv_n mid_n vss vss sg13_lv_nmos w=2u l=0.13u
XMOP_N drv_n mid_n vdd vdd sg13_lv_pmos w=3u l=0.13u

* wire loads
Cwire_clk clk4g vss 3f
Cwire_dummy dummy vss 3f
Cwire_ip in_p vss 1f
Cwire_in in_n vss 1f
Cwire_mp mid_p vss 2f
Cwire_mn mid_n vss 2f
Cwire_dp drv_p vss 3f
Cwire_dn drv_n vss 3f

.ends dco_buffer
