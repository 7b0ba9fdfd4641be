* Tank coil

.subckt coil tank_p tank_n vss

* series branch
Lhalf_p tank_p center_p 0.5n
Rseries_p center_p center 1.25 $ 2.5 Ohm in all for Q = 10 at 4 GHz
Rseries_n center center_n 1.25
Lhalf_n center_n tank_n 0.5n

* substrate capacitance of the drawn spiral
Cp tank_p vss 25f $ half of about 50 fF from a 150 um two-turn top-metal spiral
Cn tank_n vss 25f

.ends coil
