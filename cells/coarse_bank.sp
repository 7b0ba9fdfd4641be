* Coarse varactor bank

.subckt coarse_bank tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4 vbias vss

* Junction areas are left to the kit's calculation from w and ng.

* binary groups, each gate coupled to its tank node and biased from vbias
* The coupling MIM is about 0.9 of the on varactor, so about 47% of the swing reaches an on gate and
* 76% an off gate, and both states stay on the flat ends of the C-V curve over the swing.
* A code change kicks the group's gate by about 0.3 V, which settles through its rhigh with a time
* constant of about 2.5 ns. A smaller resistor loads the tank, and the start-up gain at ss and -40 C
* fell by 0.15 with a 12 kOhm unit.
XC0P tank_p gate_p0 cap_cmim w=5.05u l=5.05u $ about 38 fF, 0.9 of the on varactor
XV0P coarse0 gate_p0 coarse0 vss sg13_lv_nmos w=9u l=0.3u ng=4 m=1 rfmode=1 $ S/D on the code: 0 is on, vdd is off
XR0P gate_p0 vbias vss rhigh w=0.5u l=10u m=1 $ about 30 kOhm a unit, kit m for the larger groups
XC0N tank_n gate_n0 cap_cmim w=5.05u l=5.05u
XV0N coarse0 gate_n0 coarse0 vss sg13_lv_nmos w=9u l=0.3u ng=4 m=1 rfmode=1
XR0N gate_n0 vbias vss rhigh w=0.5u l=10u m=1
XC1P tank_p gate_p1 cap_cmim w=7.14u l=7.14u
XV1P coarse1 gate_p1 coarse1 vss sg13_lv_nmos w=9u l=0.3u ng=4 m=2 rfmode=1
XR1P gate_p1 vbias vss rhigh w=0.5u l=10u m=2
XC1N tank_n gate_n1 cap_cmim w=7.14u l=7.14u
XV1N coarse1 gate_n1 coarse1 vss sg13_lv_nmos w=9u l=0.3u ng=4 m=2 rfmode=1
XR1N gate_n1 vbias vss rhigh w=0.5u l=10u m=2
XC2P tank_p gate_p2 cap_cmim w=10.10u l=10.10u
XV2P coarse2 gate_p2 coarse2 vss sg13_lv_nmos w=9u l=0.3u ng=4 m=4 rfmode=1
XR2P gate_p2 vbias vss rhigh w=0.5u l=10u m=4
XC2N tank_n gate_n2 cap_cmim w=10.10u l=10.10u
XV2N coarse2 gate_n2 coarse2 vss sg13_lv_nmos w=9u l=0.3u ng=4 m=4 rfmode=1
XR2N gate_n2 vbias vss rhigh w=0.5u l=10u m=4
XC3P tank_p gate_p3 cap_cmim w=14.28u l=14.28u
XV3P coarse3 gate_p3 coarse3 vss sg13_lv_nmos w=9u l=0.3u ng=4 m=8 rfmode=1
XR3P gate_p3 vbias vss rhigh w=0.5u l=10u m=8
XC3N tank_n gate_n3 cap_cmim w=14.28u l=14.28u
XV3N coarse3 gate_n3 coarse3 vss sg13_lv_nmos w=9u l=0.3u ng=4 m=8 rfmode=1
XR3N gate_n3 vbias vss rhigh w=0.5u l=10u m=8
XC4P tank_p gate_p4 cap_cmim w=20.20u l=20.20u
XV4P coarse4 gate_p4 coarse4 vss sg13_lv_nmos w=9u l=0.3u ng=4 m=16 rfmode=1
XR4P gate_p4 vbias vss rhigh w=0.5u l=10u m=16
XC4N tank_n gate_n4 cap_cmim w=20.20u l=20.20u
XV4N coarse4 gate_n4 coarse4 vss sg13_lv_nmos w=9u l=0.3u ng=4 m=16 rfmode=1
XR4N gate_n4 vbias vss rhigh w=0.5u l=10u m=16

* tank wiring over the bank
Cwire_p tank_p vss 15f
Cwire_n tank_n vss 15f

* gate wiring of each group
Cgate_p0 gate_p0 vss 2.5f
Cgate_n0 gate_n0 vss 2.5f
Cgate_p1 gate_p1 vss 3f
Cgate_n1 gate_n1 vss 3f
Cgate_p2 gate_p2 vss 4f
Cgate_n2 gate_n2 vss 4f
Cgate_p3 gate_p3 vss 6f
Cgate_n3 gate_n3 vss 6f
Cgate_p4 gate_p4 vss 10f
Cgate_n4 gate_n4 vss 10f

.ends coarse_bank
