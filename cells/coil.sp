* Tank coil

.subckt coil tank_p tank_n vss

* series branch
Lhalf_p tank_p center_p 1.265n $ 2.53 nH differential, Rp about 636 Ohm at 4 GHz, centres the range over the five corners
Rseries_p center_p center 3.180 $ 6.36 Ohm in all for Q = 10 at 4 GHz
Rseries_n center center_n 3.180
Lhalf_n center_n tank_n 1.265n

* substrate capacitance of the drawn spiral
Cp tank_p vss 30f $ half of about 60 fF from a 200 um three-turn top-metal spiral
Cn tank_n vss 30f

.ends coil
