# Fuslo datasheet

Fuslo is a 4.000 GHz LC bang-bang digital PLL for the forwarded clock of a die-to-die link, on IHP SG13G2 at 1.2 V. It multiplies a 125 MHz reference by a fixed 32 and drives the clock off the block as CML into 100 ohm differential. After reset it calibrates itself, locks in about 35 us and then tracks the reference. A built-in frequency monitor counts the output against the reference and flags an error beyond 0.5%.

The oscillator is a complementary cross-coupled LC DCO on a 2.53 nH coil, whose NMOS pair returns to ground through a 43 ohm tail resistor. A coarse bank of MOS varactors (5-bit binary), each coupled to the tank through a MIM, an intermediate bank of switched MIM cells (3-bit binary) and a fine bank of 31 switched MIM cells (thermometer) tune it. A StrongARM detector gives one early or late decision a reference cycle, and the logic closes a gear-shifted proportional-integral loop on the fine bank, whose fractional bits a first-order delta-sigma modulator dithers at the reference rate.

## Block diagram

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
                                    ^ vbias                                     |
                                   bias -> ibias -> driver <-- drv_p, drv_n ----+
                                                       |
                                               out_p, out_n
```

## Pins

| pin | direction | function |
|---|---|---|
| ref_in | in | 125 MHz reference, AC-coupled on chip, 0.8 Vpp through 50 ohm with 100 ps edges as characterised |
| out_p, out_n | out | 4.000 GHz CML output, for 100 ohm differential and up to 0.3 pF a side |
| rst_n | in | reset, active low, asserted asynchronously and released through two flip-flops in each clock domain |
| addr[3:0], wdata[7:0], wr | in | register bus, written on the rising edge of the internal ref_clk with wr high |
| rdata[7:0] | out | register read-back, combinational from addr |
| lock | out | high while the loop tracks, from a flip-flop |
| cal_fail | out | high when calibration could not succeed |
| vdd | supply | 1.2 V plus or minus 5% |
| vss | supply | ground |

The bus runs on ref_clk, the buffered reference, and rdata is combinational from addr. Drive addr, wdata and wr from registers on the same 125 MHz clock so that they reach the pins within 2.0 ns of the rising edge, and sample rdata at the next rising edge with no more than 2.0 ns of wiring and set-up after the pins. The logic is timed with these budgets at the slow and fast Liberty corners with a 5% derate (`flow` bench). The internal nets between the analog blocks and the logic (ref_clk, bb_up, div8, div_rst and the 39 bank codes) are not brought out.

## Operation

Release rst_n with the reference running. The logic starts by itself, because enable resets to 1, and goes through these steps:

| step | what happens | duration |
|---|---|---|
| start-up | codes held at coarse 16, inter 1, fine 16 | 128 cycles (1.0 us) |
| coarse search | 5 bits, most significant first, one 256-cycle count of div8 a bit | 1300 cycles (10.4 us) |
| intermediate search | 3 bits, one 512-cycle count a bit, then a 2-cycle divider reset | 1550 cycles (12.4 us) |
| acquire | acquisition gear until lock is detected, middle gear, then one measurement each of the intermediate and the coarse step in fine LSB | 1220 cycles (9.8 us) at the least |
| track | tracking gear, lock high | while locked |

One cycle is 8 ns. Lock from reset took 35.2 to 43.2 us, worst of 8 divider phases at each corner, over the five corners (model, `model` bench, clean-clone CI run of 26465c1). Once locked, the loop hands the fine code over to the intermediate bank when the fine code runs to either end, and the intermediate code over to the coarse bank when both run to the same end, so a drift of temperature or supply after calibration slower than about 0.015 MHz/us at a 0.5 MHz fine step (half the tracking integrator's largest rate, 0.03 fine steps a microsecond) does not drop lock and never starts a search; near that rate the loop drops lock and retunes without a search. At ss (fine step 0.41 MHz, half the largest rate 0.0125 MHz/us) a steady drift of 0.012 MHz/us after lock dropped lock 54 times in 1000 us and left it low for 57% of the cycles, relocking each time without a search, and a drift of 0.006 MHz/us held lock throughout (loop model with the logic on the block tables measured at ss, runs outside the sign-off on commit 85fe3d3). If lock is lost in track, the logic holds the codes, counts div8 over 256 cycles, moves the intermediate and coarse codes by the count and relocks in the acquisition gear, so a supply step of 30 mV at the largest measured pushing (14.8 MHz) drops lock once and starts no search. It searches again only when the count is more than 15 off (about 59 MHz) or a relock fails. cal_fail is asserted when the range is exhausted or the same failure repeats at the same codes, and the codes are then held until you clear enable or reset the block.

The frequency monitor starts with reset. Its count is valid 4 sub-windows (8.2 us) after reset, and it becomes meaningful once the loop has tracked for 1280 cycles (10.3 us). In track, a monitor flag counts as a loss of lock.

Preset mode loads coarse, intermediate and fine codes from the preset registers and enters acquire without a search. It is meant for test and for simulation runs that start near lock. Hold freezes the codes at the presets, which opens the loop.

## Output

out_p and out_n come from a CML stage: a 48 um NMOS pair with 200 ohm rppd loads to vdd and a 3.6 mA tail at tt, mirrored 150 to 4 from the bias output. A chain of three inverters drives the pair's gates rail to rail, so the stage switches fully and the clock leaves the block limited, with edges set by the loads and the pads rather than by the tank's sine. The chain is fed from two 3u/4.5u inverters in the DCO buffer, one on each tank node, and its first inverters are AC-coupled and self-biased.

The source impedance is the load, 200 ohm a side (400 ohm differential), because the pair's tail is a current source. A 100 ohm differential line (50 ohm a side) sees a source reflection coefficient of (200 - 50)/(200 + 50) = +0.6, so the output is not a back-termination. It is meant for a short die-to-die channel in the same package, terminated in 100 ohm differential at the receiver, as in a Bunch of Wires link. A wave that the receiver reflects with a coefficient r returns to it 0.6 r as large one round trip later, so the receiver's termination sets the channel's ringing. Do not drive an unterminated or long line.

An offset loop holds the output's duty cycle at 50%. It low-passes out_p and out_n, compares them in an integrator whose input pair has 1.12 mV of input offset (sigma, from the kit's mismatch data), and moves the self-bias point of one first inverter with a small PMOS current. A 1 mV offset at its input is 0.31% of duty cycle at 320 mVppd. The loop settles in about 40 ns after the tank starts and needs no register or trim. Its integrator's gain is about 23, so it removes about half of a large offset: a 4 uA skew planted at one first inverter moved the duty cycle to 52.44% with the loop open and to 51.39% with it closed (plain copies of the driver bench at tt).

| parameter | tt | ss | ff | ss_cold | ff_hot | unit | limit |
|---|---|---|---|---|---|---|---|
| output swing into 100 ohm and 0.3 pF a side | 358.3 | 352.1 | 376.7 | 339.5 | 388.3 | mVppd | 300 at least |
| duty cycle, nominal devices | 50.03 | 49.92 | 50.05 | 49.97 | 50.07 | % | |
| duty cycle, 10 mismatch samples | 49.23 to 50.82 | 48.76 to 51.15 | 49.46 to 50.66 | 49.14 to 51.03 | 49.41 to 50.63 | % | 48.75 to 51.25 (link) |
| output tail current | 3.61 | 3.26 | 4.04 | 3.10 | 4.38 | mA | |
| output tail drain voltage, saturation voltage | 0.322, 0.165 | 0.229, 0.208 | 0.412, 0.138 | 0.234, 0.133 | 0.409, 0.217 | V | |
| driver supply current, power | 5.24, 6.28 | 4.64, 5.29 | 5.80, 7.31 | 4.50, 5.13 | 6.16, 7.77 | mA, mW | |
| DCO buffer supply current, power | 0.507, 0.609 | 0.481, 0.548 | 0.538, 0.677 | 0.480, 0.547 | 0.571, 0.719 | mA, mW | |
| bias output into the driver | 100.8 | 97.3 | 105.8 | 96.8 | 112.3 | uA | |

The mismatch rows are the driver bench's ten samples a corner in the clean-clone CI run of commit 546140b (`signoff run signoff/fuslo.toml`), and the other rows its runs with nominal devices on the same commit (`signoff sim signoff/fuslo.toml driver --samples 0`), all on the schematic: the oscillator, buffer, bias and driver as transistors. At every corner the ten samples lie inside the link's 48.75 to 51.25%, and the output tail keeps its drain above its saturation voltage, by 21 mV at ss, where the bias is hottest and the supply lowest.

## Registers

A register is written on the rising ref_clk edge with wr high and takes effect from that edge. Unused bits read 0. Every register is reset by rst_n.

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0 | control | [0] enable, [1] preset_mode, [2] hold, [4:3] gear override (0 automatic, 1 acquisition, 2 middle, 3 tracking) | 0x01 | read, write |
| 1 | preset_coarse | [4:0] | 16 | read, write |
| 2 | preset_inter | [2:0] | 1 | read, write |
| 3 | preset_fine | [7:0], 5 integer and 3 fraction bits, values above 31.0 load as 31.0 | 128 (16.0) | read, write |
| 4 | acquisition Kp | [3:0] kp_major, [7:4] kp_minor | 0xF0 | read, write |
| 5 | acquisition Ki | [3:0] ki | 3 | read, write |
| 6 | middle Kp | [3:0] kp_major, [7:4] kp_minor | 0xF2 | read, write |
| 7 | middle Ki | [3:0] ki | 6 | read, write |
| 8 | tracking Kp | [3:0] kp_major, [7:4] kp_minor | 0x65 | read, write |
| 9 | tracking Ki | [3:0] ki | 11 | read, write |
| 10 | status | [2:0] state, [3] lock, [4] loss of lock seen, [5] cal_fail, [6] monitor flag, [7] monitor count valid | 0 | read; writing 1 to bit 4 clears it |
| 11 | coarse | [4:0] present coarse code | 16 | read |
| 12 | inter | [2:0] present intermediate code | 1 | read |
| 13 | fine | [4:0] present fine code (modulator output) | 16 | read |
| 14 | monitor count low | [7:0] of the last 1024-cycle div8 count | 0 | read |
| 15 | monitor count high | [5:0] count bits [13:8] | 0 | read |

The gains are right shifts of one fine LSB. Kp is the sum of two shifted terms, and a shift of 15 drops a term. The modulator takes the level to 1/64 LSB, so a Kp term below that (a shift above 6) reaches the code only through carries from the integrator's lower bits, while Ki keeps the integrator's 2^-14 LSB. A gain write acts on the filter one edge after it is written. The states read in status[2:0] are 0 start-up, 1 coarse search, 2 intermediate search, 3 acquire, 4 track and 5 cal_fail. Codes 6 and 7 are never held: an upset to either restarts the search.

### Frequency monitor

The monitor counts div8, the divider's 500 MHz tap, in 256-cycle sub-windows and adds the last four at each sub-window end. On frequency the sum is 4096, and the flag is raised when it differs by 20 or more (0.49%). The count registers hold the last sum, so the output frequency is 4.000 GHz times the count over 4096, to within one count (0.024%). The count changes every 2.048 us. To read it, read address 15, then 14, then 15 again, and repeat if the two high bytes differ.

## Electrical characteristics

Typical is tt (1.20 V, 25 C). The slow corner ss is 1.14 V and 125 C with resistors, capacitors and bipolars at their worst case, and the fast corner ff is 1.26 V and -40 C at their best case. The minimum and maximum are taken over tt, ss and ff; the crossings have their own section below. Every figure below comes from the clean-clone CI run of commit 9a88e25 (`signoff run signoff/fuslo.toml`) unless the row or section says otherwise; the crossings and supply sections below still name the earlier runs they came from. In the source column, "extracted" means transistor runs with the drawn core as its Magic extraction and every other block as its schematic, and "model" means the phase-domain model fitted to such block runs at the same corner, with the logic itself in the loop. Jitter, supply jitter and phase noise are estimates from simulated sensitivities (impulse sensitivity function, .noise, the measured supply pushing) and device noise, not measurements of a noisy transient.

| parameter | min | typ | max | unit | limit | run | source |
|---|---|---|---|---|---|---|---|
| reference frequency | | 125.000 | | MHz | | | |
| output frequency | | 4.000 | | GHz | | | |
| tuning range, low end | 3.700 | 3.771 | 3.828 | GHz | 3.92 at most | dco | extracted |
| tuning range, high end | 4.114 | 4.248 | 4.355 | GHz | 4.08 at least | dco | extracted |
| overlap of adjacent coarse codes, least | 7.2 | 12.9 | 14.1 | MHz | above 0 | dco | extracted |
| start-up gain at code (0, 0, 0) | 2.89 | 3.79 | 5.19 | | 2.5 at least | startup | extracted |
| supply pushing at the codes that hold 4.000 GHz | -498 | -429 | -383 | MHz/V | 200 at most in magnitude (goal, missed) | dco | extracted |
| fine step at 4.000 GHz | 0.405 | 0.444 | 0.444 | MHz | 0.3 to 0.8 | fine | extracted |
| fine DNL, untrimmed | 0.213 | 0.213 | 0.302 | LSB | 0.5 at most | fine | extracted |
| fine DNL, 10 mismatch samples at tt | | 0.236 (worst) | | LSB | 0.5 at most | fine | extracted |
| lock time from reset, worst of 8 phases | 35.2 | 35.2 | 38.8 | us | 60 at most | model | model |
| tracking bandwidth, measured on the time-domain loop with 100 uV rms of supply noise | 1.90 | 2.02 | 2.02 | MHz | 0.8 to 3.2 | model | model |
| integrated jitter, 10 kHz to 62.5 MHz, with the supply noise, estimate | | 0.384 | | ps rms | 2.0 at most at tt | model | model |
| jitter from 100 uV rms of white supply noise, estimate | 0.205 | 0.232 | 0.272 | ps rms | 0.5 at most | model | model |
| DCO phase noise at 1 MHz with its flicker, estimate | | | -111.16 (ss) | dBc/Hz | -110 at most at ss (goal) | model | model |
| output swing into 100 ohm and 0.3 pF a side | 352 | 358 | 377 | mVppd | 300 at least | driver | extracted |
| duty cycle, 10 mismatch samples a corner | 48.76 | | 51.15 | % | 48 to 52 (48.75 to 51.25 for the link) | driver | extracted |
| power, every analog block, locked | | 10.31 | | mW | 50 at most (10 at most for the analog budget, open) | loop (tt) | extracted |
| monitor flag time, worst of 6 errors at 32 phases, measured with the codes held | 9.86 | 9.86 | 9.86 | us | 20 at most | model | model |
| monitor false flags over 200 us locked, at every corner | | 0 | | flags | 0 | model | model |
| logic power at the typical Liberty corner, replay of a locked run | 1.10 (slow) | 1.35 | 1.66 (fast) | mW | 1.5 at most at typical | flow | routed logic, OpenSTA estimate |
| drawn core area | | 7244 | | um2 | | dco_core | layout |
| logic, standard-cell area | | 113208 (9510 cells) | | um2 | | flow | routed logic |
| logic setup slack at 8 ns on ref_clk and 1.75 ns on div8, slow and fast Liberty, 5% derate | +0.195 (worst) | | | ns | 0 at least | flow | routed logic |
| logic hold slack, same corners | +0.099 (worst) | | | ns | 0 at least | flow | routed logic |

The tuning range is the lowest and highest frequency that the coarse and intermediate banks reach. The fine step is the mean step of the fine bank at the codes that hold 4.000 GHz, and the DNL is the largest deviation of a step from that mean.

### At the crossings

The rows were also run at two crossings of the ranges, ss_cold (ss, 1.14 V, -40 C) and ff_hot (ff, 1.26 V, 125 C), in the same CI run:

| parameter | ss_cold | ff_hot | unit | limit | run | source |
|---|---|---|---|---|---|---|
| tuning range | 3.824 to 4.373 | 3.718 to 4.126 | GHz | 3.92 at most, 4.08 at least | dco (f898c56) | extracted |
| overlap of adjacent coarse codes, least | 15.0 | 9.7 | MHz | above 0 | dco (f898c56) | extracted |
| start-up gain at code (0, 0, 0) | 2.11 | 5.10 | | 2.0 at least | dco (f898c56) | extracted |
| fine step, DNL | 0.521, 0.099 | 0.467, 0.224 | MHz, LSB | 0.3 to 0.8, 0.5 at most | fine | extracted |
| lock time, bandwidth | 34.2, 1.98 (ab74a6c) | 43.2, 1.96 | us, MHz | 60 at most, 0.8 to 3.2 | model | model |
| jitter from 100 uV rms of supply noise, estimate | 0.221 (ab74a6c) | 0.249 | ps rms | 0.5 at most | model | model |
| integrated jitter with it, estimate | 0.589 | 0.418 | ps rms | (row at tt only) | model | model |
| output swing | 332 | 471 | mVppd | 300 at least | driver | extracted |
| duty cycle, 10 mismatch samples | 48.00 to 51.20 | 49.66 to 50.29 | % | 48 to 52 | driver | extracted |

Rows marked with a commit come from `signoff sim` runs on that commit (coarse varactors coupled through MIMs, 2.53 nH coil), the others from 26465c1, before that change. Every row holds at both crossings. The duty cycle's worst sample at ss_cold sits on the limit of the duty_cycle row and outside the link's narrower duty_cycle_link row, which is open.

## Supply

Feed vdd from a dedicated analog 1.2 V supply, kept apart from the logic and the I/O. The core runs on the pin with no regulator, and its frequency follows the supply: the settled frequency falls by the figures below per volt of supply at the codes that hold 4.000 GHz, and the model bench's three tones (7.8, 31.25 and 62.5 MHz) find the transfer flat across the loop's band. With 100 uV rms of white noise on vdd from 10 kHz to 62.5 MHz the supply adds 0.221 to 0.359 ps rms of jitter over the five corners, against the specification's 0.5 ps. The supply jitter is an estimate from simulated sensitivities, and the bandwidth is measured on the model's time-domain loop with that supply noise in it (clean-clone CI run of commit 26465c1, extracted core, `dco` and `model` benches). On a quiet supply the loop is wider, about 3 MHz by the linearised estimate.

| corner | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pushing, MHz/V, +30 mV step | -421 | -366 | -488 | -422 | -391 |
| pushing, MHz/V, -30 mV step | -423 | -367 | -493 | -420 | -398 |
| supply jitter for 100 uV rms, ps rms | 0.335 | 0.359 | 0.331 | 0.221 | 0.249 |
| loop bandwidth with that supply noise, measured on the time-domain loop, MHz | 1.95 | 1.69 | 2.02 | 1.98 | 1.96 |
| start-up gain at code (0, 0, 0), at least 2.5 (2.0 at the crossings) | 3.90 | 2.94 | 5.27 | 2.11 | 5.10 |
| coarse code that holds 4.000 GHz | 17 | 12 | 24 | 12 | 24 |

The pushing, start-up gain and code rows come from the dco bench on commit f898c56, with the coarse varactors coupled through MIMs, and the ss_cold column's supply jitter and bandwidth from the model bench on ab74a6c. The other supply jitter and bandwidth figures are from 26465c1, before that change, when the pushing was -617, -624, -599, -780 and -474 MHz/V. At ff the model bench on ab74a6c gave no supply jitter, because its fit to the supply tones left 0.569 MHz rms of cycle-to-cycle solver noise against the 0.497 MHz it allows, so that figure is open there. The supply noise is about ten times the core's own frequency noise at this level, so it narrows the bang-bang loop, as the bandwidth row shows.

## Coarse varactor bias

Each coarse varactor's gate is coupled to its tank node through a MIM and biased through a 30 kOhm rhigh from vbias, an output of the bias block, while its source and drain take the code (0 V on, vdd off). vbias is a PMOS follower of the bias block's gate-source reference on a 50 uA copy of its temperature-flat current, so it tracks the NMOS threshold over process and the varactor's knees over temperature rather than the supply. The reference is filtered by 300 kOhm and 2.4 pF (a pole near 0.2 MHz) ahead of the follower's gate. The figures below are from .op and .noise of the bias block and the coarse bank alone (schematic, code 20, tank nodes held at 0.6 V) and from the dco bench (extracted core, commit f898c56).

| corner | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vbias, V | 0.865 | 0.886 | 0.814 | 0.963 | 0.754 |
| vbias per volt of supply, V/V | 0.074 | 0.147 | 0.050 | 0.122 | 0.080 |
| noise at vbias at 1 MHz, nV/rtHz | 24.6 | 28.8 | 22.3 | 17.4 | 36.6 |
| noise at the unit group's gate at 1 MHz, nV/rtHz | 33.8 | 39.2 | 29.5 | 30.2 | 42.0 |

vbias is 70, 78 and 60 mV lower at 125 C than at -40 C at tt, ss and ff. A 40 mV step of vbias at the code that holds 4.000 GHz at ss_cold moved the tank by -10.8 MHz/V, so the largest gate noise above puts the varactor bias at about -130 dBc/Hz at 1 MHz, an estimate that takes every gate's noise as correlated and that sensitivity at every corner. That adds less than 0.1 dB to the DCO's phase noise (-113.4 dBc/Hz at ss_cold in the model bench), and vbias's own supply dependence adds under 2 MHz/V to the pushing.

## Phase noise by source

The free-running DCO's phase noise is an estimate from the impulse sensitivity function, measured with charge kicks, and from .noise by device at 16 bias points along the cycle. The white part weights each device's noise at the oscillation frequency, and the flicker part upconverts each device's 1/f noise at the offset by the mean of the ISF times that device's current. The table gives each source at 1 MHz from `signoff sim` runs of the model bench at tt and ss on commit 9c243fe (extracted core, the other blocks schematic). At ff (commit e8eec54, the same bench) the total is -109.97 dBc/Hz, with the PMOS pair's flicker at -111.84 and a corner of 1.91 MHz. The white parts fall as 1/f^2 and the flicker parts as 1/f^3, and the plot below shows both.

| source at 1 MHz (dBc/Hz) | tt, white | tt, flicker | ss, white | ss, flicker |
|---|---|---|---|---|
| PMOS pair | -115.54 | -113.40 | -114.71 | -114.97 |
| tail resistors | -122.73 | -143.76 | -121.41 | -146.33 |
| NMOS pair | -123.25 | -133.15 | -121.93 | -132.05 |
| coil | -124.72 | | -122.70 | |
| coarse varactors | -133.98 | | -131.11 | |
| bank drivers and code inputs | -135.31 | | -134.35 | |
| bank switches and MIMs | -140.28 | | -135.94 | |
| DCO buffer | -143.08 | | -141.32 | |
| bank bias resistors | -147.34 | | -144.41 | |
| all sources | -113.75 | -113.35 | -112.65 | -114.89 |
| total, the phase_noise row | -110.53 | | -110.62 | |
| 1/f^3 corner | 1.10 MHz | | 0.60 MHz | |
| supply, 100 uV rms white on vdd | -105.22 | | -105.18 | |

The PMOS pair gives about two thirds of the white part and nearly all of the flicker, because its sources sit on vdd with no degeneration and the conducting device is in triode over most of the swing. The coil's loss alone would give -124.72 dBc/Hz at tt. A blank flicker entry has no 1/f generator or lies below -200 dBc/Hz. The supply's share is the free-running DCO's, before the loop, and its 100 uV is the supply jitter row's level.

## Plots

![tuning curves](tuning_curves.png)

![lock transient](lock_transient.png)

![phase noise by source](phase_noise.png)

![drawn core](dco_core_layout.png)

Each plot names the run that drew it: the tuning curves and the lock transient are drawn from the run folders of the clean-clone CI run of eb07a08, and the phase noise from `signoff sim` runs of the model bench at tt and ss on commit 9c243fe, whose loop figures are those of eb07a08 (fixed seeds) and whose phase_noise row now includes the flicker. `make plots` runs those simulations afresh and draws the plots, and `make layout-picture` draws the core.
