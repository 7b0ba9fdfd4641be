Bang-bang phase detector testbench

.include header.spice
.include cells.spice

* The div drivers see a lighter load than ref_clk, so skew delays them to put the pin offsets on the list.
.param half=15p skew=25.8p

* Supplies
Vdetector vdd_detector 0 {vdd}
Vdd vdd 0 {vdd}

* Reference clock, 30 ps edges through a kit inverter
Vref_source ref_source 0 PULSE({vdd} 0 {2n-half} {2*half} {2*half} {4n-2*half} 8n)
Xref_driver ref_clk ref_source vdd 0 sg13g2_inv_2

* Divider output pair, one offset a cycle (ps)
* Cycles 7 to 15 straddle the detector's own threshold, about 25 ps late at tt with these edges.
* 60 -25 25 -5 5 -1 1 8 28 12 24 14 20 16 18 17
Vdiv_source div_source 0 PWL(0 {vdd}
+ {2.0600n-half+skew} {vdd} {2.0600n+half+skew} 0 {6.0600n-half+skew} 0 {6.0600n+half+skew} {vdd}
+ {9.9750n-half+skew} {vdd} {9.9750n+half+skew} 0 {13.9750n-half+skew} 0 {13.9750n+half+skew} {vdd}
+ {18.0250n-half+skew} {vdd} {18.0250n+half+skew} 0 {22.0250n-half+skew} 0 {22.0250n+half+skew} {vdd}
+ {25.9950n-half+skew} {vdd} {25.9950n+half+skew} 0 {29.9950n-half+skew} 0 {29.9950n+half+skew} {vdd}
+ {34.0050n-half+skew} {vdd} {34.0050n+half+skew} 0 {38.0050n-half+skew} 0 {38.0050n+half+skew} {vdd}
+ {41.9990n-half+skew} {vdd} {41.9990n+half+skew} 0 {45.9990n-half+skew} 0 {45.9990n+half+skew} {vdd}
+ {50.0010n-half+skew} {vdd} {50.0010n+half+skew} 0 {54.0010n-half+skew} 0 {54.0010n+half+skew} {vdd}
+ {58.0080n-half+skew} {vdd} {58.0080n+half+skew} 0 {62.0080n-half+skew} 0 {62.0080n+half+skew} {vdd}
+ {66.0280n-half+skew} {vdd} {66.0280n+half+skew} 0 {70.0280n-half+skew} 0 {70.0280n+half+skew} {vdd}
+ {74.0120n-half+skew} {vdd} {74.0120n+half+skew} 0 {78.0120n-half+skew} 0 {78.0120n+half+skew} {vdd}
+ {82.0240n-half+skew} {vdd} {82.0240n+half+skew} 0 {86.0240n-half+skew} 0 {86.0240n+half+skew} {vdd}
+ {90.0140n-half+skew} {vdd} {90.0140n+half+skew} 0 {94.0140n-half+skew} 0 {94.0140n+half+skew} {vdd}
+ {98.0200n-half+skew} {vdd} {98.0200n+half+skew} 0 {102.0200n-half+skew} 0 {102.0200n+half+skew} {vdd}
+ {106.0160n-half+skew} {vdd} {106.0160n+half+skew} 0 {110.0160n-half+skew} 0 {110.0160n+half+skew} {vdd}
+ {114.0180n-half+skew} {vdd} {114.0180n+half+skew} 0 {118.0180n-half+skew} 0 {118.0180n+half+skew} {vdd}
+ {122.0170n-half+skew} {vdd} {122.0170n+half+skew} 0 {126.0170n-half+skew} 0 {126.0170n+half+skew} {vdd})
Vdiv_b_source div_b_source 0 PWL(0 0
+ {2.0600n-half+skew} 0 {2.0600n+half+skew} {vdd} {6.0600n-half+skew} {vdd} {6.0600n+half+skew} 0
+ {9.9750n-half+skew} 0 {9.9750n+half+skew} {vdd} {13.9750n-half+skew} {vdd} {13.9750n+half+skew} 0
+ {18.0250n-half+skew} 0 {18.0250n+half+skew} {vdd} {22.0250n-half+skew} {vdd} {22.0250n+half+skew} 0
+ {25.9950n-half+skew} 0 {25.9950n+half+skew} {vdd} {29.9950n-half+skew} {vdd} {29.9950n+half+skew} 0
+ {34.0050n-half+skew} 0 {34.0050n+half+skew} {vdd} {38.0050n-half+skew} {vdd} {38.0050n+half+skew} 0
+ {41.9990n-half+skew} 0 {41.9990n+half+skew} {vdd} {45.9990n-half+skew} {vdd} {45.9990n+half+skew} 0
+ {50.0010n-half+skew} 0 {50.0010n+half+skew} {vdd} {54.0010n-half+skew} {vdd} {54.0010n+half+skew} 0
+ {58.0080n-half+skew} 0 {58.0080n+half+skew} {vdd} {62.0080n-half+skew} {vdd} {62.0080n+half+skew} 0
+ {66.0280n-half+skew} 0 {66.0280n+half+skew} {vdd} {70.0280n-half+skew} {vdd} {70.0280n+half+skew} 0
+ {74.0120n-half+skew} 0 {74.0120n+half+skew} {vdd} {78.0120n-half+skew} {vdd} {78.0120n+half+skew} 0
+ {82.0240n-half+skew} 0 {82.0240n+half+skew} {vdd} {86.0240n-half+skew} {vdd} {86.0240n+half+skew} 0
+ {90.0140n-half+skew} 0 {90.0140n+half+skew} {vdd} {94.0140n-half+skew} {vdd} {94.0140n+half+skew} 0
+ {98.0200n-half+skew} 0 {98.0200n+half+skew} {vdd} {102.0200n-half+skew} {vdd} {102.0200n+half+skew} 0
+ {106.0160n-half+skew} 0 {106.0160n+half+skew} {vdd} {110.0160n-half+skew} {vdd} {110.0160n+half+skew} 0
+ {114.0180n-half+skew} 0 {114.0180n+half+skew} {vdd} {118.0180n-half+skew} {vdd} {118.0180n+half+skew} 0
+ {122.0170n-half+skew} 0 {122.0170n+half+skew} {vdd} {126.0170n-half+skew} {vdd} {126.0170n+half+skew} 0)
Xdiv_driver div div_source vdd 0 sg13g2_inv_2
Xdiv_b_driver div_b div_b_source vdd 0 sg13g2_inv_2

