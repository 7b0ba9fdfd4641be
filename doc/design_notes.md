# Design notes

Each entry is a failure that cost a run, with its cause and its fix.

## Loop bench

**Stand-in oscillator phase ran off in the operating point.** The behavioural phase integrator (a current into 1 F with a 1 Tohm leak) solved its DC point as I times R, about -1e20 V. The integrating current is now switched on just after time zero.

**Reference shift moved the oscillator phase.** The first alignment delayed every reference edge, including those before the presets were loaded. The codes then left their reset values at a different time, and the oscillator gained 2 cycles (0.5 ns) between the two runs because the reset codes sit 300 MHz low. Only the edges after the presets have settled are now shifted, so the oscillator's history up to the release is the same in the aligned and closed runs.

**Preset frequency read 1.7 MHz low.** The frequency window of the aligned run began before the fine path (filter, modulator and thermometer registers) had taken the preset. The window now starts one reference cycle after the first open-loop window.

## DCO

**Intermediate switch never turned on.** One NMOS switch between the two MIM plates had no DC path at its source and drain, which floated up through junction rectification. The bank moved only 3.6 MHz over codes 0 to 7, and code 0 read above code 1. Each side now has its own switch to ground, so the plate is held at 0 V while the switch is on.

**Centre code read 2.5 MHz low.** It was measured from 6 ns, still inside the start-up. The first slot of the dco bench is now 17 ns long and measured from 9 ns.

**Coarse range too wide.** A unit of w=8u l=0.5u ng=4 gave 21.5 MHz a unit, and w=7u gave 19.2 MHz, which widens the residual that the coarse search leaves. The unit is now w=6.2u (17.9 MHz on average), and the fixed MIM was trimmed again for the centre.

**Coarse code 15 read as 16.** Every coarse group was driven by sg13g2_buf_1, and the 16-unit group took about 8 ns to settle after a falling edge. The drive now grows with the group (buf_1, buf_1, buf_2, buf_4, buf_8), and the groups settle in about 1 ns.

## Divider

**div and div_b 65 ps apart.** A TSPC output falls one gate delay before it rises, so two flops on the same div8 edge crossed at 0.3 V. A cross-coupled keeper on div and div_b pulls them together. A keeper PMOS of 0.8 um overcorrected (skew -41 ps), and 0.6 um balances it.

**First stage stalled at ss and 5 GHz.** The data NMOS discharged node a while node b was still evaluating, and the output stopped at 0.66 V. The data NMOS is now at the 0.15 um minimum with a wider evaluate stack. Stage 2 miscounted on slow edges at 5.5 GHz and now has a narrower clock NMOS (0.4 um) and a wider output PMOS (1.0 um).

**Clock driver too weak.** An sg13g2_inv_2 could not pull clk4g to the rail at ss and 5 GHz once stage 1 was widened. The DCO buffer's last inverter must be at least as strong as an sg13g2_inv_4.

**Ratio read 30 at 3 GHz.** The count began inside the start-up of a forced power-up state. It now begins 64 clock periods into the run.

## Reference buffer and detector

**Reference edge 64 ps.** The first input stage (1u/2u) was gain-limited on a 100 ps input edge. It is now 6u/12u with an 8u/16u gain stage, for 33 ps and 27 ps edges at tt.

**Detector offset of 52 ps, and over 100 ps in the loop.** With rail-to-rail inputs the StrongARM decides on whichever input is high when its outputs start to fall, about 52 ps after the ref_clk crossing at tt with 30 ps input edges. Behind the divider's slower outputs (76 ps and 111 ps edges) and with the latch kickback on them, the loop settled with the divider about 100 ps late. The first whole transistor loop then started 75 ps from its lock point and was still ringing after 0.7 us (62 ps peak-to-peak). An inverter on each input, crossed to the opposite half of the latch, now offsets the sampling delay and isolates the divider. Two inverters a side overshot to -46 ps, and one a side (1.5u/2.25u) puts the threshold near 11 ps in the loop at tt (stand-in oscillator, transistor divider) and near 25 ps in the bbpd bench. The threshold still moves with the corner and the input edges, which is a static phase offset and adds no jitter.

**Detector hysteresis of 4 ps.** The NAND latch loaded the sense amplifier's outputs directly, and a gate's input capacitance follows its state, so the threshold depended on the last decision (about 14 ps after an early decision and 10 ps after a late one). The loop then ran a 20-cycle limit cycle of 10 to 11 ps peak-to-peak. Equal small inverters now buffer both outputs into a NOR latch, and the limit cycle fell to 5.4 ps with the same presets.

**Bench offsets off by 24 ps.** The divider-side drivers of the bbpd bench were faster than the loaded ref_clk driver. Every offset is now measured at the pins.

## Bias and driver

**Bias start-up held on.** An NMOS sense gated by the core NMOS gate could not clear the start node once the core NMOS were near weak inversion, so the bias ran at three times its current at ss. The sense is now a PMOS copy of the core current against a weak long NMOS, and the injector is fully off once the core runs.

**Driver tails out of saturation.** A 20 um output pair and a 2.5 um input pair pushed both tail nodes near 0.15 V, and the swing stalled at 258 mVppd. The pairs are now 48 um and 5 um.

**Bias current rises with temperature.** The rppd-referenced beta multiplier is PTAT, about +40% from 27 to 125 C, so the slow corner runs at 113 uA and the output common mode falls to 0.67 V. The swing still holds at ss.

## Logic

**Co-simulation library missing.** vlnggen names its library after a `.v` source only, so with `.sv` sources it wrote `.so`, and it exits 0 after a failed build. The build renames the library and checks that it exists.

**Wide ports corrupted.** The installed Verilator shim of d_cosim handles port bits with `1 << i` on an int, so a port over 32 bits gives wrong bits. The wrapper has two output vectors (13 and 31 bits), and the build checks their order.

**Reset did not act at time zero.** A reset input that starts low gives no negative edge in Verilator or Icarus. Benches and the loop pulse rst_n low after time zero for two ref_clk edges.

## Bring-up of the loop

The loop was first closed on behavioural stand-ins for every analog block (`model/stand_in/fuslo.sp`), with the logic through d_cosim. The stand-ins were then swapped for transistor cells in this order: the reference buffer, the detector, the DCO buffer with the divider, the bias with the driver, and last the oscillator itself (coil, core, banks and bank driver), which gives the transistor loop that the loop bench runs.

**Stand-in variants ran the transistor top.** The development netlist held `cells/fuslo.sp` as well as the leaf cells, and ngspice took the first definition of `fuslo`, so four variant runs simulated the whole transistor loop. Variant runs now get a netlist of leaf cells only, as the sign-off netlist is.

**Real divider miscounted behind the stand-in oscillator.** The stand-in tank swung 0.4 V a side, and behind the transistor DCO buffer the divider lost counts (divided output periods of 7.7 to 10.5 ns). The transistor tank swings about 0.49 V a side at the centre code, and the stand-in now does the same. The margin of the buffer and divider at low swing (coarse code 0, where the swing falls, and at ss) must be shown at the corners.
