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

* driver path, true side
XCCP tank_p in_p cap_cmim w=3.7u l=3.7u $ 20 fF, about three times the inverter input
XRBP in_p mid_p vss rppd w=0.5u l=60u $ about 31 kOhm, corner well below 4 GHz
XMAN_P mid_p in_p vss vss sg13_lv_nmos w=1.5u l=0.13u $ 1u left 277 mVppd at the pads at ss
XMAP_P mid_p in_p vdd vdd sg13_lv_pmos w=2.25u l=0.13u
XCMP mid_p gate_p cap_cmim w=5.8u l=5.8u $ 50 fF, about three times the output inverter input
XRMP gate_p drv_p vss rppd w=0.5u l=60u $ centres the output inverter on its own threshold
XMON_P drv_p gate_p vss vss sg13_lv_nmos w=3u l=0.13u $ about 20 fF of coupled driver input and wire
XMOP_P drv_p gate_p vdd vdd sg13_lv_pmos w=4.5u l=0.13u

* driver path, complement side
XCCN tank_n in_n cap_cmim w=3.7u l=3.7u
XRBN in_n mid_n vss rppd w=0.5u l=60u
XMAN_N mid_n in_n vss vss sg13_lv_nmos w=1.5u l=0.13u
XMAP_N mid_n in_n vdd vdd sg13_lv_pmos w=2.25u l=0.13u
XCMN mid_n gate_n cap_cmim w=5.8u l=5.8u
XRMN gate_n drv_n vss rppd w=0.5u l=60u
XMON_N drv_n gate_n vss vss sg13_lv_nmos w=3u l=0.13u
XMOP_N drv_n gate_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u

* wire loads
Cwire_tap tap vss 1f
Cwire_clk clk4g vss 3f
Cwire_dummy dummy vss 1f
Cwire_ip in_p vss 1f
Cwire_in in_n vss 1f
Cwire_mp mid_p vss 2f
Cwire_mn mid_n vss 2f
Cwire_gp gate_p vss 1f
Cwire_gn gate_n vss 1f
Cwire_dp drv_p vss 3f
Cwire_dn drv_n vss 3f

.ends dco_buffer
