# Fuslo

Fuslo is a 4.000 GHz LC bang-bang digital PLL for the forwarded clock of a die-to-die link, on IHP SG13G2 at 1.2 V (plus or minus 5%, -40 to 125 C). A 125 MHz reference is multiplied by a fixed 32. The oscillator is a complementary cross-coupled LC DCO on a 2.53 nH coil (pi model, Q of 10), whose NMOS pair returns to ground through a 43 ohm rppd tail, tuned by a segmented capacitor bank: a coarse bank of 31 MOS varactors on a 5-bit binary word, each AC-coupled to the tank through a MIM and biased from a level of the bias block, an intermediate bank of 7 MIM cells with NMOS switches on a 3-bit binary word, and a fine bank of 31 switched MIM cells on a thermometer code. A StrongARM phase detector gives one early or late bit a reference cycle. After reset the logic searches the coarse and intermediate codes by counting the divider's div8 tap, resets the divider on a reference edge, and closes a gear-shifted proportional-integral loop on the fine bank, whose fractional bits a first-order delta-sigma modulator dithers at the reference rate. It detects lock and loss of lock, hands the fine code over to the intermediate bank when it runs to either end and the intermediate code over to the coarse bank when both do, and, after a frequency step in track, moves the codes by a div8 count and relocks before it searches again. A frequency monitor counts div8 over a sliding 1024 reference cycles and flags an error beyond 0.49%. A CML driver sends the clock off the block into 100 ohm differential.

```
ref_in -> refbuf -> ref_clk -+-> bbpd <-- div, div_b <-- divider <-- clk4g ----+
                             |     |                     ^    |                 |
                             |   bb_up          div_rst  |  div8                |
                             v     v                     |    v                 |
     logic: search, PI filter, modulator, lock, hand-off, monitor, registers    |
                             | coarse[4:0], inter[2:0], fine[30:0]              |
                             v                                                  |
                        bank_driver -> coarse_bank + dco_core + coil -> dco_buffer
                                                                                |
                                   bias -> ibias -> driver <-- drv_p, drv_n ----+
                                                       |
                                               out_p, out_n
```

## Results

