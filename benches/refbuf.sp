Reference buffer testbench

* models and cells come from the sign-off netlist

* Supplies
Vbuffer vdd_buffer 0 {vdd}
Vdd vdd 0 {vdd}

* Off-chip reference, 0.8 Vpp square with 100 ps edges behind 50 ohm
Vsquare square_source 0 PWL(0 0 0.1n 0.4 4n 0.4 4.1n -0.4 8n -0.4 8.1n 0.4) r=0.1n
Rsquare square_source square_in 50
Cpad_square square_in 0 0.2p

* Same reference as a sine
Vsine sine_source 0 SIN(0 0.4 125meg)
Rsine sine_source sine_in 50
Cpad_sine sine_in 0 0.2p

* Buffers under test
Xsquare square_in square_clk vdd_buffer 0 refbuf
Xsine sine_in sine_clk vdd 0 refbuf

* Next stages, detector clock and one logic inverter with 15 fF of wire
Xdetector_square square_clk vdd 0 up_square vdd 0 bbpd
Xlogic_square logic_square square_clk vdd 0 sg13g2_inv_1
Cwire_square square_clk 0 15f
Cup_square up_square 0 3f
Xdetector_sine sine_clk vdd 0 up_sine vdd 0 bbpd
Xlogic_sine logic_sine sine_clk vdd 0 sg13g2_inv_1
Cwire_sine sine_clk 0 15f
Cup_sine up_sine 0 3f

.options method=trap
.control
set num_threads=1
tran 2p 48n 0 2p
echo "running refbuf bench"

* Measure over the sixth reference cycle
meas tran supply avg v(vdd) from=0 to=1n
let vlow = 0.1*supply
let vhigh = 0.9*supply
let vmid = 0.5*supply
meas tran rise_ps trig v(square_clk) val=$&vlow rise=1 td=39n targ v(square_clk) val=$&vhigh rise=1 td=39n
meas tran fall_ps trig v(square_clk) val=$&vhigh fall=1 td=39n targ v(square_clk) val=$&vlow fall=1 td=39n
meas tran high_ns trig v(square_clk) val=$&vmid rise=1 td=39n targ v(square_clk) val=$&vmid fall=1 td=39n
meas tran delay_ps trig v(square_in) val=0 rise=1 td=39n targ v(square_clk) val=$&vmid rise=1 td=39n
meas tran low_level min v(square_clk) from=40n to=48n
meas tran high_level max v(square_clk) from=40n to=48n
meas tran gate_high max v(xsquare.gate) from=40n to=48n
meas tran gate_low min v(xsquare.gate) from=40n to=48n
meas tran supply_current avg i(vbuffer) from=40n to=48n
meas tran sine_rise_ps trig v(sine_clk) val=$&vlow rise=1 td=39n targ v(sine_clk) val=$&vhigh rise=1 td=39n
meas tran sine_fall_ps trig v(sine_clk) val=$&vhigh fall=1 td=39n targ v(sine_clk) val=$&vlow fall=1 td=39n
meas tran sine_high_ns trig v(sine_clk) val=$&vmid rise=1 td=39n targ v(sine_clk) val=$&vmid fall=1 td=39n

* Report
let refbuf_rise_10_90_ps = rise_ps*1e12
let refbuf_fall_90_10_ps = fall_ps*1e12
let refbuf_duty_percent = high_ns*125e6*100
let refbuf_delay_ps = delay_ps*1e12
let refbuf_swing_low_v = low_level
let refbuf_swing_high_v = high_level
let refbuf_gate_swing_v = gate_high-gate_low
let refbuf_power_uw = -supply_current*supply*1e6
let refbuf_sine_rise_10_90_ps = sine_rise_ps*1e12
let refbuf_sine_fall_90_10_ps = sine_fall_ps*1e12
let refbuf_sine_duty_percent = sine_high_ns*125e6*100
echo "refbuf_rise_10_90_ps = $&refbuf_rise_10_90_ps"
echo "refbuf_fall_90_10_ps = $&refbuf_fall_90_10_ps"
echo "refbuf_duty_percent = $&refbuf_duty_percent"
echo "refbuf_delay_ps = $&refbuf_delay_ps"
echo "refbuf_swing_low_v = $&refbuf_swing_low_v"
echo "refbuf_swing_high_v = $&refbuf_swing_high_v"
echo "refbuf_gate_swing_v = $&refbuf_gate_swing_v"
echo "refbuf_power_uw = $&refbuf_power_uw"
echo "refbuf_sine_rise_10_90_ps = $&refbuf_sine_rise_10_90_ps"
echo "refbuf_sine_fall_90_10_ps = $&refbuf_sine_fall_90_10_ps"
echo "refbuf_sine_duty_percent = $&refbuf_sine_duty_percent"
rusage time
.endc
.end
