# Fuslo

Fuslo is a 4.000 GHz LC bang-bang digital PLL for the forwarded clock of a die-to-die link, on IHP SG13G2 at 1.2 V (plus or minus 5%, -40 to 125 C). A 125 MHz reference is multiplied by a fixed 32. The oscillator is a tail-less complementary cross-coupled LC DCO on a 3 nH coil (pi model, Q of 10), tuned by a segmented capacitor bank: a coarse bank of 31 MOS varactors on a 5-bit binary word, an intermediate bank of 7 MIM cells with NMOS switches on a 3-bit binary word, and a fine bank of 31 switched MIM cells on a thermometer code. A StrongARM phase detector gives one early or late bit a reference cycle. After reset the logic searches the coarse and intermediate codes by counting the divider's div8 tap, resets the divider on a reference edge, and closes a gear-shifted proportional-integral loop on the fine bank, whose fractional bits a first-order delta-sigma modulator dithers at the reference rate. It detects lock and loss of lock, hands the fine code over to the intermediate bank when it runs to either end, and relocks at the present codes before it searches again. A CML driver sends the clock off the block into 100 ohm differential.

```
ref_in -> refbuf -> ref_clk -+-> bbpd <-- div, div_b <-- divider <-- clk4g ----+
                             |     |                     ^    |                 |
                             |   bb_up          div_rst  |  div8                |
                             v     v                     |    v                 |
              logic: search, PI filter, modulator, lock, hand-off, registers    |
                             | coarse[4:0], inter[2:0], fine[30:0]              |
                             v                                                  |
                        bank_driver -> coarse_bank + dco_core + coil -> dco_buffer
                                                                                |
                                   bias -> ibias -> driver <-- drv_p, drv_n ----+
                                                       |
                                               out_p, out_n
```

## Results

The core (dco_core) is drawn, and every circuit figure comes from transistor runs in which the core is its Magic extraction (capacitance only) and the other blocks are hand-written transistor netlists. The loop figures come from the phase-domain model fitted to such block runs at the same corner. Jitter and phase noise are estimates from simulated sensitivities (impulse sensitivity function, .noise) and device noise, not from a noisy transient. Each row names the bench that made it. Every figure was printed by the clean-clone CI run of commit 1160915 with an empty HOME (8 cores): `signoff run signoff/fuslo.toml` for the rows and `signoff run signoff/dco_core.toml` for the drawn core's own row. Only this README, the design notes, the pending list and the progress print of `benches/spice.py` (which now skips a value that ngspice is still writing) changed after that commit.

The rows run at five corners: tt, ss (1.14 V, 125 C), ff (1.26 V, -40 C), and the crossings ss_cold (ss, 1.14 V, -40 C) and ff_hot (ff, 1.26 V, 125 C). Rows with fewer corners say so in the limit column.

