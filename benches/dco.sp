* DCO range, start-up, pushing and divide ratio

.option method=trap

* solver
* KLU factors this deck in a third of SPARSE's time. The divider's operating point is no logic
* state, so the solver picks its starting phase, and a window that a divider edge reaches moved
* by up to 17 kHz between the two.
.option klu

* leakage-only nodes
* The divider's clocked nodes keep no DC path but leakage while its clock stands still. At ss and
* -40 C, and at ff and 125 C with the tank's common mode near 0.71 V, the solver then stops on a
* singular matrix. A 1 GOhm shunt on every node sets them, and it adds 1 nS to a tank loss of 2 mS.
.option rshunt=1e9

* supplies, one IP supply on four pins
Vcore vdd_core 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vbuffer vdd_buffer 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vlogic vdd_logic 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Vbias_pin vdd_bias 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* oscillator under test
Xcoil tank_p tank_n 0 coil
Xcore tank_p tank_n inter0 inter1 inter2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23
+ fine24 fine25 fine26 fine27 fine28 fine29 fine30 code_i0 code_i1 code_i2 code_f0 code_f1 code_f2
+ code_f3 code_f4 code_f5 code_f6 code_f7 code_f8 code_f9 code_f10 code_f11 code_f12 code_f13
+ code_f14 code_f15 code_f16 code_f17 code_f18 code_f19 code_f20 code_f21 code_f22 code_f23 code_f24
+ code_f25 code_f26 code_f27 code_f28 code_f29 code_f30 vdd_core 0 dco_core
Xcoarse tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4 vbias 0 coarse_bank
Xdrivers code_c0 code_c1 code_c2 code_c3 code_c4 code_i0 code_i1 code_i2 code_f0 code_f1 code_f2
+ code_f3 code_f4 code_f5 code_f6 code_f7 code_f8 code_f9 code_f10 code_f11 code_f12 code_f13
+ code_f14 code_f15 code_f16 code_f17 code_f18 code_f19 code_f20 code_f21 code_f22 code_f23 code_f24
+ code_f25 code_f26 code_f27 code_f28 code_f29 code_f30 coarse0 coarse1 coarse2 coarse3 coarse4
+ inter0 inter1 inter2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 vdd_logic 0 bank_driver
Xbuffer tank_p tank_n clk4g drv_p drv_n vdd_buffer 0 dco_buffer
Xdivider clk4g div_rst div div_b div8 vdd_logic 0 divider
Rdiv_rst div_rst 0 1k

* varactor bias, its current output into a copy of the driver's mirror input
Xbias ibias vbias vdd_bias 0 bias
XMload ibias ibias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=4

* next stages
Cload_div div 0 5f $ detector input inverter 1.5u/2.25u and wire
Cload_div_b div_b 0 5f
Cload_div8 div8 0 6f $ logic input flop and route
Cload_drv_p drv_p 0 11f $ driver input, 54 fF MIM in series with a 3u/4.5u inverter, and wire
Cload_drv_n drv_n 0 11f

* start and impedance probes
* The start pulse leaves about 1 mV across the tank, so the run shows growth from noise level.
Istart tank_n tank_p pulse(0 10u 50p 10p 10p 40p 1)
Iprobe tank_n tank_p dc 0 ac 1

