* CML output driver

.subckt driver in_p in_n out_p out_n ibias vdd vss

* Tail mirror
XMND ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=4 $ 100 uA mirror input, same unit as the tails
XMTP ptail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=54 $ 1.35 mA pre-driver tail, so the output pair switches fully at ss
XMTO otail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=210 $ 5.25 mA output tail, keeps the typical driver current

* Input coupling
* The buffer's inverters sit near 0.6 V, which starves the pair over its tail, so the pair gates are biased at three quarters of the supply.
XRB1 vdd gate_bias vss rppd w=0.5u l=19u $ 10 kOhm, 30 uA divider
XRB2 gate_bias vss vss rppd w=0.5u l=57u $ 30 kOhm
XCIP in_p gate_p cap_cmim w=6u l=6u $ 55 fF, about three times the pair input
XCIN in_n gate_n cap_cmim w=6u l=6u
XRGP gate_bias gate_p vss rppd w=0.5u l=57u $ 30 kOhm, corner near 90 MHz
XRGN gate_bias gate_n vss rppd w=0.5u l=57u

* Pre-driver
XMP1 pre_n gate_p ptail vss sg13_lv_nmos w=10u l=0.13u ng=4 m=1 $ 10 um for matching, leaves 0.15 V on the tail at ss
XMP2 pre_p gate_n ptail vss sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XRP1 vdd pre_n vss rppd w=6u l=11u $ 510 ohm, 0.7 V swing
XRP2 vdd pre_p vss rppd w=6u l=11u

* Output stage
XMO1 out_n pre_p otail vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1 $ leaves the tail headroom, the ss swing flattens above 60 um
XMO2 out_p pre_n otail vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1
XRO1 vdd out_n vss rppd w=20u l=13u $ 175 ohm, large for matching
XRO2 vdd out_p vss rppd w=20u l=13u

* Estimated wire loads
* Junction areas come from the kit's automatic calculation (as=0).
CWGB gate_bias vss 2f
CWGP gate_p vss 2f
CWGN gate_n vss 2f
CWPN pre_n vss 5f
CWPP pre_p vss 5f
CWPT ptail vss 3f
CWOT otail vss 5f
CWON out_n vss 20f
CWOP out_p vss 20f
CWIB ibias vss 5f

.ends driver
