* DCO range bench

.include header.spice
.include cells.spice
.option method=trap

* supplies
Vcore vdd_core 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* oscillator under test
Xcoil tank_p tank_n 0 coil
Xcore tank_p tank_n inter0 inter1 inter2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 vdd_core 0 dco_core
Xcoarse tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4 0 coarse_bank
Xdrivers code_c0 code_c1 code_c2 code_c3 code_c4 code_i0 code_i1 code_i2
+ code_f0 code_f1 code_f2 code_f3 code_f4 code_f5 code_f6 code_f7 code_f8 code_f9 code_f10 code_f11 code_f12 code_f13 code_f14 code_f15 code_f16 code_f17 code_f18 code_f19 code_f20 code_f21 code_f22 code_f23 code_f24 code_f25 code_f26 code_f27 code_f28 code_f29 code_f30
+ coarse0 coarse1 coarse2 coarse3 coarse4 inter0 inter1 inter2
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 vdd_logic 0 bank_driver
Xbuffer tank_p tank_n clk4g drv_p drv_n vdd_buffer 0 dco_buffer

* divider first stage and driver input pair
Cload_clk clk4g 0 8f
Cload_drv_p drv_p 0 12f
Cload_drv_n drv_n 0 12f

* start-up kick
Ikick tank_n tank_p pulse(0 200u 0.1n 20p 20p 100p 1)

