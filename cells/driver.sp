* CML output driver

.subckt driver in_p in_n out_p out_n ibias vdd vss

* Tail mirror
XMND ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=4         ; 100 uA mirror input, same unit as the tails
XMTP ptail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=44        ; 1.1 mA pre-driver tail
XMTO otail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=200       ; 5 mA output tail, low Vdsat for the slow corner

* Pre-driver
XMP1 pre_n in_p ptail vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1       ; input cap near 10 fF a side
XMP2 pre_p in_n ptail vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XRP1 vdd pre_n vss rppd w=2u l=3.3u                                ; 460 ohm, 0.5 V swing
XRP2 vdd pre_p vss rppd w=2u l=3.3u

* Output stage
XMO1 out_n pre_p otail vss sg13_lv_nmos w=48u l=0.13u ng=24 m=1    ; switches 5 mA fully, leaves the tail headroom
XMO2 out_p pre_n otail vss sg13_lv_nmos w=48u l=0.13u ng=24 m=1
XRO1 vdd out_n vss rppd w=10u l=6.5u                               ; 175 ohm, swing at 7 mW
XRO2 vdd out_p vss rppd w=10u l=6.5u

* Estimated wire loads
* Junction areas come from the kit's automatic calculation (as=0).
CWPN pre_n vss 5f
CWPP pre_p vss 5f
CWPT ptail vss 3f
CWOT otail vss 5f
CWON out_n vss 20f
CWOP out_p vss 20f
CWIB ibias vss 5f

.ends driver