* bank codes from the logic, 500 Ohm output; the control block writes each schedule
Vcode_c0 source_c0 0 dc 0 pwl(0 0 1 0)
Rcode_c0 source_c0 code_c0 500
Vcode_c1 source_c1 0 dc 0 pwl(0 0 1 0)
Rcode_c1 source_c1 code_c1 500
Vcode_c2 source_c2 0 dc 0 pwl(0 0 1 0)
Rcode_c2 source_c2 code_c2 500
Vcode_c3 source_c3 0 dc 0 pwl(0 0 1 0)
Rcode_c3 source_c3 code_c3 500
Vcode_c4 source_c4 0 dc 0 pwl(0 0 1 0)
Rcode_c4 source_c4 code_c4 500
Vcode_i0 source_i0 0 dc 0 pwl(0 0 1 0)
Rcode_i0 source_i0 code_i0 500
Vcode_i1 source_i1 0 dc 0 pwl(0 0 1 0)
Rcode_i1 source_i1 code_i1 500
Vcode_i2 source_i2 0 dc 0 pwl(0 0 1 0)
Rcode_i2 source_i2 code_i2 500
Vcode_f0 source_f0 0 dc 0 pwl(0 0 1 0)
Rcode_f0 source_f0 code_f0 500
Vcode_f1 source_f1 0 dc 0 pwl(0 0 1 0)
Rcode_f1 source_f1 code_f1 500
Vcode_f2 source_f2 0 dc 0 pwl(0 0 1 0)
Rcode_f2 source_f2 code_f2 500
Vcode_f3 source_f3 0 dc 0 pwl(0 0 1 0)
Rcode_f3 source_f3 code_f3 500
Vcode_f4 source_f4 0 dc 0 pwl(0 0 1 0)
Rcode_f4 source_f4 code_f4 500
Vcode_f5 source_f5 0 dc 0 pwl(0 0 1 0)
Rcode_f5 source_f5 code_f5 500
Vcode_f6 source_f6 0 dc 0 pwl(0 0 1 0)
Rcode_f6 source_f6 code_f6 500
Vcode_f7 source_f7 0 dc 0 pwl(0 0 1 0)
Rcode_f7 source_f7 code_f7 500
Vcode_f8 source_f8 0 dc 0 pwl(0 0 1 0)
Rcode_f8 source_f8 code_f8 500
Vcode_f9 source_f9 0 dc 0 pwl(0 0 1 0)
Rcode_f9 source_f9 code_f9 500
Vcode_f10 source_f10 0 dc 0 pwl(0 0 1 0)
Rcode_f10 source_f10 code_f10 500
Vcode_f11 source_f11 0 dc 0 pwl(0 0 1 0)
Rcode_f11 source_f11 code_f11 500
Vcode_f12 source_f12 0 dc 0 pwl(0 0 1 0)
Rcode_f12 source_f12 code_f12 500
Vcode_f13 source_f13 0 dc 0 pwl(0 0 1 0)
Rcode_f13 source_f13 code_f13 500
Vcode_f14 source_f14 0 dc 0 pwl(0 0 1 0)
Rcode_f14 source_f14 code_f14 500
Vcode_f15 source_f15 0 dc 0 pwl(0 0 1 0)
Rcode_f15 source_f15 code_f15 500
Vcode_f16 source_f16 0 dc 0 pwl(0 0 1 0)
Rcode_f16 source_f16 code_f16 500
Vcode_f17 source_f17 0 dc 0 pwl(0 0 1 0)
Rcode_f17 source_f17 code_f17 500
Vcode_f18 source_f18 0 dc 0 pwl(0 0 1 0)
Rcode_f18 source_f18 code_f18 500
Vcode_f19 source_f19 0 dc 0 pwl(0 0 1 0)
Rcode_f19 source_f19 code_f19 500
Vcode_f20 source_f20 0 dc 0 pwl(0 0 1 0)
Rcode_f20 source_f20 code_f20 500
Vcode_f21 source_f21 0 dc 0 pwl(0 0 1 0)
Rcode_f21 source_f21 code_f21 500
Vcode_f22 source_f22 0 dc 0 pwl(0 0 1 0)
Rcode_f22 source_f22 code_f22 500
Vcode_f23 source_f23 0 dc 0 pwl(0 0 1 0)
Rcode_f23 source_f23 code_f23 500
Vcode_f24 source_f24 0 dc 0 pwl(0 0 1 0)
Rcode_f24 source_f24 code_f24 500
Vcode_f25 source_f25 0 dc 0 pwl(0 0 1 0)
Rcode_f25 source_f25 code_f25 500
Vcode_f26 source_f26 0 dc 0 pwl(0 0 1 0)
Rcode_f26 source_f26 code_f26 500
Vcode_f27 source_f27 0 dc 0 pwl(0 0 1 0)
Rcode_f27 source_f27 code_f27 500
Vcode_f28 source_f28 0 dc 0 pwl(0 0 1 0)
Rcode_f28 source_f28 code_f28 500
Vcode_f29 source_f29 0 dc 0 pwl(0 0 1 0)
Rcode_f29 source_f29 code_f29 500
Vcode_f30 source_f30 0 dc 0 pwl(0 0 1 0)
Rcode_f30 source_f30 code_f30 500

