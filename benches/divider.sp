Divide-by-32 divider testbench

.param fclk=4e9 rst0=1 tassert=1n trel=2n

* Top of the DCO's range at the corner plus 5%, from the dco bench at that corner (make crossings)
.param ftop=4.7e9
.csparam ftop_hz={ftop}
.param start1=1 start2=0 start3=1 start4=0 start5=0 start6=0
.option method=trap

* Supplies
Vbuffer vdd_buffer 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* Tank
* Each side is a sine through half the tank's parallel resistance at resonance. The core's
* self-bias sits at half the supply within 1% at every corner (.op of coil, core and banks),
* and 0.35 V a side is the assumed smallest swing over the codes, below the 0.49 V of the
* centre code at tt.
.param swing=0.35 rtank=125
Vtank_p source_p 0 sin({vdd/2} {swing} {fclk})
Rtank_p source_p tank_p {rtank}
Vtank_n source_n 0 sin({vdd/2} {swing} {fclk} 0 0 180)
Rtank_n source_n tank_n {rtank}

* Device under test behind the DCO buffer
Xbuffer tank_p tank_n clk4g drv_p drv_n vdd_buffer 0 dco_buffer
Xdut clk4g div_rst div div_b div8 vdd_divider 0 divider

* Divider reset from the logic, 500 Ohm and 50 ps edges
Vreset reset_source 0 pwl(0 {rst0*vdd} {tassert-25p} {rst0*vdd} {tassert+25p} {vdd} {trel-25p} {vdd} {trel+25p} 0)
Rreset reset_source div_rst 500

* Loads
* Each divider output carries the StrongARM input inverter and 3 fF of wire, div8 the logic
* input, and each driver path output the driver's input pair.
Cload_div div 0 8f
Cload_div_b div_b 0 8f
Xlogic logic_in div8 vdd_logic 0 sg13g2_inv_1
Cwire_logic logic_in 0 2f
Cload_drv_p drv_p 0 11f
Cload_drv_n drv_n 0 11f

* Power-up state
.ic v(xdut.count1)={start1*vdd} v(div)={start2*vdd} v(div_b)={start3*vdd}
.ic v(xdut.q1)={start4*vdd} v(xdut.q2)={start5*vdd} v(div8)={start6*vdd}

.control
set num_threads=1