Xdetector ref_clk div div_b bb_up vdd_detector 0 bbpd

* Loads, one logic inverter on ref_clk and the logic input on bb_up, each with wire
Xlogic logic_clk ref_clk vdd 0 sg13g2_inv_1
Cref_wire ref_clk 0 15f
Cdiv_wire div 0 5f
Cdiv_b_wire div_b 0 5f
Xsample logic_up bb_up vdd 0 sg13g2_inv_1
Cup_wire bb_up 0 5f

.options method=trap
.control
set num_threads=1
echo "running bbpd bench"
tran 1p 128n 0 1p

meas tran supply avg v(vdd) from=0 to=1n
let vmid = 0.5*supply
meas tran supply_current avg i(vdetector) from=8n to=128n
let bbpd_power_uw = -supply_current*supply*1e6
let input_difference = v(div)-v(div_b)

* Measure every decision
let previous = 1
let highest_early = -1000
let lowest_late = 1000
let wrong = 0
let k = 1
while k < 16
  let window = 2n + k*8n - 0.5n
  let sample_time = window + 4.5n
  let tref = -1
  let tdiv = -1
  let tup = -1
  meas tran tref when v(ref_clk)=$&vmid rise=1 td=$&window
  meas tran tdiv when input_difference=0 rise=1 td=$&window
  meas tran level find v(bb_up) at=$&sample_time
  let offset_ps = (tdiv-tref)*1e12
  let up = level gt vmid
  let expected = offset_ps gt 0
  if up eq previous
    let delay_ps = 0
  else
    meas tran tup when v(bb_up)=$&vmid cross=1 td=$&window
    let delay_ps = (tup-tref)*1e12
  end
  let right = up eq expected
  if k lt 7
    let wrong = wrong + 1 - right
  end
  if up
    if offset_ps lt lowest_late
      let lowest_late = offset_ps
    end
  else
    if offset_ps gt highest_early
      let highest_early = offset_ps
    end
  end
  echo "cycle $&k: offset_ps = $&offset_ps bb_up = $&up clock_to_bb_up_ps = $&delay_ps sign_right = $&right"
  let previous = up
  let k = k + 1
end

* Threshold lies between the latest offset read as early and the earliest read as late
let bbpd_time_offset_ps = (highest_early+lowest_late)/2
let bbpd_time_offset_bound_ps = (lowest_late-highest_early)/2
if bbpd_time_offset_bound_ps gt 100
  echo "bbpd_time_offset_ps not bracketed: highest early $&highest_early ps, lowest late $&lowest_late ps"
else
  echo "bbpd_time_offset_ps = $&bbpd_time_offset_ps"
  echo "bbpd_time_offset_bound_ps = $&bbpd_time_offset_bound_ps"
end
echo "bbpd_wrong_sign_count = $&wrong"
echo "bbpd_power_uw = $&bbpd_power_uw"
rusage time
.endc
.end
