* Resistor-referenced bias

.subckt bias ibias vdd vss

* Beta multiplier core
* The rppd reference sets about 25 uA a branch through the 4:1 NMOS ratio.
XMP1 pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1      ; diode, long for mirror matching
XMP2 ngate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1      ; mirrors the core current
XMN1 ngate ngate vss vss sg13_lv_nmos w=8u l=1u ng=4 m=1      ; moderate inversion, so the current rises with temperature
XMN2 pgate ngate source vss sg13_lv_nmos w=8u l=1u ng=4 m=4   ; four units of XMN1
XRREF source vss vss rppd w=1u l=13u                          ; about 3.5 kohm, sets the current

* Output mirror
XMP3 ibias pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=4      ; 4:1 to XMP1 gives 100 uA

* Start-up
* The start node is held up by a copy of the core current, so the injector is off while the core runs.
XMPS start pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1      ; copy of the core current
XMNS start vdd vss vss sg13_lv_nmos w=0.3u l=8u ng=1 m=1      ; weak pull-down, about 3 uA
XMPI ngate start vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; injects into the NMOS diode at power-up

* Estimated wire loads
* Junction areas come from the kit's automatic calculation (as=0).
CWPG pgate vss 5f
CWNG ngate vss 3f
CWSRC source vss 2f
CWST start vss 1f
CWIB ibias vss 20f   ; route to the driver

.ends bias
