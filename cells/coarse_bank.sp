* Coarse varactor bank

.subckt coarse_bank tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4 vss

* Junction areas are left to the kit's calculation from w and ng.

* binary groups, gate on the tank
* The tank swing sweeps each varactor across its C-V curve, so a unit moves the running
* oscillator by about two thirds of its small-signal step.
XV0P coarse0 tank_p coarse0 vss sg13_lv_nmos w=4.3u l=0.3u ng=2 m=1 rfmode=1 $ about 19 MHz a unit in oscillation; wide enough for the range at five corners, narrow enough for the inter and fine banks to reach the next code at ff; l=0.3u has a third of the channel loss of 0.5u
XV0N coarse0 tank_n coarse0 vss sg13_lv_nmos w=4.3u l=0.3u ng=2 m=1 rfmode=1
XV1P coarse1 tank_p coarse1 vss sg13_lv_nmos w=4.3u l=0.3u ng=2 m=2 rfmode=1
XV1N coarse1 tank_n coarse1 vss sg13_lv_nmos w=4.3u l=0.3u ng=2 m=2 rfmode=1
XV2P coarse2 tank_p coarse2 vss sg13_lv_nmos w=4.3u l=0.3u ng=2 m=4 rfmode=1
XV2N coarse2 tank_n coarse2 vss sg13_lv_nmos w=4.3u l=0.3u ng=2 m=4 rfmode=1
XV3P coarse3 tank_p coarse3 vss sg13_lv_nmos w=4.3u l=0.3u ng=2 m=8 rfmode=1
XV3N coarse3 tank_n coarse3 vss sg13_lv_nmos w=4.3u l=0.3u ng=2 m=8 rfmode=1
XV4P coarse4 tank_p coarse4 vss sg13_lv_nmos w=4.3u l=0.3u ng=2 m=16 rfmode=1
XV4N coarse4 tank_n coarse4 vss sg13_lv_nmos w=4.3u l=0.3u ng=2 m=16 rfmode=1

* tank wiring over the bank
Cwire_p tank_p vss 15f
Cwire_n tank_n vss 15f

.ends coarse_bank
