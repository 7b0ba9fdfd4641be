* Temperature-compensated bias

.subckt bias ibias vbias vdd vss

* Beta multiplier core
* The rppd reference sets about 25 uA a branch through the 4:1 NMOS ratio, and this current rises with temperature.
XMP1 pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1      ; diode, long for mirror matching
XMP2 ngate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1      ; mirrors the core current
XMN1 ngate ngate vss vss sg13_lv_nmos w=8u l=1u ng=4 m=1      ; moderate inversion
XMN2 pgate ngate source vss sg13_lv_nmos w=8u l=1u ng=4 m=4   ; four units of XMN1
XRREF source vss vss rppd w=1u l=13u                          ; about 3.5 kohm, sets the core current

* Gate-source reference
* XMN3 carries a copy of the core current, and the follower XMN4 holds its gate-source voltage across XRGS.
* The core current rises with temperature about as fast as the threshold falls, so ref moves by less than 20 mV from -40 to 125 C.
* The loop through XMN3 and XMN4 needs no capacitor, since its phase margin is above 80 degrees at every corner.
XMP4 sense pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1      ; copy of the core current
XMN3 sense ref vss vss sg13_lv_nmos w=8u l=1u ng=4 m=1        ; same unit and current as XMN1, so ref tracks ngate
XMN4 mirror sense ref vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1   ; follower, wide so XMP4 keeps 0.24 V at ss and -40 C
XRGS ref vss vss rppd w=1u l=65u                              ; about 18 kohm, 20 uA
XMP5 mirror mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=2    ; two units, low enough gate drive to keep XMN4 saturated at ss and -40 C
XMP6 ibias mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=8     ; 4:1 to XMP5, about 80 uA

* Output sum
* The reference branch alone falls by about 5% over temperature, and half a unit of the rising core current levels the sum.
XMP3 ibias pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1      ; half of XMP1, 10 to 17 uA at tt from -40 to 125 C

* Varactor bias level
* A PMOS follower puts vbias one source-gate voltage above ref, so it moves little with the supply.
* It sinks the charge that a coarse change sends back at once, but refills a change that turns many
* units on from its 50 uA source, in about 20 ns.
* ref is filtered ahead of the follower's gate, since the varactor gates see vbias unfiltered.
XRF ref vfilter vss rhigh w=0.5u l=100u                        ; about 300 kohm
XCF vfilter vss cap_cmim w=40u l=40u                           ; about 2.4 pF, a pole near 0.2 MHz
XMPV vbias mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=5      ; 50 uA
XMPF vss vfilter vbias vbias sg13_lv_pmos w=8u l=1u ng=2 m=6   ; follower in its own well, 0.87 V at tt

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
CWSN sense vss 2f
CWREF ref vss 2f
CWMR mirror vss 3f
CWST start vss 1f
CWIB ibias vss 20f   ; route to the driver
CWVF vfilter vss 2f
CWVB vbias vss 20f   ; route to the coarse bank

.ends bias
