* DCO core

.subckt dco_core tank_p tank_n
+ inter0 inter1 inter2
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30
+ inter_b0 inter_b1 inter_b2
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 fine_b6 fine_b7 fine_b8 fine_b9 fine_b10 fine_b11 fine_b12 fine_b13 fine_b14 fine_b15 fine_b16 fine_b17 fine_b18 fine_b19 fine_b20 fine_b21 fine_b22 fine_b23 fine_b24 fine_b25 fine_b26 fine_b27 fine_b28 fine_b29 fine_b30
+ vdd vss

* Junction areas are left to the kit's calculation from w and ng. The cell is drawn
* (layout/dco_core.py), and the benches simulate its extraction, so it holds no wiring.

* cross-coupled pairs
XMN1 tank_p tank_n tail vss sg13_lv_nmos w=100u l=0.13u ng=40 $ loop gain above 2.1 at ss and -40 C, code 0, over the tail's drop
XMN2 tank_n tank_p tail vss sg13_lv_nmos w=100u l=0.13u ng=40
XMP1 tank_p tank_n vdd vdd sg13_lv_pmos w=100u l=0.13u ng=40 $ equal to the NMOS: the most gm for the pair's capacitance
XMP2 tank_n tank_p vdd vdd sg13_lv_pmos w=100u l=0.13u ng=40

* pair tail
* The NMOS sources return to vss through about 43 ohm. The drop grows with the pair's current,
* so the strong corners leave the rails' limit and push less (-1269 to -620 MHz/V at ff).
XRT1 tail vss vss rppd w=8u l=2.4u $ 87 ohm each, flat over temperature, about 2.5 mA at ff and 125 C
XRT2 tail vss vss rppd w=8u l=2.4u

* intermediate bank, one switch to ground a side
* The off switch node has no DC path of its own. A resistor to the complement of the gate
* holds it at vdd while the switch is off, so the junction never rectifies the tank swing.
XCI0P tank_p inter_p0 cap_cmim w=1.34u l=1.34u $ 3.5 MHz a unit at 4.000 GHz, sides trimmed for equal binary steps
XMI0P inter_p0 inter0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one 0.5u finger a unit, Q above 10 on and small off capacitance
XRI0P inter_p0 inter_b0 vss rhigh w=0.5u l=10u $ 30 kOhm, ten times the node's impedance at 4 GHz, a time constant under 0.4 ns
XCI0N tank_n inter_n0 cap_cmim w=1.34u l=1.34u
XMI0N inter_n0 inter0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XRI0N inter_n0 inter_b0 vss rhigh w=0.5u l=10u
XCI1P tank_p inter_p1 cap_cmim w=1.8u l=1.8u
XMI1P inter_p1 inter1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
XRI1P inter_p1 inter_b1 vss rhigh w=0.5u l=10u
XCI1N tank_n inter_n1 cap_cmim w=1.8u l=1.8u
XMI1N inter_n1 inter1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
XRI1N inter_n1 inter_b1 vss rhigh w=0.5u l=10u
XCI2P tank_p inter_p2 cap_cmim w=2.48u l=2.48u
XMI2P inter_p2 inter2 vss vss sg13_lv_nmos w=2u l=0.13u ng=4
XRI2P inter_p2 inter_b2 vss rhigh w=0.5u l=10u
XCI2N tank_n inter_n2 cap_cmim w=2.48u l=2.48u
XMI2N inter_n2 inter2 vss vss sg13_lv_nmos w=2u l=0.13u ng=4
XRI2N inter_n2 inter_b2 vss rhigh w=0.5u l=10u