| row | limit | tt | ss | ff | ss_cold | ff_hot | bench | from |
|---|---|---|---|---|---|---|---|---|
| range_low (GHz) | 3.92 at most | 3.756 | 3.888 | 3.544 | not measured | 3.577 | dco | extracted core |
| range_high (GHz) | 4.08 at least | 4.338 | 4.466 | 4.113 | not measured | 4.193 | dco | extracted core |
| coarse_overlap (MHz) | 0 at least | 19.0 | 21.5 | 11.6 | not measured | 10.9 | dco | extracted core |
| fine_span (intermediate steps) | 1 at least | 4.57 | 3.94 | 4.94 | not measured | 4.76 | dco | extracted core |
| fine_step (MHz) | 0.3 to 0.8 | 0.558 | 0.525 | 0.521 | 0.565 | 0.510 | fine | extracted core |
| fine_monotonic (smallest step, MHz) | above 0 | 0.480 | 0.484 | 0.412 | 0.503 | 0.408 | fine | extracted core |
| fine_dnl (LSB) | 0.5 at most | 0.151 | 0.079 | 0.209 | 0.110 | 0.199 | fine | extracted core |
| fine_dnl_mismatch (LSB, worst of 10 samples at tt) | 0.5 at most | 0.182 (samples 0.126 to 0.182) |  |  |  |  | fine | extracted core |
| duty_cycle (%, 10 samples a corner) | 48 to 52 | 49.60 to 50.31 | 49.05 to 50.40 | 49.70 to 50.21 | 48.62 to 50.59 | 49.74 to 50.14 | driver | extracted core |
| output_swing (mVppd) | 300 at least | 403 | 346 | 402 | 209 (missed) | 583 | driver | extracted core |
| lock_time (us, worst of 8 divider phases) | 60 at most | 34.6 | 34.6 | 35.1 | 33.6 | 35.6 | model | model |
| jitter (ps rms, 10 kHz to 62.5 MHz, estimate) | 2.0 at most at tt | 0.374 | 0.381 (printed) | 0.317 (printed) | 0.399 (printed) | 0.343 (printed) | model | model |
| bandwidth (MHz) | 0.8 to 3.2 | 2.04 | 2.01 | 1.96 | 2.13 | 1.82 | model | model |
| phase_noise (dBc/Hz at 1 MHz, estimate, stretch) | -110 at most at ss | -112.0 (printed) | -111.6 | -112.2 (printed) | -113.9 (printed) | -110.3 (printed) | model | model |
| lock_typical (ps peak-to-peak, last 32 cycles) | 10 at most at tt | 5.16 |  |  |  |  | loop | extracted core, other blocks schematic, and logic |
| power (mW, every analog block) | 50 at most at tt | 11.31 |  |  |  |  | loop | extracted core, other blocks schematic |
| lock_corners (ps peak-to-peak, last 32 cycles) | 10 at most at tt, ss, ff | 1.083 | 0.801 | 0.922 |  |  | settle | behavioural oscillator and dividers fitted to the extracted core, other blocks schematic |
| cycles_count (cycles) | 0 at tt, ss, ff | 0 | 0 | 0 |  |  | cycles | extracted core, other blocks schematic, and logic |
| cycles_correction (ps) | 1 at least at tt, ss, ff | 5.09 | 19.88 | 4.76 |  |  | cycles | extracted core, other blocks schematic, and logic |
| model_agreement (% of step) | 20 at most at tt, ss, ff | 5.85 | 3.04 | 8.89 |  |  | cycles | model against extracted core and schematic blocks |
| logic_failures, logic_cases | 0 failures, 6 cases at least | 0 of 11 |  |  |  |  | logic | model |
| logic_reset (unknown outputs) | 0 | 0 |  |  |  |  | logic | RTL in Icarus |

Every row that is built holds at tt, ss and ff. At the crossings two rows do not. At ss_cold the dco bench's operating point fails (a singular matrix at the bias resistor of an intermediate cell, then "timestep too small" at the tank), so the range rows are not measured there, and the driver's swing is 209 mVppd, because the rppd-referenced bias current falls with temperature. Both stand in `signoff/pending`. The start-up gain, supply pushing and supply jitter rows, the frequency monitor and the logic's OpenROAD flow are not built yet and stand there too.

The tightest circuit rows are the range ends (3.888 GHz at ss against 3.92, and 4.113 GHz at ff against 4.08), which the fixed MIMs were sized for on the extracted core. The model rows come from `model` bench runs at each corner, which measure the bank tables, the impulse sensitivity function, the tank's noise and the detector in short transistor runs and then run the logic itself (through Verilator) around the fitted model. The detector is measured behind the divider cell itself, so its threshold (10.41, 16.30, 10.34, 9.21 and 19.21 ps at tt, ss, ff, ss_cold and ff_hot) is the one the loop sees. Lock from reset takes 34 to 36 us at every corner, of which the searches take 23 us. The tracking bandwidth sits near 2 MHz with a Kp of 1/32 LSB, and falls to about 1.4 MHz at a whole fine code, where the modulator stops dithering. The settling run starts 25 ps early with the automatic gear sequence and reaches the tracking gear at tt, ss and ff.

