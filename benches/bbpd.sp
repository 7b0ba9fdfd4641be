Bang-bang phase detector testbench

* Reference edges every per from t0, each with its own divider offset offK at the sources
* The period is half the reference's to keep the runs short. The latch precharges in well
* under the 2 ns low phase, and bb_up holds in its set-reset latch either way.
* The div drivers see a lighter load than ref_clk, so skew delays them to bring the pin offsets near the source ones.
.param per=4n t0=1n half=15p skew=25.8p
.param off0=0 off1=0 off2=0 off3=0 off4=0 off5=0 off6=0 off7=0 off8=0 off9=0

* Supplies
Vdetector vdd_detector 0 {vdd}
Vdd vdd 0 {vdd}

* Reference clock, 30 ps edges through a kit inverter
Vref_source ref_source 0 PULSE({vdd} 0 {t0-half} {2*half} {2*half} {per/2-2*half} {per})
Xref_driver ref_clk ref_source vdd 0 sg13g2_inv_2

* Divider output pair
Vdiv_source div_source 0 PWL(0 {vdd}
+ {t0+off0+skew-half} {vdd} {t0+off0+skew+half} 0 {t0+per/2+skew-half} 0 {t0+per/2+skew+half} {vdd}
+ {t0+1*per+off1+skew-half} {vdd} {t0+1*per+off1+skew+half} 0 {t0+1*per+per/2+skew-half} 0 {t0+1*per+per/2+skew+half} {vdd}
+ {t0+2*per+off2+skew-half} {vdd} {t0+2*per+off2+skew+half} 0 {t0+2*per+per/2+skew-half} 0 {t0+2*per+per/2+skew+half} {vdd}
+ {t0+3*per+off3+skew-half} {vdd} {t0+3*per+off3+skew+half} 0 {t0+3*per+per/2+skew-half} 0 {t0+3*per+per/2+skew+half} {vdd}
+ {t0+4*per+off4+skew-half} {vdd} {t0+4*per+off4+skew+half} 0 {t0+4*per+per/2+skew-half} 0 {t0+4*per+per/2+skew+half} {vdd}
+ {t0+5*per+off5+skew-half} {vdd} {t0+5*per+off5+skew+half} 0 {t0+5*per+per/2+skew-half} 0 {t0+5*per+per/2+skew+half} {vdd}
+ {t0+6*per+off6+skew-half} {vdd} {t0+6*per+off6+skew+half} 0 {t0+6*per+per/2+skew-half} 0 {t0+6*per+per/2+skew+half} {vdd}
+ {t0+7*per+off7+skew-half} {vdd} {t0+7*per+off7+skew+half} 0 {t0+7*per+per/2+skew-half} 0 {t0+7*per+per/2+skew+half} {vdd}
+ {t0+8*per+off8+skew-half} {vdd} {t0+8*per+off8+skew+half} 0 {t0+8*per+per/2+skew-half} 0 {t0+8*per+per/2+skew+half} {vdd}
+ {t0+9*per+off9+skew-half} {vdd} {t0+9*per+off9+skew+half} 0 {t0+9*per+per/2+skew-half} 0 {t0+9*per+per/2+skew+half} {vdd})
Vdiv_b_source div_b_source 0 PWL(0 0
+ {t0+off0+skew-half} 0 {t0+off0+skew+half} {vdd} {t0+per/2+skew-half} {vdd} {t0+per/2+skew+half} 0
+ {t0+1*per+off1+skew-half} 0 {t0+1*per+off1+skew+half} {vdd} {t0+1*per+per/2+skew-half} {vdd} {t0+1*per+per/2+skew+half} 0
+ {t0+2*per+off2+skew-half} 0 {t0+2*per+off2+skew+half} {vdd} {t0+2*per+per/2+skew-half} {vdd} {t0+2*per+per/2+skew+half} 0
+ {t0+3*per+off3+skew-half} 0 {t0+3*per+off3+skew+half} {vdd} {t0+3*per+per/2+skew-half} {vdd} {t0+3*per+per/2+skew+half} 0
+ {t0+4*per+off4+skew-half} 0 {t0+4*per+off4+skew+half} {vdd} {t0+4*per+per/2+skew-half} {vdd} {t0+4*per+per/2+skew+half} 0
+ {t0+5*per+off5+skew-half} 0 {t0+5*per+off5+skew+half} {vdd} {t0+5*per+per/2+skew-half} {vdd} {t0+5*per+per/2+skew+half} 0
+ {t0+6*per+off6+skew-half} 0 {t0+6*per+off6+skew+half} {vdd} {t0+6*per+per/2+skew-half} {vdd} {t0+6*per+per/2+skew+half} 0
+ {t0+7*per+off7+skew-half} 0 {t0+7*per+off7+skew+half} {vdd} {t0+7*per+per/2+skew-half} {vdd} {t0+7*per+per/2+skew+half} 0
+ {t0+8*per+off8+skew-half} 0 {t0+8*per+off8+skew+half} {vdd} {t0+8*per+per/2+skew-half} {vdd} {t0+8*per+per/2+skew+half} 0
+ {t0+9*per+off9+skew-half} 0 {t0+9*per+off9+skew+half} {vdd} {t0+9*per+per/2+skew-half} {vdd} {t0+9*per+per/2+skew+half} 0)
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

