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

* Keep the bias output current and the tails' operating points
save all @n.xdriver.xmnd.nsg13_lv_nmos[ids]
save @n.xdriver.xmto.nsg13_lv_nmos[ids] @n.xdriver.xmto.nsg13_lv_nmos[vdss]
save @n.xdriver.xmta.nsg13_lv_nmos[ids] @n.xdriver.xmta.nsg13_lv_nmos[vdss]
tran 1p 72n 0 2.5p

* Settling windows
* Window A (48 to 60 ns) must agree with window B (60 to 72 ns), where the duty cycle and swing are read.
* The offset loop settles in about 40 ns from the operating point, so both windows start after it.
let vt = v(tank_p) - v(tank_n)
let vd = v(out_p) - v(out_n)
let idrv = -i(vdriver)
let ibias_supply = -i(vbias)
let ibuffer = -i(vbuffer)
meas tran tank_max_a max vt from=48n to=60n
meas tran tank_min_a min vt from=48n to=60n
meas tran tank_max_b max vt from=60n to=72n
meas tran tank_min_b min vt from=60n to=72n
meas tran idrv_a avg idrv from=48n to=60n
meas tran idrv_b avg idrv from=60n to=72n
meas tran ibias_b avg ibias_supply from=60n to=72n
meas tran ibuffer_b avg ibuffer from=60n to=72n
meas tran ibias_out_b avg @n.xdriver.xmnd.nsg13_lv_nmos[ids] from=60n to=72n
meas tran vd_max max vd from=60n to=72n
meas tran vd_min min vd from=60n to=72n
let tank_a = tank_max_a - tank_min_a
let tank_b = tank_max_b - tank_min_b
let swing = 1000 * (vd_max - vd_min)
let tank_mvppd = 1000 * tank_b
let driver_ma = 1000 * idrv_b
meas tran supply avg v(vdd_driver) from=60n to=72n
let driver_mw = driver_ma * supply
let bias_ma = 1000 * ibias_b
let buffer_ma = 1000 * ibuffer_b
let buffer_mw = buffer_ma * supply
let bias_out_ua = 1e6 * ibias_out_b

* Tails and offset loop
* A failed meas keeps its old value, so each starts from a value that fails its check.
let output_tail_a = -1
let output_tail_v = -1
let output_tail_vdsat = -1
let loop_tail_a = -1
let loop_tail_v = -1
let loop_tail_vdsat = -1
let trim_a = -10
let trim_b = -1
meas tran output_tail_a avg @n.xdriver.xmto.nsg13_lv_nmos[ids] from=60n to=72n
meas tran output_tail_v avg v(xdriver.otail) from=60n to=72n
meas tran output_tail_vdsat avg @n.xdriver.xmto.nsg13_lv_nmos[vdss] from=60n to=72n
meas tran loop_tail_a avg @n.xdriver.xmta.nsg13_lv_nmos[ids] from=60n to=72n
meas tran loop_tail_v avg v(xdriver.atail) from=60n to=72n
meas tran loop_tail_vdsat avg @n.xdriver.xmta.nsg13_lv_nmos[vdss] from=60n to=72n
meas tran trim_a avg v(xdriver.trim) from=48n to=60n
meas tran trim_b avg v(xdriver.trim) from=60n to=72n
let output_tail_ma = 1000 * output_tail_a
let loop_tail_ua = 1e6 * loop_tail_a
let trim_drift_mv = 1000 * (trim_b - trim_a)

* Check the oscillator, the bias and the offset loop
* A dying tank or a dead bias still gives crossings, so all three are checked before any edge is timed.
* A failed check prints a failing figure, a swing and duty cycle of 0, with no ngspice error, which would void the run.
* A 1 mV drift of trim moves the duty cycle by about 0.02 points.
let alive = 1
if tank_b < 0.2
  echo "not working: tank amplitude $&tank_mvppd mVppd, the oscillator did not start"
  let alive = 0
end
if abs(tank_b - tank_a) > 0.02 * tank_b
  echo "not working: tank amplitude moved from $&tank_a to $&tank_b Vppd between the windows"
  let alive = 0
end
if idrv_b < 1m
  echo "not working: driver draws $&driver_ma mA, the bias did not start"
  let alive = 0
end
if abs(idrv_b - idrv_a) > 0.02 * idrv_b
  echo "not working: driver current moved from $&idrv_a to $&idrv_b A between the windows"
  let alive = 0
end
if loop_tail_a < 4u
  echo "not working: offset loop tail carries $&loop_tail_ua uA, the loop is dead"
  let alive = 0
end
if (trim_b < 0.15) or (trim_b > supply - 0.15)
  echo "not working: offset loop node at $&trim_b V, the loop is at the end of its range"
  let alive = 0
end
if abs(trim_drift_mv) > 2
  echo "not working: offset loop node moved $&trim_drift_mv mV between the windows, the loop has not settled"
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
  meas tran first when vd=0 rise=1 td=60n
  meas tran last when vd=0 rise=$&closing_edge td=60n
  let high = 0
  let missing = 0
  let k = 1
  while k <= cycles
    let edge_rise = -1
    let edge_fall = -1
    meas tran edge_rise when vd=0 rise=$&k td=60n
    meas tran edge_fall when vd=0 fall=$&k td=$&first
    if (edge_rise < 0) or (edge_fall < 0)
      let missing = 1
    end
    let high = high + edge_fall - edge_rise
    let k = k + 1
  end
  if (first < 0) or (last < 0) or (missing > 0)
    echo "not working: fewer than $&closing_edge output cycles in window B"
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
echo "driver_mw = $&driver_mw"
echo "bias_ma = $&bias_ma"
echo "buffer_ma = $&buffer_ma"
echo "buffer_mw = $&buffer_mw"
echo "bias_out_ua = $&bias_out_ua"
echo "output_tail_ma = $&output_tail_ma"
echo "output_tail_v = $&output_tail_v"
echo "output_tail_vdsat = $&output_tail_vdsat"
echo "loop_tail_ua = $&loop_tail_ua"
echo "loop_tail_v = $&loop_tail_v"
echo "loop_tail_vdsat = $&loop_tail_vdsat"
echo "trim_v = $&trim_b"
echo "trim_drift_mv = $&trim_drift_mv"
quit 0
.endc

.end