* Release at 2 ns and run seven div periods at each frequency
* A vector lives in the plot that made it, so each run derives its own after the tran.
* The third run, ghz 0, is the range top plus its margin and is labelled top.
foreach ghz 3 4 0
  let fclk_hz = $ghz*1e9
  set label = "{$ghz}ghz"
  if $ghz eq 0
    let fclk_hz = ftop_hz
    set label = top
  end
  alterparam fclk=$&fclk_hz
  reset
  let tstep = 1/(fclk_hz*50)
  let tstop = 2n + 7*32/fclk_hz
  tran $&tstep $&tstop 0 $&tstep
  let fclk_ghz = fclk_hz/1e9
  echo "progress: $&fclk_ghz GHz simulated"
  let period = 1/fclk_hz
  let tstop = 2n + 7*32*period
  let supply = v(vdd_divider)[0]
  let vmid = supply/2

  * Clear the results, since a failed meas keeps its old value
  let t_release = 0
  let t_first = 0
  let t_start = 0
  let t_last = 0
  let t_div8_first = 0
  let t_div8_last = 0
  let t_div8 = 0
  let t_q2 = 0
  let t_q1 = 0
  let t_clock = 0
  let t_b_fall = 0
  let t_b_rise = 0
  let t_a_fall = 0
  let t_cross_rise = 0
  let t_cross_fall = 0
  let v_cross_rise = 0
  let v_cross_fall = 0
  let i_divider = 0
  let i_buffer = 0
  let tank_high = 0
  let tank_low = 0
  let clock_high = 0
  let clock_low = 0

  * Swing at the tank and at the divider input
  let t_settled = 2n + 32*period
  meas tran tank_high max v(tank_p) from=$&t_settled to=$&tstop
  meas tran tank_low min v(tank_p) from=$&t_settled to=$&tstop
  meas tran clock_high max v(clk4g) from=$&t_settled to=$&tstop
  meas tran clock_low min v(clk4g) from=$&t_settled to=$&tstop
  let tank_swing = (tank_high - tank_low)/2

  * Time four div periods from the second one and count the clk4g rises inside them
  meas tran t_release when v(div_rst)=vmid fall=1
  meas tran t_first when v(div)=vmid rise=1 td=$&t_release
  meas tran t_start when v(div)=vmid rise=2 td=$&t_release
  meas tran t_last when v(div)=vmid rise=6 td=$&t_release
  meas tran t_div8_first when v(div8)=vmid rise=8 td=$&t_release
  meas tran t_div8_last when v(div8)=vmid rise=24 td=$&t_release
  let n = length(time)
  let high = v(clk4g) gt vmid
  let rising = high[1,n-1] and not high[0,n-2]
  let window = (time[1,n-1] gt t_start) and (time[1,n-1] le t_last)
  let ratio = mean(rising and window)*(n-1)/4
  let window8 = (time[1,n-1] gt t_div8_first) and (time[1,n-1] le t_div8_last)
  let ratio8 = mean(rising and window8)*(n-1)/16

  * Trace one div edge back through the ripple stages
  let t_back = t_last - 8*period
  meas tran t_div8 when v(div8)=vmid rise=1 td=$&t_back
  let t_back = t_div8 - 4*period
  meas tran t_q2 when v(xdut.q2)=vmid rise=1 td=$&t_back
  let t_back = t_q2 - 2*period
  meas tran t_q1 when v(xdut.q1)=vmid rise=1 td=$&t_back
  let t_back = t_q1 - period
  meas tran t_clock when v(clk4g)=vmid rise=1 td=$&t_back
  let delay = t_last - t_clock
  if $ghz eq 4
    set delay_4ghz = "$&delay"
  end

  * Count the clk4g rises from the release to the one that makes the first div edge
  let t_cause = t_first - delay + period/2
  let window = (time[1,n-1] gt t_release) and (time[1,n-1] le t_cause)
  let first_cycles = mean(rising and window)*(n-1)
  let first_delay = t_first - t_release

  * Skew of div against div_b at both edges
  let t_back = t_last - 1n
  meas tran t_b_fall when v(div_b)=vmid fall=1 td=$&t_back
  meas tran t_cross_rise when v(div)=v(div_b) rise=1 td=$&t_back
  meas tran v_cross_rise find v(div) at=$&t_cross_rise
  meas tran t_a_fall when v(div)=vmid fall=1 td=$&t_start
  meas tran t_b_rise when v(div_b)=vmid rise=1 td=$&t_start
  meas tran t_cross_fall when v(div)=v(div_b) fall=1 td=$&t_start
  meas tran v_cross_fall find v(div) at=$&t_cross_fall
  let skew_rise = t_last - t_b_fall
  let skew_fall = t_a_fall - t_b_rise

  * Supply power over four div periods
  meas tran i_divider avg i(vdivider) from=$&t_start to=$&t_last
  meas tran i_buffer avg i(vbuffer) from=$&t_start to=$&t_last
  let power = -i_divider*supply
  let buffer_power = -i_buffer*supply

  let tank_swing_mv = tank_swing*1e3
  let clock_high_mv = clock_high*1e3
  let clock_low_mv = clock_low*1e3
  let delay_ps = delay*1e12
  let first_delay_ps = first_delay*1e12
  let skew_rise_ps = skew_rise*1e12
  let skew_fall_ps = skew_fall*1e12
  let cross_rise_mv = v_cross_rise*1e3
  let cross_fall_mv = v_cross_fall*1e3
  let power_uw = power*1e6
  let buffer_power_uw = buffer_power*1e6
  echo "clock_{$label}_ghz = $&fclk_ghz"
  echo "tank_swing_{$label}_mv = $&tank_swing_mv"
  echo "clk4g_high_{$label}_mv = $&clock_high_mv"
  echo "clk4g_low_{$label}_mv = $&clock_low_mv"
  echo "ratio_{$label} = $&ratio"
  echo "ratio_div8_{$label} = $&ratio8"
  echo "first_edge_cycles_{$label} = $&first_cycles"
  echo "first_edge_delay_{$label}_ps = $&first_delay_ps"
  echo "delay_clk4g_to_div_{$label}_ps = $&delay_ps"
  echo "skew_rise_{$label}_ps = $&skew_rise_ps"
  echo "skew_fall_{$label}_ps = $&skew_fall_ps"
  echo "cross_level_rise_{$label}_mv = $&cross_rise_mv"
  echo "cross_level_fall_{$label}_mv = $&cross_fall_mv"
  echo "power_{$label}_uw = $&power_uw"
  echo "buffer_power_{$label}_uw = $&buffer_power_uw"
  if $ghz eq 4
    echo "first_edge_cycles = $&first_cycles"
    echo "first_edge_delay_ps = $&first_delay_ps"
  end
