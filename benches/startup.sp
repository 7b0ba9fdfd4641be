* DCO start-up gain

* solver and leakage-only nodes, as in the dco bench
* The divider's clocked nodes keep no DC path but leakage, and the solver stops on a singular
* matrix at ss and -40 C without the 1 GOhm shunt on every node. The shunt adds 1 nS to a tank
* loss of 2 mS, and the dco bench keeps it as well.
.option klu
.option rshunt=1e9

* supplies, one IP supply on four pins
Vcore vdd_core 0 dc {vdd}
Vbuffer vdd_buffer 0 dc {vdd}
Vlogic vdd_logic 0 dc {vdd}
Vbias_pin vdd_bias 0 dc {vdd}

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
Cload_div div 0 5f
Cload_div_b div_b 0 5f
Cload_div8 div8 0 6f
Cload_drv_p drv_p 0 11f
Cload_drv_n drv_n 0 11f

* impedance probe
Iprobe tank_n tank_p dc 0 ac 1

* bank codes from the logic, 500 Ohm output
* The three codes measured set these groups alike, so one source drives each group: coarse bits
* 0 to 3 and bit 4, intermediate bit 0 and bits 1 and 2, fine lines 0 to 15 and 16 to 30.
Vcoarse_low coarse_low 0 dc 0
Vcoarse_top coarse_top 0 dc 0
Vinter_low inter_low 0 dc 0
Vinter_high inter_high 0 dc 0
Vfine_low fine_low 0 dc 0
Vfine_high fine_high 0 dc 0
Rcode_c0 coarse_low code_c0 500
Rcode_c1 coarse_low code_c1 500
Rcode_c2 coarse_low code_c2 500
Rcode_c3 coarse_low code_c3 500
Rcode_c4 coarse_top code_c4 500
Rcode_i0 inter_low code_i0 500
Rcode_i1 inter_high code_i1 500
Rcode_i2 inter_high code_i2 500
Rcode_f0 fine_low code_f0 500
Rcode_f1 fine_low code_f1 500
Rcode_f2 fine_low code_f2 500
Rcode_f3 fine_low code_f3 500
Rcode_f4 fine_low code_f4 500
Rcode_f5 fine_low code_f5 500
Rcode_f6 fine_low code_f6 500
Rcode_f7 fine_low code_f7 500
Rcode_f8 fine_low code_f8 500
Rcode_f9 fine_low code_f9 500
Rcode_f10 fine_low code_f10 500
Rcode_f11 fine_low code_f11 500
Rcode_f12 fine_low code_f12 500
Rcode_f13 fine_low code_f13 500
Rcode_f14 fine_low code_f14 500
Rcode_f15 fine_low code_f15 500
Rcode_f16 fine_high code_f16 500
Rcode_f17 fine_high code_f17 500
Rcode_f18 fine_high code_f18 500
Rcode_f19 fine_high code_f19 500
Rcode_f20 fine_high code_f20 500
Rcode_f21 fine_high code_f21 500
Rcode_f22 fine_high code_f22 500
Rcode_f23 fine_high code_f23 500
Rcode_f24 fine_high code_f24 500
Rcode_f25 fine_high code_f25 500
Rcode_f26 fine_high code_f26 500
Rcode_f27 fine_high code_f27 500
Rcode_f28 fine_high code_f28 500
Rcode_f29 fine_high code_f29 500
Rcode_f30 fine_high code_f30 500

.control
set num_threads=1
set noaskquit

* row figure, failing until measured
set startup_gain = 0

* Every check that can't run jumps to the report and leaves the gain at 0.
repeat 1

  * operating point at the largest capacitance, code (0, 0, 0)
  * A failed op leaves its vectors empty or missing.
  op
  let op_points = 0
  let op_points = length(v(tank_p))
  if op_points = 0
    echo "no operating point: no start-up gain"
    goto report
  end
  let supply = v(vdd_core)
  set supply = $&supply
  let value = v(vbias)
  echo "vbias_v = $&value"

  * read the pair's conductance
  * A pair device missing from the netlist leaves its gm at 0, and the gain reads 0.
  let gm_n1 = 0
  let gm_n2 = 0
  let gm_p1 = 0
  let gm_p2 = 0
  let gm_n1 = @n.xcore.xmn1.nsg13_lv_nmos[gm]
  let gm_n2 = @n.xcore.xmn2.nsg13_lv_nmos[gm]
  let gm_p1 = @n.xcore.xmp1.nsg13_lv_pmos[gm]
  let gm_p2 = @n.xcore.xmp2.nsg13_lv_pmos[gm]
  let pair_read = (gm_n1 gt 0) * (gm_n2 gt 0) * (gm_p1 gt 0) * (gm_p2 gt 0)
  let gm_nmos = (gm_n1 + gm_n2) / 2
  let gm_pmos = (gm_p1 + gm_p2) / 2
  let g_negative = (gm_nmos + gm_pmos) / 2
  set pair_read = $&pair_read
  set g_negative = $&g_negative
  let value = gm_nmos * 1e3
  echo "startup_gm_nmos_ms = $&value"
  let value = gm_pmos * 1e3
  echo "startup_gm_pmos_ms = $&value"

  * find the impedance at resonance at the centre, largest and smallest capacitance
  * Each code lists the six group levels in the order of the sources above. A negative real part
  * at resonance means the pair overcomes every tank loss at that code.
  set codes = $curplot
  compose centre values 0 1 1 0 1 0
  compose largest values 0 0 0 0 0 0
  compose smallest values 1 1 1 1 1 1
  foreach code centre largest smallest
    let levels = $supply * {$codes}.$code
    let index = 0
    foreach source vcoarse_low vcoarse_top vinter_low vinter_high vfine_low vfine_high
      let level = levels[index]
      alter $source dc = $&level
      let index = index + 1
    end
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
    set r_$code = $&r_resonance
    set f_$code = $&f_resonance
  end
  echo "startup_centre_ohm = $r_centre"
  echo "startup_largest_ohm = $r_largest"
  echo "startup_smallest_ohm = $r_smallest"
  let value = $f_centre / 1e9
  echo "resonance_centre_ghz = $&value"

  * compute the loop gain at resonance at code (0, 0, 0)
  * The admittance 1/Z is real at resonance and holds the pairs' -G_neg beside every loss, the
  * pairs' own output conductance included, so G_loss = Re(Y) + G_neg. No resonance leaves
  * r_largest at 0 and the gain at 0.
  let r_largest = $r_largest
  let g_negative = $g_negative
  let g_loss = 0
  if r_largest ne 0
    let g_loss = 1 / r_largest + g_negative
  end
  let gain = 0
  if $pair_read * (g_loss gt 0)
    let gain = g_negative / g_loss
  end
  set startup_gain = $&gain
  let value = g_negative * 1e3
  echo "startup_gneg_ms = $&value"
  let value = g_loss * 1e3
  echo "startup_gloss_ms = $&value"

  label report
end

* row figure
echo "startup_gain = $startup_gain"
rusage time

.endc

.end