* bank codes from the logic, 500 Ohm output and 50 ps edges
Vcode_c0 source_c0 0 pwl(0 0 90.5n 0 90.55n {vdd} 111.5n {vdd} 111.55n 0 132.5n 0 132.55n {vdd})
Rcode_c0 source_c0 code_c0 500
Vcode_c1 source_c1 0 pwl(0 0 90.5n 0 90.55n {vdd} 101.0n {vdd} 101.05n 0 132.5n 0 132.55n {vdd})
Rcode_c1 source_c1 code_c1 500
Vcode_c2 source_c2 0 pwl(0 0 90.5n 0 90.55n {vdd} 101.0n {vdd} 101.05n 0 132.5n 0 132.55n {vdd})
Rcode_c2 source_c2 code_c2 500
Vcode_c3 source_c3 0 pwl(0 0 90.5n 0 90.55n {vdd} 101.0n {vdd} 101.05n 0 132.5n 0 132.55n {vdd})
Rcode_c3 source_c3 code_c3 500
Vcode_c4 source_c4 0 pwl(0 {vdd} 90.5n {vdd} 90.55n 0 101.0n 0 101.05n {vdd} 111.5n {vdd} 111.55n 0 132.5n 0 132.55n {vdd})
Rcode_c4 source_c4 code_c4 500
Vcode_i0 source_i0 0 pwl(0 {vdd} 59.0n {vdd} 59.05n 0 80.0n 0 80.05n {vdd} 122.0n {vdd} 122.05n 0 132.5n 0 132.55n {vdd})
Rcode_i0 source_i0 code_i0 500
Vcode_i1 source_i1 0 pwl(0 0 69.5n 0 69.55n {vdd} 90.5n {vdd} 90.55n 0 143.0n 0 143.05n {vdd})
Rcode_i1 source_i1 code_i1 500
Vcode_i2 source_i2 0 pwl(0 0 80.0n 0 80.05n {vdd} 90.5n {vdd} 90.55n 0 143.0n 0 143.05n {vdd})
Rcode_i2 source_i2 code_i2 500
Vcode_f0 source_f0 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f0 source_f0 code_f0 500
Vcode_f1 source_f1 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f1 source_f1 code_f1 500
Vcode_f2 source_f2 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f2 source_f2 code_f2 500
Vcode_f3 source_f3 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f3 source_f3 code_f3 500
Vcode_f4 source_f4 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f4 source_f4 code_f4 500
Vcode_f5 source_f5 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f5 source_f5 code_f5 500
Vcode_f6 source_f6 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f6 source_f6 code_f6 500
Vcode_f7 source_f7 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f7 source_f7 code_f7 500
Vcode_f8 source_f8 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f8 source_f8 code_f8 500
Vcode_f9 source_f9 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f9 source_f9 code_f9 500
Vcode_f10 source_f10 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f10 source_f10 code_f10 500
Vcode_f11 source_f11 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f11 source_f11 code_f11 500
Vcode_f12 source_f12 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f12 source_f12 code_f12 500
Vcode_f13 source_f13 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f13 source_f13 code_f13 500
Vcode_f14 source_f14 0 pwl(0 {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f14 source_f14 code_f14 500
Vcode_f15 source_f15 0 pwl(0 {vdd} 17.0n {vdd} 17.05n 0 27.5n 0 27.55n {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd})
Rcode_f15 source_f15 code_f15 500
Vcode_f16 source_f16 0 pwl(0 0 27.5n 0 27.55n {vdd} 38.0n {vdd} 38.05n 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f16 source_f16 code_f16 500
Vcode_f17 source_f17 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f17 source_f17 code_f17 500
Vcode_f18 source_f18 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f18 source_f18 code_f18 500
Vcode_f19 source_f19 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f19 source_f19 code_f19 500
Vcode_f20 source_f20 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f20 source_f20 code_f20 500
Vcode_f21 source_f21 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f21 source_f21 code_f21 500
Vcode_f22 source_f22 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f22 source_f22 code_f22 500
Vcode_f23 source_f23 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f23 source_f23 code_f23 500
Vcode_f24 source_f24 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f24 source_f24 code_f24 500
Vcode_f25 source_f25 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f25 source_f25 code_f25 500
Vcode_f26 source_f26 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f26 source_f26 code_f26 500
Vcode_f27 source_f27 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f27 source_f27 code_f27 500
Vcode_f28 source_f28 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f28 source_f28 code_f28 500
Vcode_f29 source_f29 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f29 source_f29 code_f29 500
Vcode_f30 source_f30 0 pwl(0 0 48.5n 0 48.55n {vdd} 59.0n {vdd} 59.05n 0)
Rcode_f30 source_f30 code_f30 500

.control
set num_threads=1
save v(tank_p) v(tank_n) v(vdd_core) v(vdd_buffer) i(vcore) i(vbuffer) v(clk4g) v(drv_p) v(drv_n)

* range run
echo "range run: trap, max step 1.25 ps, 153.5n"
tran 1.25p 153.5n 0 1.25p
let tank = v(tank_p) - v(tank_n)

* measure each code over 30 cycles after 2.25 ns of settling
let period = 0
meas tran period trig tank val=0 rise=1 td=9n targ tank val=0 rise=31 td=9n
let f_c16_i1_f16 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=19.25n targ tank val=0 rise=31 td=19.25n
let f_c16_i1_f15 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=29.75n targ tank val=0 rise=31 td=29.75n
let f_c16_i1_f17 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=40.25n targ tank val=0 rise=31 td=40.25n
let f_c16_i1_f0 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=50.75n targ tank val=0 rise=31 td=50.75n
let f_c16_i1_f31 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=61.25n targ tank val=0 rise=31 td=61.25n
let f_c16_i0_f16 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=71.75n targ tank val=0 rise=31 td=71.75n
let f_c16_i2_f16 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=82.25n targ tank val=0 rise=31 td=82.25n
let f_c16_i7_f16 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=92.75n targ tank val=0 rise=31 td=92.75n
let f_c15_i1_f16 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=103.25n targ tank val=0 rise=31 td=103.25n
let f_c17_i1_f16 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=113.75n targ tank val=0 rise=31 td=113.75n
let f_c0_i1_f16 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=124.25n targ tank val=0 rise=31 td=124.25n
let f_c0_i0_f16 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=134.75n targ tank val=0 rise=31 td=134.75n
let f_c31_i1_f16 = 30 / period

let period = 0
meas tran period trig tank val=0 rise=1 td=145.25n targ tank val=0 rise=31 td=145.25n
let f_c31_i7_f16 = 30 / period

* tank swing and supply at the centre code
meas tran tank_max max tank from=9n to=16.5n
meas tran tank_min min tank from=9n to=16.5n
let core_supply = -v(vdd_core) * i(vcore)
let buffer_supply = -v(vdd_buffer) * i(vbuffer)
meas tran core_current avg i(vcore) from=9n to=16.5n
meas tran core_power avg core_supply from=9n to=16.5n
meas tran buffer_power avg buffer_supply from=9n to=16.5n
meas tran clk_max max v(clk4g) from=9n to=16.5n
meas tran clk_min min v(clk4g) from=9n to=16.5n
meas tran drv_max max v(drv_p) from=9n to=16.5n
meas tran drv_min min v(drv_p) from=9n to=16.5n
let tank_swing = tank_max - tank_min
let core_current = -core_current

* derive the steps
let coarse_step = (f_c31_i1_f16 - f_c0_i1_f16) / 31
let coarse_step_centre = (f_c17_i1_f16 - f_c15_i1_f16) / 2
let inter_step = (f_c16_i7_f16 - f_c16_i0_f16) / 7
let inter_step_centre = (f_c16_i2_f16 - f_c16_i0_f16) / 2
let fine_step = (f_c16_i1_f31 - f_c16_i1_f0) / 31
let fine_step_centre = (f_c16_i1_f17 - f_c16_i1_f15) / 2

* predict the code nearest 4.000 GHz from the centre and the steps
let error = 4e9 - f_c16_i1_f16
let best_coarse = 16 + floor(error / coarse_step_centre + 0.5)
let error = error - (best_coarse - 16) * coarse_step_centre
let best_inter = 1 + floor(error / inter_step + 0.5)
let error = error - (best_inter - 1) * inter_step
let best_fine = 16 + floor(error / fine_step_centre + 0.5)
let best_error = error - (best_fine - 16) * fine_step_centre

* report
echo "f_c16_i1_f16 = $&f_c16_i1_f16"
echo "f_c16_i1_f15 = $&f_c16_i1_f15"
echo "f_c16_i1_f17 = $&f_c16_i1_f17"
echo "f_c16_i1_f0 = $&f_c16_i1_f0"
echo "f_c16_i1_f31 = $&f_c16_i1_f31"
echo "f_c16_i0_f16 = $&f_c16_i0_f16"
echo "f_c16_i2_f16 = $&f_c16_i2_f16"
echo "f_c16_i7_f16 = $&f_c16_i7_f16"
echo "f_c15_i1_f16 = $&f_c15_i1_f16"
echo "f_c17_i1_f16 = $&f_c17_i1_f16"
echo "f_c0_i1_f16 = $&f_c0_i1_f16"
echo "f_c0_i0_f16 = $&f_c0_i0_f16"
echo "f_c31_i1_f16 = $&f_c31_i1_f16"
echo "f_c31_i7_f16 = $&f_c31_i7_f16"
echo "f_min = $&f_c0_i0_f16"
echo "f_max = $&f_c31_i7_f16"
echo "coarse_step = $&coarse_step"
echo "coarse_step_centre = $&coarse_step_centre"
echo "inter_step = $&inter_step"
echo "inter_step_centre = $&inter_step_centre"
echo "fine_step = $&fine_step"
echo "fine_step_centre = $&fine_step_centre"
echo "tank_swing = $&tank_swing"
echo "core_current = $&core_current"
echo "core_power = $&core_power"
echo "buffer_power = $&buffer_power"
echo "clk4g_high = $&clk_max"
echo "clk4g_low = $&clk_min"
echo "drv_p_high = $&drv_max"
echo "drv_p_low = $&drv_min"
echo "best_coarse = $&best_coarse"
echo "best_inter = $&best_inter"
echo "best_fine = $&best_fine"
echo "best_error = $&best_error"

* centre code at the loop time step
echo "centre run: trap, max step 5 ps, 17n"
tran 5p 17n 0 5p
let tank = v(tank_p) - v(tank_n)
let period = 0
meas tran period trig tank val=0 rise=1 td=9n targ tank val=0 rise=31 td=9n
let f_centre_5ps = 30 / period
echo "f_centre_5ps = $&f_centre_5ps"
rusage cputime
.endc

.end