The whole transistor loop at tt runs on the extracted core. It starts from presets that a short open-loop run of the same deck chooses (coarse 15, inter 1, fine 18.25), 0.16 MHz (0.27 LSB) below 4.000 GHz. The open-loop run also gives the divider's phase, and the bench aims the divider at the reference edge. It started 4.25 ps ahead of ref_clk, about 15 ps early of the detector's threshold. The acquisition gear crosses the threshold at about cycle 10 and settles by cycle 22 into a limit cycle of 7 to 8 cycles, and the last 32 of 62 cycles span 5.16 ps at 11.31 mW. The ten-cycle run starts the whole transistor loop early of the threshold at each corner (8.0 ps at tt, 6.7 ps at ff, and 33.5 ps at ss, where the bench lands 26 ps early of its aim), corrects it in ten cycles with no count error, and follows the model within 1.02 ps (3.0 to 8.9% of the step). The model's bank tables are moved from the centre code to 4 GHz by the cube law for that comparison, the fine presets stay within 4 codes of mid-code, and the model's detector takes the transistors' call where its phase lies between their latest early and earliest late call.

The decks that hold the logic set ngspice's truncation tolerance back to 7, which ngspice lowers to 1 wherever an XSPICE device sits. Their steps then sit at their caps, and trap's warping at the loop's 5 ps step lowers the simulated tank by about 2.2 MHz (0.055%) against the earlier runs. The loop picks its presets in the same deck, so this moved its presets and its limit cycle, not its lock (design notes, "Sign-off time").

| bench | CPU a run before (clean-clone CI of 6134422) | CPU a run now (clean-clone CI of 1160915) |
|---|---|---|
| loop (tt only) | about 63 minutes: open-loop run 9, closed run 54 | 14.5 minutes: open-loop run 2.3, closed run 12.2 |
| cycles | 25 to 32 minutes a corner, of which the model's block runs took 11 | 8.6 to 9.7 minutes a corner, of which the tables and the detector take 4 |
| settle | about 11 minutes a corner | about 4.5 minutes a corner |
| model | about 11 minutes a corner | about 6 minutes a corner |
| dco | about 9 minutes a corner | about 4.3 minutes a corner |
| fine | about 5.4 minutes a run (13 runs with the mismatch samples) | about 2.3 minutes a run (15 runs) |
| driver | about 25 s a run (33 runs) | about 20 s a run (55 runs) |
| logic | about 30 s | about 20 s |
| core (`signoff/dco_core.toml`) | about 2.5 minutes a corner | about 1.25 minutes a corner |

The two columns come from two machines of the same kind, and the CPU of one deck moves by up to 1.7 times with the load on the machine, so the Newton iterations are the steadier measure: the loop's closed run took 1171443 of them before and 497491 now, the same deck at trtol 1 and 7. On the machine of the second column, the loop bench at the earlier code took 52 minutes (open 8, closed 44) while other runs shared its cores, and 23 minutes at the present code under about the same load. Each bench's time-out in `signoff/fuslo.toml` is at least twice the highest CPU measured for it.

That clean-clone CI run took 39 minutes (2343 s): build and tests 42 s, the drawn core's sign-off 107 s beside the whole IP's, whose spec check took 20 minutes with the loop bench started first and its planted faults 18 minutes. Its fault check failed on driver_bias_divider, because its row (output_swing) already misses at ss_cold without the fault, so that fault now stands in `signoff/pending` until the bias holds over temperature. The other three faults were caught. The clean-clone CI run of commit 4836ec1, which added that line to the pending list, ended SIGNOFF OPEN with every failure on the pending list, with the same figures, in 40 minutes (2386 s).

## Drawn core

![dco_core](doc/dco_core_layout.png)

dco_core (the cross-coupled pairs, the fixed MIMs and the intermediate and fine banks) is drawn by `layout/dco_core.py`, a gdstk script that places the kit's own sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rhigh devices and draws every wire for this block. The coil stays a pi model outside the cell, and the coarse bank and every other block stay schematic. The picture is drawn by `layout/plot.py` (`make layout-picture`) from the script's GDS.