end

* Reset a running divider at 4 ns and release it at eight clk4g phases, 4 GHz
* Each run starts from another power-up state, packed as count1, div, div_b, q1, q2, div8.
alterparam fclk=4e9
alterparam rst0=0
alterparam tassert=4n
set held = 0
foreach phase 0 1 2 3 4 5 6 7
  let code = 11 + 17*$phase - 64*floor((11 + 17*$phase)/64)
  let s1 = floor(code/32) - 2*floor(code/64)
  let s2 = floor(code/16) - 2*floor(code/32)
  let s3 = floor(code/8) - 2*floor(code/16)
  let s4 = floor(code/4) - 2*floor(code/8)
  let s5 = floor(code/2) - 2*floor(code/4)
  let s6 = code - 2*floor(code/2)
  alterparam start1=$&s1
  alterparam start2=$&s2
  alterparam start3=$&s3
  alterparam start4=$&s4
  alterparam start5=$&s5
  alterparam start6=$&s6
  let release = 7n + $phase*31.25p
  alterparam trel=$&release
  reset
  let tstop = release + 9n
  tran 5p $&tstop 0 5p
  echo "progress: release at phase $phase simulated"
  let period = 250p
  let delay = $delay_4ghz
  let supply = v(vdd_divider)[0]
  let vmid = supply/2

  * Count div rises while the reset is held, then the clk4g rises up to the first one after it
  let t_assert = 0
  let t_release = 0
  let t_first = 0
  meas tran t_assert when v(div_rst)=vmid rise=1
  meas tran t_release when v(div_rst)=vmid fall=1
  meas tran t_first when v(div)=vmid rise=1 td=$&t_release
  let n = length(time)
  let high = v(clk4g) gt vmid
  let rising = high[1,n-1] and not high[0,n-2]
  let div_high = v(div) gt vmid
  let div_rising = div_high[1,n-1] and not div_high[0,n-2]
  let window = (time[1,n-1] gt t_assert + 1n) and (time[1,n-1] le t_release)
  let held = $held + mean(div_rising and window)*(n-1)
  set held = "$&held"
  let t_cause = t_first - delay + period/2
  let window = (time[1,n-1] gt t_release) and (time[1,n-1] le t_cause)
  let first_cycles = mean(rising and window)*(n-1)
  let first_delay_ps = (t_first - t_release)*1e12
  if $phase eq 0
    let i_reset = 0
    let t_held = t_assert + 1n
    meas tran i_reset avg i(vdivider) from=$&t_held to=$&t_release
    let reset_power_uw = -i_reset*supply*1e6
    echo "reset_power_uw = $&reset_power_uw"
  end
  let t_clock = 0
  meas tran t_clock when v(clk4g)=vmid rise=1 td=$&t_release
  let clock_after_ps = (t_clock - t_release)*1e12
  echo "release_to_clk4g_phase{$phase}_ps = $&clock_after_ps"
  echo "first_edge_cycles_phase{$phase} = $&first_cycles"
  echo "first_edge_delay_phase{$phase}_ps = $&first_delay_ps"
end
echo "div_rises_while_reset = $held"
.endc

.end
