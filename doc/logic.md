# Loop logic

The loop logic runs on ref_clk. It holds the coarse and intermediate codes at their presets and closes a proportional-integral loop on the fine bank. The filter integrates bb_up into a 5.14 fixed-point integrator, adds the proportional term and passes the clamped sum to a first-order delta-sigma modulator, whose integer output drives the fine bank as a 31-bit thermometer code. The sequencer, the searches, gear shifting, bank hand-off, lock detection, the monitor and the register bus are not part of this release. Their place is kept by a state register, a gear select and gain inputs on the filter.

## Sources

| file | module | content |
|---|---|---|
| rtl/fuslo_pkg.sv | fuslo_pkg | fixed-point widths, gear and state codes, gain shifts |
| rtl/pi_filter.sv | pi_filter | integrator, proportional term, clamp |
| rtl/dsm.sv | dsm | first-order modulator |
| rtl/thermometer.sv | thermometer | 5-bit code to 31-bit thermometer |
| rtl/fuslo_logic.sv | fuslo_logic | reset synchroniser, states, preset and hold, fine path |
| rtl/fuslo_cosim.sv | fuslo_cosim | vector wrapper for d_cosim |

## Filter

Every value is in units of one fine LSB with 14 fraction bits. On each rising edge of ref_clk the filter takes bb_up (1 when the divider is late, so the code must rise) and updates:

| step | equation |
|---|---|
| sign | s = +1 if bb_up else -1 |
| integrator | I = min(max(I + s Ki, 0), 31) |
| level | y = min(max(I + s Kp, 0), 31 - 2^-14) |
| modulator | A + frac(y) = carry 2^14 + A', code = floor(y) + carry |

The integrator never wraps. The level is clamped to 0 to 30.99994, so the code stays within 0 to 31. The proportional term uses the integrator after its update.

The gains are right shifts of one LSB. Kp is the sum of two shifted terms, and a shift of 15 drops a term.

| gear | gear code | Kp shifts | Kp | Ki shift | Ki |
|---|---|---|---|---|---|
| acquisition | 0 | 0, 15 | 1 | 3 | 1/8 |
| middle | 1 | 2, 15 | 1/4 | 6 | 1/64 |
| tracking | 2 | 5, 6 | 3/64 | 11 | 1/2048 |

The tracking Ki of 2^-11 LSB is 8 units of the 14-bit fraction, so it is never lost to truncation.

## Timing

The detector decides at edge k and its latch holds bb_up for the cycle. The logic takes bb_up at edge k+1 straight into the integrator and the modulator's code register, so the codes move one reference cycle after the decision and change only on register outputs.

## Reset, preset and hold

rst_n is asserted asynchronously and released through two flip-flops on ref_clk. While reset is asserted and for the two edges of the synchroniser, the codes are coarse 16, inter 1 and fine 16. The first edge after that is the preset state. It loads the coarse, intermediate and fine presets and enters the acquire state in the acquisition gear. With rst_n released before edge n, the presets appear after edge n+2 and the first bb_up decision acts at edge n+3.

The fine preset is 8 bits in 5.3 format, and a value above 31.0 loads as 31.0. While hold is 1 the integrator is loaded with the preset on every edge and the proportional term is off, so coarse and inter equal their presets and the fine code is the modulator output of the fine preset. A fractional preset therefore dithers (16.5 alternates 16 and 17). Every preset change is followed on the next edge. Use hold for open-loop runs.

## Co-simulation wrapper

fuslo_cosim has one input vector and two output vectors. The installed d_cosim shim for Verilator reads output bits with a 32-bit shift, so no port may be wider than 32 bits and the outputs are split. Verilator orders the ports by storage size, so the 13-bit vector comes before the 31-bit one. The cosim target checks this order in the generated port list and fails if it changes. Within a vector the first d_cosim node is the MSB.

| node | input | node | input |
|---|---|---|---|
| 0 | rst_n | 10-12 | preset_inter[2:0], bit 2 first |
| 1 | ref_clk | 13-20 | preset_fine[7:0] (5.3), bit 7 first |
| 2 | bb_up | | |
| 3 | div8 (not used yet) | | |
| 4 | hold | | |
| 5-9 | preset_coarse[4:0], bit 4 first | | |

