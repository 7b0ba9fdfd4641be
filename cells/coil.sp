* Tank coil

.subckt coil tank_p tank_n vss

* series branch
Lp tank_p center_p 0.5n
Rp center_p center 1.25
Rn center center_n 1.25
Ln center_n tank_n 0.5n

* substrate capacitance of the drawn spiral
Cp tank_p vss 25f $ half of about 50 fF from a 150 um two-turn top-metal spiral
Cn tank_n vss 25f

.ends coil
