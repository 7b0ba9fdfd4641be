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

RESULTS_TABLE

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