* fine bank
* Each cell switches one MIM on one side, and the cells alternate between the sides.
* The shunt MIM at the switch node divides the step down to 0.5 MHz for the 3 nH coil.
XCF0 tank_p fine_cap0 cap_cmim w=1.14u l=1.15u $ least MIM area (MIM.f) on the least width
XCG0 vss fine_cap0 cap_cmim w=1.48u l=1.48u $ 3.3 fF shunt, divides the cell to 0.5 MHz; top plate on the ground shield
XMF0 fine_cap0 fine0 vss vss sg13_lv_nmos w=0.5u l=0.13u $ narrow to keep the off capacitance low
XRF0 fine_cap0 fine_b0 vss rhigh w=0.5u l=34u $ 100 kOhm, five times the MIM's impedance at 4 GHz, a 1 ns time constant on the node
XCF1 tank_n fine_cap1 cap_cmim w=1.14u l=1.15u
XCG1 vss fine_cap1 cap_cmim w=1.48u l=1.48u
XMF1 fine_cap1 fine1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF1 fine_cap1 fine_b1 vss rhigh w=0.5u l=34u
XCF2 tank_p fine_cap2 cap_cmim w=1.14u l=1.15u
XCG2 vss fine_cap2 cap_cmim w=1.48u l=1.48u
XMF2 fine_cap2 fine2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF2 fine_cap2 fine_b2 vss rhigh w=0.5u l=34u
XCF3 tank_n fine_cap3 cap_cmim w=1.14u l=1.15u
XCG3 vss fine_cap3 cap_cmim w=1.48u l=1.48u
XMF3 fine_cap3 fine3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF3 fine_cap3 fine_b3 vss rhigh w=0.5u l=34u
XCF4 tank_p fine_cap4 cap_cmim w=1.14u l=1.15u
XCG4 vss fine_cap4 cap_cmim w=1.48u l=1.48u
XMF4 fine_cap4 fine4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF4 fine_cap4 fine_b4 vss rhigh w=0.5u l=34u
XCF5 tank_n fine_cap5 cap_cmim w=1.14u l=1.15u
XCG5 vss fine_cap5 cap_cmim w=1.48u l=1.48u
XMF5 fine_cap5 fine5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF5 fine_cap5 fine_b5 vss rhigh w=0.5u l=34u
XCF6 tank_p fine_cap6 cap_cmim w=1.14u l=1.15u
XCG6 vss fine_cap6 cap_cmim w=1.48u l=1.48u
XMF6 fine_cap6 fine6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF6 fine_cap6 fine_b6 vss rhigh w=0.5u l=34u
XCF7 tank_n fine_cap7 cap_cmim w=1.14u l=1.15u
XCG7 vss fine_cap7 cap_cmim w=1.48u l=1.48u
XMF7 fine_cap7 fine7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF7 fine_cap7 fine_b7 vss rhigh w=0.5u l=34u
XCF8 tank_p fine_cap8 cap_cmim w=1.14u l=1.15u
XCG8 vss fine_cap8 cap_cmim w=1.48u l=1.48u
XMF8 fine_cap8 fine8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF8 fine_cap8 fine_b8 vss rhigh w=0.5u l=34u
XCF9 tank_n fine_cap9 cap_cmim w=1.14u l=1.15u
XCG9 vss fine_cap9 cap_cmim w=1.48u l=1.48u
XMF9 fine_cap9 fine9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF9 fine_cap9 fine_b9 vss rhigh w=0.5u l=34u
XCF10 tank_p fine_cap10 cap_cmim w=1.14u l=1.15u
XCG10 vss fine_cap10 cap_cmim w=1.48u l=1.48u
XMF10 fine_cap10 fine10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF10 fine_cap10 fine_b10 vss rhigh w=0.5u l=34u
XCF11 tank_n fine_cap11 cap_cmim w=1.14u l=1.15u
XCG11 vss fine_cap11 cap_cmim w=1.48u l=1.48u
XMF11 fine_cap11 fine11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF11 fine_cap11 fine_b11 vss rhigh w=0.5u l=34u
XCF12 tank_p fine_cap12 cap_cmim w=1.14u l=1.15u
XCG12 vss fine_cap12 cap_cmim w=1.48u l=1.48u
XMF12 fine_cap12 fine12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF12 fine_cap12 fine_b12 vss rhigh w=0.5u l=34u
XCF13 tank_n fine_cap13 cap_cmim w=1.14u l=1.15u
XCG13 vss fine_cap13 cap_cmim w=1.48u l=1.48u
XMF13 fine_cap13 fine13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF13 fine_cap13 fine_b13 vss rhigh w=0.5u l=34u
XCF14 tank_p fine_cap14 cap_cmim w=1.14u l=1.15u
XCG14 vss fine_cap14 cap_cmim w=1.48u l=1.48u
XMF14 fine_cap14 fine14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF14 fine_cap14 fine_b14 vss rhigh w=0.5u l=34u
XCF15 tank_n fine_cap15 cap_cmim w=1.14u l=1.15u
XCG15 vss fine_cap15 cap_cmim w=1.48u l=1.48u
XMF15 fine_cap15 fine15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF15 fine_cap15 fine_b15 vss rhigh w=0.5u l=34u
XCF16 tank_p fine_cap16 cap_cmim w=1.14u l=1.15u
XCG16 vss fine_cap16 cap_cmim w=1.48u l=1.48u
XMF16 fine_cap16 fine16 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF16 fine_cap16 fine_b16 vss rhigh w=0.5u l=34u
XCF17 tank_n fine_cap17 cap_cmim w=1.14u l=1.15u
XCG17 vss fine_cap17 cap_cmim w=1.48u l=1.48u
XMF17 fine_cap17 fine17 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF17 fine_cap17 fine_b17 vss rhigh w=0.5u l=34u
XCF18 tank_p fine_cap18 cap_cmim w=1.14u l=1.15u
XCG18 vss fine_cap18 cap_cmim w=1.48u l=1.48u
XMF18 fine_cap18 fine18 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF18 fine_cap18 fine_b18 vss rhigh w=0.5u l=34u
XCF19 tank_n fine_cap19 cap_cmim w=1.14u l=1.15u
XCG19 vss fine_cap19 cap_cmim w=1.48u l=1.48u
XMF19 fine_cap19 fine19 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF19 fine_cap19 fine_b19 vss rhigh w=0.5u l=34u
XCF20 tank_p fine_cap20 cap_cmim w=1.14u l=1.15u
XCG20 vss fine_cap20 cap_cmim w=1.48u l=1.48u
XMF20 fine_cap20 fine20 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF20 fine_cap20 fine_b20 vss rhigh w=0.5u l=34u
XCF21 tank_n fine_cap21 cap_cmim w=1.14u l=1.15u
XCG21 vss fine_cap21 cap_cmim w=1.48u l=1.48u
XMF21 fine_cap21 fine21 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF21 fine_cap21 fine_b21 vss rhigh w=0.5u l=34u
XCF22 tank_p fine_cap22 cap_cmim w=1.14u l=1.15u
XCG22 vss fine_cap22 cap_cmim w=1.48u l=1.48u
XMF22 fine_cap22 fine22 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF22 fine_cap22 fine_b22 vss rhigh w=0.5u l=34u
XCF23 tank_n fine_cap23 cap_cmim w=1.14u l=1.15u
XCG23 vss fine_cap23 cap_cmim w=1.48u l=1.48u
XMF23 fine_cap23 fine23 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF23 fine_cap23 fine_b23 vss rhigh w=0.5u l=34u
XCF24 tank_p fine_cap24 cap_cmim w=1.14u l=1.15u
XCG24 vss fine_cap24 cap_cmim w=1.48u l=1.48u
XMF24 fine_cap24 fine24 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF24 fine_cap24 fine_b24 vss rhigh w=0.5u l=34u
XCF25 tank_n fine_cap25 cap_cmim w=1.14u l=1.15u
XCG25 vss fine_cap25 cap_cmim w=1.48u l=1.48u
XMF25 fine_cap25 fine25 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF25 fine_cap25 fine_b25 vss rhigh w=0.5u l=34u
XCF26 tank_p fine_cap26 cap_cmim w=1.14u l=1.15u
XCG26 vss fine_cap26 cap_cmim w=1.48u l=1.48u
XMF26 fine_cap26 fine26 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF26 fine_cap26 fine_b26 vss rhigh w=0.5u l=34u
XCF27 tank_n fine_cap27 cap_cmim w=1.14u l=1.15u
XCG27 vss fine_cap27 cap_cmim w=1.48u l=1.48u
XMF27 fine_cap27 fine27 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF27 fine_cap27 fine_b27 vss rhigh w=0.5u l=34u
XCF28 tank_p fine_cap28 cap_cmim w=1.14u l=1.15u
XCG28 vss fine_cap28 cap_cmim w=1.48u l=1.48u
XMF28 fine_cap28 fine28 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF28 fine_cap28 fine_b28 vss rhigh w=0.5u l=34u
XCF29 tank_n fine_cap29 cap_cmim w=1.14u l=1.15u
XCG29 vss fine_cap29 cap_cmim w=1.48u l=1.48u
XMF29 fine_cap29 fine29 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF29 fine_cap29 fine_b29 vss rhigh w=0.5u l=34u
XCF30 tank_p fine_cap30 cap_cmim w=1.14u l=1.15u
XCG30 vss fine_cap30 cap_cmim w=1.48u l=1.48u
XMF30 fine_cap30 fine30 vss vss sg13_lv_nmos w=0.5u l=0.13u
XRF30 fine_cap30 fine_b30 vss rhigh w=0.5u l=34u

.ends dco_core
