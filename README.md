# Fuslo

Fuslo is a 4.000 GHz LC bang-bang digital PLL for the forwarded clock of a die-to-die link, on IHP SG13G2 at 1.2 V (plus or minus 5%, -40 to 125 C). A 125 MHz reference is multiplied by a fixed 32. The oscillator is a tail-less complementary cross-coupled LC DCO tuned by a segmented capacitor bank: a coarse bank of 31 MOS varactors on a 5-bit binary word, an intermediate bank of 7 MIM cells with NMOS switches on a 3-bit binary word, and a fine bank of 31 switched MIM cells on a thermometer code. A StrongARM phase detector gives one early or late bit a reference cycle. The logic runs a proportional-integral filter on the fine bank, whose fractional bits a first-order delta-sigma modulator dithers at the reference rate. A CML driver sends the clock off the block into 100 ohm differential.

```
ref_in -> refbuf -> ref_clk -+-> bbpd <-- div, div_b <-- divider <-- clk4g ----+
                             |     |                        |                   |
                             |   bb_up                    div8                  |
                             v     v                        v                   |
                     logic: PI filter, modulator, presets (rtl/)                |
                             | coarse[4:0], inter[2:0], fine[30:0]              |
                             v                                                  |
                        bank_driver -> coarse_bank + dco_core + coil -> dco_buffer
                                                                                |
                                   bias -> ibias -> driver <-- drv_p, drv_n ----+
                                                       |
                                               out_p, out_n
```

## Results

Every figure below comes from the schematic (hand-written transistor netlists with estimated wire loads). Nothing is drawn or extracted yet.

The sign-off rows of the whole loop come from `signoff run` (bench `loop`, corner tt, trap with a 5 ps maximum step). The loop bench finds its presets in a short open-loop run of the same deck, holds them, and releases the loop in the acquisition gear with the divider set 25 ps early at the detector pins, then runs 0.7 us.

| row | limit | figure | run | from |
|---|---|---|---|---|
| lock_typical (peak-to-peak divider-to-reference time, last 32 cycles) | 10 ps at most | 7.29 ps | loop bench, tt | schematic |
| power (every analog block, driver included) | 50 mW at most | 11.46 mW | loop bench, tt | schematic |

The same run started from coarse 16, inter 1 and fine 18.625, -0.174 MHz (-0.34 fine LSB) from 4.000 GHz, with -19.7 ps at the first edge after release, and settled with the divider 10.8 ps late on average, which is the detector's own threshold, so the loop started about 30 ps from its lock point and settled within 55 reference cycles. The deck holds 257 MOS devices, and the bench takes about 58 minutes of CPU on one core. The power figure leaves out the logic, which runs as Verilator code in the simulation.

The block testbenches below are not in the sign-off configuration yet. Each figure is from the schematic at tt (1.2 V, 27 C).

| block | figure | value | run |
|---|---|---|---|
| DCO | range, coarse 0 inter 0 to coarse 31 inter 7, fine 16 | 3.729 to 4.311 GHz | `benches/dco.sp`, trap 1.25 ps |
| DCO | coarse, intermediate and fine step (average) | 17.86, 3.60 and 0.520 MHz | `benches/dco.sp`, trap 1.25 ps |
| DCO | centre code (16, 1, 16) at 1.25 ps and at 5 ps | 4.00099 and 3.99608 GHz | `benches/dco.sp` |
| DCO | core power | 4.23 mW | `benches/dco.sp` |
| divider | ratio at 3.0, 4.0 and 5.0 GHz | 32 | `benches/divider.sp`, trap 5 ps |
| driver | swing and duty cycle into 100 ohm and 0.3 pF a side | 375 mVppd, 50.0% | `benches/driver.sp`, trap 2 ps |
| refbuf | ref_clk rise and fall (10 to 90%) | 33 and 27 ps | `benches/refbuf.sp`, trap 2 ps |
| bbpd | pin-referred threshold with 30 ps input edges | 24.7 +- 2.0 ps | `benches/bbpd.sp`, trap 1 ps |

Rows of the specification that are not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints. The binding rows not in the table above (DCO range and fine bank, duty cycle and swing, lock time, jitter, bandwidth, monitor, the corner runs, the logic bench and the flow) are open.

## Quick start

On a fresh machine with the tools below, run the locked loop at typical and print its figures:

```
make loop
```

Run the tests (measurement code, the filter against its equations, the logic build):

```
make test
```

`make signoff` runs the whole sign-off, and `make bench-NAME CORNER=tt` runs one block testbench (`benches/NAME.sp`) at one corner in `build/runs/`.

## Tools

The project needs these tools on the PATH: ngspice 45 with XSPICE `d_cosim`, Verilator, Icarus Verilog, GNU make, a C++ compiler, Python 3 with numpy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`. `signoff` is the sign-off of the project. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Every package that the specification names is served. scipy is not imported yet, so it is not installed.

## Layout

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top netlist `fuslo.sp` |
| benches/ | block testbenches (plain ngspice decks) and `devrun.py`, which runs one at a corner |
| rtl/ | loop logic in SystemVerilog, its d_cosim wrapper and its build (`rtl.mk`) |
| model/ | the loop bench (`bench.py`), measurement code, the filter equations and the behavioural stand-in used while the loop was brought up |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | pytest tests, with their inputs in `tests/cases/` |
| doc/ | design review, design notes, logic interface |
