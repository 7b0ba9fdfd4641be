Divide-by-32 divider testbench

.include header.spice
.include cells.spice

.param fclk=4e9
.param start1=0 start2=0 start3=0 start4=0 start5=0 start6=0
.option method=trap

* Supplies
Vdd vdd 0 {vdd}
Vdd_divider vdd_divider 0 {vdd}

* Clock from a sine through the source resistance and a kit inverter
* The inv_4 stands in for the DCO buffer's last inverter. An inv_2 cannot pull clk4g to
* the rail at ss and 5 GHz, and the first stage then miscounts.
Vsine sine 0 sin(0.6 0.5 {fclk})
Rsource sine clock_in 300
Cwire_in clock_in 0 1f
Xclock clk4g clock_in vdd 0 sg13g2_inv_4

* Device under test
Xdut clk4g div div_b div8 vdd_divider 0 divider

* Loads
* Each output carries the StrongARM input gate (5 fF) and 3 fF of wire.
Cload_div div 0 8f
Cload_div_b div_b 0 8f
Xlogic logic_in div8 vdd 0 sg13g2_inv_1
Cwire_logic logic_in 0 2f

* Power-up state
.ic v(xdut.count1)={start1*vdd} v(div)={start2*vdd} v(div_b)={start3*vdd}
.ic v(xdut.q1)={start4*vdd} v(xdut.q2)={start5*vdd} v(div8)={start6*vdd}

.control
set num_threads=1
let vmid = 0.6

* Sweep the input frequency
foreach f 3e9 4e9 5e9
  alterparam fclk=$f
  reset
  let period = 1/$f
  let tstop = 7*32*period + 2n
  let settle = 64*period
  tran 5p $&tstop 0 5p
  echo "progress: $f Hz simulated"

  * Clear the results, since a failed meas keeps its old value
  let t_first = 0
  let t_last = 0
  let t_div8_first = 0
  let t_div8_last = 0
  let t_clock = 0
  let t_b_fall = 0
  let t_b_rise = 0
  let t_a_fall = 0
  let t_cross_rise = 0
  let t_cross_fall = 0
  let v_cross_rise = 0
  let v_cross_fall = 0
  let i_divider = 0

  * Time four div periods and count the clk4g edges inside them
  meas tran t_first when v(div)=0.6 rise=1 td=$&settle
  meas tran t_last when v(div)=0.6 rise=5 td=$&settle
  meas tran t_div8_first when v(div8)=0.6 rise=1 td=$&settle
  meas tran t_div8_last when v(div8)=0.6 rise=17 td=$&settle
  let n = length(time)
  let high = v(clk4g) gt vmid
  let rising = high[1,n-1] and not high[0,n-2]
  let window = (time[1,n-1] gt t_first) and (time[1,n-1] le t_last)
  let edges = mean(rising and window)*(n-1)
  let ratio = edges/4
  let window8 = (time[1,n-1] gt t_div8_first) and (time[1,n-1] le t_div8_last)
  let edges8 = mean(rising and window8)*(n-1)
  let ratio8 = edges8/16

  * Trace one div edge back through the ripple stages
  let t_back = t_last - 8*period
  meas tran t_div8 when v(div8)=0.6 rise=1 td=$&t_back
  let t_back = t_div8 - 4*period
  meas tran t_q2 when v(xdut.q2)=0.6 rise=1 td=$&t_back
  let t_back = t_q2 - 2*period
  meas tran t_q1 when v(xdut.q1)=0.6 rise=1 td=$&t_back
  let t_back = t_q1 - period
  meas tran t_clock when v(clk4g)=0.6 rise=1 td=$&t_back
  let delay = t_last - t_clock

  * Skew of div against div_b at both edges
  let t_back = t_last - 1n
  meas tran t_b_fall when v(div_b)=0.6 fall=1 td=$&t_back
  meas tran t_cross_rise when v(div)=v(div_b) rise=1 td=$&t_back
  meas tran v_cross_rise find v(div) at=$&t_cross_rise
  meas tran t_a_fall when v(div)=0.6 fall=1 td=$&t_first
  meas tran t_b_rise when v(div_b)=0.6 rise=1 td=$&t_first
  meas tran t_cross_fall when v(div)=v(div_b) fall=1 td=$&t_first
  meas tran v_cross_fall find v(div) at=$&t_cross_fall
  let skew_rise = t_last - t_b_fall
  let skew_fall = t_a_fall - t_b_rise

  * Supply power over four div periods
  meas tran i_divider avg i(vdd_divider) from=$&t_first to=$&t_last
  let power = -i_divider*mean(v(vdd_divider))

  echo "ratio_$f = $&ratio"
  echo "ratio_div8_$f = $&ratio8"
  echo "delay_clk4g_to_div_$f = $&delay"
  echo "skew_rise_$f = $&skew_rise"
  echo "skew_fall_$f = $&skew_fall"
  echo "cross_level_rise_$f = $&v_cross_rise"
  echo "cross_level_fall_$f = $&v_cross_fall"
  echo "power_$f = $&power"
end

* Start from every counter state, legal or not, at 4 GHz
* Each code packs the power-up levels of count1, div, div_b, q1, q2 and div8, MSB first.
alterparam fclk=4e9
foreach code 0 11 21 30 38 40 51 61
  let code = $code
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
  reset
  tran 5p 36n 0 5p

  * Count clk4g edges over the two div periods after 10 ns
  let t_first = 0
  let t_last = 0
  let t_b_fall = 0
  meas tran t_first when v(div)=0.6 rise=1 td=10n
  meas tran t_last when v(div)=0.6 rise=3 td=10n
  let n = length(time)
  let high = v(clk4g) gt vmid
  let rising = high[1,n-1] and not high[0,n-2]
  let window = (time[1,n-1] gt t_first) and (time[1,n-1] le t_last)
  let ratio = mean(rising and window)*(n-1)/2
  let t_back = t_last - 1n
  meas tran t_b_fall when v(div_b)=0.6 fall=1 td=$&t_back
  let skew = t_last - t_b_fall
  echo "startup_ratio_$code = $&ratio"
  echo "startup_skew_$code = $&skew"
end
.endc

.end
