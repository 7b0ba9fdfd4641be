* CML output driver

.subckt driver in_p in_n out_p out_n ibias vdd vss

* Tail mirror
XMND ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=4
XMTO otail ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=150 $ 3.6 mA at tt, 339 mVppd at ss_cold with 13% to spare
XMTA atail ibias vss vss sg13_lv_nmos w=2.6u l=0.5u ng=1 m=1 $ integrator tail, about 16 uA
XMKR fixed ibias vss vss sg13_lv_nmos w=1.3u l=0.5u ng=1 m=1 $ about 8 uA into XMLR
XMKP gate_p ibias vss vss sg13_lv_nmos w=1.3u l=1u ng=1 m=1 $ takes back about the 4 uA that XMJP injects
XMKN gate_n ibias vss vss sg13_lv_nmos w=1.3u l=1u ng=1 m=1

* Limiting pre-driver
* The first inverters are AC-coupled and self-biased through their feedback resistors, so each switches on its own threshold.
XCIP in_p gate_p cap_cmim w=6u l=6u
XCIN in_n gate_n cap_cmim w=6u l=6u
XRFP gate_p first_p vss rppd w=0.5u l=38u $ 20 kOhm
XRFN gate_n first_n vss rppd w=0.5u l=38u
XMN1P first_p gate_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMP1P first_p gate_p vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XMN1N first_n gate_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMP1N first_n gate_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XMN2P second_p first_p vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMP2P second_p first_p vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2
XMN2N second_n first_n vss vss sg13_lv_nmos w=5u l=0.13u ng=2
XMP2N second_n first_n vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2
XMN3P drive_p second_p vss vss sg13_lv_nmos w=9u l=0.13u ng=6
XMP3P drive_p second_p vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=6
XMN3N drive_n second_n vss vss sg13_lv_nmos w=9u l=0.13u ng=6
XMP3N drive_n second_n vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=6

* Output stage
XMO1 out_n drive_n otail vss sg13_lv_nmos w=48u l=0.13u ng=24 m=1
XMO2 out_p drive_p otail vss sg13_lv_nmos w=48u l=0.13u ng=24 m=1
XRO1 vdd out_n vss rppd w=20u l=15u $ 200 ohm, reflects +0.6 of a wave from a 50 ohm line
XRO2 vdd out_p vss rppd w=20u l=15u

* Offset loop sense
XRSP out_p sense_p vss rppd w=0.5u l=4u $ 2 kOhm
XRSN out_n sense_n vss rppd w=0.5u l=4u

* Offset loop integrator
* The pair is 30 um2 a device for 1.0 mV of input offset (sigma) from the kit's 3.9 mV um threshold mismatch.
XMAP trim sense_p atail vss sg13_lv_nmos w=10u l=3u ng=2
XMAN load sense_n atail vss sg13_lv_nmos w=10u l=3u ng=2
XMLD load load vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMLT trim load vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* Offset loop injection
* XMJP runs from its own diode, so a common-mode step at the sense can't shift both gates.
* A wide duty on out_p pulls trim down, and XMJN then raises gate_n, which lengthens out_n's high time.
XMLR fixed fixed vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XMJP gate_p fixed vdd vdd sg13_lv_pmos w=4u l=2u ng=1
XMJN gate_n trim vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* Estimated wire loads
* Junction areas come from the kit's automatic calculation (as=0).
CWGP gate_p vss 2f
CWGN gate_n vss 2f
CWFP first_p vss 3f
CWFN first_n vss 3f
CWSP second_p vss 3f
CWSN second_n vss 3f
CWDP drive_p vss 10f
CWDN drive_n vss 10f
CWOT otail vss 5f
CWON out_n vss 20f
CWOP out_p vss 20f
CWIB ibias vss 5f
CWAT atail vss 2f
CWLD load vss 2f
CWTR trim vss 2f
CWFX fixed vss 2f
CWEP sense_p vss 2f
CWEN sense_n vss 2f

.ends driver