The tank lines run on TopMetal1, 3 um wide and of equal length, 5 um either side of the axis, from the top edge where the coil joins down over the pairs and both banks. The fixed MIMs sit between the lines at the top, each with its top plate on one line and its bottom plate reaching under the other. The PMOS and NMOS pairs sit below them, mirrored about the axis, with their drains dropping straight up into their own line and their gates crossing to the other line, on Metal3 from the left and Metal4 from the right. Each bank cell hangs on its line with its series MIM under the line, its switch beside it and its bias resistor running out to the port edge. The fine cells alternate between the two lines in thermometer order, and each line's cells turn on alternately either side of its column's middle, so a linear gradient along the column cancels after every second cell of that line. A ground shield on TopMetal1 beside each line is the top plate of the fine cells' shunt MIMs. A substrate ring closes the block, with tie strips beside the switches and under the NMOS pair, and an NWell tie above the PMOS pair. The tank ports are labelled at the top edge, the code and bias ports at the side edges, vdd at the left end of the PMOS source strap and vss on the ring.

`make layout` draws the GDS, has `signoff extract` run Magic on it (capacitance only), and merges the extracted fingers of each device into one device with their widths and junction areas added (`layout/merge_fingers.py`), so the 96 fingers of the pairs simulate as 4 devices. Every bench of `signoff/fuslo.toml` simulates that netlist. `signoff/dco_core.toml` checks it with the kit's KLayout deck, Magic and netgen, and holds the drawn core's own row.

| check | result | run |
|---|---|---|
| DRC, kit's KLayout deck | 0 errors | `signoff run signoff/dco_core.toml` |
| LVS, Magic and netgen | matched: 41 MOS devices (fingers merged), 70 MIMs and 37 resistors | `signoff run signoff/dco_core.toml` |
| area (dco_core.area_um2) | 8537 um2 (98.1 by 87.1 um) | `signoff run signoff/dco_core.toml` |
| fine_dnl_drawn (LSB, 0.5 at most) | 0.119 / 0.049 / 0.165 at tt / ss / ff | `core` bench: the extracted core alone on the coil, near 4.8 GHz without the coarse bank |

The extraction against the schematic, at each corner:

| figure | corner | schematic, estimated wiring | extracted, 5.65 um fixed MIMs | extracted, 4.85 um fixed MIMs |
|---|---|---|---|---|
| centre frequency at codes (16, 1, 16), GHz | tt / ss / ff | 4.013 / 4.132 / 3.805 | not run / 4.030 / 3.725 | 4.017 / 4.148 / 3.801 |
| range_low, GHz (3.92 at most) | tt / ss / ff | 3.752 / 3.875 / 3.548 | not run / 3.790 / 3.483 | 3.756 / 3.888 / 3.544 |
| range_high, GHz (4.08 at least) | tt / ss / ff | 4.333 / 4.447 / 4.119 | not run / 4.320 / 4.017 | 4.338 / 4.466 / 4.113 |
| fine_step, MHz (mean at 4.000 GHz) | tt / ss / ff | 0.487 / 0.484 / 0.442 | not run | 0.558 / 0.525 / 0.521 |
| fine_dnl, LSB | tt / ss / ff | 0.094 / 0.055 / 0.166 | not run | 0.152 / 0.079 / 0.207 |
| start-up, real part of the tank impedance at (0, 0, 0), ohm | tt / ss / ff | -146 / -255 / -85 | not run / -259 / -85 | -146 / -256 / -85 |
| core power at (16, 1, 16), mW | tt / ss / ff | 2.81 / 2.03 / 4.11 | not run / 2.08 / 4.17 | 2.82 / 2.04 / 4.08 |

The schematic column is the clean-clone CI run of commit b034293, with 20 fF a side of estimated tank wiring. The middle column is the `dco` bench at ss and ff on the first extraction, before the fixed MIMs were resized. The last column is the clean-clone CI run of commit 6134422 (`signoff run signoff/fuslo.toml`, `dco` and `fine` benches). The extraction moved the range down by 65 to 130 MHz, and the smaller fixed MIMs moved it back, so the range ends now sit about 32 MHz inside their limits at ff (top) and ss (bottom). The fine step rose by 9 to 18%, because each fine cell's bottom plate lies partly under its tank line and couples to it (0.41 fF) in parallel with the series MIM. The start-up figure and the core power did not move by more than 2%.

## Block figures

