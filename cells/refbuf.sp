* Reference buffer

.subckt refbuf ref_in ref_clk vdd vss

* Coupling and self-biased input stage
XC1 ref_in gate cap_cmim w=18u l=18u                ; 0.49 pF, about 0.8 Vpp reaches the gate
XR1 stage1 gate vss rppd w=0.5u l=192u              ; 100 kohm, high-pass corner far under 125 MHz
XM1 stage1 gate vss vss sg13_lv_nmos w=6u l=0.13u ng=4  ; steep enough to drive the gain stage from a 100 ps input edge
XM2 stage1 gate vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; twice the NMOS, trip point near mid-rail

* Gain stage
XM3 ref_clk stage1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4  ; 30 ps edge into the detector, one logic input and wire
XM4 ref_clk stage1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* Wire loads
* Junction areas come from the kit's own calculation (as=0).
C1 gate vss 3f
C2 stage1 vss 3f

.ends refbuf
