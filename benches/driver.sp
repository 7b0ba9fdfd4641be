* Output driver duty-cycle and swing bench

.options method=trap

* Supplies
Vcore vdd_core 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vdriver vdd_driver 0 {vdd}
Vcode vdd_code 0 {vdd}

* Oscillator at coarse 16, inter 1, fine 16
* Static bank levels replace bank_driver, one net a level, each behind the parallel output resistance of its drivers.
Xcoil tank_p tank_n 0 coil
Xcore tank_p tank_n switch_off switch_on switch_on
+ switch_off switch_off switch_off switch_off switch_off switch_off switch_off switch_off switch_off switch_off switch_off switch_off switch_off switch_off switch_off switch_off
+ switch_on switch_on switch_on switch_on switch_on switch_on switch_on switch_on switch_on switch_on switch_on switch_on switch_on switch_on switch_on
+ code_high code_low code_low
+ code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ vdd_core 0 dco_core
Xcoarse tank_p tank_n coarse_low coarse_low coarse_low coarse_low coarse_high vbias 0 coarse_bank
Rcoarse_low coarse_low 0 250
Rcoarse_high vdd_code coarse_high 250
Rswitch_off switch_off 0 120
Rswitch_on vdd_code switch_on 120
Rcode_high vdd_code code_high 120
Rcode_low code_low 0 120

* Start-up kick
Ikick tank_n tank_p PULSE(0 200u 0.1n 20p 20p 100p 1)

* DCO buffers, divider input
Xbuffer tank_p tank_n clk4g drv_p drv_n vdd_buffer 0 dco_buffer
Cdivider clk4g 0 8f

* Bias and driver
Xbias ibias vbias vdd_bias 0 bias
Xdriver drv_p drv_n out_p out_n ibias vdd_driver 0 driver

* Receiver termination and pads
Rterm_p out_p load_cm 50
Rterm_n out_n load_cm 50
Cpad_p out_p 0 0.3p
Cpad_n out_n 0 0.3p

.control
set num_threads=1

* Keep the bias output current
save all @n.xdriver.xmnd.nsg13_lv_nmos[ids]
tran 1p 24n 0 2.5p

* Settling windows
* Window A (12 to 18 ns) must agree with window B (18 to 24 ns), where the duty cycle and swing are read.
let vt = v(tank_p) - v(tank_n)
let vd = v(out_p) - v(out_n)
let idrv = -i(vdriver)
let ibias_supply = -i(vbias)
let ibuffer = -i(vbuffer)
meas tran tank_max_a max vt from=12n to=18n
meas tran tank_min_a min vt from=12n to=18n
meas tran tank_max_b max vt from=18n to=24n
meas tran tank_min_b min vt from=18n to=24n
meas tran idrv_a avg idrv from=12n to=18n
meas tran idrv_b avg idrv from=18n to=24n
meas tran ibias_b avg ibias_supply from=18n to=24n
meas tran ibuffer_b avg ibuffer from=18n to=24n
meas tran ibias_out_b avg @n.xdriver.xmnd.nsg13_lv_nmos[ids] from=18n to=24n
meas tran vd_max max vd from=18n to=24n
meas tran vd_min min vd from=18n to=24n
let tank_a = tank_max_a - tank_min_a
let tank_b = tank_max_b - tank_min_b
let swing = 1000 * (vd_max - vd_min)
let tank_mvppd = 1000 * tank_b
let driver_ma = 1000 * idrv_b
let bias_ma = 1000 * ibias_b
let buffer_ma = 1000 * ibuffer_b
let bias_out_ua = 1e6 * ibias_out_b

* Check the oscillator and the bias
* A dying tank or a dead bias still gives crossings, so both are checked before any edge is timed.
let alive = 1
if tank_b < 0.2
  echo "error: tank amplitude $&tank_mvppd mVppd, the oscillator did not start"
  let alive = 0
end
if abs(tank_b - tank_a) > 0.02 * tank_b
  echo "error: tank amplitude moved from $&tank_a to $&tank_b Vppd between the windows"
  let alive = 0
end
if idrv_b < 1m
  echo "error: driver draws $&driver_ma mA, the bias did not start"
  let alive = 0
end
if abs(idrv_b - idrv_a) > 0.02 * idrv_b
  echo "error: driver current moved from $&idrv_a to $&idrv_b A between the windows"
  let alive = 0
end

* Sum the high times over 20 cycles
let duty = 0
let period_ps = 0
if alive
  let cycles = 20
  let closing_edge = cycles + 1
  let first = -1
  let last = -1
  meas tran first when vd=0 rise=1 td=18n
  meas tran last when vd=0 rise=$&closing_edge td=18n
  let high = 0
  let missing = 0
  let k = 1
  while k <= cycles
    let edge_rise = -1
    let edge_fall = -1
    meas tran edge_rise when vd=0 rise=$&k td=18n
    meas tran edge_fall when vd=0 fall=$&k td=$&first
    if (edge_rise < 0) or (edge_fall < 0)
      let missing = 1
    end
    let high = high + edge_fall - edge_rise
    let k = k + 1
  end
  if (first < 0) or (last < 0) or (missing > 0)
    echo "error: fewer than $&closing_edge output cycles in window B"
  else
    let duty = 100 * high / (last - first)
    let period_ps = 1e12 * (last - first) / cycles
  end
else
  let swing = 0
end

* Report
echo "duty_pct = $&duty"
echo "swing_mvppd = $&swing"
echo "tank_mvppd = $&tank_mvppd"
echo "period_ps = $&period_ps"
echo "driver_ma = $&driver_ma"
echo "bias_ma = $&bias_ma"
echo "buffer_ma = $&buffer_ma"
echo "bias_out_ua = $&bias_out_ua"
quit 0
.endc

.end