* Search the threshold after a late and after an early decision
* Each run decides once at a far offset and then at the trial offset. Steps 0 and 1 try
* the ends of the range, and ten halvings follow, for 0.3 ps of resolution.
set history_right = 1
set bracketed = 1
foreach last 200e-12 -200e-12
  set low = -100e-12
  set high = 200e-12
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11
    let trial = ($low + $high)/2
    if $step eq 0
      let trial = $low
    end
    if $step eq 1
      let trial = $high
    end
    alterparam off0=$last
    alterparam off1=$&trial
    reset
    tran 1p 6.5n 0 1p
    let supply = v(vdd)[0]
    let vmid = supply/2
    let difference = v(div) - v(div_b)

    * Read both decisions and the trial offset at the pins
    let tref = 0
    let tdiv = 0
    let level_last = 0
    let level = 0
    meas tran tref when v(ref_clk)=vmid rise=2
    meas tran tdiv when difference=0 rise=1 td=3n
    meas tran level_last find v(bb_up) at=2.5n
    meas tran level find v(bb_up) at=6.4n
    let shift = tdiv - tref - trial
    let late = level gt vmid
    let late_last = level_last gt vmid
    if late_last ne ($last gt 0)
      set history_right = 0
    end
    if $step eq 0
      if late
        set bracketed = 0
      end
    end
    if $step eq 1
      if not late
        set bracketed = 0
      end
    end
    if $step gt 1
      if late
        set high = "$&trial"
      else
        set low = "$&trial"
      end
    end
    let pin_ps = (tdiv - tref)*1e12
    echo "search after $last: step $step offset_ps = $&pin_ps late = $&late"
  end
  let threshold = ($low + $high)/2 + shift
  if $last gt 0
    set threshold_after_late = "$&threshold"
  else
    set threshold_after_early = "$&threshold"
  end
  let resolution = $high - $low
  set resolution = "$&resolution"
  set shift = "$&shift"
end

* Threshold and aperture at the pins
* The aperture is the band where a decision depends on the last one, plus the search step.
let threshold = ($threshold_after_late + $threshold_after_early)/2
let aperture = abs($threshold_after_late - $threshold_after_early)/2 + $resolution/2
set threshold = "$&threshold"
set aperture = "$&aperture"

* Check the sign of nine decisions beyond the aperture, alternating late and early
* Cycle 0 decides 200 ps early, so the first checked decision also follows one. Cycles 1 to 9
* sit 1, 1, 3.2, 3.2, 10, 10, 32, 32 and 100 ps beyond the aperture, odd ones late.
foreach k 0 1 2 3 4 5 6 7 8 9
  let side = 2*($k - 2*floor($k/2)) - 1
  let distance = 1e-12*exp(2.302585*(floor(($k + 1)/2) - 1)/2)
  if $k eq 0
    let distance = 200e-12
  end
  let offset = $threshold - $shift + side*($aperture + distance)
  alterparam off{$k}=$&offset
end
reset
tran 1p 39n 0 1p
echo "progress: sign check simulated"
let supply = v(vdd)[0]
let vmid = supply/2
let difference = v(div) - v(div_b)
let supply_current = 0
meas tran supply_current avg i(vdetector) from=1n to=39n
let bbpd_power_uw = -supply_current*supply*1e6
let wrong = 0
let slowest = 0
let previous = 0
foreach k 1 2 3 4 5 6 7 8 9
  let window = 1n + $k*4n - 2n
  let sample_time = window + 3.5n
  let tref = 0
  let tdiv = 0
  let level = 0
  meas tran tref when v(ref_clk)=vmid rise=1 td=$&window
  meas tran tdiv when difference=0 rise=1 td=$&window
  meas tran level find v(bb_up) at=$&sample_time
  let offset_ps = (tdiv - tref)*1e12
  let late = level gt vmid
  let expected = $k - 2*floor($k/2)
  let right = late eq expected
  let wrong = wrong + 1 - right
  let delay_ps = 0
  if late ne previous
    let tup = 0
    meas tran tup when v(bb_up)=vmid cross=1 td=$&tref
    let delay_ps = (tup - tref)*1e12
  end
  if delay_ps gt slowest
    let slowest = delay_ps
  end
  echo "cycle $k: offset_ps = $&offset_ps late = $&late clock_to_bb_up_ps = $&delay_ps sign_right = $&right"
  let previous = late
end

* Figures
let threshold_ps = $threshold*1e12
let after_late_ps = $threshold_after_late*1e12
let after_early_ps = $threshold_after_early*1e12
let hysteresis_ps = after_late_ps - after_early_ps
let aperture_ps = $aperture*1e12
echo "bbpd_search_bracketed = $bracketed"
echo "bbpd_history_right = $history_right"
if $bracketed and $history_right
  echo "threshold_ps = $&threshold_ps"
else
  echo "threshold not found: the search range or the far decisions read the wrong way"
  echo "threshold_ps = 1000"
end
echo "threshold_after_late_ps = $&after_late_ps"
echo "threshold_after_early_ps = $&after_early_ps"
echo "hysteresis_ps = $&hysteresis_ps"
echo "aperture_ps = $&aperture_ps"
echo "wrong_sign_count = $&wrong"
echo "clock_to_bb_up_max_ps = $&slowest"
echo "bbpd_power_uw = $&bbpd_power_uw"
rusage time
.endc
.end