These figures come from the block testbenches and are not rows of the specification. The DCO rows from the `dco` bench are on the extracted core, in the same sign-off run as the results above. The loop gain and the other blocks' rows are on the schematic, from the runs of the previous revisions, since none of those blocks changed.

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| DCO | start-up: real part of the tank impedance at resonance at (0, 0, 0), ohm | -146 | -256 | -85 | dco (.op and .ac) |
| DCO | small-signal loop gain at (0, 0, 0), schematic with estimated wiring | 3.73 | 2.70 | 5.07 | .op and .ac deck |
| DCO | centre code (16, 1, 16), GHz | 4.017 | 4.148 | 3.801 | dco |
| DCO | coarse, intermediate and fine step (mean), MHz | 17.8, 3.47, 0.55 | 17.6, 3.74, 0.51 | 17.6, 3.07, 0.52 | dco |
| DCO | core power at the centre code, mW | 2.82 | 2.04 | 4.08 | dco |
| DCO | divide ratio at both range ends | 32, 32 | 32, 32 | 32, 32 | dco |
| divider | ratio at 3, 4 and 5 GHz, clocked through dco_buffer at 0.35 V a side | 32 | 32 | 32 | divider |
| divider | clk4g rises from the release of div_rst to the first div rise | 31 | 31 | 31 | divider |
| bbpd | threshold with 30 ps input edges, ps | 25.0 | 36.0 | 17.8 | bbpd |
| bbpd | aperture, ps, and wrong signs beyond it | 0.15, 0 | 0.15, 0 | 0.15, 0 | bbpd |
| refbuf | ref_clk rise and fall (10 to 90%), ps | 33, 27 | 44, 36 | 26, 21 | refbuf |

## Quick start

On a fresh machine with the tools below, measure the blocks at typical, fit the model to them and run calibration and lock from reset, with every figure of the model rows (about 6 minutes on one core):

```
make model
```

Then run the locked transistor loop at typical and print its figures (15 to 25 minutes on one core, with the machine's load):

```
make loop
```

Both print the bench's log as it runs, with the simulated time against the stop time of the long decks every three minutes, and end with the rows that signoff judges. `make model` exits with an error while its monitor and supply-jitter rows are not measured, as `signoff/pending` lists.

Run the tests (measurement code, the deck runner, the model, the filter against its equations, the logic and its builds, the layout script and the finger merge):

```
make test
```

Every command installs the Python packages of `requirements.txt` first and builds the drawn core (`make layout`), since every bench simulates its extraction. `make signoff` runs the whole sign-off, the drawn core first. `make bench-NAME CORNER=ss` runs one bench of `signoff/fuslo.toml` at one corner through `signoff sim`, with its runs in `build/runs/`. The benches are dco, fine, driver, model, cycles, settle, logic, loop, divider, refbuf and bbpd, and the corners tt, ss, ff, ss_cold and ff_hot. `make reset-test` runs the Icarus reset test of the logic.

## Tools

The project needs these tools on the PATH: ngspice 45 with XSPICE `d_cosim`, Verilator, Icarus Verilog, GNU make, a C++ compiler, Python 3 with pip, the IHP SG13G2 PDK under `$PDK_ROOT`, Magic, netgen and KLayout (which `signoff` runs on the layout), and `signoff`. `signoff` is the sign-off of the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. The Python packages (numpy, scipy, pytest and gdstk) are installed from `requirements.txt` by make. The picture of the layout needs a Python with KLayout's `klayout` module (`$PYTHON_EXE`).

## Layout

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top netlist `fuslo.sp` |
| layout/ | the gdstk script that draws dco_core, the merge of its extracted fingers, and the script that draws its picture |
| benches/ | the testbenches: plain ngspice decks (dco, driver, divider, refbuf, bbpd) and command benches in Python (loop, cycles, settle, fine, model, logic), with the waveform measurements in `measure.py` |
| rtl/ | loop logic in SystemVerilog, its d_cosim wrapper, its Icarus benches and its build (`rtl.mk`) |
| model/ | the phase-domain model: bank tables, detector, filter equations, noise and loop response, the time-domain loop around the logic (with its Verilator harness), and the behavioural oscillator and divider of the settling run |
| signoff/ | the sign-off configurations (`fuslo.toml` for the IP, `dco_core.toml` for the drawn core), the specification's limits and the pending list |
| tests/ | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| doc/ | design review, design notes, logic |