| node | output | node | output |
|---|---|---|---|
| 0-4 | code_c[4:0], bit 4 first | 13-43 | code_f[30:0] thermometer, bit 30 first |
| 5-7 | code_i[2:0], bit 2 first | | |
| 8-12 | integer part of the integrator, bit 4 first | | |

## Building

The makefile fragment rtl/rtl.mk provides three targets, run from the repository root.

| target | result |
|---|---|
| lint | `verilator --lint-only -Wall` on every source |
| cosim | build/cosim/fuslo_cosim.so through `ngspice vlnggen`, run inside build/cosim |
| bench | Icarus benches build/bench/filter_bench.vvp and logic_bench.vvp |

vlnggen names its library after a .v source. With only .sv sources it writes `.so` and `_obj_dir`, and the target renames the library. vlnggen exits with status 0 after a failed build, so the target checks that the library exists.

## Use in a deck

d_cosim opens a library name without a slash through the dynamic loader, so put build/cosim on LD_LIBRARY_PATH (or give the full path in `simulation`). Set the model's own delay and every bridge delay, because XSPICE defaults to 1 ns. The lines below are those of tests/cases/cosim_smoke.sp.

```
.model logic_model d_cosim simulation="fuslo_cosim.so" delay=100p
.model to_logic adc_bridge in_low=0.48 in_high=0.72 rise_delay=10p fall_delay=10p
.model to_bank dac_bridge out_low=0 out_high={vdd} out_undef=0.6 input_load=1f t_rise=20p t_fall=20p

abridge_in [rst_n ref_clk bb_up] [rst_n_d ref_clk_d bb_up_d] to_logic
alogic [rst_n_d ref_clk_d bb_up_d div8_d hold_d pc4 pc3 pc2 pc1 pc0 pi2 pi1 pi0
+ pf7 pf6 pf5 pf4 pf3 pf2 pf1 pf0]
+ [c4 c3 c2 c1 c0 i2 i1 i0 n4 n3 n2 n1 n0
+ FINE_NODES] logic_model
abridge_out [c4 c3 c2 c1 c0 i2 i1 i0 ...] [code_c4 code_c3 code_c2 code_c1 code_c0 ...] to_bank
```

Here FINE_NODES stands for `f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0`. The presets in the smoke deck come from d_pullup and d_pulldown instances. An adc_bridge adds up to one time step of jitter to ref_clk and bb_up. bb_up must therefore settle well before the next ref_clk edge, which the detector's latch ensures.

Note that Verilator starts every register at 0 and an input that starts low gives no negedge, so the asynchronous reset does not act at time 0. Keep rst_n low for at least two ref_clk edges, so that the synchroniser and every register are reset through the clock.

## Tests

`python3 -m pytest tests/test_filter.py` builds the benches with the bench target and compares every cycle of the RTL with the equations in model/filter.py (integrator, level and fine code).

| test | case |
|---|---|
| random sequence | 1200 random bb_up cycles through the three gears, with preset loads |
| tracking Ki | 2048 cycles of bb_up high in the tracking gear move the integrator by exactly 1 LSB, and the first cycle by 2^-11 LSB |
| rails | 100 one-sided cycles each way from 30.875 and 0.25 (tracking from the rails) saturate at 31 and 0 without wrapping, with the level within 0 to 30.99994 |
| modulator average | a held 16.25 preset gives a code sum of 1040 +-1 over 64 cycles |
| broken RTL | a garbled or missing source fails the build |
| reset and latency | the wrapper holds start-up codes, loads presets two edges after reset release and then matches the model cycle by cycle |
| hold | codes follow preset changes while hold is 1 |

The smoke deck tests/cases/cosim_smoke.sp runs the library in ngspice with a 125 MHz ref_clk, bb_up high three cycles in four and presets coarse 21, inter 5 and fine 16.5. It prints the codes midway through each cycle and exits with status 1 if the presets do not reach the outputs.

```
make -f rtl/rtl.mk cosim
cd build/cosim && LD_LIBRARY_PATH=. ngspice -b ../../tests/cases/cosim_smoke.sp
```