The core (dco_core) is drawn, and every circuit figure comes from transistor runs in which the core is its Magic extraction (capacitance only) and the other blocks are hand-written transistor netlists. The loop figures come from the phase-domain model fitted to such block runs at the same corner, with the logic itself (Verilated) in the loop. Jitter, supply jitter and phase noise are estimates from simulated sensitivities (impulse sensitivity function, .noise, the supply's measured pushing) and device noise, not from a noisy transient. Each row names the bench that made it. Every figure was printed by the clean-clone CI run of commit 9a88e25 with an empty HOME (8 cores), `signoff run signoff/fuslo.toml`. Only this README, the datasheet, the design notes and the design review changed after it.

The rows run at five corners: tt, ss (1.14 V, 125 C), ff (1.26 V, -40 C), and the crossings ss_cold (ss, 1.14 V, -40 C) and ff_hot (ff, 1.26 V, 125 C). Rows with fewer corners say so in the limit column; "(printed)" marks a figure that the bench printed at a corner where its row does not run.

| row | limit | tt | ss | ff | ss_cold | ff_hot | bench | from |
|---|---|---|---|---|---|---|---|---|
| startup_gain, startup_gain_crossings (gm over the tank's loss at (0, 0, 0)) | 2.5 at least at tt, ss, ff; 2.0 at the crossings | 3.79 | 2.89 | 5.19 | 2.08 | 5.08 | startup | extracted core |
| range_low (GHz) | 3.92 at most | 3.771 | 3.828 | 3.700 | 3.819 | 3.709 | dco | extracted core |
| range_high (GHz) | 4.08 at least | 4.248 | 4.355 | 4.114 | 4.366 | 4.114 | dco | extracted core |
| coarse_overlap (MHz) | 0 at least | 12.9 | 14.1 | 7.2 | 15.3 | 9.3 | dco | extracted core |
| fine_span (intermediate steps) | 1 at least | 2.97 | 2.15 | 2.30 | 2.09 | 2.60 | dco | extracted core |
| divide_ratio_lowest, divide_ratio_highest (divider counts at the range's ends) | 32 | 32 | 32 | 32 | 32 | 32 | dco | extracted core |
| supply_pushing (MHz/V, stretch) | 200 at most (goal) | 429 (missed) | 383 (missed) | 498 (missed) | 441 (missed) | 400 (missed) | dco | extracted core |
| fine_step (MHz) | 0.3 to 0.8 | 0.444 | 0.405 | 0.437 | 0.447 | 0.410 | fine | extracted core |
| fine_monotonic (smallest step, MHz) | above 0 | 0.349 | 0.313 | 0.332 | 0.390 | 0.351 | fine | extracted core |
| fine_dnl (LSB) | 0.5 at most | 0.213 | 0.227 | 0.302 | 0.128 | 0.144 | fine | extracted core |
| fine_dnl_mismatch (LSB, 10 samples at tt) | 0.5 at most | 0.116 to 0.236 |  |  |  |  | fine | extracted core |
| duty_cycle (%, 10 samples a corner) | 48 to 52 | 49.23 to 50.82 | 48.76 to 51.15 | 49.46 to 50.66 | 49.14 to 51.03 | 49.41 to 50.63 | driver | extracted core |
| duty_cycle_link (%, the same samples) | 48.75 to 51.25 | 49.23 to 50.82 | 48.76 to 51.15 | 49.46 to 50.66 | 49.14 to 51.03 | 49.41 to 50.63 | driver | extracted core |
| duty_cycle_link_3sigma (%, mean plus and minus three sigma of the same samples) | 48.75 to 51.25 | 48.49 to 51.73 (missed, open) | 48.01 to 52.18 (missed, open) | 48.84 to 51.33 (missed, open) | 48.24 to 51.95 (missed, open) | 48.91 to 51.32 (missed, open) | driver | extracted core |
| duty_cycle_trimmed (%, after the duty-cycle monitor's trim) | 49.5 to 50.5 (three sigma) | not built (open) |  |  |  |  | driver | |
| handoff_phase (ps, coarse hand-offs through bank_driver) | 5 at most | not built (open) |  |  |  |  | dco | |
| output_swing (mVppd) | 300 at least | 358 | 352 | 377 | 339 | 388 | driver | extracted core |
| lock_time (us, worst of 8 divider phases) | 60 at most | 35.2 | 38.8 | 35.7 | 35.2 | 35.7 | model | model |
| supply_jitter (ps rms for 100 uV rms of white supply noise, estimate) | 0.5 at most | 0.232 | 0.205 | 0.272 | 0.222 | 0.219 | model | model |
| jitter (ps rms, 10 kHz to 62.5 MHz, with the supply noise, estimate) | 2.0 at most at tt | 0.384 |  |  |  |  | model | model |
| bandwidth (MHz, measured on the time-domain loop with the supply noise) | 0.8 to 3.2 | 2.02 | 1.90 | 1.93 | 2.04 | 1.94 | model | model |
| phase_noise (dBc/Hz at 1 MHz with flicker, estimate, stretch) | -110 at most at ss |  | -111.2 |  |  |  | model | model |
| lock_typical (ps peak-to-peak, last 32 cycles) | 10 at most at tt | 4.80 |  |  |  |  | loop | extracted core, other blocks schematic, and logic |
| power, analog_power (mW, every analog block) | 50 at most; 10 at most at tt | 10.31 (analog_power missed, open) |  |  |  |  | loop | extracted core, other blocks schematic |
| lock_corners (ps peak-to-peak, last 32 cycles) | 10 at most at tt, ss, ff | 0.861 | 0.715 | 0.725 |  |  | settle | behavioural oscillator and dividers fitted to the extracted core, other blocks schematic |
| cycles_count (cycles) | 0 at tt, ss, ff | 0 | 0 | 0 |  |  | cycles | extracted core, other blocks schematic, and logic |
| cycles_correction (ps) | 1 at least at tt, ss, ff | 17.38 | 9.74 | 10.93 |  |  | cycles | extracted core, other blocks schematic, and logic |
| model_agreement (% of a 40 ps step) | 20 at most at tt, ss, ff | 10.19 | 5.11 | 6.42 |  |  | cycles | model against extracted core and schematic blocks |
| monitor_flag (us, worst of 6 errors at 32 phases, measured with the codes held) | 20 at most | 9.86 | 9.86 | 9.86 | 9.86 | 9.86 | model | model with the logic |
| monitor_false_flags (flags over 200 us locked) | 0 | 0 | 0 | 0 | 0 | 0 | model | model with the logic |
| logic_failures, logic_cases | 0 failures, 6 cases at least | 0 of 17 |  |  |  |  | logic | model |
| logic_reset (unknown outputs) | 0 | 0 |  |  |  |  | logic | RTL in Icarus |
| flow_setup_slack (ns, slow and fast Liberty, 5% derate) | 0 at least | +0.195 (slow) |  |  |  |  | flow | routed logic |
| flow_hold_slack (ns) | 0 at least | +0.099 (fast) |  |  |  |  | flow | routed logic |
| flow_violations | 0 | 0 |  |  |  |  | flow | routed logic |
| logic_power (mW, typical Liberty) | 1.5 at most | 1.35 |  |  |  |  | flow | routed logic, replay of a locked run, flow estimate |

Every row of the specification holds at every corner where it runs, except analog_power (10.31 mW against 10) and three rows that later work builds, which stay open in `signoff/pending` with their figures: duty_cycle_link_3sigma, which the duty-cycle loop's integrator is to meet, and duty_cycle_trimmed and handoff_phase, whose monitor, trim and hand-off bench are not built yet. The logic meets its setup and hold slack at both Liberty corners and logic_power at 1.35 mW against 1.5 (down from 2.07 mW with the clock gates alone and 8.03 mW before them; design notes, "Logic power by group"). The stretch goal supply_pushing is still missed: with each coarse varactor coupled to the tank through a MIM and biased from vbias, the pushing fell from 617, 624, 599, 780 and 474 MHz/V to 429, 383, 498, 441 and 400 MHz/V at tt, ss, ff, ss_cold and ff_hot, and the supply jitter at ss_cold from 0.481 to 0.222 ps; the pair carries what is left (design notes, "What is left of the pushing"). The limiting driver, fed from the tank nodes and centred by its offset loop, keeps every mismatch sample inside the link's 48.75 to 51.25% (48.76 to 51.15% at ss, the widest), but the samples' three-sigma spread does not fit it. The bandwidth row is the -3 dB point of the time-domain loop's measured jitter transfer, with the supply noise in the loop. The ten-cycle model follows a 40 ps step within 10.2% of the step. After calibration the loop follows drifts of temperature and supply across several coarse codes by hand-offs between the banks, and a 30 mV supply step by a retune from a div8 count, with no search (logic bench). The modulator now takes six residue bits, which moved the model's bandwidth by up to 0.09 MHz and the settling run's lock_corners by up to 0.18 ps against the earlier run of 546140b; every other figure above is the same as in that run.

The whole transistor loop at tt runs on the extracted core with the logic through d_cosim. It starts from presets that a short open-loop run of the same deck chooses, with the divider aimed at the reference edge about 15 ps early of the detector's threshold, settles within about 22 cycles into a limit cycle of 7 to 8 cycles, and its last 32 of 62 cycles span 4.80 ps at 10.31 mW. The settling run and the ten-cycle run stand in for it at ss and ff.

The clean-clone CI run of 9a88e25 (empty HOME, 8 cores) took 73 minutes (4383 s): the build 29 s, the tests 166 s beside the sign-off, the IP's rows 3166 s, the drawn core's sign-off 139 s beside them, and the planted faults 1186 s after the rows. The flow bench took 1205 s of it. Five of the six planted faults were caught: logic_monitor_limit by logic_failures, driver_bias_divider and driver_offset_sign by output_swing, pair_tail_length by startup_gain and coil_inductance by fine_step. tank_line_width is no longer caught on the 2.53 nH coil (its fine step stays under 0.8 MHz) and stands in `signoff/pending` as a miss. The drawn core's sign-off ended SIGNOFF PASS. The CPU of each bench is in the design notes ("Sign-off time").

The datasheet (doc/datasheet.md) gives the electrical table, the register map, the start-up sequence and the plots, and the design notes (doc/design_notes.md) give each failure on the way with its cause and fix.

## Quick start

On a fresh machine with the tools below, measure the blocks at typical, fit the model to them and run calibration, lock and the frequency monitor from reset, with every figure of the model rows (about 11 minutes on one core):

```
make model
```

Run the tests (measurement code, the deck runner, the model, the filter against its equations, the logic and its builds, the flow's report reader, the plot scripts, the layout script and the finger merge):

```
make test
```

Both install the Python packages of `requirements.txt` first and build the drawn core (`make layout`), the co-simulation library and the logic harness. `make model` prints the bench's log as it runs and ends with the rows that signoff judges. It exits with an error at a corner where a row misses; at typical every model row holds.

| command | what it runs | time on one core |
|---|---|---|
| `make loop` | the locked transistor loop at typical, with its figures | 15 to 25 minutes |
| `make flow` | the logic through the stock OpenROAD flow, timed at the slow and fast corners, with its power by instance group from a gate-level replay of a locked run | about 28 minutes of CPU, 16 on two cores |
| `make bench-NAME CORNER=ss` | one bench of `signoff/fuslo.toml` at one corner through `signoff sim`, runs in `build/runs/` | |
| `make signoff` | the whole sign-off, the drawn core first | |
| `make crossings` | the shortest bench of each block at the crossings of the ranges, outside CI | 37 minutes of CPU, 20 on two cores |
| `make plots` | fresh runs for the datasheet's plots, then the plots | 53 minutes of CPU, 27 on two cores |
| `make reset-test` | the Icarus reset test of the logic | seconds |

The benches are dco, startup, fine, driver, model, cycles, settle, logic, flow, loop, divider, refbuf and bbpd, and the corners tt, ss, ff, ss_cold and ff_hot.

## Power

At tt (1.20 V, 25 C), locked at 4.000 GHz:

| block | power, mW | run |
|---|---|---|
| DCO core at the centre code | 2.91 | `dco` bench, extracted core |
| DCO buffer | 0.61 | `driver` bench (0.507 mA) |
| driver | 6.28 | `driver` bench (5.24 mA) |
| bias | 0.31 | `driver` bench (0.255 mA) |
| divider | 0.13 | `divider` bench at 4 GHz |
| reference buffer | 0.03 | `refbuf` bench |
| detector | 0.03 | `bbpd` bench |
| every analog block, locked | 10.31 | `loop` bench, extracted core, other blocks schematic |
| logic, typical Liberty corner | 1.35 (slow 1.10, fast 1.66) | `flow` bench, OpenSTA estimate from a gate-level replay of 4096 locked reference cycles: clock tree and gates 0.31, flip-flops 0.59, gates 0.45 |
| IP at tt, locked | 11.66 | every analog block from the `loop` bench and the logic at typical |

The DCO core, buffer, driver, bias, loop and logic figures come from the clean-clone CI run of 9a88e25, and the divider, reference buffer and detector figures from `signoff sim signoff/fuslo.toml divider refbuf bbpd --corner tt` on the same commit, since no row runs those benches. The blocks add up to 10.30 mW, and the loop bench measured 10.31 mW. The flow bench runs the logic around the loop model from reset through lock, replays 4096 reference cycles of tracking on the routed netlist with its SDF in Icarus, with each div8 edge moved by the netlist's own latency difference at the Gray crossing, and OpenSTA reads the replay's activity for every pin and takes each clock's period from the replay. It prints the power by instance group, and in tracking 42 flip-flops and the 25 clock gates run on every edge (design notes, "Logic power by group"). With the logic, the IP stays under the specification's 50 mW.

## Drawn core

![dco_core](doc/dco_core_layout.png)

dco_core (the cross-coupled pairs, their tail resistors and the intermediate and fine banks) is drawn by `layout/dco_core.py`, a gdstk script that places the kit's own sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rhigh and rppd devices and draws every wire for this block. The coil stays a pi model outside the cell, and the coarse bank and every other block stay schematic. The picture is drawn by `layout/plot.py` (`make layout-picture`) from the script's GDS.

The tank lines run on TopMetal1, 3 um wide and of equal length, 5 um either side of the axis, from the top edge where the coil joins down over the pairs and both banks. The PMOS and NMOS pairs (40 fingers of 2.5 um a device) sit at the top, mirrored about the axis, with their drains dropping straight up into their own line and their gates crossing to the other line, on Metal3 from the left and Metal4 from the right. The NMOS sources join on a Metal2 tail strap, and one rppd (8 by 2.4 um) a side beside the NMOS devices returns it to the ring. Each bank cell hangs on its line with its series MIM under the line, its switch beside it and its bias resistor running out to the port edge. The fine cells alternate between the two lines in thermometer order, and each line's cells turn on alternately either side of its column's middle, so a linear gradient along the column cancels after every second cell of that line. A ground shield on TopMetal1 beside each line is the top plate of the fine cells' shunt MIMs. A substrate ring closes the block, with tie strips beside the switches and under the NMOS pair, and an NWell tie above the PMOS pair. The tank ports are labelled at the top edge, the code and bias ports at the side edges, vdd at the left end of the PMOS source strap and vss on the ring.

`make layout` draws the GDS, has `signoff extract` run Magic on it (capacitance only), and merges the extracted fingers of each device into one device with their widths and junction areas added (`layout/merge_fingers.py`), so the 160 fingers of the pairs simulate as 4 devices. Every bench of `signoff/fuslo.toml` simulates that netlist. `signoff/dco_core.toml` checks it with the kit's KLayout deck, Magic and netgen, and holds the drawn core's own row.

| check | result | run |
|---|---|---|
| DRC, kit's KLayout deck | 0 errors | `signoff run signoff/dco_core.toml` |
| LVS, Magic and netgen | matched: 148 devices (41 MOS with fingers merged, 68 MIMs and 39 resistors) and 72 ports | `signoff run signoff/dco_core.toml` |
| area (dco_core.area_um2) | 7244 um2 (98.00 by 73.81 um) | `signoff run signoff/dco_core.toml` |
| fine_dnl_drawn (LSB, 0.5 at most) | 0.115 / 0.057 / 0.162 at tt / ss / ff | `core` bench: the extracted core alone on the coil, near 4.8 GHz without the coarse bank |

These checks are from the clean-clone CI run of eb07a08, which ended SIGNOFF PASS for the drawn core. The extraction of the first core (a 48u/72u pair on the rails and fixed MIMs on a 3 nH coil) against its schematic, at each corner:

| figure | corner | schematic, estimated wiring | extracted, 5.65 um fixed MIMs | extracted, 4.85 um fixed MIMs |
|---|---|---|---|---|
| centre frequency at codes (16, 1, 16), GHz | tt / ss / ff | 4.013 / 4.132 / 3.805 | not run / 4.030 / 3.725 | 4.017 / 4.148 / 3.801 |
| range_low, GHz (3.92 at most) | tt / ss / ff | 3.752 / 3.875 / 3.548 | not run / 3.790 / 3.483 | 3.756 / 3.888 / 3.544 |
| range_high, GHz (4.08 at least) | tt / ss / ff | 4.333 / 4.447 / 4.119 | not run / 4.320 / 4.017 | 4.338 / 4.466 / 4.113 |
| fine_step, MHz (mean at 4.000 GHz) | tt / ss / ff | 0.487 / 0.484 / 0.442 | not run | 0.558 / 0.525 / 0.521 |
| fine_dnl, LSB | tt / ss / ff | 0.094 / 0.055 / 0.166 | not run | 0.152 / 0.079 / 0.207 |
| start-up, real part of the tank impedance at (0, 0, 0), ohm | tt / ss / ff | -146 / -255 / -85 | not run / -259 / -85 | -146 / -256 / -85 |
| core power at (16, 1, 16), mW | tt / ss / ff | 2.81 / 2.03 / 4.11 | not run / 2.08 / 4.17 | 2.82 / 2.04 / 4.08 |

The schematic column is the clean-clone CI run of commit b034293, with 20 fF a side of estimated tank wiring. The middle column is the `dco` bench at ss and ff on the first extraction, before the fixed MIMs were resized. The last column is the clean-clone CI run of commit 6134422 (`signoff run signoff/fuslo.toml`, `dco` and `fine` benches). The extraction moved the range down by 65 to 130 MHz, and the smaller fixed MIMs moved it back, so the range ends now sit about 32 MHz inside their limits at ff (top) and ss (bottom). The fine step rose by 9 to 18%, because each fine cell's bottom plate lies partly under its tank line and couples to it (0.41 fF) in parallel with the series MIM. The start-up figure and the core power did not move by more than 2%. On the resized core the extracted centre code runs at 3.979, 4.108 and 3.815 GHz at tt, ss and ff, and its other figures are in the results above.

## Block figures

These figures come from the block testbenches and are not rows of the specification. The DCO rows from the `dco` and `startup` benches are on the extracted core, in the same sign-off run as the results above, where the dco bench still printed the start-up figures; the start-up row is the figure at the largest-capacitance code (0, 0, 0), where start-up is hardest. The divider, bbpd and refbuf rows are on the schematic, from the runs of earlier revisions, since none of those blocks changed.

| block | figure | tt | ss | ff | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| DCO | start-up: real part of the tank impedance at resonance at (0, 0, 0), ohm (startup_largest_ohm) | -120 | -190 | -75 | -389 | -70 | startup (.op and .ac) |
| DCO | pairs' negative conductance and tank's loss conductance at (0, 0, 0), mS | 11.33, 2.99 | 8.06, 2.79 | 16.44, 3.17 | 4.94, 2.37 | 17.68, 3.48 | startup (.op and .ac) |
| DCO | centre code (16, 1, 16), GHz | 3.978 | 4.056 | 3.878 | 4.058 | 3.884 | dco |
| DCO | coarse code that holds 4.000 GHz | 17 | 13 | 25 | 13 | 24 | dco |
| DCO | coarse unit's step at the codes that hold 4.000 GHz, MHz | 15.23 | 16.26 | 14.57 | 16.71 | 14.16 | dco |
| DCO | vbias, V | 0.865 | 0.885 | 0.814 | 0.963 | 0.754 | dco |
| DCO | tank swing at the centre code, Vppd | 2.42 | 2.20 | 2.61 | 2.21 | 2.59 | dco |
| DCO | core power at the centre code, mW | 2.91 | 2.28 | 3.77 | 2.02 | 4.20 | dco |
| bias | current into the driver, uA | 100.8 | 97.3 | 105.8 | 96.8 | 112.3 | driver (nominal devices, `signoff sim` on 546140b) |
| divider | ratio at 3, 4 and 5 GHz, clocked through dco_buffer at 0.35 V a side | 32 | 32 | 32 | | | divider |
| divider | clk4g rises from the release of div_rst to the first div rise | 31 | 31 | 31 | | | divider |
| bbpd | threshold with 30 ps input edges, ps | 25.0 | 36.0 | 17.8 | | | bbpd |
| bbpd | aperture, ps, and wrong signs beyond it | 0.15, 0 | 0.15, 0 | 0.15, 0 | | | bbpd |
| refbuf | ref_clk rise and fall (10 to 90%), ps | 33, 27 | 44, 36 | 26, 21 | | | refbuf |

The divider, bbpd and refbuf at the crossings are in the design notes, "Crossings".

## Tools

The project needs these tools on the PATH: ngspice 45 with XSPICE `d_cosim`, Verilator, Icarus Verilog, GNU make, a C++ compiler, Python 3 with pip, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (with its built-in slang reader), Magic, netgen and KLayout (which `signoff` runs on the layout), and `signoff`. `signoff` is the sign-off of the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. The Python packages (numpy, scipy, pytest, gdstk and matplotlib) are installed from `requirements.txt` by make. The picture of the layout needs a Python with KLayout's `klayout` module (`$PYTHON_EXE`).

## Layout

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top netlist `fuslo.sp` |
| layout/ | the gdstk script that draws dco_core, the merge of its extracted fingers, and the script that draws its picture |
| benches/ | the testbenches: plain ngspice decks (dco, startup, driver, divider, refbuf, bbpd) and command benches in Python (loop, cycles, settle, fine, model, logic, flow), with the waveform measurements in `measure.py`, and the crossings' configuration |
| rtl/ | loop logic in SystemVerilog, its d_cosim wrapper, its Icarus benches and its build (`rtl.mk`) |
| flow/ | the logic's OpenROAD flow: configuration, constraints and hooks |
| model/ | the phase-domain model: bank tables, detector, filter equations, noise and loop response, the time-domain loop around the logic (with its Verilator harness), and the behavioural oscillator and divider of the settling run |
| signoff/ | the sign-off configurations (`fuslo.toml` for the IP, `dco_core.toml` for the drawn core), the specification's limits and the pending list |
| tests/ | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| doc/ | datasheet, logic, design review, design notes, the plots and the scripts that draw them (`doc/plots/`) |

## Licence

Fuslo is released under the Apache License, Version 2.0 (`LICENSE`), as the IHP SG13G2 PDK is.
