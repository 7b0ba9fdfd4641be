# Loop logic

The loop logic runs on ref_clk, apart from a 3-bit Gray counter on div8. After reset it holds the start-up codes, searches the coarse and intermediate codes by counting div8, resets the divider, and closes a proportional-integral loop on the fine bank in three gears. Once locked it measures one intermediate step and one coarse step in fine LSB, and from then on it hands the fine code over to the intermediate bank when the fine code runs to either end, and the intermediate code over to the coarse bank when both run to the same end. A drift after calibration is followed across the whole coarse range without a search. The filter integrates bb_up into a 5.14 fixed-point integrator, adds the proportional term and passes the clamped sum to a first-order delta-sigma modulator, whose integer output drives the fine bank as a 31-bit thermometer code. A register block on a parallel bus sets the presets, the gains and the test modes and reads back the status and the codes.

Every count and limit below is a localparam in rtl/fuslo_pkg.sv, and the model reads them from there.

## Sources

| file | module | content |
|---|---|---|
| rtl/fuslo_pkg.sv | fuslo_pkg | counts and limits, fixed-point widths, state and gear codes, gain shifts, register addresses |
| rtl/clock_gate.sv | clock_gate | the kit's latch clock gate sg13g2_lgcp_1 in synthesis, its latch and AND in simulation |
| rtl/gated_register.sv | gated_register | register whose clock runs only on an edge that changes it |
| rtl/enabled_register.sv | enabled_register | register whose clock runs only where a decode enables it |
| rtl/div8_counter.sv | div8_counter | Gray counter on div8, crossing into ref_clk, counts a cycle |
| rtl/frequency_monitor.sv | frequency_monitor | sliding 1024-cycle sum of the div8 counts and the monitor flag |
| rtl/registers.sv | registers | register block on the parallel bus |
| rtl/sequencer.sv | sequencer | states, searches, gears, lock and loss of lock, ratios, hand-offs, divider reset |
| rtl/pi_filter.sv | pi_filter | integrator, proportional term, clamp |
| rtl/dsm.sv | dsm | first-order modulator |
| rtl/thermometer.sv | thermometer | 5-bit code to 31-bit thermometer |
| rtl/fuslo_logic.sv | fuslo_logic | top: reset synchroniser and the blocks above |
| rtl/fuslo_cosim.sv | fuslo_cosim | vector wrapper for d_cosim |

## Ports

| port | direction | width | function |
|---|---|---|---|
| ref_clk | in | 1 | reference clock, 125 MHz |
| rst_n | in | 1 | reset, asserted low asynchronously, released through two flip-flops on ref_clk and directly to the Gray word on div8 |
| bb_up | in | 1 | detector decision, 1 when the divider edge is late |
| div8 | in | 1 | divide-by-8 tap of the divider, 500 MHz at lock |
| addr, wdata, wr | in | 4, 8, 1 | register bus, written on a rising ref_clk edge with wr high |
| rdata | out | 8 | register read-back, combinational from addr |
| coarse, inter | out | 5, 3 | binary bank codes |
| fine_th | out | 31 | fine thermometer code, bit i drives fine cell i |
| div_rst | out | 1 | divider reset, active high |
| lock | out | 1 | high in the track state, from a flip-flop |
| cal_fail | out | 1 | high in the cal_fail state, from a flip-flop |
| fine_integer | out | 5 | integer part of the integrator, a probe |

## Registers

The register map is in the datasheet (doc/datasheet.md, "Registers"). Its addresses are localparams in rtl/fuslo_pkg.sv.

## Sequence

The sequencer starts by itself when reset is released, since enable resets to 1. Clearing enable returns it to startup with the start-up codes and clears both ratios, the loss history, the loss flag and cal_fail. Setting enable again starts 128 cycles of startup from the write edge.

