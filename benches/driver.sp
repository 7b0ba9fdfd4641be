* Output driver bench

.include header.spice
.include cells.spice
.options method=trap

* Supplies ramped from zero
VBIAS supply_bias 0 PWL(0 0 20n {vdd})
VDRV supply_driver 0 PWL(0 0 20n {vdd})

* DCO buffer outputs
* The buffer inverters swing rail to rail around mid-supply with about 100 ohm output resistance.
VINP source_p 0 PULSE(0 {vdd} 0 25p 25p 100p 250p)
VINN source_n 0 PULSE({vdd} 0 0 25p 25p 100p 250p)
RSP source_p in_p 100
RSN source_n in_n 100
CWP in_p 0 5f
CWN in_n 0 5f

* Bias and driver
XBIAS ibias_bias supply_bias 0 bias
VIB ibias_bias ibias 0
XDRV in_p in_n out_p out_n ibias supply_driver 0 driver

* Receiver termination and pads
RTP out_p load_cm 50
RTN out_n load_cm 50
CLP out_p 0 0.3p
CLN out_n 0 0.3p

.control
set num_threads=1
tran 1p 96.2n 0 2p

* Window of 24 cycles after the bias has settled
* The mirror gates on ibias add up to over 2 pF, so the bias takes some 20 ns to settle after the ramp.
let cycles = 24
let closing_edge = cycles + 1
let vd = v(out_p) - v(out_n)
let first = -1
meas tran first when vd=0 rise=1 td=90n
let last = -1
meas tran last when vd=0 rise=$&closing_edge td=90n
if (first < 0) or (last < 0)
  echo "error: no differential crossings"
  quit 1
end

* Sum the high times
let high = 0
let k = 1
while k <= cycles
  let edge_rise = -1
  let edge_fall = -1
  meas tran edge_rise when vd=0 rise=$&k td=90n
  meas tran edge_fall when vd=0 fall=$&k td=$&first
  if (edge_rise < 0) or (edge_fall < 0)
    echo "error: missing crossing in cycle $&k"
    quit 1
  end
  let high = high + edge_fall - edge_rise
  let k = k + 1
end
let duty = 100 * high / (last - first)
let period_ps = 1e12 * (last - first) / cycles

* Swing, power and bias current
meas tran vd_max max vd from=$&first to=$&last
meas tran vd_min min vd from=$&first to=$&last
let swing = 1000 * (vd_max - vd_min)
let driver_power = -i(vdrv) * v(supply_driver)
let bias_power = -i(vbias) * v(supply_bias)
meas tran pdrv avg driver_power from=$&first to=$&last
meas tran pbias avg bias_power from=$&first to=$&last
meas tran ibias avg i(vib) from=$&first to=$&last
meas tran out_cm avg v(load_cm) from=$&first to=$&last

* Start-up time to 90% of the settled bias current
let target = 0.9 * ibias
let startup = -1
meas tran startup when i(vib)=$&target rise=1
if startup < 0
  echo "error: bias did not start"
  quit 1
end

* Report
let driver_mw = 1000 * pdrv
let bias_mw = 1000 * pbias
let ibias_ua = 1e6 * ibias
let startup_ns = 1e9 * startup
echo "swing_mvppd = $&swing"
echo "duty_pct = $&duty"
echo "period_ps = $&period_ps"
echo "driver_power_mw = $&driver_mw"
echo "bias_power_mw = $&bias_mw"
echo "ibias_ua = $&ibias_ua"
echo "output_cm_v = $&out_cm"
echo "startup_ns = $&startup_ns"
quit 0
.endc

.end