.control
set num_threads=1
set noaskquit

* keep only the vectors the measures read
* Every node of the first two runs took about 1 GB.
save v(tank_p) v(tank_n) v(div) v(vdd_core) i(vcore) v(vbias)

* row figures, failing until measured
set f_lowest_ghz = 99
set f_highest_ghz = 0
set coarse_overlap_mhz = -1000
set fine_span_steps = 0
set divide_ratio_lowest = 0
set divide_ratio_highest = 0
set pushing_mhz_per_v = 1e6
set coarse_step_4g_mhz = 0
set pushing_up_mhz_per_v = 1e6
set pushing_down_mhz_per_v = 1e6

* Every check that can't run jumps to the report and leaves its figures failing.
repeat 1

  * operating point at the largest capacitance, code (0, 0, 0)
  * A failed op leaves its vectors empty or missing.
  op
  let op_points = 0
  let op_points = length(v(tank_p))
  if op_points = 0
    echo "no operating point: no transient runs"
    goto report
  end
  let supply = v(vdd_core)
  set supply = $&supply
  let value = v(vbias)
  echo "vbias_v = $&value"

  * start-up check at code (0, 0, 0)
  * The startup bench prints the start-up gain. This check takes the same loop gain only to keep
  * the transients off a core that can't start: a gm that can't be read or a missing resonance
  * leaves it at 0.
  let gm_n1 = 0
  let gm_n2 = 0
  let gm_p1 = 0
  let gm_p2 = 0
  let gm_n1 = @n.xcore.xmn1.nsg13_lv_nmos[gm]
  let gm_n2 = @n.xcore.xmn2.nsg13_lv_nmos[gm]
  let gm_p1 = @n.xcore.xmp1.nsg13_lv_pmos[gm]
  let gm_p2 = @n.xcore.xmp2.nsg13_lv_pmos[gm]
  let pair_read = (gm_n1 gt 0) * (gm_n2 gt 0) * (gm_p1 gt 0) * (gm_p2 gt 0)
  let g_negative = (gm_n1 + gm_n2 + gm_p1 + gm_p2) / 4
  set pair_read = $&pair_read
  set g_negative = $&g_negative
  ac lin 501 3.0g 5.5g
  let z = v(tank_p) - v(tank_n)
  let zi = imag(z)
  let zr = real(z)
  let f_resonance = 0
  let r_resonance = 0
  meas ac f_resonance when zi = 0 fall = 1
  if f_resonance gt 0
    meas ac r_resonance find zr at = f_resonance
  end
  let g_negative = $g_negative
  let g_loss = 0
  if r_resonance ne 0
    let g_loss = 1 / r_resonance + g_negative
  end
  let gain = 0
  if $pair_read * (g_loss gt 0)
    let gain = g_negative / g_loss
  end
  echo "start-up check at code (0, 0, 0): loop gain $&gain"
  if gain lt 1
    echo "the core does not start at code (0, 0, 0): no transient runs"
    goto report
  end

  * range run, the run at the coarse code that holds 4.000 GHz, then the supply steps
  * The range run takes 2.5 ps trap steps to stay within its time, and trap lowers a tank by
  * (wh)^2/12, so its frequencies read 1.0 MHz low at 3.7 GHz and 1.6 MHz low at 4.3 GHz. The
  * shift is nearly equal for adjacent codes and drops out of the steps and the overlap. The other
  * runs take 1.25 ps steps (0.33 MHz).
  * Each code word is coarse * 10000 + inter * 100 + fine. The range run starts from 1 mV at
  * (16, 1, 16), steps every coarse code at (c, 1, 16), takes the span corners at both coarse ends,
  * and holds each range end long enough for one whole divider period. A coarse change kicks the
  * varactor gates, which settle through their rhigh in about 2.5 ns, so every slot that changes
  * the coarse code settles for 6 ns. The second run starts from
  * 1 mV at the largest capacitance, then steps the intermediate and fine banks. The third starts
  * from 1 mV at the code nearest 4.000 GHz with the supply 30 mV high, then steps it to nominal
  * and to 30 mV low, and the code levels follow the supply. The first slot of the second and
  * third runs lasts long enough for the slowest start, about 6 ns at ss and -40 C.
  set coarse_4g = 16
  set inter_4g = 1
  set fine_4g = 16
  foreach run 1 2 3
    setplot new
    set schedule = $curplot
    if $run = 1
      compose codes values 160116 116 10116 20116 30116 40116 50116 60116 70116 80116 90116 100116 110116 120116 130116 140116 150116 160116 170116 180116 190116 200116 210116 220116 230116 240116 250116 260116 270116 280116 290116 300116 310116 0 731 310000 310731 16 310716
      compose lengths values 8n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 7.5n 2n 7.5n 2n 19n 19n
      compose settles values 5n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 6n 0.6n 6n 0.6n 6n 6n
      compose cycles values 10 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 5 5
      let step = 2.5p
    end
    if $run = 2
      let base = $coarse_4g * 10000
      compose codes values 0 16 116 216 316 416 516 616 716 100 131
      let index = 1
      while index lt 11
        let codes[index] = codes[index] + base
        let index = index + 1
      end
      compose lengths values 10n 2.5n 2.5n 2.5n 2.5n 2.5n 2.5n 2.5n 2.5n 2.5n 2.5n
      compose settles values 8n 0.9n 0.9n 0.9n 0.9n 0.9n 0.9n 0.9n 0.9n 0.9n 0.9n
      compose cycles values 5 5 5 5 5 5 5 5 5 5 5
      let step = 1.25p
    end
    if $run = 3
      * The fine nodes follow a code level through 100 kOhm, about 1 ns, so each step settles
      * 3.5 ns. The trap shift is alike in the three windows and drops out of the differences.
      let target = $coarse_4g * 10000 + $inter_4g * 100 + $fine_4g
      let codes = vector(3) * 0 + target
      * compose would read "0 -0.03" as one difference
      let shifts = vector(3) * 0
      let shifts[0] = 0.03
      let shifts[2] = -0.03
      compose lengths values 11n 7n 7n
      compose settles values 8n 3.5n 3.5n
      let cycles = vector(3) * 0 + 10
      let step = 1.25p
    else
      let shifts = vector(length(codes)) * 0
    end
    let slots = length(codes)

    * slot start times
    let starts = vector(slots)
    let index = 1
    while index lt slots
      let starts[index] = starts[index - 1] + lengths[index - 1]
      let index = index + 1
    end
    let stop = starts[slots - 1] + lengths[slots - 1]

    * write each code line as a piecewise-linear schedule with 50 ps edges
    compose weights values 1 2 4 8 16 1 2 4
    let bit = 0
    while bit lt 39
      let schedule = vector(4 * slots)
      let index = 0
      while index lt slots
        let c = floor(codes[index] / 10000)
        let i = floor(codes[index] / 100) - 100 * c
        let f = codes[index] - 10000 * c - 100 * i
        let rail = $supply + shifts[index]
        if bit lt 5
          let weight = weights[bit]
          let level = rail * (floor(c / weight) - 2 * floor(c / weight / 2))
        end
        if bit ge 5 and bit lt 8
          let weight = weights[bit]
          let level = rail * (floor(i / weight) - 2 * floor(i / weight / 2))
        end
        if bit ge 8
          let level = rail * ((bit - 8) lt f)
        end
        if index = 0
          let previous = level
          let first_level = level
        end
        let schedule[4 * index] = starts[index]
        let schedule[4 * index + 1] = previous
        let schedule[4 * index + 2] = starts[index] + 50p
        let schedule[4 * index + 3] = level
        let previous = level
        let index = index + 1
      end
      if bit lt 5
        let line = bit
        alter vcode_c$&line pwl = schedule
        alter vcode_c$&line dc = $&first_level
      end
      if bit ge 5 and bit lt 8
        let line = bit - 5
        alter vcode_i$&line pwl = schedule
        alter vcode_i$&line dc = $&first_level
      end
      if bit ge 8
        let line = bit - 8
        alter vcode_f$&line pwl = schedule
        alter vcode_f$&line dc = $&first_level
      end
      let bit = bit + 1
    end

    * write the supply schedule on its four pins
    let schedule = vector(4 * slots)
    let index = 0
    while index lt slots
      let level = $supply + shifts[index]
      if index = 0
        let previous = level
        let first_level = level
      end
      let schedule[4 * index] = starts[index]
      let schedule[4 * index + 1] = previous
      let schedule[4 * index + 2] = starts[index] + 50p
      let schedule[4 * index + 3] = level
      let previous = level
      let index = index + 1
    end
    foreach pin vcore vbuffer vlogic vbias_pin
      alter $pin pwl = schedule
      alter $pin dc = $&first_level
    end

    if $run = 3
      echo "supply steps: trap, step $&step s, $&stop s"
    else
      echo "run $run: trap, step $&step s, $&stop s"
    end
    tran $&step $&stop 0 $&step
    let codes = {$schedule}.codes
    let lengths = {$schedule}.lengths
    let settles = {$schedule}.settles
    let cycles = {$schedule}.cycles
    let starts = {$schedule}.starts
    let shifts = {$schedule}.shifts
    let stop = {$schedule}.stop
    let slots = length(codes)

    * check that the run reached its end
    let points = length(time)
    let reached = 0
    if points gt 0
      let reached = time[points - 1]
    end
    if reached lt 0.999 * stop
      echo "run $run stopped at $&reached s of $&stop s"
      goto report
    end
    let tank = v(tank_p) - v(tank_n)
    let tank_abs = abs(tank)

    * frequency and swing in every slot, and steadiness in the supply steps
    * A slot without its zero crossings reads 0 in all three. The tuning plot reads the windows of
    * the first two runs by their measure names, so the supply steps measure under others.
    set rise_first = first_rise
    set rise_last = last_rise
    set peak = top
    set trough = bottom
    if $run = 3
      set rise_first = step_first_rise
      set rise_last = step_last_rise
      set peak = step_top
      set trough = step_bottom
    end
    let frequency = vector(slots) * 0
    let swing = vector(slots) * 0
    let steady = vector(slots) * 0
    let index = 0
    while index lt slots
      let from = starts[index] + settles[index]
      let cycle_count = cycles[index]
      let last = cycle_count + 1
      let $rise_first = 0
      let $rise_last = 0
      meas tran $rise_first when tank = 0 rise = 1 td = $&from
      meas tran $rise_last when tank = 0 rise = $&last td = $&from
      let window_start = $rise_first
      let window_end = $rise_last
      if window_end gt window_start
        let $peak = 0
        let $trough = 0
        let frequency[index] = cycle_count / (window_end - window_start)
        meas tran $peak max tank from = $&window_start to = $&window_end
        meas tran $trough min tank from = $&window_start to = $&window_end
        let swing[index] = $peak - $trough
        if $run = 3
          let middle = (window_start + window_end) / 2
          let early_top = 1
          let late_top = 0
          meas tran early_top max tank from = $&window_start to = $&middle
          meas tran late_top max tank from = $&middle to = $&window_end
          let steady[index] = abs(late_top / early_top - 1) lt 0.05
        end
      end
      let index = index + 1
    end

    * growth from the 1 mV start
    if $run lt 3
      meas tran early max tank_abs from = 0.25n to = 0.5n
      meas tran later max tank_abs from = 0.5n to = 0.75n
      let growth = ln(later / early) / 0.25
      let settled = swing[0]
      let settle_end = settles[0]
      let slot_end = lengths[0]
      let middle = (settle_end + slot_end) / 2
      meas tran first_half max tank from = $&settle_end to = $&middle
      meas tran second_half max tank from = $&middle to = $&slot_end
      let reach = 0.4 * settled
      meas tran startup_time when tank = $&reach rise = 1
    end

    if $run = 1
      * reference swing at the centre code
      let reference = swing[0]
      let reference_ok = (reference gt 0.2) and (abs(second_half / first_half - 1) lt 0.05)
      set reference = $&reference
      set reference_ok = $&reference_ok
      let alive = (swing gt 0.8 * reference) * reference_ok
      let weakest = minimum(swing) / reference

      let value = frequency[0] / 1e9
      echo "centre_ghz = $&value"
      echo "swing_centre_v = $&reference"
      echo "growth_centre_per_ns = $&growth"
      let value = startup_time * 1e9
      echo "startup_centre_ns = $&value"
      echo "swing_weakest_ratio = $&weakest"

      * core power at the centre code
      let core_supply = -v(vdd_core) * i(vcore)
      meas tran core_power avg core_supply from = $&settle_end to = $&slot_end
      let value = core_power * 1e3
      echo "core_power_mw = $&value"

      * mark dead windows
      * A window under 80% of the settled centre swing is not running, and its frequency reads 0.
      let f_run = frequency * alive
      let all_alive = minimum(alive)

      * range ends
      if alive[37] = 1
        let value = f_run[37] / 1e9
        set f_lowest_ghz = $&value
      end
      let value = f_run[38] / 1e9
      set f_highest_ghz = $&value
      let value = swing[37]
      echo "swing_lowest_v = $&value"
      let value = swing[38]
      echo "swing_highest_v = $&value"

      * coarse overlap
      * The intermediate and fine span is measured at both coarse ends and taken as linear in the
      * coarse code between them, since it grows smoothly as the cube of the frequency.
      let low_0 = f_run[33] - f_run[1]
      let high_0 = f_run[34] - f_run[1]
      let low_31 = f_run[35] - f_run[32]
      let high_31 = f_run[36] - f_run[32]
      let overlap = 1e12
      let step_min = 1e12
      let c = 0
      while c lt 31
        let top_c = f_run[1 + c] + high_0 + (high_31 - high_0) * c / 31
        let bottom_next = f_run[2 + c] + low_0 + (low_31 - low_0) * (c + 1) / 31
        if top_c - bottom_next lt overlap
          let overlap = top_c - bottom_next
        end
        if f_run[2 + c] - f_run[1 + c] lt step_min
          let step_min = f_run[2 + c] - f_run[1 + c]
        end
        let c = c + 1
      end
      if all_alive = 0
        let overlap = -1e9
        let step_min = -1e9
      end
      let value = overlap / 1e6
      set coarse_overlap_mhz = $&value
      let value = step_min / 1e6
      echo "coarse_step_min_mhz = $&value"
      let value = (f_run[32] - f_run[1]) / 31e6
      echo "coarse_step_range_mhz = $&value"

      * divide ratio at both range ends
      foreach slot 37 38
        let from = starts[$slot] + settles[$slot]
        let level = $supply / 2
        let div_first = 0
        let div_next = 0
        meas tran div_first when v(div) = $&level cross = 1 td = $&from
        meas tran div_next when v(div) = $&level cross = 3 td = $&from
        let count = 0
        let crossing = 0
        while count lt 64 * (div_next gt div_first)
          let next = count + 1
          meas tran crossing when tank = 0 rise = $&next td = $&div_first
          if crossing gt div_next
            break
          end
          let count = count + 1
        end
        let count = count * alive[$slot]
        set ratio_$slot = $&count
      end
      set divide_ratio_lowest = $ratio_37
      set divide_ratio_highest = $ratio_38

      * coarse code nearest 4.000 GHz
      let distance = abs(f_run[1] - 4e9)
      let best = 0
      let c = 1
      while c lt 32
        if abs(f_run[1 + c] - 4e9) lt distance
          let distance = abs(f_run[1 + c] - 4e9)
          let best = c
        end
        let c = c + 1
      end
      set coarse_4g = $&best
      echo "coarse_4g_code = $&best"

      * coarse unit step at the code that holds 4.000 GHz
      * Each binary group is toggled from that code, and its step is taken per unit.
      let unit_steps = 0
      let group = 0
      let weight = 1
      while group lt 5
        let bit_set = floor(best / weight) - 2 * floor(best / weight / 2)
        let other = best + weight * (1 - 2 * bit_set)
        let unit_steps = unit_steps + abs(f_run[1 + other] - f_run[1 + best]) / weight
        let weight = weight * 2
        let group = group + 1
      end
      let value = unit_steps / 5e6
      if all_alive = 0
        let value = 0
      end
      set coarse_step_4g_mhz = $&value
    end

    if $run = 2
      let alive = (swing gt 0.8 * $reference) * $reference_ok
      let all_alive = minimum(alive)
      let value = swing[0]
      echo "swing_largest_v = $&value"
      echo "growth_largest_per_ns = $&growth"
      let value = startup_time * 1e9
      echo "startup_largest_ns = $&value"

      * largest intermediate step and the fine span at the coarse code that holds 4.000 GHz
      let inter_max = 0
      let inter_min = 1e12
      let index = 1
      while index lt 8
        let step = frequency[index + 1] - frequency[index]
        if step gt inter_max
          let inter_max = step
        end
        if step lt inter_min
          let inter_min = step
        end
        let index = index + 1
      end
      let fine_range = frequency[10] - frequency[9]
      let value = (frequency[8] - frequency[1]) / 7e6
      echo "inter_step_mean_mhz = $&value"
      let span = 0
      if all_alive * (inter_max gt 0)
        let span = fine_range / inter_max
      end
      set fine_span_steps = $&span
      let value = inter_max / 1e6
      echo "inter_step_max_mhz = $&value"
      let value = inter_min / 1e6
      echo "inter_step_min_mhz = $&value"
      let value = fine_range / 1e6
      echo "fine_range_mhz = $&value"

      * intermediate and fine code nearest 4.000 GHz
      * The table holds every intermediate code at fine code 16 and the fine range at intermediate
      * code 1. The fine code moves the nearest of them onto 4.000 GHz by the mean fine step.
      let best = 0
      let distance = abs(frequency[1] - 4e9)
      let index = 1
      while index lt 8
        if abs(frequency[index + 1] - 4e9) lt distance
          let distance = abs(frequency[index + 1] - 4e9)
          let best = index
        end
        let index = index + 1
      end
      let fine_step = fine_range / 31
      let fine = 16
      if fine_step gt 0
        let fine = floor(16 + (4e9 - frequency[best + 1]) / fine_step + 0.5)
      end
      if fine lt 0
        let fine = 0
      end
      if fine gt 31
        let fine = 31
      end
      set inter_4g = $&best
      set fine_4g = $&fine
      echo "inter_4g_code = $&best"
      echo "fine_4g_code = $&fine"
      if all_alive = 0
        echo "a window of run 2 is dead: no supply steps"
        goto report
      end
    end

    if $run = 3
      * pushing from the steps up and down
      * Both signed figures are the slope df/dV, so they read alike on a straight curve.
      let alive = (swing gt 0.8 * $reference) * $reference_ok * steady
      let all_alive = minimum(alive)
      let value = swing[0]
      echo "swing_supply_high_v = $&value"
      let value = swing[1]
      echo "swing_supply_nominal_v = $&value"
      let value = swing[2]
      echo "swing_supply_low_v = $&value"
      let value = frequency[1] / 1e9
      echo "pushing_nominal_ghz = $&value"
      if all_alive = 1
        let up = (frequency[0] - frequency[1]) / (shifts[0] - shifts[1]) / 1e6
        let down = (frequency[2] - frequency[1]) / (shifts[2] - shifts[1]) / 1e6
        let larger = abs(up)
        if abs(down) gt larger
          let larger = abs(down)
        end
        set pushing_up_mhz_per_v = $&up
        set pushing_down_mhz_per_v = $&down
        set pushing_mhz_per_v = $&larger
      else
        echo "a supply step window is dead: pushing fails"
      end
    end
  end

  label report
end

* row figures
echo "f_lowest_ghz = $f_lowest_ghz"
echo "f_highest_ghz = $f_highest_ghz"
echo "coarse_overlap_mhz = $coarse_overlap_mhz"
echo "fine_span_steps = $fine_span_steps"
echo "divide_ratio_lowest = $divide_ratio_lowest"
echo "divide_ratio_highest = $divide_ratio_highest"
echo "pushing_up_mhz_per_v = $pushing_up_mhz_per_v"
echo "pushing_down_mhz_per_v = $pushing_down_mhz_per_v"
echo "pushing_mhz_per_v = $pushing_mhz_per_v"
echo "coarse_step_mean_mhz = $coarse_step_4g_mhz"
rusage time

.endc

.end