| state | code | codes | action | exit |
|---|---|---|---|---|
| startup | 0 | coarse 16, inter 1, fine 16 | wait 128 cycles | coarse |
| coarse | 1 | inter 1, fine 16 | successive approximation from the MSB, one 256-cycle count a bit | 5 bits decided |
| inter | 2 | fine 16 | successive approximation from the MSB, one 512-cycle count a bit, then 2 cycles of div_rst | acquire, as div_rst falls |
| acquire | 3 | fine from the filter | acquisition gear until lock is detected, then the middle gear for 256 cycles, with the two ratio measurements after the first lock | track, or startup after a timeout |
| track | 4 | all from the filter | tracking gear, lock high, loss-of-lock checks, bank hand-offs | acquire or startup on loss of lock |
| cal_fail | 5 | held | cal_fail high, filter frozen | clearing enable, or reset |

A search bit is decided by one window. The window starts 4 cycles after the code changes, so that the DCO and the crossing have settled, and then counts div8 for W cycles. A count of 4W or more reads as fast and clears the bit on trial, so the search keeps the highest code that is certainly slow. The coarse search runs with inter at 0 and fine at 16, and the intermediate search with fine at 16. The residual after the coarse search is one-sided (the target lies above the chosen code's search point by at most one coarse step plus one count), so the search point sits low in each coarse code's range. From it the intermediate bank reaches 7 steps up. At the fast corner (2.6 MHz intermediate steps against coarse steps near 20 MHz) a search point at inter 1 left the code that the search picked short of 4.000 GHz.

Every entry into a search passes through one cycle of startup, which sets coarse 16 and inter 1 and clears both measured ratios. The coarse search then starts from coarse 16 and inter 0.

### Divider reset

div_rst is high for 2 reference cycles before the sequencer enters acquire from the intermediate search, and before a relock at the present codes. It falls on the ref_clk edge that enters acquire, so the divider restarts in a known phase against the reference, and the filter starts integrating on the next edge. While div_rst is high the filter is frozen. div_rst is never raised in preset mode.

### Gears

| gear | Kp (fine LSB) | Ki (fine LSB) | held for |
|---|---|---|---|
| acquisition | 1 | 1/8 | until lock is detected, at most 1024 cycles |
| middle | 1/4 | 1/64 | 256 cycles |
| tracking | 3/64 | 1/2048 | while locked |

### Lock and loss of lock

Lock is detected when the counts of bb_up high and low in a 64-cycle window differ by at most 16, in two windows in a row, and the div8 count over those two windows is within 2 of 512. The windows are aligned with the start of the acquisition gear, and count each decision one edge after the filter takes it, from a register, to keep bb_up off the sequencer's events. The count check is needed because a loop that slips cycles about 20 MHz off can give two balanced windows in a row, while its div8 count is then at least 3 off. A locked loop is at most one count off. The first pair of windows after a divider reset reads a few counts short, since the stopped divider is still in the crossing, so lock is detected at the earliest 192 cycles after a divider reset.

In track, loss of lock is declared on any of these:

| cause | check | action |
|---|---|---|
| one-sided count | up and down counts of a 256-cycle window differ by more than 128 | retune, or relock at the present codes before the inter ratio is measured |
| div8 slip | the div8 counts less 4 a cycle, summed from the start of the tracking gear, reach 3 either way | retune |
| frequency | the frequency monitor's 1024-cycle sum of div8 differs from 4096 by 3 or more | retune, or search before the inter ratio is measured |
| monitor flag | the frequency monitor's flag, once its four sub-windows all lie in track | search |
| hand-off failed | the acquisition gear of a hand-off times out | relock at the present codes |

The one-sided count ignores the first 256-cycle window after the tracking gear starts, which masks one window after each gear change and hand-off. The frequency check uses the monitor's sliding sum, judged at each sub-window end once all four sub-windows lie in track, so the first check comes between 1024 and 1280 cycles after the entry to track and the next ones every 256 cycles. A loop locked 0.4% off frequency (16 counts) is caught there, although its bang-bang counts look balanced.

A relock returns to the acquisition gear at the present codes, with the integrator kept, after a divider reset. It searches only if that acquire times out.

Every loss of lock sets status bit 4, and every one but a retune records the coarse code. A second loss at the same coarse code asserts cal_fail. After 4096 cycles in track without a loss, the loss and timeout history is cleared, so that an occasional supply step in a long track relocks instead of asserting cal_fail.

The tracking gear's integrator moves at most 1/2048 LSB a cycle, so a one-sided count over 128 in 256 also fires when the DCO drifts faster than about half that rate (0.015 MHz/us at a 0.5 MHz fine step), or after a frequency step of about half an LSB or more. The loop then retunes.

### Retune

A frequency step that the tracking gear can't follow, such as a 30 mV supply step at the pushing of the slow cold corner (23.4 MHz, 47 fine LSB), slips the phase by a fraction of a DCO cycle every reference cycle while the bang-bang counts stay balanced. The div8 slip, which is the sum of the div8 counts less 4 a cycle from the start of the tracking gear, sees it, and so does the one-sided count where the phase does not wrap (a 10 mV step). A locked loop keeps the slip within one count. At 3 counts the sequencer leaves track for acquire, lock falls and status bit 4 is set, and the loss is not recorded against the coarse code.

The filter is then frozen, and div8 is counted over 256 cycles after the usual 4 settling cycles. One count off 1024 is 3.9 MHz, which is taken as 9/8 of the measured inter ratio in fine LSB. A count more than 15 off starts a search. Otherwise the integrator is moved by the scaled count, one count a cycle, and inter is stepped toward the fine middle as in the coarse hand-off plan, one step every second cycle, since each step is judged on the edge before it. Coarse steps once, by its measured step, only where the level still lies outside the fine bank with inter at its end, because a carry of the binary coarse bank makes it the least certain move. The filter stays frozen while inter and coarse move, the integrator is loaded with the remaining level on the edge after the last step, and the loop relocks after a divider reset in the acquisition gear, where the hand-offs finish the remainder. A retune from a 30 mV step takes about 280 cycles from the slip to the relock, so the error gathers about 10 of the monitor's 20 counts.

The retune is blocked in preset mode, while a gear override is set and until the inter ratio has been measured.

### Ratio measurement

After the first lock (acquisition and middle gears), the sequencer records the integrator, steps inter by one and moves the integrator by the nominal 7 LSB the other way, then runs the acquisition and middle gears again. The measured ratio is the difference of the two settled integrator values. Inter steps up when the integrator is at 16 or above, and down otherwise, and always away from an end code. A difference of the wrong sign keeps the nominal 7 LSB. The ratio is measured again after every search.

The coarse step is measured next, in fine LSB, before the sequencer enters track. Until it is measured it is taken as 21/4 of the measured inter ratio (5.25 inter steps). The sequencer plans a coarse step by one code (see "Coarse hand-off" below), with coarse stepping up from inter 4 and above and down otherwise. The plan is made only if the coarse code has room and the planned integrator lies at least 6 LSB from either end, since a coarse step that differs from the nominal by more than that could leave the fine code past its end. Otherwise the other direction is planned, and if neither fits, the nominal step is kept and the sequencer enters track. A fitting plan is applied, and the acquisition and middle gears run a third time. The measured step is the planned step plus the integrator's move against it, and a result of zero or less keeps the nominal step. The plan takes 4 to 21 cycles, and the third pass adds at least 384 cycles to the lock time.

### Bank hand-off

In the tracking gear, a fine code under 2 or over 29 for 16 cycles steps inter by one toward the saturated side and moves the integrator by the measured ratio the other way, in the same edge. The acquisition and middle gears then run again with loss of lock masked, and lock stays high. Hand-off is blocked until the ratio has been measured and while a gear override is set.

### Coarse hand-off

When the fine code saturates as above with inter already at that end, coarse steps by one toward the saturated side and inter moves back by a whole number of steps, with the integrator taking the remainder. The plan starts from the integrator minus the coarse step (or plus it, on the low side) and adds one inter ratio a cycle, moving inter one step, until the integrator lies within half a ratio of 16 or inter reaches its other end. Rounding toward the fine middle, rather than rounding the ratio of the two steps to the nearest whole number, keeps the fine code inside its range where the coarse step is no whole number of inter steps (4.7 at ss) and where it is uneven across a carry of the binary coarse bank. Coarse, inter and the integrator are then loaded on one edge, and the acquisition and middle gears run again with loss of lock masked, as for an inter hand-off. The plan takes 3 to 10 cycles, during which the tracking gear runs on.

A fine code saturated with inter and coarse at the same end is the range exhausted (see below).

Both hand-offs also act in the acquisition gear of a relock and of an earlier hand-off, once both ratios have been measured. A supply step in track can move the DCO further than the fine bank reaches, and the relock that follows then walks the codes instead of timing out into a search.

### Acquire timeout and cal_fail

An acquisition gear that has not detected lock after 1024 cycles times out. A timeout in acquire records the coarse and intermediate codes and starts a search. cal_fail is asserted on any of these:

| cause | check |
|---|---|
| range exhausted | fine saturated (as for the hand-off) with inter at the same end and coarse at the same end (31 on the high side, 0 on the low side), in acquire or track |
| repeated timeout | a second timeout at the same coarse and intermediate codes |
| repeated loss | a second loss of lock at the same coarse code |

In cal_fail the codes are held and the filter is frozen.

### Frequency monitor

The frequency monitor counts div8 in 256-cycle sub-windows from the release of reset, in every state. At each sub-window end it adds the last four counts and compares the sum with 4096 (4 counts a cycle over 1024 cycles). The flag is raised when the sum differs from 4096 by 20 or more, an error beyond 0.49%, and falls at the first sub-window end whose sum is within 19 again. The flag and the valid bit wait for four whole sub-windows after reset, and the count register holds the last whole sum. While locked the sum varies by at most one count.

With the codes held, as in preset mode, an error that starts just after a sub-window end is first summed whole four sub-windows later, so the flag rises at most 1024 + 256 cycles and four cycles of crossing and registers (10.27 us) after the error starts. A larger error flags sooner, since fewer whole sub-windows carry it past the limit. In track, an error that the loop can't remove makes the sequencer relock and search again, and each divider reset drops div8 counts from the sum, so the flag can come later than this bound. With the DCO held 0.51% above 4.000 GHz whatever its codes, from 60.5 to 62.3 us after the release of reset (eight starts 32 cycles apart, locked in track), the loop retuned, timed out in acquire and went back through startup into the coarse search, and the flag rose 11.44 to 13.23 us after the error started; the same error with the codes held flags after 7.68 to 9.66 us over 32 phases, and 0.51% below, held in track from the same starts, flagged after 4.78 to 6.58 us, all within the specification's 20 us (loop model with the logic on the block tables measured at tt, runs outside the sign-off on commit 85fe3d3).

In track the flag is a cause of loss of lock once the sum that raised it lies wholly in track, which is from the fifth sub-window end after entering track. The sequencer's 3-count frequency check reads the same sum at the same sub-window ends and usually declares such an error first, so the flag acts there as a second check. The monitor's count is the only 1024-cycle div8 count in track.

The count changes only at a sub-window end, every 2.048 us. To read a consistent count, read the high byte, the low byte and the high byte again, and repeat if the two high bytes differ.

## Filter

Every value is in units of one fine LSB with 14 fraction bits. On each rising edge of ref_clk the filter takes bb_up (1 when the divider is late, so the code must rise) and updates:

| step | equation |
|---|---|
| sign | s = +1 if bb_up else -1 |
| integrator | I = min(max(I + s Ki, 0), 31) |
| level | y = min(max(I + s Kp, 0), 31 - 2^-14) |
| modulator | A + floor(2^6 frac(y)) = carry 2^6 + A', code = floor(y) + carry |

The integrator never wraps. The level is clamped to 0 to 30.99994, so the code stays within 0 to 31. Since the integrator's rail lies above the level's clamp, the level of each sign is the registered integrator plus both steps, clamped once. The filter works out both signs every cycle, so bb_up only selects after its adders, and the modulator adds its residue to the selected level. The modulator takes the level's top six fraction bits: every gear's proportional step is a whole number of 2^-6 LSB, and the integrator keeps all 14 bits, so its slow walk in tracking reaches the code once it crosses a 2^-6 step. A proportional shift above 6 written through the gain registers is below the modulator's resolution. The proportional term uses the integrator after its update. A load sets the integrator and the level to the loaded value, and a freeze keeps the integrator and drops the proportional term. The modulator keeps running in both.

The tracking Ki of 2^-11 LSB is 8 units of the 14-bit fraction, so it is never lost to truncation.

## Timing

The detector decides at edge k and its latch holds bb_up for the cycle. The logic takes bb_up at edge k+1 straight into the integrator and the modulator's code register, so the codes move one reference cycle after the decision and change only on register outputs.

The div8 count crosses into ref_clk through two flip-flops on the Gray word, and the difference of successive samples, modulo 8, is registered as the count of that cycle. A reference cycle holds at most five div8 edges at the range top, so the difference is exact. rst_n releases the Gray word directly: a div8 edge at the release can leave only the bit that was about to change undecided, and either reading is a valid start. A count therefore reaches the sequencer and the monitor about four cycles after its div8 edges. The 4 settling cycles of each search window start the window's count with the div8 edges of the first full cycle after the code changes.

| event | edge |
|---|---|
| rst_n released before edge n | internal reset released, after edge n+1 |
| first bus write | edge n+2 |
| state coarse, after 128 edges of startup | after edge n+129 |
| coarse search, 5 bits | 5 x 260 cycles |
| inter search, 3 bits, then div_rst | 3 x 516 + 2 cycles |
| lock detected | 128 cycles at the earliest after the acquisition gear starts (192 after a divider reset) |
| ratios measured, lock asserted | 1220 cycles at the earliest after acquire is entered from the search (192 + 256 for the first lock, 128 + 256 after the inter step, the plan, 128 + 256 after the coarse step), 1156 in preset mode, and 7 cycles more than 832 (768 in preset mode) where no coarse step fits |

## Power

Every register that loads less than once a reference cycle sits behind its own clock gate, the kit's latch gate sg13g2_lgcp_1 (`clock_gate`). A `gated_register` runs its clock only on an edge where its next value differs from its value, and an `enabled_register` only where a short decode of other registers allows it. The decode is used wherever a compare after the sequencer's event chain missed setup into the gate: the ratios, the plan and retune levels, the saturation count, the slip count, the monitor's judged sum and the sequencer's frequency judgement. The integrator's gated bits load on a hold or where the stepped integrator differs from them, a compare that lies before the load's select. Both also run their clock in reset, so a reset held from power-up still sets them in simulation. The sequencer's adders see the integrator and the div8 count only in the cycles where it reads them, the monitor forms its 1024-cycle sum only at a sub-window end, the modulator's held input is zero except under hold, and the count that clears the loss history stands still while the history is empty.

The flip-flops that load on every edge in tracking sit behind an always-on gate in each block, so every flip-flop but the reset synchroniser's two sits one gate deep in the clock tree. The tree then balances the groups without delay buffers, which had taken about 0.15 mW, and the root drives only gates.

In tracking these flip-flops run on every edge:

| group | flip-flops |
|---|---|
| integrator, the three bits of the tracking step and the two above it | 3 |
| modulator residue, six bits, and the code | 11 |
| bang-bang count and gear count, low two bits each, and the last decision | 5 |
| monitor's cycle and sub-window counts, low bits | 6 |
| div8 crossing on ref_clk | 12 |
| reset synchroniser | 2 |
| 3-bit Gray word, on div8 | 3 |

The slip count loads only on a div8 step other than four. The bits of the integrator below the tracking gear's step stay zero unless a gain register is written below it, and the count bits above the low ones load about one edge in four. The fine thermometer is decoded from the modulator's 5-bit code rather than registered: a glitch of all 31 cells for 1 ns moves the DCO's phase by about 5 fs, while 31 more flip-flops on every edge would take about a fifth of the budget.

The stock flow keeps an instantiated sg13g2_lgcp_1. The platform lists it in DONT_USE_CELLS, which only stops synthesis and the resizer from choosing it. The instance passes the slang front end and every step under its own name, clock-tree synthesis takes it as a sink of the root and builds a tree on its output, and the resizer has no equivalent cell to swap it for. The tree is built of sg13g2_buf_2 alone, without dummy loads or insertion delay (`CTS_ARGS` in flow/config.mk). The flow bench's power figure and its history are in the README ("Power") and the design notes ("Logic power").

## Preset mode

Preset mode is how transistor runs start near lock. Setting preset_mode loads the preset codes and enters acquire without a search and without a divider reset, on the edge after the write (or at once, if preset_mode is already set when the sequencer reaches startup). While hold is also set, coarse and inter follow their preset registers, the integrator is loaded with the fine preset on every edge, the proportional term is off and the sequence is frozen at the start of acquire. A written preset therefore reaches the codes on the edge after its write. A fractional fine preset dithers (16.5 alternates 16 and 17). Clearing hold starts the PI loop from the preset fine value in the gear that the override or the sequence selects, with the first bb_up decision taken on the edge after the write.

In preset mode every path that would start a search loads the presets and enters acquire again, and a relock goes to acquire without a divider reset.

A transistor run starts like this, with rst_n released before edge n:

| edge | wr, addr, wdata | effect |
|---|---|---|
| n+2 | 1, 1, coarse | preset_coarse |
| n+3 | 1, 2, inter | preset_inter |
| n+4 | 1, 3, fine in 5.3 | preset_fine |
| n+5 | 1, 0, 0x07 | enable, preset_mode, hold |
| n+6 | | codes at the presets, filter held |
| m | 1, 0, 0x03 (or 0x0B to stay in the acquisition gear) | hold cleared |
| m+1 | | first bb_up decision acts |

With a gear override set, the filter runs that gear, lock detection still runs, the acquire timeout is off, and neither the ratio measurements nor the hand-offs take place. Use override 1 (0x0B) when a run must stay in the acquisition gear.

## Co-simulation wrapper

fuslo_cosim has one input vector and two output vectors. The installed d_cosim shim for Verilator reads output bits with a 32-bit shift, so no port may be wider than 32 bits and the outputs are split. Verilator orders the ports by storage size, so the 15-bit vector comes before the 31-bit one. The cosim target checks this order in the generated port list and fails if it changes. Within a vector the first d_cosim node is the MSB. rdata and cal_fail are not brought out.

| node | input | node | input |
|---|---|---|---|
| 0 | rst_n | 4 | wr |
| 1 | ref_clk | 5-8 | addr[3:0], bit 3 first |
| 2 | bb_up | 9-16 | wdata[7:0], bit 7 first |
| 3 | div8 | | |

| node | output | node | output |
|---|---|---|---|
| 0-4 | coarse[4:0], bit 4 first | 13 | div_rst |
| 5-7 | inter[2:0], bit 2 first | 14 | lock |
| 8-12 | fine_integer[4:0], bit 4 first | 15-45 | fine_th[30:0], bit 30 first |

## Building

The makefile fragment rtl/rtl.mk provides these targets, run from the repository root.

| target | result |
|---|---|
| lint | `verilator --lint-only -Wall` on every source |
| cosim | build/cosim/fuslo_cosim.so through `ngspice vlnggen`, run inside build/cosim |
| bench | Icarus benches build/bench/filter_bench.vvp, logic_bench.vvp and loop_bench.vvp |
| reset-test | Icarus reset test, printing `unknown_outputs = N` as its last figure |

vlnggen names its library after a .v source. With only .sv sources it writes `.so` and `_obj_dir`, and the target renames the library. vlnggen exits with status 0 after a failed build, so the target checks that the library exists and that the port lists match the vectors above.

The reset test holds rst_n low across four ref_clk edges with div8 running, releases it, waits eight edges and then checks every output of fuslo_logic, both wrapper vectors and rdata at all 16 addresses for x or z. It counts each output with an unknown bit once, and exits with an error only when the bench does not build or run.

## Use in a deck

d_cosim opens a library name without a slash through the dynamic loader, so put build/cosim on LD_LIBRARY_PATH (or give the full path in `simulation`). Set the model's own delay and every bridge delay, because XSPICE defaults to 1 ns. The bus, rst_n and the presets are easiest to drive from a d_source file whose rows change midway between ref_clk edges.

```
.model logic_model d_cosim simulation="fuslo_cosim.so" delay=100p
.model to_logic adc_bridge in_low=0.48 in_high=0.72 rise_delay=10p fall_delay=10p
.model bus d_source input_file="bus.stim"

abridge_in [ref_clk bb_up div8] [ref_d bb_d div8_d] to_logic
abus [rst_d wr_d a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0] bus
alogic [rst_d ref_d bb_d div8_d wr_d a3 a2 a1 a0 w7 w6 w5 w4 w3 w2 w1 w0]
+ [c4 c3 c2 c1 c0 i2 i1 i0 n4 n3 n2 n1 n0 dr lk FINE_NODES] logic_model
```

Here FINE_NODES stands for `f30 f29 ... f1 f0`, bit 30 first. An adc_bridge adds up to one time step of jitter to ref_clk and bb_up. bb_up must therefore settle well before the next ref_clk edge, which the detector's latch ensures.

Note that Verilator starts every register at 0 and an input that starts low gives no negedge, so the asynchronous reset does not act at time 0. Keep rst_n low for at least two ref_clk edges, so that the synchroniser and every register are reset through the clock.

## Tests

`python3 -m pytest tests/test_filter.py` builds the benches with the bench target. The filter tests compare every cycle of the RTL with the equations in model/filter.py (integrator, level and fine code). The logic tests drive fuslo_logic and the wrapper together on the bus bench, which also checks that both wrapper vectors match the logic's outputs on every cycle, and run the loop bench below.

| test | case |
|---|---|
| random sequence | 1200 random bb_up cycles through the three gears, with preset loads |
| tracking Ki | 2048 cycles of bb_up high in the tracking gear move the integrator by exactly 1 LSB, and the first cycle by 2^-11 LSB |
| rails | 100 one-sided cycles each way from 30.875 and 0.25 (tracking from the rails) saturate at 31 and 0 without wrapping, with the level within 0 to 30.99994 |
| modulator average | a held 16.25 preset gives a code sum of 1040 +-1 over 64 cycles |
| freeze | a frozen integrator holds through 30 cycles of random bb_up |
| broken RTL | a garbled or missing source fails the build |
| reset and latency | bus writes after reset enter preset mode, load the presets on the edge after the control write and then match the model cycle by cycle |
| hold | codes follow preset writes on the next edge while hold is 1 |
| registers | every writable register reads back, and the read-only ones read their reset values |
| lock and ratio | alternating bb_up detects lock after two windows, steps inter after the middle gear, finds that no coarse step fits, and asserts lock 14 cycles after the second pass |
| coarse step | from inter 1 and fine 20 the coarse step is planned down to coarse 11, inter 7 and fine 14, and lock is asserted after the third pass |
| enable | clearing enable in the coarse search holds startup and its codes, and setting it again restarts the search 128 cycles later |
| reset test | no unknown output after reset, at least three with inter's reset value unknown, each of five unused state, phase, plan and retune codes returns to start-up and the search, and a build failure on a garbled source |
| search and lock | the loop bench locks from reset with the DCO centre at -8.6, -8.4, 0, 8.4, 8.6 and 150 MHz, within 1 MHz of 4.000 GHz and with a ratio of 6 to 8 LSB |
| short range | the range 20 MHz short at either end asserts cal_fail without lock |
| offset in track | a 17.2 MHz (0.43%) step in track is declared by the div8 count within 2304 cycles and starts a search |
| step in track | a 2 MHz step in track relocks at the same coarse and intermediate codes without a search |

The loop bench (rtl/bench/loop_bench.sv) closes the logic around a behavioural DCO with linear banks, a divide-by-8 and divide-by-32 from the integrated DCO phase, and a detector with Gaussian noise. Its plusargs set the centre offset, the three steps, a drift, a step, the noise and a preset. It prints every change of state or inter code and the cause of every loss of lock. It is a development bench only. The loop model in model/ carries the signed-off logic cases.

The runs below use coarse, intermediate and fine steps of 17, 3.5 and 0.5 MHz, with 1 ps of detector noise in the sweep and 0.5 ps in the other runs.

| run | result |
|---|---|
| centre offsets from -272 to +270 MHz, 33 runs | lock in 3828 to 4527 cycles (30.6 to 36.2 us) |
| drift +0.012 MHz/us, 120000 cycles | two hand-offs (inter 6 to 4), no loss of lock |
| drift -0.012 MHz/us, 120000 cycles | one hand-off (inter 6 to 7), then a coarse hand-off from (15, 7) to (16, 4), no loss of lock |
| centre -277 MHz, drift -0.012 MHz/us | tracks at coarse 31 and inter 7 until the fine code saturates, then cal_fail |
| preset (15, 6, 16.0) with the divider 3 ns early | the first acquire times out, the presets are loaded again, then both ratios are measured (coarse 15 to 16) and lock at cycle 2389 |
