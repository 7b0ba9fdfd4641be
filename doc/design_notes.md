# Design notes

Each entry is a failure that cost a run, with its cause and its fix.

## Loop bench

**Stand-in oscillator phase ran off in the operating point.** The behavioural phase integrator (a current into 1 F with a 1 Tohm leak) solved its DC point as I times R, about -1e20 V. The integrating current is now switched on just after time zero.

**Reference shift moved the oscillator phase.** The first alignment delayed every reference edge, including those before the presets were loaded. The codes then left their reset values at a different time, and the oscillator gained 2 cycles (0.5 ns) between the two runs because the reset codes sit 300 MHz low. Only the edges after the presets have settled are now shifted, so the oscillator's history up to the release is the same in the aligned and closed runs.

**Preset frequency read 1.7 MHz low.** The frequency window of the aligned run began before the fine path (filter, modulator and thermometer registers) had taken the preset. The window now starts one reference cycle after the first open-loop window.

**Reference buffer delay drifted through short runs.** The reference source started at its low level, so the refbuf's 0.49 pF coupling into 100 kohm charged for hundreds of nanoseconds, and the ref_clk delay rose from 79 to 118 ps over 20 edges. The long cycle that shifts the reference moved it by another 7 ps. The source now starts at its mean level, the stretched cycle keeps a 50% duty cycle, and the delay holds within 0.3 ps a cycle.

**A bus write was lost.** The idle row after one write and the set-up row of the next differed by a rounding error, and the idle row cancelled the write. Stimulus row times are now rounded to 1 fs.

**Operating point failed at ss with an .ic on the tank.** Even 20 mV across the tank made gmin and source stepping fail at ss, and the transient operating point ran 12 minutes of CPU without a result. A 200 uA, 100 ps current pulse across the tank now starts the oscillator.

**wrdata merged time points.** At 2.4 us, wrdata's default 9 significant digits wrote two time points 10 fs apart as equal, and the waveform reader rightly refused the file. The benches set `numdgt=12`.

**Ten-cycle run aimed at the wrong threshold.** The ten-cycle run placed its start 8 ps from the detector threshold that the model bench measures, and that measurement drives the detector from kit buffers whose edges differ from the divider's. The measured threshold sits 7 to 8 ps later than the loop's own (18.9 against 10.8 ps at tt, 22.8 against 16.2 ps at ss), so the run started within 2 ps of the loop's threshold and stopped at tt and ss. At ff it met its rows (no count error, 5.15 ps of correction, 11.8% from the model). The model bench now drives the detector from the divider cell itself, through a test clock on clk4g whose rises set each cycle's divider edge, and finds the threshold in three passes (40 ps, 2 ps and 0.4 ps apart). The last pass moves each offset by the reference buffer's delay in the same cycle of the second pass, because that delay settles by about 3 ps over a deck and otherwise spreads the calls to twice their spacing. The measured threshold is now 10.41, 16.30 and 10.34 ps (tt, ss, ff), inside the brackets that the ten-cycle runs' own decisions give at tt and ss, and the run meets its three rows at every corner (`cycles` bench runs at tt, ss and ff).

**Loop rang past its window on the 3 nH core.** The open-loop run measured the coarse step above the centre, and the presets at tt needed one coarse step down, across the bank's carry, so they started 1.3 MHz (2.6 fine LSB) fast. The acquisition gear then rang for the whole 0.7 us run, from -43 ps through +32 ps, and the last 32 cycles spanned 26.8 ps (the clean-clone sign-off run, read after its waveform file had also tripped on wrdata's 9 digits). The model, given the same presets and start, rang the same way (20.5 ps over the last 32 cycles). The open-loop run now measures the coarse step on both sides of the centre (16.85 MHz down and 18.42 MHz up at tt) and the presets take the one on the target's side. In the `loop` bench runs at tt this put the presets 0.18 to 0.19 MHz (0.35 to 0.38 LSB) slow.

**Loop bench took CI past its time.** On the 3 nH core the bench took about 86 minutes of CPU (open-loop run 7, an aligned run of 9 that ran twice when the fine preset was retuned, and a closed run of 55 to 61), and CI took 104 minutes on 8 cores. The aligned run only found the divider's phase at the release edge. The bench now carries that phase from the open-loop run, which shares the tank's history up to the edge where the closed run's codes move, to the release edge at the frequency that the open-loop steps predict. At tt this came out 6.2 ps early of the aligned run of the same presets (-3841.9 against -3848.1 ps). Most of it is a phase step of the tank while the coarse bank switches across its carry (the first divider period after the change was 6.5 ps shorter than the two frequencies give), and the start only needs to be early of the detector's threshold. The closed run now starts with the divider aimed at the reference edge, about 10 ps early of the threshold, and runs 0.5 us. From -5.07 ps it settled within 25 cycles, and the last 32 of the first 62 cycles spanned 6.17 ps (4.58 ps over cycles 43 to 74 of a 0.6 us run).

**Model missed the agreement row on a call at the threshold.** In the first sign-off run on the extracted core the ten-cycle run at tt called late at 10.46 ps (cycle 7) and early at 10.44 ps (cycle 10), so its own calls bracket the threshold within 0.02 ps. The model's detector took the bracket's middle (10.45 ps), the model came to 10.44 ps at cycle 7 and called early, and from then on it ran one cycle behind the transistors, 45% of the step apart, although it had followed them within 0.3 ps for seven cycles. Inside the bracket the call is not set by any threshold that the transistors show, so the model's detector then repeated the transistors' call of the same cycle there and took the bracket's middle outside it (`cycles` bench). The step has since been moved far from the threshold, and the model no longer takes the transistors' calls ("Loop model" below).

**Model fell behind the transistors at ff.** In the same run the ten-cycle comparison at ff reached 22% of its 6.1 ps step. The model bench measures the intermediate and fine tables at the centre code, which runs at 3.80 GHz at ff, and its fine step there was 0.459 MHz, against 0.52 MHz at the codes that hold 4.000 GHz (`fine` bench at ff). While the codes sat two steps under the presets, the model's phase ran about 0.4 ps a cycle short. A switched capacitance moves the frequency by the cube of the frequency it sits at, so the ten-cycle bench now scales both tables by (4.000 GHz over the centre frequency) cubed before it picks its presets and runs the model (0.535 MHz at ff). The model bench's own rows still take the tables at the centre code.

**The detector pulls the divider edge, and the model missed the agreement row at ss on the resized core.** In the clean-clone CI run of 5f0b42c the ten-cycle run at ss gave 22.75% of its 7.57 ps step against 20% at most (met at tt and ff). The model followed the transistors within 0.1 ps for two cycles and then fell behind by about 0.3 ps a cycle, 1.7 ps at cycle 7. It was not the tables: over those cycles the tank ran 0.48 MHz a fine code (per-period frequency of the same run), as a held-code run of the same corner gave at coarse 10 (0.473 to 0.491 MHz a code from 13 to 19, scratch deck of the model bench's oscillator), against 0.465 MHz in the model's scaled table. The divider was: its edge after the tank's rising crossing grew from 236.85 to 238.09 ps between cycles 3 and 7, while its error rose from 13 to 20 ps, and stayed there once the error stopped moving. The model bench's refine pass shows the same thing with an ideal divider clock: the divider's delay from its clock rise is 164.04 ps at 2.6 ps of error, 164.47 ps at 13 ps, 165.07 ps at 18 ps and 167.15 ps at 38 ps, so near the threshold the detector's input stage, which loads the divider's outputs while they rise, moves the edge by about 0.14 ps a ps of error. The model bench now measures that pull from its refine pass (the divider's delay from its clock rise at each error, relative to the delay at the threshold) and the ten-cycle model applies it: the DCO moves the unpulled edge and the detector sees it pulled (`DividerPull` in the model). The ten-cycle runs then gave 6.21%, 9.11% and 3.41% at tt, ss and ff (`cycles` bench, one run a corner, on the work tree of this change), with the same transistor runs as before at ss. The model bench's lock, jitter and bandwidth runs do not take the pull yet; its slope of about 1.14 near the threshold would raise the detector's gain by as much.

**The settling run ended before the coarse step's measurement.** The settling run released the loop from its presets for 840 reference cycles, enough for the acquisition and middle gears, the inter ratio's step and both gears again. The coarse step's measurement adds one more round of those gears, so at tt and ss the loop had not reached the tracking gear when the run ended, and lock_corners gave its failing 999 ps there (settle bench in a clean-clone CI rehearsal of commit 26465c1, lock at 6.26 us at ff only). The run now lasts 1500 cycles.

**A coarse change kept moving the tank after the loop bench read it.** On the coupled coarse bank the loop bench at tt gave 25.45 ps peak to peak against 10 (loop bench on b9d1d20). Its open-loop windows started 2 ns after each coarse change, while vbias's follower was still refilling the coupled gates, so the inter step read 2.40 MHz, the presets missed 4.000 GHz by 1.15 MHz and the acquisition gear was still pulling the phase in at the end of the run. The ten-cycle bench at ss missed the same way (model agreement 89.75%, a preset error of -1.19 MHz), and its first run showed the frequency still falling by about 20 kHz a ns 40 ns after a change from coarse 16 to 12. The loop and ten-cycle benches now read the tank, and release the loop, eight reference cycles after a coarse change. With three cycles the loop bench gave 4.49 ps at tt.

**The fine and settling benches read the coarse bits too soon after a change.** Their search held each code for 8 ns in one transient, and on the coupled coarse bank a change of coarse code moves the tank for tens of nanoseconds while the bank's gates settle into vbias (a time constant of about 13 ns in the ten-cycle bench's first run at ss). The window at coarse 0, 8 ns after coarse 16, read 3.818 GHz at ss, the fit put coarse 12 and inter 1 at 3.998 GHz where they ran at 3.989, and the fine codes could not reach 4.000 GHz at ss and ss_cold, so fine_step, fine_monotonic and fine_dnl failed there; the settling run at ss took the same fit and lost its tracking gear (clean-clone CI rehearsal of a5349b5). The search now runs each coarse code in a transient of its own from the operating point, with only the intermediate changes held in turn, and holds each setting 10 ns rather than 8, since a window's 29 cycles took 7.84 ns at ff's lowest code; it takes about 107 s of CPU against 74. Coarse 0 then read 3.808 GHz at ss, the fine bench picked coarse 12 and inter 4 at ss and ss_cold, 0.302 and 0.406 MHz from the fit, and met its rows there: 0.405 and 0.447 MHz steps, 0.227 and 0.128 LSB of DNL (fine bench on 00cd575, extracted core). The same fix showed that the planted fault tank_line_width is no longer caught: with the lines drawn 13 um wide the fine step is 0.717, 0.611 and 0.744 MHz at tt, ss and ff (fine bench on a patched copy of 00cd575, extracted core) and 0.686 and 0.687 MHz at ss_cold and ff_hot (its run in the clean-clone CI rehearsal of a5349b5), under the row's 0.8 MHz since the coil went from 3 to 2.53 nH, while the rehearsal counted it caught only because the fine bench's pick at ss failed. It stays in the fault list as a miss in `signoff/pending`.

**The ten-cycle bench's presets leaned on the inter table away from its coarse code.** With eight cycles of settling the ten-cycle bench at ss still missed: its presets moved the inter code from 2 to 1 at coarse 13 on the tables taken at coarse 16, and the tank ran 0.572 MHz above 4.000 GHz, so the acquisition gear spent the ten cycles following that drift: a correction of 0.767 ps against 1 and a model gap of 19.2% (cycles bench on bb614a1, extracted core). The frequency had settled within 0.03 MHz by the hold window, so settling was not the cause. When the presets move the coarse or inter code, the bench now measures those codes in a second open-loop run and moves only the fine code from there. At ss the second run read 4.000569 GHz at (13, 1, 15), the presets became (13, 1, 14), and the run corrected 9.742 ps with a model gap of 5.11%; at ff, where the presets kept the first run's codes, it gave 10.932 ps and 6.42% (the same bench on a5349b5).

## DCO

**Intermediate switch never turned on.** One NMOS switch between the two MIM plates had no DC path at its source and drain, which floated up through junction rectification. The bank moved only 3.6 MHz over codes 0 to 7, and code 0 read above code 1. Each side now has its own switch to ground, so the plate is held at 0 V while the switch is on.

**Centre code read 2.5 MHz low.** It was measured from 6 ns, still inside the start-up. The first slot of the dco bench is now 17 ns long and measured from 9 ns.

**Coarse range too wide.** A unit of w=8u l=0.5u ng=4 gave 21.5 MHz a unit, and w=7u gave 19.2 MHz, which widens the residual that the coarse search leaves. The unit is now w=6.2u (17.9 MHz on average), and the fixed MIM was trimmed again for the centre.

**Coarse code 15 read as 16.** Every coarse group was driven by sg13g2_buf_1, and the 16-unit group took about 8 ns to settle after a falling edge. The drive now grows with the group (buf_1, buf_1, buf_2, buf_4, buf_8), and the groups settle in about 1 ns.

**DCO did not start at ss.** The 1 nH coil gave an Rp near 200 ohm at the low end of the range, and the pair at a 0.56 V common mode left a small-signal loop gain of 0.75 at ss at the largest-capacitance code (0, 0, 0). The coil is now 3 nH differential at the same Q of 10, the pair is 48u/72u and the coarse varactor has a 0.3 um channel with a third of the series loss. The loop gain at ss is now 2.70 at (0, 0, 0), and every bank capacitance is a third of the old one.

**Coarse step 12 MHz in oscillation against 18 MHz small-signal.** The tank swing sweeps each varactor across its C-V curve, and the running frequency sits about 2.3% below the .ac resonance. The varactor unit and the fixed MIM are sized from the transient, not from .ac.

**Intermediate steps of 2.9 to 5.0 MHz.** With binary MIM areas, the parasitics at each switch node (resistor, junction, wire) shrank the small unit's step the most. The MIM sides were retrimmed from an .ac sweep to 1.34, 1.80 and 2.48 um, and the steps now lie within 3.46 to 3.54 MHz at tt.

**Off switch nodes floated.** The drain of an off switch had no DC path, so it was kicked negative when the switch opened and then pumped itself up by rectification, and a fine step read differently freshly switched and after a long off time. An rhigh resistor from each switch node to the complement of its gate now holds an off node at vdd, with no negative excursion and 8 kHz of drift in 24 ns.

**Divide ratio at the highest code read 0.** Waiting for two rising div edges could need two periods beyond the window. The count now runs from the first div crossing of either kind to the third.

**Coarse node stopped the transient at a 10 ps step.** With rfmode=1 the varactor's control node gave "time step too small" at a 10 ps maximum step. Runs at 2.5 ps and 1.25 ps are clean, so the dco bench stays at 2.5 ps or finer.

**Vectors lost in the control block.** `alter @vcode[pwl]` reads `[pwl]` as a vector index, so `alter vcode pwl = vector` is used. Vectors made with `let` leave the current plot after `tran`, so the code schedule is built in a plot of its own and read back by its plot name. `rusage cputime` prints nothing in this ngspice, and the benches print `rusage time`.

**Operating point failed at ss_cold.** The dco bench's operating point failed at ss, 1.14 V and -40 C: gmin stepping, source stepping and the transient op stopped on a singular matrix, and every node read NaN. ngspice named the internal node of an rhigh bias resistor, but the resistor was not the cause. With res_typ and cap_typ the op still failed, mos_tt at -40 C and mos_ss at -30 C and above converged, and it failed with the core removed and converged with the divider removed. The divider alone, with its clock held low, failed at ss and -40 C and converged at tt -40 C, ss -20 C, ss 27 C and ff -40 C. With the clock stopped, its TSPC stages hold nodes that only leakage defines, and an off 0.3 um NMOS leaks 4.4 fA at ss and -40 C against 135 fA at 27 C, while the kit's transistor models add no gmin. The bench now sets rshunt=1e10, a 10 Gohm shunt on every node (1e12 was enough on the divider alone and 1e13 was not). It adds 0.1 nS to a tank loss of 2 to 3 mS and moved no tt figure by more than 0.04 MHz.

**Start-up gain.** The startup bench prints startup_gain = G_neg / G_loss at code (0, 0, 0). G_neg is (gm_n + gm_p) / 2 from the .op, each gm the mean of its two devices, and G_loss is Re(1/Z) + G_neg at the Im Z = 0 crossing of the .ac with a 1 A probe across the tank, so it holds the coil, the banks and the pair's own output conductance. layout/merge_fingers.py names each merged device after the one schematic instance with the same model, nets, width and length, so both netlists call the pair XMN1, XMN2, XMP1 and XMP2. A gm that can't be read gives a gain of 0, and so does a sweep with no resonance. The dco bench takes the same gain at (0, 0, 0) and runs no transient below 1.

**Pushing run.** A third transient holds the codes that give 4.000 GHz (the coarse code from the range run, the intermediate code nearest 4.000 GHz at fine 16, and the fine code that the mean fine step puts on 4.000 GHz) and moves all three supply pins and the code levels to +30 mV, nominal and -30 mV. Each window measures 10 cycles after 8 ns for the first window and 3.5 ns for the others, and fails if its swing is under 80% of the centre swing or its two halves differ by more than 5%. A scratch run at tt showed the frequency flat to 10 kHz within 0.5 ns of each step.

**Operating point failed again at ff_hot on the resized core.** The pair's tail lifted the tank's common mode at ff and 125 C to 0.71 V, which holds the divider's clock input high at the operating point, and the 10 Gohm shunt no longer settled the divider's stopped nodes there (a singular matrix at an intermediate cell's resistor, then "timestep too small"). Without the divider the same deck converged, and with a 1 Gohm shunt it converged too, so the dco bench now sets rshunt=1e9 (1 nS on every node). The ten-cycle deck at ff stopped the same way ("Transient op failed, timestep too small" in first.sp), and the loop decks now set the same shunt.

**A supply shift of zero was lost.** ngspice's compose read "0 -0.03" as the single value -0.03, so the down slope divided by zero. The stand-in test caught it, and the shifts are now set element by element.

**Last pushing window ran past the run.** In the first tt run the last supply window's eleventh rise fell after the end of the run, so that window read no swing and the bench printed 1e6 MHz/V. The windows are now 11, 7 and 7 ns.

**Span windows caught the start-up at ss_cold.** The span run's first slot caught the tank at 0.28 V while it still grew at 1.25 per ns, so every span window was marked dead and fine_span read 0. That slot is now 10 ns, measured from 8 ns.

**A failed transient printed a passing span.** With the old deck at ss_cold, the failed transient still printed fine_span_steps = 1. Every row figure now starts at a failing value and is printed once at the end, from the runs that finished.

## Start-up and supply pushing

**The first core barely started at the cold crossing and pushed hard.** The first core (a 48u/72u pair straight on the rails, 3 nH, 4.85 um fixed MIMs) gave a start-up gain of 1.66 at ss_cold against 2.0 at least, and moved -924, -682, -928, -1269 and -816 MHz/V at tt, ss, ss_cold, ff and ff_hot at the codes that hold 4.000 GHz (dco bench on the extracted core). At ss_cold the pair sits at a common mode of 0.566 V, near its threshold, and its gm is 3.3 mS against 6.6 mS at ss. The model puts 100 uV of supply noise through -930 MHz/V at 0.74 ps against 0.5 ps ("Loop model" above), and the row holds only below about 700 MHz/V.

**What sets the pushing.** These figures come from scratch decks outside the benches: the extracted netlist of the first core with its pair, tail and fixed MIMs edited, the coil, the coarse bank and the DCO buffer, with the codes from level sources, .op and .ac at (0, 0, 0) for the start-up gain and three 24 ns transients at 1.25 ps steps for the pushing at code (16, 1, 16).
- The small-signal resonance at (16, 1, 16) moved -252 MHz/V at tt and -553 MHz/V at ss_cold, against -905 MHz/V in oscillation at tt, so most of the pushing comes from the swing. The pair's swing is held by the rails (2.58 Vppd at tt, each node from -0.05 to 1.24 V), so it grows with the supply (2.501, 2.578 and 2.655 Vppd at -30, 0 and +30 mV), and the pair's large-signal capacitance grows with it.
- Device by device at the operating point, per 60 mV of supply, the NMOS gate capacitance rose from 17.1 to 18.1 fF and the PMOS from 27.9 to 28.7 fF at tt, from 11.6 to 14.2 fF and 21.1 to 23.7 fF at ss_cold (near threshold) and by 0.6 and 0.5 fF at ff. The junctions moved by 0.1 fF or less.
- The coarse varactors carry the rest. With the coarse bank replaced by a linear 400 fF a side, the pushing fell from -905 to -684 MHz/V at tt and to -607 MHz/V at ss_cold. The DCO buffer adds little (-920 MHz/V without it).

**Attempts.** Start-up gain at ss_cold from the .ac, pushing as the larger of the two steps at (16, 1, 16), from the scratch decks above (ideal resistors where the tail has an ohm value, kit rppd where it names one):

| attempt | pair N / P (um) | tail | fixed MIM | coarse unit, coil | gain at ss_cold | pushing, MHz/V (tt / ss / ff / ss_cold / ff_hot) |
|---|---|---|---|---|---|---|
| first core | 48 / 72 | none | 4.85 um | 3.78u, 3 nH | 1.66 | -905 / -652 / -1212 / not run / not run |
| 1 NMOS tail | 48 / 72 | 20 and 40 ohm | 4.85 um | 3.78u, 3 nH | 1.59, 1.53 | ff only: -669, -520 |
| 2 wider pair and tail | 72 / 108 | 30 ohm | 4.85 um | 3.78u, 3 nH | 2.13 | -584 / -520 / -621 / -632 / -471 |
| 3 tail on both sides | 72 / 108 | 30 ohm NMOS, 30 ohm PMOS | 4.85 um | 3.78u, 3 nH | 1.97 | -427 / not run / -400 / -528 / not run |
| 4 wider, larger tail | 84 / 126 | 50 ohm | 4.85 um | 3.78u, 3 nH | 2.23 | -513 / not run / -504 / -585 / not run |
| 5 rppd tail | 80 / 120 | 2 rppd 8u x 2.4u | 4.85 um | 3.78u, 3 nH | 2.07 | -531 / -490 / -553 / -588 / -429 |
| 6 equal pair, no fixed MIM | 96 / 96 (104 / 104) | 2 rppd 10u x 2u | none | 3.78u, 3 nH | 2.32 (2.45) | -698 / -637 / -751 / -771 / -570 |
| 7 range restored | 96 / 96 | 2 rppd 8u x 2.4u | none | 4.42u, 2.9 nH | 2.11 | -614 / -587 / -623 / -711 / -480 |
| 8 kept, then 4.3u and 2.75 nH | 100 / 100 | 2 rppd 8u x 2.4u | none | 4.5u, 2.8 nH | 2.14 | -615 / -591 / -621 / -715 / -480 |

The NMOS tail lifts the strong corners off the rails: at ff the running frequency at (16, 1, 16) rose by 160 MHz with 20 ohm, and the pushing halved. The tail's drop cuts the cold crossing's overdrive too, so the pair was widened, and a 1:1 pair gives the same gain at ss_cold as 80u/120u with 35 MHz less capacitance. At ss_cold the pair is not on the rails, and its pushing stays near -600 MHz/V whatever the tail (attempts 2, 4 and 5), while the tail on the PMOS side as well (attempt 3) took it to -528 MHz/V but left the gain under 2.0. The wider pair's capacitance compressed the range, so the fixed MIMs were removed, the coarse unit widened from 3.78u to 4.5u and the coil lowered to 2.8 nH at the same Q of 10, which keeps the lowest frequency at 3.87 GHz or less and the highest at 4.12 GHz or more at the five corners in these decks. The stretch goal of 200 MHz/V is not reached by any of them. On the drawn core (dco bench, extracted, 2.8 nH) the kept design gave a start-up gain of 2.12 at ss_cold, 3.02 at ss and 5.11 at ff, and the top of the range at ff came to 4.081 GHz, 1 MHz inside its row, so the coil went to 2.75 nH at Q 10 (2.119 at ss_cold, range 3.870 to 4.435 GHz at ss_cold and 3.523 to 4.121 GHz at ff). The model bench on that extraction at 2.8 nH put the supply's share at 0.402 ps at tt and 0.538 ps at ss_cold (-598 and -764 MHz/V), so the supply row holds at tt and ff_hot and misses at ss_cold. A PMOS tail as well (112u pair, 30 ohm on each side, scratch decks) moved the ss_cold pushing at the 4.000 GHz code from -768 to -725 MHz/V, too little for its cost in gain and capacitance, so it was not drawn. A tail current from the bias block would hold the strong corners tighter, but it puts the bias block's noise on the tank and needs headroom that the cold crossing doesn't have (row X1 of the design review).

**The loop lost half its divider phases at ff on the 4.5u coarse unit.** In the clean-clone CI run of 0baabf2 the model at ff locked in 4 of 8 divider phases (lock_time 120 us). There 4.000 GHz sat 0.9 MHz above coarse 26 at its search point (inter 0, fine 16 read 3998.5 MHz), so the 256-cycle count read it fast or slow by the divider's phase. Read fast, the search kept coarse 25, whose step to 26 was 22.2 MHz, while the intermediate and fine banks reach only 23.6 MHz up from the search point at ff (intermediate steps of 2.4 MHz), which left 4.000 GHz 0.1 MHz out of reach. The coarse unit is now 4.3u: at ff every phase locked in 33.6 to 34.6 us, the range is 3.549 to 4.135 GHz, and at ss_cold it is 3.898 to 4.450 GHz with a start-up gain of 2.15 (model and dco benches at ff and ss_cold, extracted core).

**The resized core in the sign-off.** The clean-clone CI run of eb07a08 (extracted core, `dco`, `driver` and `model` benches) gave, at tt, ss, ff, ss_cold and ff_hot:

| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| start-up gain at (0, 0, 0), first core | 3.72 | 2.69 | 5.05 | 1.66 | 5.00 |
| start-up gain at (0, 0, 0), resized core | 3.93 | 3.05 | 5.17 | 2.15 | 5.10 |
| pushing, MHz/V (larger step), first core | -924 | -682 | -1269 | -928 | -816 |
| pushing, MHz/V (larger step), resized core | -617 | -624 | -599 | -780 | -474 |
| supply jitter for 100 uV rms, ps (0.5 at most) | 0.417 | 0.428 | 0.430 | 0.564 | 0.318 |
| range, GHz | 3.712 to 4.299 | 3.840 to 4.429 | 3.549 to 4.135 | 3.898 to 4.450 | 3.520 to 4.130 |
| output swing, mVppd | 429 | 335 | 461 | 332 | 471 |

The supply jitter at ss_cold stayed open through three attempts: the first core (0.677 ps at ss_cold in the model bench), a tracking Kp 1.5 times larger on the first core (0.55 ps at tt, with the quiet-supply bandwidth at 3.3 MHz, past its row), and the resized core over an rppd tail (0.544 ps at ss_cold with the 4.5u coarse unit, 0.564 ps with the 4.3u unit, whose code for 4.000 GHz at ss_cold pushes 780 against 770 MHz/V). A PMOS tail as well was measured in the scratch decks only (-725 MHz/V at ss_cold), which would leave about 0.52 ps if the supply jitter scales with the pushing. The row was met once the bandwidth came from the time-domain loop's measured transfer and the tracking Kp went back to 3/64 (0.481 ps at ss_cold, "Loop model", "The tracking Kp is back at 3/64").

**Coarse varactors off the common mode.** Each coarse varactor's gate sat on the tank's own common mode, on the knee of its C-V curve, and the common mode moves 0.587 V per volt of supply (design review, rows Y1 and Z3). Each binary group's gate now sits behind a cap_cmim to its tank node and is biased through an rhigh from vbias, a new output of the bias block, while the sources and drains stay on the code (0 V is on, vdd is off). The unit is a 9u x 0.3u NMOS in 4 fingers behind a 5.05 um square MIM (about 38 fF, 0.9 of the on varactor), its rhigh is 30 kOhm (kit m for the larger groups), and the coil went to 2.53 nH at the same Q of 10.

The C-V of one 4.3u unit at 4 GHz (.ac with the gate swept, scratch decks at each corner) sets the two flat ends. With the source and drain at 0 the on state reaches 89 to 91% of its value at 1.2 V from 0.6 V up at tt, ss and ss_cold, from 0.5 V at ff and from 0.45 V at ff_hot (85%). With them at vdd and the bulk at 0, the body effect holds the off state at 5.7 to 6.0 fF from -0.4 V up to a knee at 1.45, 1.35, 1.55, 1.50 and 1.35 V at tt, ss, ff, ss_cold and ff_hot, so the off knee sits 0.21 to 0.36 V above vdd. With k_on = 0.47 and k_off = 0.76 of the swing a reaching the gate (small-signal capacitances) and a from the dco bench's settled swing, the inequality holds at every corner:

| corner | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| on end V_on, V | 0.60 | 0.60 | 0.50 | 0.60 | 0.45 |
| off knee V_off, V | 1.45 | 1.35 | 1.55 | 1.50 | 1.35 |
| swing a a side, V | 0.606 | 0.553 | 0.654 | 0.555 | 0.648 |
| (k_on + k_off) a, V | 0.75 | 0.68 | 0.80 | 0.68 | 0.80 |
| vbias, V | 0.865 | 0.886 | 0.814 | 0.963 | 0.754 |
| on trough vbias - k_on a, V | 0.58 | 0.63 | 0.51 | 0.70 | 0.45 |
| off crest vbias + k_off a, V | 1.33 | 1.31 | 1.31 | 1.39 | 1.25 |

The off crest stays below its knee at every corner, the least margin being 0.04 V at ss. The on trough sits above its end at ss and ss_cold, and at tt, ff and ff_hot it reaches the top of the knee (85 to 89% of the flat top), which is what remains of the on state's dependence on the tank's amplitude. A vbias about 50 mV higher at those corners would clear it, at the cost of the margin at ss.

**A code change kicks the coupled gates.** When a group's source and drain move by vdd, its channel charge moves and its gate jumps by about 0.3 V, which settles through its rhigh with a time constant of about 2.5 ns. The first bias (a 20 uA PMOS copy of the reference current into a 46 kOhm rppd, with 0.6 pF) shared every kick with all 62 gates, about 5 pF, which it could drain only through the rppd, an estimated 260 ns. In its scratch run of the dco bench at ff_hot the intermediate steps read 6.9 MHz on average against 3.6 MHz (scratch deck), and its PMOS copy kept only 0.19 V at ss and -40 C, so vbias moved 0.44 V per volt of supply there. vbias now comes from a PMOS follower of the bias block's ref node, filtered by 300 kOhm and 2.4 pF ahead of its gate, on a 50 uA copy of the flat current. It follows the supply by 0.05 to 0.15 V/V and drains a kick fast, but where a change turns many units on it must recharge the gates from its 50 uA source, and the model bench's first run at ss_cold read (16, 0, 16) 0.4 MHz above (16, 1, 16) after a 6 ns settle and stopped ("a inter bit does not raise the frequency", model bench on f898c56). The coarse windows of the model bench now settle 30 ns and those of the dco bench 6 ns, where the steps between adjacent codes leave a net kick of one unit. The dco bench's ends of range follow a change of all 31 units and read a few MHz pessimistic for it.

**Smaller rhigh cost start-up gain.** The rhigh loads the tank through the coupling MIM. In scratch decks of the dco bench at ss_cold (2.75 nH, first bias) the start-up gain was 2.08 with a 12 kOhm unit (a 1 ns settling) against 2.23 with 30 kOhm, so the unit is 30 kOhm.

**Attempts.** dco bench, one `signoff sim signoff/fuslo.toml dco --corner C -j 1` a corner, extracted core and the other blocks schematic, at tt, ss, ff, ss_cold and ff_hot:

| figure | before (review row Y1) | attempt 1: 4.76 um MIM, 2.56 nH (31511ca) | attempt 2: 5.05 um MIM, 2.53 nH (f898c56, kept) |
|---|---|---|---|
| pushing, MHz/V (larger step) | -617 / -624 / -599 / -780 / -474 | -430 / -375 / -504 / -427 / -404 | -423 / -367 / -493 / -422 / -398 |
| coarse unit step at the 4.000 GHz code, MHz | 18.1 / 18.0 / 18.2 / 16.8 / 19.0 | 14.09 / 15.11 / 13.40 / 15.39 / 12.96 | 15.32 / 16.04 / 14.51 / 16.57 / 14.12 |
| range low end, GHz | 3.712 / 3.840 / 3.549 / 3.898 / 3.520 | 3.801 / 3.857 / 3.730 / 3.849 / 3.738 | 3.778 / 3.834 / 3.708 / 3.824 / 3.718 |
| range high end, GHz | 4.299 / 4.429 / 4.135 / 4.450 / 4.130 | 4.248 / 4.353 / 4.115 / 4.363 / 4.115 | 4.258 / 4.363 / 4.125 / 4.373 / 4.126 |
| overlap of adjacent coarse codes, MHz | | 14.0 / 15.8 / 10.3 / 17.2 / 11.4 | 12.9 / 14.4 / 7.2 / 15.0 / 9.7 |
| fine span in intermediate steps | | 3.20 / 1.84 / 2.33 / 1.98 / 2.59 | 2.94 / 2.21 / 2.34 / 2.13 / 2.78 |
| start-up gain at (0, 0, 0) | 3.93 / 3.05 / 5.17 / 2.15 / 5.10 | 4.00 / 3.02 / 5.40 / 2.17 / 5.23 | 3.90 / 2.94 / 5.27 / 2.11 / 5.10 |

The coarse step is the mean over the five binary groups, each toggled from the code that holds 4.000 GHz. With the varactors off the common mode the corners' range midpoints moved closer together (3.92 to 4.10 GHz against 3.83 to 4.17 GHz before), so the narrower span keeps the range rows, and the step at ff and ff_hot stays 20 to 26% under the old one. There the pair's large swing adds the most capacitance, and in the scratch runs the running centre sat 5% under the .ac resonance at ff_hot against 1.8% at ss_cold. The coarse step misses the old 16.8 to 19.0 MHz at every corner, by 0.2 MHz at ss_cold to 4.9 MHz at ff_hot, the larger MIM of attempt 2 took it up by 1.2 MHz on average and the start-up gain at ss_cold down from 2.17 to 2.11, and a larger step would take that gain under its 2.0. The logic measures the coarse step itself in acquire, and the overlap row, not the step, bounds its hand-offs.

**What is left of the pushing.** At the ss_cold code that holds 4.000 GHz, (12, 3, 15), a copy of the supply steps with the coarse bank replaced by two linear 516 fF capacitors, its small-signal value at that code, moved -428 MHz/V against -421 MHz/V with the bank (scratch decks of three 25 ns windows at 1.25 ps, cells of f898c56), so the pair, with the buffer and the code levels, carries all of what is left, and the bank's own share is within the 7 MHz/V between the two. A step of vbias alone by 40 mV at that code moved the tank by -10.8 MHz/V (scratch deck). The model bench at ss_cold on ab74a6c (extracted core, `signoff sim signoff/fuslo.toml model --corner ss_cold -j 1`) put the supply's share at 0.221 ps against 0.481 ps before, with a supply transfer of 409 to 420 MHz/V from its tones, and a lock time of 34.2 us.

**The model bench at ff lost its supply figures.** On ab74a6c at ff the lock time read 44.6 us and the phase noise -110.01 dBc/Hz, but the fit to the supply tones left 0.569 MHz rms against the 0.497 MHz that a tenth of a tone allows, so the supply jitter, the jitter and the bandwidth printed failing figures. The residual is white from cycle to cycle (0.059 MHz rms over 16 cycles) and holds no drift, and the tones deck rejected 874 time points against 281 at ss_cold, so it is the solver's crossing noise on the coupled bank and not a supply transfer (492 to 498 MHz/V, flat over the three tones). The tone run now takes a 2.5 ps step, which put the residual at 0.083 MHz rms at ff and 0.087 MHz rms at ff_hot and the supply jitter at 0.268 and 0.213 ps (model bench on b9d1d20 with the tone step changed, `signoff sim signoff/fuslo.toml model --corner ff -j 1`), for 198 s of CPU in that run against 98 s. The coil fault (1.5 nH halves) still puts the top of the range at ff at 3.762 GHz (dco bench on a patched copy of f898c56), so the search can't lock there.

**The fine bench lacked the bias block.** Its cell list in the configuration held no bias, so its first run on db759e6 stopped on an unknown subcircuit at the new Xbias line. The fine bench now lists the bias block. With the bias schematic read into the deck (1496b3a) at tt (extracted core) the fine step read 0.442 MHz and the DNL 0.263 LSB against 0.513 MHz and 0.175 LSB before, the step smaller by the larger tank capacitance, and the first mismatch sample read 0.145 LSB (the other nine were not run). Its search windows settle 8 ns, short of the 20 ns refill after a change that turns units on, so (16, 0, 16) read 0.04 MHz under (16, 1, 16) there. The pick still put 4.000 GHz inside the sweep (fine code 17.8).

## Drawn core

The figures of the drawn core against its schematic, at each corner:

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

**Finger MIM below the least area.** A 1.14 um square MIM is 1.2996 um2, under the deck's least MIM area of 1.30 um2 (MIM.f), although 1.14 um is the least side (MIM.a). Each fine cell's series MIM is now 1.14 by 1.15 um, in the schematic too, which raises the fine step by about 1%.

**Via pads too close to their neighbours.** Square 0.4 um pads on every Via1 came within 0.13 um of the switch's source and drain strips on Metal1, and within 0.18 um of the gate wire on Metal2. Via1 pads on Metal1 and Metal2 are now 0.29 um square (the via with its end-cap enclosure) where they sit on a wider wire, and only the pads that stand alone in a stack are 0.4 um square.

**Supply straps 0.2 um from the drain straps.** The Metal2 strap of the pair's sources and the strap of its drains ran 0.2 um apart over the whole device (M2.b is 0.21 um). The drain and source straps are now 0.25 um apart.

**Tank carried three times the estimated wiring.** The schematic held 21 fF a side for the tank's wiring. Magic's extraction of the drawn core gives about 60 fF from each tank node, of which 25 fF goes to vss, 17 fF to vdd (mostly the pair's own strips and straps beside their drains) and 11 fF to the other tank node. With the 5.65 um fixed MIMs the range fell by 100 to 130 MHz: at ff the top came to 4.017 GHz against a limit of 4.08, and at ss the bottom came to 3.790 GHz (`dco` bench on the extracted core at ff and ss). The fixed MIMs are now 4.85 um square, which puts the ff top and the ss bottom 32 MHz inside their limits.

**Each finger extracted as its own device.** Magic gives one device a finger, so the pair came out as 96 transistors in place of 4 and would have made the whole transistor loop about a third slower. layout/merge_fingers.py merges the fingers of each device (same model, length, gate, bulk and pair of diffusion nets) into one with their widths, junction areas and perimeters added and ng set to their count, and signoff simulates that netlist after checking that it matches the schematic and keeps Magic's capacitance.

**Resistor length was not a slip that LVS misses.** The first layout fault drew the intermediate bias resistors 1 um long in place of 10 um, and LVS refused it on the resistor lengths. The layout fault is now a line width, which changes only parasitics.

**Redrawn pair over an rppd tail.** The pair is now 40 fingers of 2.5 um for each device, and the NMOS source strap on Metal2 has become the tail strap that joins both sources, with one rppd (8u by 2.4u) a side from it to the ring. The resistors stand beside the NMOS devices, clear of the NWell, and grow upward with their length, and their pSD keeps 0.31 um (pSD.b) from the tie strip's. The fixed MIMs are gone, and the block is 98.00 by 73.81 um (7244 um2, from 8537 um2). Each tank line now couples about 20 fF to the tail net in place of vss, mostly through the NMOS drain strips under the tail strap, and 15.1 fF to vss, 23.9 fF to vdd and 11.9 fF to the other line. The drawn core's own sign-off passed (`signoff run signoff/dco_core.toml`: fine-step DNL 0.114, 0.054 and 0.155 LSB at tt, ss and ff). The current density of the tail's metal (8 um of Metal1 to the ring, about 1.9 um of Metal2 on the strap, for about 3 mA) is sized at about 1 mA/um and not checked against the kit's table, which is only in the process specification's PDF.

**Via cuts off the grid on the 2.5 um pair.** With 2.5 um fingers the strap via rows fell on half-grid centres (0.6125 and 1.8875 um), so snapping each cut's edges gave 0.185 and 0.195 um cuts and 0.215 um spaces (DRC V1.a, V2.b, V3.b, V4.b). The via-row centres are now snapped to the 5 nm grid before the cuts are drawn.

**Planted faults of the resized core.** The fixed MIMs are gone, so their digit-slip fault went with them. In its place the coil keeps the 1.5 nH of the earlier tank (coil_inductance, caught by the model's lock time). A new fault types the tail resistors 24 um long for 2.4 um in the schematic and the layout script (pair_tail_length): each resistor is then about 790 ohm, and at tt the start-up gain fell to 2.09 against 2.5, the swing to 1.57 V and the core power to 1.15 mW (dco bench at tt on a patched copy, extracted core). The fault now reruns the startup bench, which gives 2.12 at tt with it against 3.79 without it, in 5 to 8 s of CPU a corner (`signoff sim` on a patched copy of 021ac0b, extracted core).

## Divider

**div and div_b 65 ps apart.** A TSPC output falls one gate delay before it rises, so two flops on the same div8 edge crossed at 0.3 V. A cross-coupled keeper on div and div_b pulls them together. A keeper PMOS of 0.8 um overcorrected (skew -41 ps), and 0.6 um balances it.

**First stage stalled at ss and 5 GHz.** The data NMOS discharged node a while node b was still evaluating, and the output stopped at 0.66 V. The data NMOS is now at the 0.15 um minimum with a wider evaluate stack. Stage 2 miscounted on slow edges at 5.5 GHz and now has a narrower clock NMOS (0.4 um) and a wider output PMOS (1.0 um).

**Clock driver too weak.** An sg13g2_inv_2 could not pull clk4g to the rail at ss and 5 GHz once stage 1 was widened. The DCO buffer's last inverter must be at least as strong as an sg13g2_inv_4.

**Ratio read 30 at 3 GHz.** The count began inside the start-up of a forced power-up state. It now begins 64 clock periods into the run.

**Divider tap stuck near one rail.** At ss with 0.35 V a side, a 1u/1.5u first inverter into an inv_4-strength stage left clk4g between 0.92 and 1.17 V, because the first stage's large-signal output sat below the second stage's threshold. A third DC-coupled stage made it worse, and AC-coupled self-biased stages lost swing at 5 GHz. A 3u/5.25u first stage centres its output at ss and ff and gives full swing.

**Miscount at 5 GHz and ss with full-swing clk4g.** Behind a 2u/3.5u first stage, q1 did not settle within a cycle and div8 came every 12 cycles instead of 8. The 3u/5.25u stage gives sharper clk4g edges, and the divider counts at 5 GHz at every corner down to 0.35 V a side at ss.

**A larger dummy load made tank_n lighter.** A heavier load on the dummy tap's output cuts its swing and with it the Miller part of its input capacitance. The dummy's MIM load was sized from the fundamental admittance of each tank side (2.6 x 2.6 um).

**The driver's feed slowed clk4g at the cold crossing.** With the driver's inverters fed from the divider tap and the dummy tap, the tap carried one more 1.5u/2.25u gate, clk4g's low level rose to +52 mV at 4.61 GHz at ss_cold, and the divider gave no ratio there, the range top of 4.386 GHz plus 5% (divider bench at ss_cold on b9d1d20 with `--at ftop=4.6057e9`). The old buffer counted to 4.85 GHz there and failed from 4.90 GHz. The driver's inverters now sit on the tank nodes themselves, and the same run counts 32 with clk4g down to -58 mV. At 1.5u/2.25u there, on the tank's slow edge, one mismatch sample at ss gave 51.72% (driver bench), so they are 3u/4.5u in two fingers, which gave 48.76 to 51.15% over the ten samples at ss and 49.14 to 51.03% at ss_cold, and 334 to 362 mVppd (driver bench at ss and ss_cold with ten samples on 42a8708); the divider still counts 32 at 4.606 GHz at ss_cold with clk4g down to -55 mV.

**A divider reset to all zeros would start about 0.4 ns late.** div would rise on the first clk4g rise, one clk4g-to-div delay after the next reference edge. The reset state now puts the first div rise on the 31st clk4g rise after release.

## Reference buffer and detector

**Reference edge 64 ps.** The first input stage (1u/2u) was gain-limited on a 100 ps input edge. It is now 6u/12u with an 8u/16u gain stage, for 33 ps and 27 ps edges at tt.

**Detector offset of 52 ps, and over 100 ps in the loop.** With rail-to-rail inputs the StrongARM decides on whichever input is high when its outputs start to fall, about 52 ps after the ref_clk crossing at tt with 30 ps input edges. Behind the divider's slower outputs (76 ps and 111 ps edges) and with the latch kickback on them, the loop settled with the divider about 100 ps late. The first whole transistor loop then started 75 ps from its lock point and was still ringing after 0.7 us (62 ps peak-to-peak). An inverter on each input, crossed to the opposite half of the latch, now offsets the sampling delay and isolates the divider. Two inverters a side overshot to -46 ps, and one a side (1.5u/2.25u) puts the threshold near 11 ps in the loop at tt (stand-in oscillator, transistor divider) and near 25 ps in the bbpd bench. The threshold still moves with the corner and the input edges, which is a static phase offset and adds no jitter.

**Detector hysteresis of 4 ps.** The NAND latch loaded the sense amplifier's outputs directly, and a gate's input capacitance follows its state, so the threshold depended on the last decision (about 14 ps after an early decision and 10 ps after a late one). The loop then ran a 20-cycle limit cycle of 10 to 11 ps peak-to-peak. Equal small inverters now buffer both outputs into a NOR latch, and the limit cycle fell to 5.4 ps with the same presets.

**Bench offsets off by 24 ps.** The divider-side drivers of the bbpd bench were faster than the loaded ref_clk driver. Every offset is now measured at the pins.

**Detector threshold not bracketed at ss.** The threshold at ss is 36.0 ps, above the old fixed offsets, which stopped at 22.4 ps. The bbpd bench now bisects from -100 to +200 ps. Its first decision after the operating point read early 1.2 ps beyond the threshold at tt, so the sign check now opens with a far-early decision.

## Bias and driver

**Bias start-up held on.** An NMOS sense gated by the core NMOS gate could not clear the start node once the core NMOS were near weak inversion, so the bias ran at three times its current at ss. The sense is now a PMOS copy of the core current against a weak long NMOS, and the injector is fully off once the core runs.

**Driver tails out of saturation.** A 20 um output pair and a 2.5 um input pair pushed both tail nodes near 0.15 V, and the swing stalled at 258 mVppd. The pairs are now 48 um and 5 um.

**Bias current rises with temperature.** The rppd-referenced beta multiplier is PTAT, about +40% from 27 to 125 C, so the slow corner runs at 113 uA and the output common mode falls to 0.67 V. The swing still holds at ss.


**Duty bench hid the buffer.** The first driver bench drove the driver with ideal rail-to-rail pulses behind 100 ohm, so neither the buffer's AC coupling nor its inverters were in the duty figure. The bench now runs the oscillator, dco_buffer, bias and driver together, and times edges only after the tank amplitude and the driver current have settled.

**Inverter threshold offset.** The buffer's output inverter was DC-coupled to the self-biased first inverter, so the difference of their thresholds against a first-stage edge of 7 to 9 mV/ps gave 1.5% duty sigma at tt. The output inverter is now AC-coupled and self-biased, so each inverter switches on its own threshold.

**Starved pre-driver.** The NMOS pre-driver pair at the buffer's 0.6 V common mode left 14 mV on its tail and a gain below 1 at the crossing, so the output pair's offset set the edges. The pair gates are now AC-coupled and biased at three quarters of the supply, and the pair is 10 um wide.

**Swing at ss.** With a 5 mA tail the ss swing was 329 mVppd, and the bias moves the tail about 4% under mismatch. The tail is now 5.5 mA, and the first buffer inverter stays at 1.5u/2.25u because 1u/1.5u left only 277 mVppd.

**Bias temperature slope.** The rppd beta multiplier's current rose by 76% from -40 to 125 C (63 uA at ss_cold against 166 uA at ff_hot), so the cold crossing missed the swing at 209 mVppd with the driver at 3.6 mA. An rsil reference flattened the slope but widened the process spread and cost about 2 mW at tt, so it was not kept. The bias now sums a gate-source reference with half a unit of the core current. XMN3 carries a copy of the core current, and the follower XMN4 holds XMN3's gate-source voltage across an 18 kohm rppd. That voltage moves by less than 20 mV over temperature, because the core current rises about as fast as the threshold falls, and the half core copy levels the 5% fall that remains. The output into the driver is 100.3, 100.4 and 103.4 uA at tt (-40, 27 and 125 C), 96.3 to 96.8 uA at ss and 105.4 to 111.9 uA at ff, from operating points of the schematic in `tests/test_bias.py`. The loop through XMN3 and XMN4 has a phase margin of 81 to 90 degrees at the five corners and needs no capacitor, and the bias starts from supply ramps of 10 ns, 1 us and 10 us at every corner. Its supply sensitivity is 2.3% per 100 mV, against 6.7% before.

**Duty cycle on its limit at the cold crossing.** In the clean-clone CI run of eb07a08 the driver bench's ten mismatch samples at ss_cold gave 48.00 to 51.20% against 48 to 52 (sample 4 at 48.0048%), and 48.58 to 50.84% at ss; on the first core and bias the worst at ss_cold was 48.62%. Sample 4 is the worst at every corner, so the spread comes from the same devices' mismatch in the buffer and pre-driver, and at ss_cold their edges are slowest. The row is met, with no margin; the buffer and pre-driver were not resized for it.

**Follower out of saturation.** With a single-unit PMOS diode above XMN4, XMN4 had 65 mV across it at ss and -40 C. The diode is now two units, which leaves 0.15 V.

**Process spread of a resistor-referenced bias.** Every resistor is at wcs at ss, so a current referenced to any resistor is lower at ss, while ss at 125 C needs the most current. Copies of the driver deck with the bias replaced by a 100 uA source (design runs only) gave 405, 320, 334, 420 and 391 mVppd at tt, ss, ss_cold, ff and ff_hot. At ss and 125 C the buffer's outputs swing only 0.20 to 0.87 V, so the pre-driver gates swing 0.50 V against 0.84 V at tt. Summing a whole core unit held ss at 100 to 107 uA, but tt then drew 109 uA and the driver 7.82 mW, so half a unit was kept. A quarter-density XMN3 was neutral over process but fell 24% over temperature, and a four-times-density XMN3 gave ss only 0.80 of tt.

**Swing at ss with a flat bias.** At a fixed 100 uA the driver gave 320 mVppd at ss. The pre-driver tail is now 1.35 mA with 510 ohm loads, the output tail 5.25 mA and the output pair 60 um, which gives 342 mVppd at ss (driver copies at ss with a 100 uA source) at the same 6.04 mA at tt. A 72 um output pair gave 342.5 mVppd, a 20 um or 6 um pre-driver pair 305 and 300, and the pair gates at 0.8 of the supply 324.9.

**Planted fault at the fast corners.** With the gate-bias divider swapped (the planted fault driver_bias_divider), the swing is 196.3 mVppd at tt and 20.2 at ss_cold but 325.4 at ff and 311.6 at ff_hot, so the fault is caught at tt, ss and ss_cold only (driver bench on a patched copy). The ff bias is now 105 uA against 96 before.

**Duty margin at ss_cold.** The mismatch draws follow the order of the netlist's devices, so adding bias devices changed the draws of the buffer and the driver. ss_cold now spans 48.29 to 51.34%, and the old driver on the same draws spans 48.37 to 51.17%. In the worst sample the buffer adds -0.1 points, the pre-driver -0.8 and the output stage -0.8, and a 14u/0.18u pre-driver pair moved it only to 48.32%, so the pair's threshold mismatch is not the cause. The source is not found yet.

**Output stage closed at one pair width.** The other blocks took 3.96 mW at tt in the five-corner sign-off. Into the 100 ohm line each side sees its load in parallel with 50 ohm, so a fully switched tail I gives 2 I (R || 50) peak to peak. With 175 ohm loads (about 186 ohm at their worst case, ss_cold), 300 mVppd and 3% for mismatch need 3.9 mA at ss_cold, and the bias (96.8 against 100.8 uA) and the mirror's drain voltage put tt about 8% higher, 4.2 mA or 5.0 mW. A 60 um pair driven rail to rail costs 2 C V^2 f, about 1.24 mW, so the sum passes 10 mW. At ss_cold, with one gate at 1.14 V and the other at 0 V, the operating point gave 3.38 mA and 267 mVppd from 156 tail units of 2u/0.5u, with 0.30 V on the tail against its 0.165 V saturation voltage for a 60 um pair and 0.25 V for a 40 um pair (design runs on 7e69962, schematic). The loads are now 200 ohm, so 2 (R || 50) is 80 ohm, which takes 3% off the tail for a source reflection of +0.6 instead of +0.56. A wider load is a weak lever, because the line's 50 ohm dominates and the loads' DC drop (I R / 2) takes the output common mode, and with it the offset loop's input, below 0.7 V at ss_cold above about 220 ohm.

**Driver as built.** One inverter on each tank tap (1.5u/2.25u, in the buffer) feeds the driver, where a 54 fF MIM AC-couples it into a self-biased 3u/4.5u inverter, followed by 5u/7.5u and 9u/13.5u inverters that drive a 48 um pair rail to rail. The tail is 150 units of 4u/0.5u, mirrored from the four-unit diode on ibias, and the loads are 200 ohm. The driver bench (schematic, `signoff sim signoff/fuslo.toml driver`, run r2_nominal) gave 315.1, 341.0, 354.9, 371.6 and 390.2 mVppd at ss_cold, ss, tt, ff and ff_hot, with 3.20 to 4.36 mA in the tail and 0.247 to 0.410 V across it against saturation voltages of 0.133 to 0.217 V. At tt the driver draws 5.23 mA (6.28 mW) and the buffer 0.555 mA (0.666 mW), against 6.05 mA and 0.706 mA before, so the output path takes 1.16 mW less and the analog blocks add up to about 10.06 mW at tt by the block figures, against the 10.0 mW of the analog_power row. The inverter chain takes about 1.6 mA of the driver's current, more than the 2 C V^2 f of the pair's gates alone.

**Offset loop.** 2 kOhm resistors from out_p and out_n feed the gates of a 10u/3u NMOS pair with a 16 uA tail and a 8u/2u PMOS mirror, whose output trim is the integrator's node. trim drives a 4u/2u PMOS that injects about 4 uA into the self-bias node of the first inverter on the in_n side, and the in_p side gets the same current from a PMOS on its own diode, with an NMOS sink on each side taking it back. A wide out_p pulls trim down, which raises gate_n and lengthens out_n's high time. From the kit's mismatch data (3.9 mV um for the NMOS threshold, 2.2 mV um for the PMOS) the pair gives 1.01 mV of input offset (sigma) and the mirror 0.78 mV, which the ratio of the transconductances (0.62 at tt) brings to 0.48 mV at the input, 1.12 mV in all against the 1.25 mV budget of the duty cycle. The sense resistors carry no DC current and add nothing. At 320 mVppd, 1 mV at the loop's input is 0.31% of duty cycle.

**Loop settling.** In a copy of the driver bench with every supply ramped from 0 V in 10 ns, the core's supply held off until 40 ns and the coarse code stepped from 16 to 0, 31 and back to 16 at 120, 180 and 240 ns (a plain copy of the driver deck on 7e69962, schematic, tt), trim sat at 0.76 V with no tank, well inside its range, and from the tank's start at 42 ns it fell by a factor of 2.2 every 4 ns, a time constant of about 5 ns, and stayed within 1 mV of its final 0.653 V from 80 ns. The code steps moved it by less than 1 mV. The same run at ss_cold (step_ss_cold) held trim at 0.65 V with no tank, rang for two cycles of about 12 ns after the start and stayed within 1 mV of 0.564 V from 80 ns, and codes 0 and 31 moved it by -5.0 and +4.2 mV, about 0.1 point of duty cycle. The search's first count starts 1 us after reset, so the loop has settled long before it. The driver bench starts from the operating point and reads its duty cycle after 60 ns, and it fails its figures when trim moves by more than 2 mV between 48 to 60 ns and 60 to 72 ns, when trim is within 0.15 V of a rail, or when the loop's tail carries less than 4 uA.

**Planted offset.** A copy of the driver bench with 4 uA more into gate_p, which skews the first inverter on the in_p side (plain copies of the driver deck on 7e69962, schematic, tt), gave 52.44% with the loop opened (XMJN's gate on XMLR's diode) and 51.39% with the loop closed, against 50.14% unplanted. trim moved 45 mV for the 1.05 points it recovered, 0.023 points a millivolt, and the rest stays because the integrator's gain is about 23 and a correction on one side only leaves both first inverters skewed the same way, which the output pair's overlap does not turn into an equal average. The loop recovers less than half of a large offset, so mismatch that it sees in the chain and the sense is only partly removed.

**Planted faults.** driver_bias_divider draws the output tail's units 1 um long instead of 0.5 um, which left 284.4 mVppd at tt and 294.2 mVppd at ss_cold (driver bench on a patched copy of 3111e7b, schematic). Once the pre-driver was fed from the tank nodes, the same patch left 287.4, 280.3, 309.2, 316.7 and 270.0 mVppd at tt, ss, ff, ss_cold and ff_hot (driver bench on a patched copy of 00cd575, schematic, nominal devices), so output_swing still catches it at tt, ss and ff_hot; at ss_cold the tail loses only 7%. driver_offset_sign swaps the gates of XMJP and XMJN, which reverses the loop. At tt the bench failed with trim still moving 3.1 mV between its windows, and at ss_cold the duty cycle ran to 87.4% with 209.4 mVppd (driver bench on a patched copy of 3111e7b, schematic), so output_swing catches it at both corners without mismatch samples. With the tank-fed pre-driver the patch leaves 358.6, 352.8 and 349.9 mVppd at tt, ss and ss_cold, and at ff and ff_hot the loop does not settle. There the bench echoed an ngspice error, which voids a run, so the fault run of the clean-clone CI rehearsal of a5349b5 counted no catch. The driver bench now prints a swing and duty cycle of 0 when a check of the tank, the bias or the loop fails, and the patched copy gave 0 mVppd at ff and ff_hot (driver bench, nominal devices, on the commit that made that change).

**Buffer outputs too small for an inverter chain.** The buffer's AC-coupled path gave 0.47 Vpp at drv_p at ss_cold, and self-biased inverters there sit near both thresholds, so each stage of a chain from drv_p had a gain of about 1 at 4 GHz and the output pair never switched (design runs on copies of the driver deck, schematic). The driver inputs now come from one inverter on each tap, the divider tap on tank_p and the dummy tap on tank_n, which swing rail to rail at every corner. The buffer's AC-coupled path and its second inverters are gone. The tank loses the path's input, its 20 fF MIM in series with the 1.5u/2.25u inverter, about 5 fF a side, and each tap carries one more 1.5u/2.25u gate. The dco bench on this buffer (`signoff sim signoff/fuslo.toml dco`, runs r5_dco_tt and r6_dco_ss_cold, extracted core) gave 3.722 to 4.313 GHz at tt and 3.908 to 4.465 GHz at ss_cold, 10 to 15 MHz above the CI run of 26465c1, so range_low keeps 12 MHz at ss_cold, and the divide ratio held 32 at both ends. The extra gate on the divider tap delays clk4g by about 2 ps at ss_cold, and in the divider bench's 5 GHz run, which the divider already failed before (review row Y5), clk4g's low level rose from -0.04 to 0.19 V.

**Offset loop in a limit cycle.** With the loop's reference taken from the integrator's own diode and the chain not limiting at ss, the loop ran in a limit cycle of about 5 ns with trim swinging 0.3 V (runs c4 and c5). The common mode of the sense moved the diode, which moved the injection on both sides, and the DC-coupled inverters after the self-biased one turned that into a large shift of the pair's gates. The fixed side now runs from its own diode (XMLR), sinks take back the injected current, and the chain limits at every corner.

**Two inverters do not limit at ss_cold.** A chain of a self-biased 4u/6u inverter and an 11u/16.5u inverter left 0.04 V on the tail and 241 mVppd at ss_cold (run c11), and a chain scaled to 0.7 of the present one gave 228 mVppd there (run c13). The chain is three inverters, 3u/4.5u, 5u/7.5u and 9u/13.5u.

**Narrow pair at ss.** A 40 um pair left the tail at 0.23 V against its 0.25 V saturation voltage at ss (run c10). The pair is 48 um and the tail units 4u/0.5u, which leave 0.23 to 0.26 V against 0.21 V at ss.

**Bias kicked at the tank's start.** With 1 um long mirror units the tail's gate area tripled, and the tail's drain stepping from about 0.05 V at the operating point to 0.3 V once the pair switched pushed the bias output from 100 to 122 uA, which took 20 ns to settle (run t2). An RC filter between the diode and the tail held the bias but left the tail 20% high for the whole run (run t3a). The units are 4u/0.5u, and the driver bench reads its windows after 48 ns, by when the driver current holds within 2%.

**Duty cycle for the link at ss.** With the loop closed (attempt 1) the ten mismatch samples spanned 49.22 to 50.64% at tt, 48.62 to 50.49% at ss, 49.54 to 50.65% at ff, 48.81 to 50.23% at ss_cold and 49.58 to 50.58% at ff_hot (driver bench, schematic, runs r1_all and r3_ff_hot), so one sample at ss misses the link's 48.75%. The nominal runs sit 0.3 to 0.5 points low at ss and ss_cold. The integrator's input pair has only about 0.05 V over its saturation voltage at tt and ss_cold (operating points, design runs opq), so its gain is about 23, and trim sat 5 to 17 mV from the mirror's diode in the design runs. A wider mirror with twice the injection (attempt 2, the same samples as plain copies of the driver deck) moved a tt sample from 50.64 to 51.00% and left 36 mVppd at ss_cold in the sample that had 48.81%, because the larger injected current upset the self-bias there. A wider mirror alone (attempt 3, plain copies of the driver deck) moved the samples to 48.90 and 50.58% at tt, 49.26% at ss_cold and 48.38% at ss, so the gain is not what sets the spread. The design is left at attempt 1, and the row is open at ss.

**A larger self-bias resistor stalled the chain at ss_cold.** The first attempt at a stronger offset loop raised the self-bias resistors to 60 kOhm, drove the correction into both self-bias nodes in opposite senses (a second PMOS on trim feeds an NMOS mirror that sinks from gate_p), lengthened the integrator's loads to 8u/4u and put a 294 fF MIM on trim. At tt the duty cycle settled at 46.49% with 11 mV between the sense nodes, because the longer loads held load at 0.55 V, 0.09 V above the pair's sources, and the pair left saturation, and at ss_cold the swing fell to 177.4 mVppd (run d1). With 16u/4u loads and a 10u/6u pair at 40 and 60 kOhm, with and without the MIM, and at 40 kOhm with the old integrator (second attempt, runs d2 to d5), tt settled at 50.02 to 50.36%, but at ss_cold every variant failed the bench's settled check with trim moving 10 to 82 mV between the windows, and in three of them a drive node averaged 0.9 to 1.1 V of the 1.14 V supply. The net injected current flows through the resistor into the first inverter's output, so a larger resistor shifts that output's DC level, and at ss_cold, where the first inverter's swing is small, the DC-coupled second inverter then stops limiting.

**Wide injection devices stalled the chain at ss_cold.** The third attempt kept 20 kOhm and the two-sided injection, with a 10u/6u pair, 48u/4u loads that hold load and trim near 0.75 V at tt, and 24u/4u injection devices (run d8). A 4 uA skew planted at gate_p then gave 53.82% with the loop open and 50.62% closed against 50.27% unplanted at tt (200 ns copies), a loop gain of about 9, but the swing at ss_cold fell to 218.7 mVppd, because the injection devices' drains load the AC-coupled gates and cut their swing. With 6u/1u injection devices and a 150 fF MIM (run d11) the swing at ss_cold was 323.0 mVppd, and the planted skew gave 53.16% open and 50.48% closed at tt against 49.95% unplanted (run d9), a loop gain of about 5, and 49.95% closed against 49.72% at ss_cold (run d9, the same loop with the 294 fF MIM). All runs named here and below are plain copies of the driver deck on 4c27bb0, on the schematic with the extracted core.

**The stronger loop settles too slowly for the driver bench.** On that circuit (commit 4c27bb0, `signoff sim signoff/fuslo.toml driver --corner tt,ss,ff,ss_cold,ff_hot --samples 10 -j 4`, run f2_all, schematic) the ten tt samples passed the settled check with 1.5 to 2.0 mV of drift and spanned 49.43 to 51.09%, and the ss_cold samples settled within 0.62 mV and spanned 49.07 to 50.63%, but every ss sample and the nominal ss run failed it with 2.0 to 3.8 mV, as did four ff samples and one ff_hot sample with 2.0 to 2.8 mV. In the planted copy at tt trim rang with a period of about 120 ns and fell about tenfold each half period, a decay time constant of about 26 ns against about 5 ns for the old loop, and the loads' 384 um2 of gate area add a pole of about 10 ns to the mirror. Loads of 24u/2u (run d12) settled tt within 150 ns but left ss_cold unsettled with trim moving 36 mV between the windows. The driver is back on the loop of commit 7e69962, so the loop gain (about 1), the duty_cycle_link row at ss and a bench window long enough for a slower loop stay open.

**A lighter pre-driver lost the swing at ss_cold.** First and second inverters of 2u/3u and 4u/6u in place of 3u/4.5u and 5u/7.5u (run p1) took 0.15 mW off the driver at tt (6.13 against 6.28 mW) but left 248.7 mVppd at ss_cold, where the chain no longer limited. The output path's power is unchanged, and the 0.3 mW cut at tt is open.

## Logic

**Co-simulation library missing.** vlnggen names its library after a `.v` source only, so with `.sv` sources it wrote `.so`, and it exits 0 after a failed build. The build renames the library and checks that it exists.

**Wide ports corrupted.** The installed Verilator shim of d_cosim handles port bits with `1 << i` on an int, so a port over 32 bits gives wrong bits. The wrapper has two output vectors (15 and 31 bits), and the build checks their order.

**Reset did not act at time zero.** A reset input that starts low gives no negative edge in Verilator or Icarus. Benches and the loop pulse rst_n low after time zero for two ref_clk edges.

**False lock while slipping cycles.** With the range 20 MHz short at the bottom, the loop slipped about 28 MHz off and still gave two balanced 64-cycle windows in a row, so lock was asserted and cal_fail came only at 128 us. Lock detection now also requires the div8 count over those two windows to be within 2 of 512.

**Loss history cleared in the same relock.** The counter that clears the history had reached its end and cleared the loss just recorded, so a second loss never asserted cal_fail. The counter now restarts on every loss and during the divider reset.

**Preset writes dropped after reset.** The register block stays in reset for two ref_clk edges after rst_n rises, behind its synchroniser, and presets equal to the reset values hid this in the first tests. Benches and the model now wait for those two edges, and the model checks that the codes follow the presets before it releases the loop.

**Icarus warnings on part-selects.** Part-selects inside combinational processes gave "constant selects" warnings, so they now sit in continuous assignments.

**Setup missed by 3.8 ns at the slow corner.** The first run of the OpenROAD flow (`flow` bench, slow Liberty at 1.08 V and 125 C with the 5% derate, 8 ns on ref_clk) gave -3.84 ns of setup slack. Its worst path ran from bb_up through the filter's gain shifts, two clamped adders and the modulator's adder into the fine code, and a register path of about 45 gates ran from the div8 count through the sequencer's events into the filter's load. The filter and modulator changes below move no code on any cycle (the filter tests compare every cycle with model/filter.py). The sequencer changes move a window or a check by one edge, and the logic bench's lock times moved by up to 0.5 us (34.6 to 35.1 us, centre 60 MHz low). Each row is one run of the `flow` bench on the change and those above it.

| change | worst setup slack, ns | worst path |
|---|---|---|
| first run | -3.84 | bb_up through the filter and modulator |
| filter works out both signs from the registered integrator, so bb_up only selects; sequencer and monitor checks compare with constants in place of 32-bit magnitudes | -1.75 | bb_up through the lock windows into the filter's load |
| modulator adds its residue to each level before the select; lock and loss windows count each decision one edge late | -0.75 | sequencer's phase through the hold select, behind 22 buf_1 in series that setup repair's buffer move put there |
| setup repair without the buffer move | -0.72 | gear through the gain shifts and four adders into the code |
| each gear's steps registered, so a gain write acts one edge later | -0.35 | div8 count's Gray conversion and subtraction into the filter's load |
| div8 count registered, one more edge of latency | -0.20 | addr to rdata, with 3.2 ns (40%) budgets on both sides of the read |
| held value clamped beside its adder in the modulator | -0.06 | addr to rdata |
| bus budgets at 2.0 ns, as every other port | +0.005 | the lock windows' count sum into the filter's load |
| 1024-cycle frequency check judged one edge after its window; the lock windows' count sum kept in a register | +0.155 (hold +0.095, no routing violation) | sequencer's phase through the hold select into the code |

The bus budgets were set at 40% of the period on each side of the combinational read when the flow was first written, and the read's mux alone takes 1.66 ns at the slow corner, so the datasheet now states the same quarter-period budget for the bus as for every other port.

**Logic power over its budget.** The architecture allowed the logic 0.5 mW. The routed logic's estimate with a locked loop's activity (bb_up changing on half the reference edges, the bus and reset still) is 5.87 mW at the slow Liberty corner and 9.05 mW at the fast one (`flow` bench). In OpenROAD's report_power of the same routed logic at the fast corner, read without its parasitics (8.67 mW), the registers take 47% and the clock tree 46%, since about 460 flip-flops are clocked on every ref_clk edge whether their state moves or not, and the div8 domain runs at 500 MHz. Clock gating of the search, ratio and monitor registers is the fix, and it is not done. The analog blocks and the logic together stay under the specification's 50 mW.

**A drift past the intermediate bank's end started a search.** At ss, codes (0, 0, 16) and 1.14 V, the DCO moved 30.6 MHz from -40 to 125 C (design review, row W2), while the intermediate and fine banks reach about 12 and 8 MHz around the calibrated codes, and a fine code saturated with inter at its end was a loss of lock that searched again. The coarse step is now measured in fine LSB after the inter ratio, and such a saturation steps coarse by one, moves inter back by the whole number of steps that leaves the fine code nearest its middle and puts the remainder on the integrator. Rounding the coarse-to-inter ratio to the nearest whole step instead could leave the fine code past its end at ss (4.7 steps) or across an uneven carry. In the logic bench the temperature-drift (64.5 MHz), supply-drift (140.4 MHz) and two-coarse-code cases now cross 3 to 7 coarse codes with no search, loss of lock or monitor flag.

**Drift cases lost lock at 0.4 of the tracking gear's ramp.** The first run of the temperature-drift case ramped at 0.4 of the tracking integrator's largest rate (0.0115 MHz/us at 0.47 MHz a fine LSB) and lost lock once, 90 us after an inter hand-off, by the one-sided count (logic bench). Such a ramp keeps bb_up high on about 70% of the edges, close to the 75% that the one-sided count allows in a 256-cycle window. The drift cases now ramp at 0.3 of the largest rate, as the earlier drift ramp did, which is still far faster than the die's temperature or supply can move.

**A 30 mV supply step still starts a search.** At the largest pushing that the dco bench measures (-780 MHz/V at ss_cold), a 30 mV step moves the DCO 23.4 MHz, about 47 fine LSB and 0.59%, beyond the monitor's 0.49%. The phase slips 0.19 DCO cycles a reference cycle while the bang-bang counts stay balanced, so the 1024-cycle div8 count declares the loss, the logic searches and the monitor flags (logic bench, supply-step case, a listed miss). Relocking at the present codes in place of that search was tried, and its acquire timed out, because the acquisition gear's integrator ramps too slowly to catch 23 MHz before the phase wraps. The 10 mV steps (7.8 MHz) relock through hand-offs in the acquisition gear without a search or a flag. A faster frequency check that moves the codes by the measured count before the relock is the open fix, and it must act within about 850 cycles, while the slip stays under the monitor's 160 DCO cycles.

**A nominal coarse step far from the real one cost a relock.** With the bench's narrow table (coarse 14, inter 2.1 and fine 0.3 MHz steps) the coarse step is 6.7 inter steps against the nominal 5.25, so the measurement's plan placed the fine code about 10 LSB off. In one of 8 divider phases the loop then lost lock 512 cycles after entering track and relocked, and lock from reset took 54.2 us against 36.1 us before the measurement was added (logic bench, cold-start case). The 6 LSB margin of the plan covers the dco bench's steps (5.3 to 5.6 inter steps a coarse step), and a longer middle gear after the coarse step would cover the narrow table as well.

**The coarse step measurement ran the fine code out at ff and ff_hot.** The measurement at first lock moves the coarse code by one with a nominal step of 5.25 inter steps, but at the codes that hold 4.000 GHz a coarse step is 7.1 inter steps at ff and 8.4 at ff_hot, where the inter bank's seven steps span less than one coarse step. At ff the plan ran out of inter codes with the fine code at 22 and at ff_hot it left the fine code 17 LSB short, so the fine code saturated, acquire timed out twice at the same codes and the logic raised cal_fail. The model bench gave 120 us (no lock) at both corners, and its false-flag run could not hold lock (model bench at five corners on commit 59bfd01). The measurement is now made only where the plan reaches the fine middle within the inter bank, and inter hand-offs may act while it settles, each moving the measurement's reference with the integrator. The lock time from reset is then 35.7 us at ff and 53.0 us at ff_hot, where one divider phase hands off during the measurement (model bench on commit d6fc5fe).

**The lock plot's rerun no longer gives the lock_time row.** At tt the model bench gave 38.76 us, worst at divider phase 4, while the lock plot's rerun from the tables that the bench prints gave 35.18 us at that phase and 37.74 us at worst (`model` bench at tt on the coarse hand-off change). Whether the coarse step measurement fits, and so whether lock takes its third pass (3.6 us at that phase), turns on the integrator's value within the printed tables' rounding. Printing the tables at full precision in the model bench is the fix, and it is not done, so the plot script stops on this run's row.

**A count-based retune holds a 30 mV supply step without a search.** A div8 slip of 3 counts since the start of the tracking gear, the 1024-cycle frequency check or the one-sided count now freezes the filter, counts div8 over 256 cycles, moves the integrator by the count at 9/8 of the measured inter ratio a count and steps inter (and coarse, past the fine bank's ends) toward the fine middle, then relocks after a divider reset in the acquisition gear. The 30 mV steps (+-23.4 MHz) then relock with one lock drop each, without a search or a monitor flag (logic bench, supply-step case, run logic_retune4, model). A trace of the same loops (run trace) shows the retune starting 96 and 144 cycles after the step and track again after 1136 and 1248 cycles. A first version that took the retune's coarse step within the plan's 6 LSB margin, and kept the one-sided loss on the relock at the present codes, left the +10 mV step searching, because that relock's coarse hand-off hunted between inter 3 and 4 until its acquire timed out (run logic_retune2). Sending the one-sided loss through the retune fixed it, at a cost of 2.5 us on the narrow table's cold start (53.7 to 56.2 us, run logic_retune3).

**The retune missed setup at the slow corner.** The path from the measured inter ratio through the 9/8 scale and the level's add into retune_level missed setup by 0.32 ns at the slow Liberty corner with the 5% derate (flow bench, routed logic), while hold (+0.099 ns) and routing (0 violations) were met. The scaled ratio is now a register, since the ratio holds still once measured. The next run missed by 0.08 ns on the path from the ratio through the last code step's compares into the filter's load and the modulator's residue, so the level is now loaded one edge after the last step, with the filter still frozen. After global routing the following build still missed by about 0.8 ns with the flow's 0.1 ns repair margin, on the compares and adds of one code step into retune_level, so each step is now judged on the edge before it against bounds held in registers, and the steps take two edges each. The build after that still estimated -0.69 ns after global routing, on the path from the gear override through the filter's step select and the integrator's adders, so the filter now registers its selected steps, and a gear change acts one edge later in the logic and in model/filter.py.

**A bound read from the package let the planted fault pass.** The 0.43% offset case took its loss-of-lock bound from the logic's own frequency limit, so with the planted monitor-limit fault (a limit of 20 counts in place of 3) the bound grew with the bug and the case passed at 8.9 and 9.3 us. The fault was still caught, by the 30 mV supply-step case's monitor flag (logic bench on the patched logic). The bound is now stated in the bench, 349 cycles, twice the time in which a 0.43% error slips the div8 count by 3.

**Logic power.** The first flow estimate put the logic at 5.87 to 12.94 mW, as much as the analog blocks, because every flip-flop ran on every edge from a tree of sg13g2_buf_16 and the flow's activity came from one port. The flow bench now replays a locked run of the logic around the model on the routed netlist with its SDF, and OpenSTA reads the replay's VCD (all pins annotated). Each row below is one `flow` bench run on the change and those above it, typical Liberty corner, with the slow and fast figures beside it (estimates of the routed logic).

| change | typical, mW | slow / fast, mW | clock tree / flip-flops / gates at typical, mW | setup / hold slack, ns | run |
|---|---|---|---|---|---|
| tree of sg13g2_buf_2 and sg13g2_buf_4, no gating (661 flip-flops on every edge) | 8.03 | 6.50 / 9.84 | 1.96 / 5.14 / 0.92 | +0.369 / +0.088 | RTL of ff23a79 |
| clock gates on every register that loads less than once a cycle, the selected gear's steps only, the monitor's sum shared, lock and cal_fail registered | 2.50 | 2.01 / 3.08 | 0.73 / 0.89 / 0.88 | +0.108 / +0.106 | d0a50b3 |
| integrator and div8 count passed to the sequencer's adders only where read, monitor sum formed at sub-window ends, 3-bit Gray word, tree without the gates' insertion delay | 2.16 | 1.74 / 2.65 | 0.55 / 0.88 / 0.73 | -0.500 / +0.099 | dc38ef3 |

The last row missed setup by 0.50 ns from the gated state register into the modulator's code, because the gated groups' clocks arrived late without the insertion delay, so the delay buffers are back. With them (fde6cbd, clean-clone CI rehearsal) the logic gave 2.15 mW at typical (1.74 slow, 2.65 fast), but setup still missed by 0.51 ns into the clock gate of the monitor's judged sum, whose change compare followed the four-count adder, and by 0.006 ns into the sequencer's frequency judgement. Enabling both groups from the sub-window end met setup (+0.070 ns, hold +0.122 ns, flow bench on 465d373), but the replay of that netlist disagreed with the RTL from the first coarse search decision (coarse 8 against 24 at edge 393, 8923 of 9316 edges), while the logic bench and the Icarus tests on its RTL were unchanged. The change was reverted until the mismatch was explained ("The replay, not the netlist, disagreed" below), and flow_setup_slack (-0.510 ns) stood in signoff/pending beside logic_power. In tracking 54 flip-flops and the 20 clock gates still run on every edge (dc38ef3, from the replay's clock pin activity). The div8 domain is the largest single part: its three Gray bits, the two synchroniser flip-flops and its tree take about 0.41 mW at 500 MHz. The next steps are a Gray counter reset straight from rst_n without the div8 synchroniser, since any 3-bit word is a valid start, and fewer gates between the integrator and the modulator.

**The replay, not the netlist, disagreed.** The flow bench's locked run starts at exactly 4.000 GHz, so the div8 edges that close the first coarse window lie 450 to 459 ps after a reference edge, where the true count is 1023.08 and 1023 and 1024 are both right readings. The routed netlist of 465d373 took a div8 edge until about 0.73 ns after the reference pin at typical (0.905 ns of ref_clk latency to the Gray synchroniser against 0.179 ns of div8 latency to the Gray flip-flops), while the zero-delay RTL took it only before the edge, so the two split one window's count differently and went on apart. The replay now moves every div8 change by the netlist's own latency difference, which netlist.tcl takes from OpenSTA on the routed database at the typical corner, and prints the shift and the div8 rise closest to a reference rise. On that netlist the replay then matched the RTL at all 9316 edges, and without the shift it still mismatched at 8923 of them from edge 393 (flow bench reusing the flow of the RTL of 465d373 on 0d0000c with the plain reset synchroniser). The closest rise stays within a picosecond of a reference rise, since the search sweeps div8 across every phase and the locked loop holds the divider edge at the reference edge. After the shift a netlist still reads a rise that comes up to the Gray flip-flops' clock-to-Q (about 0.19 ns) before a reference rise one cycle later than the RTL, and on that netlist 879 of 37331 rises fell there, all before lock, with no output changed.

**Logic power by group.** The flow bench now splits the routed logic's power by instance group at each corner (flip-flops by their hierarchical names, each gate by the modules of the flip-flops that its fan-out reaches, each gate's branch of the tree apart), and takes each clock's period from the replay's own edges, so div8 runs at 500 MHz rather than the constraint's 571 MHz. On the logic of 465d373 this gave 2.07 mW at typical, with the modulator's adders and the div8 domain the largest parts. Each row below is one run of the flow bench on a development build with the change and those above it, estimates of the routed logic at the typical Liberty corner with the slow and fast figures beside it. The last row is the logic as committed in bbdb0d6 and 47f1f2e.

| change | typical, mW | slow / fast, mW | clock tree / flip-flops / gates at typical, mW | setup / hold slack, ns |
|---|---|---|---|---|
| enables of 465d373, plain reset synchroniser, the replay's clocks | 2.07 | 1.68 / 2.55 | 0.54 / 0.87 / 0.67 | -0.069 / +0.114 |
| six modulator residue bits, held input zero outside hold, slip loaded on a div8 step other than four, Gray word released from rst_n, one placement site of padding and Metal2 half free in global routing | 1.71 | 1.38 / 2.10 | 0.56 / 0.69 / 0.46 | -0.229 / +0.088 |
| integrator's gated bits enabled from the stepped value | 1.75 | 1.42 / 2.15 | 0.56 / 0.69 / 0.50 | -0.158 / +0.105 |
| one modulator adder after the select, retune bounds one edge after the ratio, no dummy loads | 1.71 | 1.38 / 2.11 | 0.60 / 0.69 / 0.43 | -0.069 / +0.099 |
| every-edge flip-flops behind an always-on gate in each block, tree without insertion delay | 1.53 | 1.24 / 1.89 | 0.44 / 0.68 / 0.41 | +0.202 / +0.098 |
| tree of sg13g2_buf_2 alone | 1.45 | 1.18 / 1.78 | 0.35 / 0.68 / 0.42 | +0.338 / +0.092 |
| loss-history count still while the history is empty | 1.35 | 1.10 / 1.66 | 0.31 / 0.59 / 0.45 | +0.195 / +0.099 |

The split of the last row at typical, in mW: sequencer 0.136, filter 0.222, modulator 0.258, frequency monitor 0.115, registers 0.005, div8 counter 0.243, reset synchroniser 0.016, thermometer 0.044, the 25 clock gates 0.075, the root tree 0.101, the every-edge branches 0.075 together, the div8 tree 0.045 and every other branch under 0.005. Against the plan's lines, the tree with its gates takes 0.31 of 0.4, the flip-flops 0.59 of 0.6 and the logic 0.45 of 0.5. In tracking 39 flip-flops on ref_clk and the three Gray bits on div8 run on every edge, with the 25 gates' clock pins. The three Gray flip-flops alone take about 0.11 mW and the div8 tree 0.045 mW, the largest part left.

The rows moved by up to 0.04 mW and 0.3 ns of setup between runs whose change should not have moved them, because each change moves the placement, the resizer's repairs and the routes. The modulator's six residue bits are the only change that moves the loop: the logic bench's lock times moved by up to 0.5 us (coarse 21, 41.6 to 42.1 us), the drift cases' phase by 1 ps, and at tt the model bench's bandwidth from 1.98 to 2.02 MHz and its jitter from 0.386 to 0.384 ps, with the lock time unchanged (model bench at tt on a1e336e and on the logic of bbdb0d6). Every other change gave the same figures in every logic bench case.

**Setup missed at the clock gates, one path at a time.** The gated groups' flip-flops sit behind a gate and two or three levels of their branch, so a path from them into another gate's enable has 0.6 to 0.8 ns less than a reference period, and each flow run's worst path fell on whichever change compare followed the sequencer's longest events. With the enables of 465d373 the worst was the calibration group's compare after the plan's short check, which added half the ratio to the fine middle on its way (-0.069 ns). The plan's and the retune's bounds then came from the ratio's register, loaded from the ratio's next value, and the worst path became the integrator's upper bits, whose compare followed the sequencer's load and the held value (-0.229 ns), and next the bounds' adders after the ratio's next value into that register (-0.158 ns). The bounds now follow the ratio one edge later in a register of their own, which the plan reads two edges after a new ratio, and the integrator's gated bits load on a hold or where the stepped value differs from them. With the every-edge flip-flops behind gates as well, every group sits at the same depth and the worst setup is +0.195 ns at the slow corner.

**Routing took three quarters of the flow.** At 40% utilisation the flow of the logic of 465d373 took 1899 s on two cores, of which detailed routing took 1560 s: its first pass left 4987 violations, 3671 of them Metal2 shorts and spacing, and each pass took about 7 minutes. The tracks are the LEF's own pitches and sit on the cells' pin grid, which the platform's 0.42 um Metal2 pitch misses, so they stay. Keeping half of Metal2 free in global routing, with 0.3 on Metal3 and 0.15 on Metal4 and Metal5, moved long wires up and took the flow to 1401 s, and a site of padding on each side of every cell gave the pins room and took it to 797 s on the next logic, with 77 s of global and 537 s of detailed routing. A utilisation of 55% took longer (1885 s) and left a few Metal2 violations through several passes. The clock tree was the same in these runs, so its share of the router's work was not measured apart. The flow bench as committed took 957 s on two threads with a few other runs on the machine and 1205 s in the clean-clone CI run of 9a88e25 beside eight others. On four threads the same flow took 783 s, with the same slack, but 2311 s of CPU against 1600 s, so the bench keeps two.

**Gated registers read as unknown in Icarus.** With the low bits of a counter clocked every edge in a process and its high bits from a gated register's port, Icarus left the whole variable unknown, so the behavioural loop bench never locked while the Verilated logic bench passed. Each split register is now two variables joined by an assignment.

**An early loss window after the gear shift.** Taking the tracking gear's loss windows from the monitor's free-running sub-windows judged a window that began as soon as one cycle after the shift. Two of 20 seeds of the gear-shift case then lost lock while the tracking gear still settled, and with the first window skipped as well, the locked-run case's one-sided window came 150 cycles later than before and fell after the bench's 5 us lock confirmation. The loss windows stay on the gear's own count, whose low two bits run every edge and the rest behind a gate.

## Loop model

**Impulse-sensitivity run ended short of its last window.** The deck printed its stop time to five digits, so at some frequencies ngspice stopped a fraction of a femtosecond before the end of the window that checks the tank after the kicks. The model bench then stopped at tt under the fixed-MIM fault (centre 3.735 GHz) in the clean-clone CI run, and the fault was not counted as caught. The deck now runs one period past that window.

**Divider release one cycle late in the model.** The model's divider first rose 33 DCO cycles after div_rst fell, while the cell rises on the 31st clk4g rise. The first counted edge now steps the held count, and a test checks the rise number for two release counts.

**Drift ramp ran out of intermediate codes.** A count equal to 4W reads as fast, so a table centred exactly on 4.000 GHz settles at coarse 15 and inter 6, and a downward drift allowed only one hand-off before the logic searched again. The logic bench's ramp now drifts toward the side with room for two steps.

**Lock asserted while cycles slip.** Far out of range, bb_up becomes a square wave of cycle slips and balances the lock windows. The model's lock time now also requires the DCO to keep 32 cycles a reference cycle, within 2, over the confirmation window, and reports its time limit otherwise.

**Model decisions flipped near the threshold.** In the ten-cycle comparison, detector noise in the model and a sub-picosecond offset from the loop's own threshold flipped single decisions, and the gap grew by about 2 ps a cycle (53% and 34% of the step). The model's detector in that comparison is noiseless, because transistors are silent in a transient, and it takes the threshold that the model bench measures at the same corner. The step is sized so that no cycle is decided near that threshold.

**A script hid the model package.** Python puts a script's own folder first on the path, so a bench script named model.py hid the model package, and every bench had to put the project root ahead of its own folder. The model bench's script is now benches/model_bench.py (the sign-off bench keeps the name `model`), so no bench shadows the package.

**Linear coarse tables hid the carries.** A coarse table interpolated between a few measured codes hid the binary bank's steps at its carries. The model's table is now built from each bit's capacitance (as 1/f^2), which changed the ff lock time from 65 us to no lock in 4 of 8 phases and exposed row V7 of the design review.

**A kick on a zero crossing skewed the ISF.** A charge kick that lands on a zero crossing moves that crossing only partly, which skewed the period and every later kick. The extraction keeps a tenth of a period clear of each kick and fits one local period and a step across each kick.

**The modulator stops dithering at a whole code.** At a whole fine code the first-order modulator holds still, so the detector's gain falls and the total jitter at the detector rises from 0.32 to 0.51 ps at tt. The model bench therefore measures the loop's jitter transfer at each of the eight fine eighths and takes the mean of the eight transfers, since the fine code settles anywhere between two codes. With the supply noise in the loop the whole code is no longer the worst eighth: at tt it gave the widest loop, 1.49 MHz against 1.17 to 1.32 MHz at the other eighths (model bench at tt, run tt_1).

**Behavioural edges at long time steps.** In the settling run, B-source divider edges at a 50 ps maximum step landed 1 to 13 ps off, because the default charge tolerance is larger than a femtofarad node's charge, so truncation error never cut the step. The stand-in uses d_osc and d_tff with a dac_bridge, whose events fix the edge times.

**Vanishing time step with digital stand-ins.** A deterministic "timestep too small" stopped the settling run at 2.534 us with a 100 ps maximum step, and minbreak did not help. The run repeats once at 90 ps and says so in its log. The cause is not known.

**Fresh against aged fine steps.** A cell switched off waits for its 100 kohm bias resistor. An early fine bench read -50 kHz of history, half of it from a start-up window 3 ns after the kick. The sweep now runs downwards, and the fresh and aged steps share one reference window late in the run.

**A fault run lost its lock-time row to the monitor run.** With the planted fault fixed_mim_digit, the model at ff and ff_hot could not lock, and the monitor's false-flag run that follows the lock runs ended the model bench with an error because it could not count flags without lock. The bench's earlier figures were then void, so lock_time gave no value at those corners in place of a failing 120 us, and the sign-off did not count the fault as caught (clean-clone CI run of 7c756f0). The monitor runs now print failing monitor figures where their run can't give them, and the bench goes on, so lock_time keeps its own figure.

**The supply as a noise source.** The model bench measures the supply-to-frequency transfer at the whole codes nearest 4.000 GHz, with every block on the pin sharing one source. One run steps the pin by +30 mV and -30 mV and takes each window's frequency after 4 ns, with its amplitude settled and its frequency steady within 5% of the step. A second run puts 10 mV tones at 7.8125, 31.25 and 62.5 MHz on the pin and fits the frequency of every cycle. On the first core (48u/72u pair) at tt the pushing was -930.75 MHz/V up and -916.27 MHz/V down, and the tones gave 921.3, 920.5 and 920.1 MHz/V at 180 degrees, so the transfer is flat across the loop's band (model bench at tt, extracted core). The model carries 100 uV rms of white supply noise over 10 kHz to 62.5 MHz through this transfer as DCO phase noise, high-passed by the loop and counted in the slicer error.

**The supply narrows the bang-bang loop.** On the first core, 100 uV at -930 MHz/V is about ten times the core's own frequency noise, so the slicer error grew from 0.376 to 0.848 ps, Kbb halved, and the tracking bandwidth fell from 2.04 to 1.00 MHz. The narrower loop passes more of the supply, 0.739 ps where the loop at its quiet-supply gain would pass 0.506 ps, against 0.5 ps at most (model bench at tt, an estimate from simulated sensitivities). The logic's time-domain loop with the same supply walk gave a slicer error of 0.95 ps and a bandwidth of 0.91 MHz at tt, which agrees. On that loop the row holds at a pushing of about 700 MHz/V or less, and a higher tracking gain can't hold it inside the bandwidth row (1.5 times Kp left 0.55 ps and a 3.3 MHz quiet-supply bandwidth), so the core was resized for less pushing ("Start-up and supply pushing" below).

**Supply transfer at the centre code read low at ss_cold.** The first supply runs used the centre code (16, 1, 16), which sits at 4.17 GHz at ss_cold and gave -882 MHz/V. At the codes where the loop holds 4.000 GHz, (5, 0, 12), the pushing was -921 MHz/V, so the supply runs now use the whole codes nearest 4.000 GHz at each corner.

**A lowest tone of 3.9 MHz cost too much.** Tones at 3.9, 15.6 and 62.5 MHz need a 256 ns window, which took 211 s of CPU. The tones now sit at 7.8, 31.25 and 62.5 MHz in a 128 ns window (117 to 121 s), and the settled steps cover the band below the lowest tone.

**Bank tables at the centre code.** The model bench measured the intermediate and fine tables at the centre code (16, 1, 16), which runs at 4.108 GHz at ss and 3.815 GHz at ff on the resized core, so the model's fine step at ff read about 15% under its value at 4.000 GHz and its jitter and bandwidth read low (design review, row W6). Only the ten-cycle run scaled them. Both block measurements now scale the two tables once by the cube law, (4.000 GHz / centre)^3, in `Dco.at_frequency` (model/dco.py), and every model row takes the scaled tables. The log prints the centre-code steps beside them.

**The ten-cycle model copied the transistors.** Inside the transistors' early/late bracket the model repeated their call of the same cycle, and it ran at the frequency offset of the same transistor run (design review, row W4). It now takes only the model bench's bank tables, detector threshold and divider pull at the corner, starts in lock with its tables moved to run the presets at 4.000 GHz, and the step is 40 ps, so every cycle lies more than 22 ps from the threshold. The `cycles` bench then gave 8.22%, 13.09% and 14.44% of the step at tt, ss and ff (one run a corner, extracted core, other blocks schematic), with 18.6, 19.1 and 9.2 ps of correction and no count error. Most of the gap is the transistors' preset offset (-0.18, -0.23 and +0.29 MHz), which the model is not given and which moves their edge 0.3 to 0.6 ps a cycle from the model's.

**The linearised detector gain read the bandwidth high.** The budget took the bang-bang gain of a Gaussian error, sqrt(2/pi) / sigma, but the error at the detector is mostly the modulator's uniform residue and the supply's walk. On the time-domain loop with the supply noise in it, the gain fitted to the measured jitter transfer came to 0.85 to 0.94 of the linearised gain at every corner, so the measured bandwidth was lower too. The bandwidth row now takes the -3 dB point of the measured transfer, and the jitter budget takes the fitted gain, with the linearised figures printed beside them. The narrower loop passes more of the supply, so supply_jitter at ss_cold moved further from its 0.5 ps (model bench, runs tt_1, ss_1, ff_1, ss_cold_1 and ff_hot_1, the model fitted to schematic block runs with the extracted core, jitter an estimate from simulated sensitivities and device noise).

| corner | Kbb fitted, linearised (1/ps) | bandwidth measured, fitted, linearised (MHz) | supply_jitter at the fitted, linearised gain (ps) | jitter (ps) |
|---|---|---|---|---|
| tt | 1.381, 1.470 | 1.221, 1.263, 1.333 | 0.427, 0.415 | 0.553 |
| ss | 1.246, 1.420 | 1.112, 1.069, 1.190 | 0.472, 0.444 | 0.588 |
| ff | 1.338, 1.521 | 1.250, 1.226, 1.368 | 0.424, 0.399 | 0.547 |
| ss_cold | 1.034, 1.170 | 0.912, 0.979, 1.079 | 0.624, 0.589 | 0.716 |
| ff_hot | 1.490, 1.750 | 1.327, 1.287, 1.481 | 0.321, 0.298 | 0.477 |

**The tracking Kp is back at 3/64.** The tracking gear had reset to a Kp of 1/32 LSB since design review row V7, when the linearised bandwidth read about 2.9 MHz, although the architecture and row R10 give 3/64. With the bandwidth now measured on the time-domain loop, which reads 10 to 18% under the linearised figure, and the supply noise in the loop, 1/32 left supply_jitter at 0.624 ps at ss_cold. A loop rebuilt from the ss_cold and ff_hot logs with 3/64 written through the tracking Kp register gave 1.425 and 1.865 MHz and 0.469 ps at ss_cold, so the reset value is 3/64 again (`GAIN_TRACKING`, tracking register reset 0x65). The model bench on commit d6fc5fe then gave 1.95, 1.69, 2.02, 1.43 and 1.96 MHz and a supply_jitter of 0.335, 0.359, 0.331, 0.481 and 0.249 ps at tt, ss, ff, ss_cold and ff_hot (model, estimates from simulated sensitivities and device noise), every row met. On a quiet supply the linearised loop at 3/64 reaches 2.94 to 3.12 MHz across the five corners, inside the 3.2 MHz limit with little margin, and the time-domain loop would read lower. The 10 mV supply step in the logic bench then searched once after a lock drop, which the retune below settles ("Logic").

**The loop's own noise buried the tones.** On a loop with linear tables and the supply noise, fourteen tones of 0.05 ps each on the reference read |H| from single runs of 65536 cycles with a scatter of several dB between fine eighths, and up to 15 dB at one tone, because the supply's walk puts most of the output noise near the tones. Each eighth now runs twice on the same seeds with the tones' sign flipped, and H is taken from the difference of the two runs, which cancels the noise that both runs share. Eight tones then read within about 1 dB between eighths from runs of 32768 cycles. The sixteen runs take about 18 s of CPU a corner, against 4 s for the eight tracking runs that they replace. The tones are kept small because they narrow the loop they measure: on a loop with linear tables, twice the amplitude lowered the fitted gain by 6% and half of it raised the gain by 2%.

**The PMOS pair, not the coil, sets the white phase noise.** The model bench takes .noise by device at the 16 bias points of the cycle and weights each group of devices by the ISF. At tt the white part reads -113.75 dBc/Hz at 1 MHz, 11.0 dB above the coil's loss alone (-124.72, Leeson's figure at F = 1 for this tank), and the PMOS pair gives 66% of it, the tail resistors 13%, the NMOS pair 11% and the coil 8%, while the varactors, bank drivers, bank switches, buffer and bank bias resistors give 2% together (at ss 62, 13, 12 and 10% of -112.65 dBc/Hz, 10.0 dB above its coil). The PMOS sources sit on vdd with no degeneration, so the conducting device enters triode over most of the swing and puts 4 to 17 times the coil's noise current into the tank, whereas the 43 ohm tail cuts the NMOS pair's noise by 5 to 8 times once a zero crossing is past. The DCO buffer and the bank drivers (with the logic's 500 ohm code outputs) are groups of their own, 0.1% and 0.7% at tt (model bench at tt and ss on commit 9c243fe, extracted core, an estimate).

**PMOS flicker sets a corner near 1 MHz.** A second .noise at the same bias points gives each device's 1/f noise at the offset, which the mean of the ISF times the device's current upconverts. The ISF from the kicks is not in quadrature with the tank voltage (its component in phase with the voltage is 24% of its first harmonic at tt and ss, and the same in a plain deck at tt with half the kick charge), so the PMOS pair's flicker, which flows only while each device conducts, reaches -113.4 dBc/Hz at 1 MHz at tt and -115.0 at ss, for a 1/f^3 corner of 1.10 and 0.60 MHz. The phase_noise row is now the total, -110.53 dBc/Hz at tt and -110.62 at ss against -110 at most at ss, and the loop's walk still takes the white part alone. The tail's sign follows the conducting side of the pair, and noise that reaches the varactors through the tank's common mode is outside the differential ISF, so it is not counted (the same runs).

## Bring-up of the loop

The loop was first closed on behavioural stand-ins for every analog block, with the logic through d_cosim. The stand-ins were then swapped for transistor cells in this order: the reference buffer, the detector, the DCO buffer with the divider, the bias with the driver, and last the oscillator itself (coil, core, banks and bank driver), which gives the transistor loop that the loop bench runs.

**Stand-in variants ran the transistor top.** The development netlist held `cells/fuslo.sp` as well as the leaf cells, and ngspice took the first definition of `fuslo`, so four variant runs simulated the whole transistor loop. Variant runs now get a netlist of leaf cells only, as the sign-off netlist is.

**Real divider miscounted behind the stand-in oscillator.** The stand-in tank swung 0.4 V a side, and behind the transistor DCO buffer the divider lost counts (divided output periods of 7.7 to 10.5 ns). The margin of the buffer and divider at low swing is now shown by the divider bench, clocked through dco_buffer at 0.35 V a side at every corner.

## Sign-off time

The sign-off took 105 of CI's 120 minutes on the drawn core, and the whole transistor loop alone took 63 minutes of one core. Every deck was profiled with ngspice's own statistics (`rusage all`, which the benches now print after each run as accepted and rejected time points and Newton iterations).

| deck, at tt | simulated | points at the step cap | accepted | rejected | iterations a point | CPU, s |
|---|---|---|---|---|---|---|
| loop open-loop run, first 30 ns, trtol 1 | 30 ns | 6000 | 16049 | 2661 | 3.6 | 114 |
| the same with trtol 7 | 30 ns | 6000 | 6354 | 256 | 3.9 | 72 |
| loop closed run, trtol 1 (KLU) | 593 ns | 118600 | 327394 | 55172 | 3.6 | 1598 |
| loop closed run, trtol 7 | 593 ns | 118600 | 126347 | 6877 | 3.9 | 1135 |
| ten-cycle run at ff, trtol 1 | 173 ns | 34600 | 106978 | 22157 | 3.8 | 612 |
| ten-cycle run at ff, trtol 7 | 173 ns | 34600 | 37787 | 1663 | 4.0 | 224 |
| model tables (2.5 ps) | 93 ns | 37000 | 37122 | 3 | 3.1 | 173 |
| model impulse sensitivity (1.25 ps) | 63 ns | 50010 | 50330 | 4 | 3.0 | 225 |
| model detector sweep (5 ps) | 144 ns | 28800 | 35767 | 0 | 3.2 | 90 |
| fine sweep (2.5 ps) | 114 ns | 45440 | 45666 | 1 | 3.1 | 240 |
| dco run 1 (2.5 ps) | 108 ns | 43200 | 43467 | 3 | 3.1 | 273 |
| settling run (100 ps) | 6.8 us | 68200 | 180822 | 39055 | 2.9 | 467 to 523 |

What the profile shows:

- Device evaluation is the cost. In the loop deck (268 MOS devices, 1839 equations) loading the matrix took 79% of the time, factoring 11%, solving 3% and the truncation check 2%. About three Newton iterations a point is the floor here: reltol, vntol and abstol loosened by up to ten times removed 1 to 11% of them.
- Every deck without logic sits at its step cap. The detector decks run 24% over it, from the breakpoints of the divider clock's PWL corners.
- Every deck with the logic ran far under its cap. Any XSPICE device makes ngspice lower trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices" in each log), so the loop decks averaged 1.9 ps against their 5 ps cap and rejected 14% of their points. The bridges, the d_cosim events, the reference edges and the divider and detector edges add only about 6% over the cap once trtol is 7, because with trtol 7 the loop deck took 6354 points where the cap gives 6000.
- The oscillator decks spent 18% of their time factoring with the default solver.
- The CPU of the same deck moved by up to 1.7 times with the machine's load: the loop's closed run took 2648 s while eight other runs shared the cores and 1598 s (with KLU) at about half that load. Time points and iterations do not move, so the changes below were judged by them and by side-by-side runs.

**The logic made every loop deck take its smallest steps.** As above, ngspice sets trtol to 1 wherever an XSPICE device sits. The loop, ten-cycle and settling decks now `set xtrtol=7` before `tran`. This took the loop's closed run from 1171443 to 497491 iterations and the settling run from 646945 to 418937. The same tolerance also moves the simulated tank: at trtol 7 the step sits at the 5 ps cap, and trap's warping lowers an LC tank's frequency by about (pi f h)^2 / 3. The open-loop run read 4.015479 GHz at codes (16, 1, 16) against 4.017691 GHz, 2.2 MHz lower, and every step within 0.5%. The loop bench picks its presets from its own open-loop run, so it chose fine 18.25 in place of 14.625, and the closed run started 0.45 ps from the earlier start (-4.25 against -4.70 ps). Through acquisition the two runs stayed 0.1 to 1.9 ps apart, the limit cycles then differed by up to 5.1 ps cycle by cycle, and phase_error_pp_ps came to 5.161 against 6.005 ps (power 11.307 against 11.312 mW). The loop bench therefore misses the 0.2 ps a cycle comparison that this change was to meet. A control run of the earlier closed deck with KLU, the same presets and trtol 1 stayed within 0.10 ps of it at every one of its 62 cycles (6.070 ps), so the deck itself is repeatable, and the move comes from the tank's 2.2 MHz. The settling bench kept its fit and presets but missed the same comparison from cycle 3 on (largest gap 5.6 ps), and phase_error_pp_ps went from 0.998 to 1.114 ps at tt and from 1.011 to 0.801 ps at ss. Its stand-in oscillator is behavioural, so the move there is in the transistor reference buffer: against a run at reltol 1e-4 and a 20 ps step, its ref_clk edges were 0.38 ps rms off at trtol 7 against 0.09 ps at trtol 1, and a decision near the threshold flips on less. The bench's own retry at a 90 ps step and trtol 1 also misses the comparison (largest gap 5.3 ps).

**The model missed the ten-cycle run at ff at trtol 7.** With the ten-cycle decks at trtol 7, the model agreement at ff rose from 18.84% to 23.5%, and to 44.2% once the first codes aimed at the warped frequency. The presets had landed at fine 22 and 23, where the model's fine table is interpolated between codes 16 and 24 and the ff bank has its largest DNL (0.2 LSB), so the model ran about 0.1 ps a cycle ahead. At trtol 1 and 3 the presets landed at fine 19 and 20 and the same corner gave 9.7% and 8.5%. The ten-cycle bench now keeps its fine presets within 4 codes of mid-code, a measured point of the table, and aims its first codes at the frequency that trap gives at the 5 ps cap. At trtol 7 it then gave no count error, 5.09, 19.88 and 4.76 ps of correction and 5.85, 3.04 and 8.89% of the step at tt, ss and ff (`cycles` bench, one corner each), against 4.87, 19.55 and 2.82 ps and 11.66, 2.69 and 18.84% before.

**The ten-cycle bench measured blocks it never used.** It ran the whole model bench first, impulse sensitivity, tank noise and the model's tracking and lock runs included, although its rows take only the bank tables and the detector threshold. It now measures those two.

**Factoring the oscillator decks.** KLU factors the 1400 equations of the model's tables and kick decks, the fine bench and the dco bench in about a third of the time. Every table window moved by less than 6 kHz, and the DNL by 0.0015 LSB, except one window of a mismatch sample (code 24, 23 kHz), whose crossings moved by 7 to 8 fs with the new time grid. The .noise decks keep the default solver, since KLU breaks .noise.

**Decks ran past their last window.** The impulse-sensitivity deck ran a whole period past its last window and the detector decks a whole reference period past their last edge. They now stop one step and three quarters of a period later, which changes no figure.

**The dco bench held every node.** It saved every node of both its runs, about 970 MB. It now saves the five vectors that its measures read (45 MB).

**The quick start printed nothing for 110 minutes.** `signoff sim` prints its summary only when a bench ends. The benches now print the simulated time against the stop time every three minutes from ngspice's own progress, and `make model`, `make loop` and `make bench-NAME` follow the bench's log while it runs.

The figures of the clean-clone CI run of commit 1160915 against those of commit 6134422, at tt / ss / ff:

| figure | before | now | moved by |
|---|---|---|---|
| range_low, range_high (GHz) | 3.756 / 3.888 / 3.544, 4.338 / 4.466 / 4.113 | the same | under 0.1 MHz |
| coarse_overlap (MHz), fine_span (steps) | 19.0 / 21.5 / 11.6, 4.57 / 3.94 / 4.93 | 19.0 / 21.5 / 11.6, 4.57 / 3.94 / 4.94 | under rounding |
| fine_step (MHz) | 0.558 / 0.525 / 0.521 | the same | 0.02 kHz at tt |
| fine_monotonic (MHz) | 0.480 / 0.484 / 0.413 | 0.480 / 0.484 / 0.412 | 1 kHz at ff |
| fine_dnl (LSB) | 0.152 / 0.079 / 0.207 | 0.151 / 0.079 / 0.209 | 0.002 LSB |
| fine_dnl_mismatch, worst of 10 samples (LSB) | 0.167 | 0.182 | 0.015 LSB, from single windows that moved with KLU's time grid |
| fine_dnl_drawn (LSB) | 0.119 / 0.049 / 0.165 | the same | none |
| duty_cycle, output_swing | 49.05 to 50.40%, 403 / 346 / 402 mVppd | the same | none |
| lock_time (us), bandwidth (MHz) | 34.6 / 34.6 / 35.1, 2.04 / 2.01 / 1.96 | the same | none |
| jitter at tt (ps), phase_noise at ss (dBc/Hz) | 0.374, -111.6 | the same | none |
| lock_typical (ps), power (mW) | 6.005, 11.312 | 5.161, 11.307 | -0.84 ps from the presets that trtol 7 chose |
| lock_corners (ps) | 0.998 / 1.011 / 0.993 | 1.083 / 0.801 / 0.922 | up to 0.21 ps |
| cycles_correction (ps) | 4.87 / 19.55 / 2.82 | 5.09 / 19.88 / 4.76 | new presets and trtol 7 |
| model_agreement (% of step) | 11.66 / 2.69 / 18.84 | 5.85 / 3.04 / 8.89 | new presets and trtol 7 |

**Five corners and five faults.** With ss_cold and ff_hot in the limits, the clean-clone CI run of eb07a08 took 78 minutes (4675 s) on 8 cores, against 43 before: the IP's rows 1780 s, the drawn core's 118 s beside them, and the planted faults 2808 s. The faults run after the rows; coil_inductance alone runs the model bench at five corners (about 11 minutes each) and took until 46 minutes into the faults, while the other four ended within 20 minutes. The loop bench (1121 s), the flow (847 s) and the ten-cycle runs (668 to 734 s) start first and end inside the model and dco runs. Each bench's time-out was not changed and stays above twice its measured CPU.

**The coil fault outgrew the CI run.** With the supply tones at 2.5 ps the model bench takes about 12.5 minutes a corner, and coil_inductance, caught by lock_time, ran it at five corners one after another: 63 minutes of the faults, which began 46 minutes into the sign-off, so the whole run passed 110 minutes (clean-clone CI rehearsal of a5349b5). The same slip moves the range 8% down, so the fine bench can't find 4.000 GHz: with the fault it picked coarse 31 and inter 7 and reached 3.8917 GHz at tt and 3.9938 GHz at ss at fine code 31 (fine bench on a patched copy of 55ffdf2 with the 10 ns search windows). The fault now fails fine_step, whose runs take about 3.6 minutes a corner.

**The sign-off packed its runs well and still took 79 minutes.** In the clean-clone CI run of 14a0110 the build and tests took 163 s, the IP's rows 3298 s and the planted faults 1277 s after them (4738 s in all, 482 minutes of CPU). The rows start in the locked order, eight at a time, and the runs' time on a core added up to about 25600 s, 97% of what eight cores give in 3298 s, so only less work shortens the rows. The faults run side by side with one core each, and a fault's sub-run holds two of its corners on that core at once, so coil_inductance and tank_line_width, which rerun the fine bench at five corners, took five times the fine bench's CPU each (1250 s) while the four others ended within six minutes. The fine bench's search of the coarse and intermediate bits took half its CPU at the sweep's 2.5 ps step and only picks the codes, so it now runs at 5 ps, 50 steps a cycle, and each window is taken to the 2.5 ps step by trap's shift of an LC tank before the fit. At every corner it picked the same codes as before and gave the same step, monotonicity and DNL figures, for 201 s of CPU at tt against 254 s (fine bench at five corners and ten samples on 0fd1dec against the CI run of 14a0110). The windows at 5 ps read 3.2 MHz under those at 2.5 ps where an ideal tank's shift gives 3.9 MHz, so the fit reads about 1 MHz high and the pick error grew from 0.02 to 0.67 MHz to 0.00 to 1.44 MHz, well inside the fine bank's 13 MHz. Five of the ten mismatch samples picked a neighbouring intermediate code, and their DNL moved by up to 0.10 LSB either way (worst of ten 0.236 against 0.223 LSB). The tests now run beside the sign-off. The DCO tables of the model and ten-cycle benches (about 420 s a run, of which the 30 ns waits after six coarse changes take two thirds) are the next part to shorten.

The clean-clone CI run of 9a88e25 then took 4383 s (73 minutes, 455 minutes of CPU): the build 29 s, the tests 166 s beside the sign-off, the rows 3166 s and the faults 1186 s. Each run holds one core, so its time is close to its CPU; the flow runs two threads of OpenROAD. Each bench's time-out stays at least twice its longest run.

| bench | runs | time a run, s | time in all, s | CPU at tt, s | time-out, minutes |
|---|---|---|---|---|---|
| model | 5 | 859 to 922 | 4458 | 840 (decks) | 40 |
| driver | 55 | 72 to 91 | 4409 | | 20 |
| cycles | 3 | 1173 to 1280 | 3652 | 1034 (decks) | 40 |
| dco | 5 | 657 to 723 | 3450 | 663 (analysis) | 30 |
| fine | 15 | 196 to 247 | 3406 | 214 | 20 |
| settle | 3 | 674 to 707 | 2070 | 593 (decks) | 30 |
| loop | 1 | 1349 | 1349 | 1215 (decks) | 60 |
| flow | 1 | 1207 | 1207 | 1754 (two threads) | 60 |
| logic | 1 | 184 | 184 | 184 | 30 |
| startup | 5 | 3 to 13 | 27 | 3 (analysis) | 5 |

## Crossings

Each analog block's shortest bench was run once, outside CI, at the four crossings of the ranges:

| corner | process | vdd (V) | temp (C) | res, cap | hbt | stands for |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | wcs | wcs | slow process cold (the locked corner) |
| ff_hot_low_supply | ff | 1.14 | 125 | bcs | bcs | fast process hot at the lowest supply |
| ss_fast_passives | ss | 1.14 | 125 | bcs | wcs | fast passives on slow transistors |
| ff_slow_passives | ff | 1.26 | -40 | wcs | bcs | slow passives on fast transistors |

The configuration `benches/crossings.toml` includes the IP's sign-off configuration, so its cells, its extracted core, its benches and every row of the specification are the sign-off's own, and it adds the three corners that the locked limits do not hold. It lies outside `signoff/` so that CI does not run it. `make crossings` runs it through `signoff sim`, one corner a process on one core and two at a time, under `build/crossings/`, and prints each corner's figures, its rows and its table. It exits non-zero when any corner does.

### Benches

| block | bench | why this one |
|---|---|---|
| coil, dco_core, coarse_bank, bank_driver, dco_buffer | dco (about 4 minutes a corner) | It is the only short bench that steps bank_driver and all three banks over the whole code range, and it holds the range rows. The driver bench holds the oscillator at one code with static levels in place of bank_driver, and the fine bench covers the fine codes at one coarse code. |
| coil, dco_core, coarse_bank, bank_driver, dco_buffer, bias | startup (seconds a corner) | Its .op and .ac at code (0, 0, 0) give the start-up gain and the tank impedance at resonance. |
| bias, driver | driver (about 20 s a run) | No other bench short of the whole loop holds these blocks. It is run at the nominal point and at the 10 mismatch samples that the duty-cycle row asks for. |
| divider | divider | The divider behind dco_buffer at 3, 4 and 5 GHz and released at eight clock phases. |
| refbuf | refbuf | The reference buffer into the detector's clock input. |
| bbpd | bbpd | The detector's threshold search and sign check. |

The loop, cycles, settle and model benches are not run at the crossings.

### Rows of the specification

The dco and driver figures are from the extracted core (the deck's netlist holds Magic's extraction of dco_core) with every other block schematic. `signoff sim` words every row "on the schematic", since it is not a sign-off.

| row | limit | ss_cold | ff_hot_low_supply | ss_fast_passives | ff_slow_passives | bench |
|---|---|---|---|---|---|---|
| range_low (GHz) | 3.92 at most | not measured | 3.668 met | 3.954 missed | 3.497 met | dco |
| range_high (GHz) | 4.08 at least | not measured | 4.294 met | 4.557 met | 4.044 missed | dco |
| coarse_overlap (MHz) | 0 at least | not measured | 11.99 met | 16.32 met | 17.11 met | dco |
| fine_span (intermediate steps) | 1 at least | not measured | 4.62 met | 4.28 met | 4.63 met | dco |
| startup_gain, startup_gain_crossings | 2.5 and 2.0 at least | not measured | not measured | not measured | not measured | dco |
| supply_pushing (MHz/V, stretch) | 200 at most | not measured | not measured | not measured | not measured | dco |
| duty_cycle (%, 10 samples) | 48 to 52 | 48.62 to 50.60 met | 49.64 to 50.19 met | 48.95 to 50.54 met | 49.65 to 50.22 met | driver |
| duty at the nominal point (%) | no row | 50.00 | 50.00 | 50.00 | 50.00 | driver |
| output_swing (mVppd) | 300 at least | 209.1 missed | 510.9 met | 331.8 met | 347.1 met | driver |

The start-up and pushing rows are not measured at any corner, because the dco bench does not print a loop gain or step the supply yet, as the pending list says. Every corner's `signoff sim` therefore exits with an error.

### Block figures

These figures have no row. The DCO figures are from the extracted core, and the divider, refbuf and bbpd figures are from the schematics alone.

| block | figure | ss_cold | ff_hot_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|
| DCO | real part of the tank impedance at resonance at (0, 0, 0), ohm | not measured | -102.1 | -252.1 | -85.3 |
| DCO | centre code (16, 1, 16), GHz | not measured | 3.948 | 4.226 | 3.743 |
| DCO | coarse code that holds 4.000 GHz | not measured | 19 | 3 | 30 |
| DCO | coarse and intermediate step (mean), fine range, MHz | not measured | 19.43, 2.98, 15.23 | 18.55, 2.96, 14.08 | 16.84, 3.83, 19.17 |
| DCO | core power at the centre code, mW | not measured | 3.12 | 2.02 | 4.17 |
| DCO | divide ratio at both range ends | not measured | 32, 32 | 32, 32 | 32, 32 |
| driver | bias current (bias_ma), mA | 0.101 | 0.240 | 0.222 | 0.121 |
| divider | ratio at 3, 4 and 5 GHz | 32, 32, run void (see below) | 32, 32, 32 | 32, 32, 32 | 32, 32, 32 |
| divider | clk4g rises from the release to the first div rise, eight phases | 31 (32 at phase 2), run void | 31 | 31 (32 at phase 2) | 31 |
| divider | div rises while reset | 0, run void | 0 | 0 | 0 |
| refbuf | ref_clk rise and fall (10 to 90%), ps | 39.4, 32.1 | 32.0, 27.8 | 43.4, 36.0 | 25.9, 21.4 |
| refbuf | duty cycle, % | 49.94 | 49.95 | 49.97 | 49.96 |
| bbpd | threshold with 30 ps input edges, ps | 40.47 | 22.59 | 36.00 | 17.83 |
| bbpd | aperture, ps, and wrong signs beyond it | 2.24, 0 | 0.15, 0 | 0.15, 0 | 0.15, 0 |
| bbpd | hysteresis (after late less after early), ps | -4.19 | 0 | 0.001 | 0 |

### Failures

**dco at ss_cold.** The operating point fails as in the sign-off. Dynamic gmin stepping, true gmin stepping and source stepping fail, and the transient operating point reports "singular matrix: check node n.xcore.x18.nr1#i1" six times, then "Transient op failed, timestep too small" and "Timestep too small; trouble with node tank_p". X18 of the extracted core is the rhigh resistor (10 by 0.5 um) between inter_n2 and inter_b2, the bias resistor of intermediate cell 2. Every later analysis of the deck then fails for want of the supply vector, so the deck's own prints (such as f_lowest_ghz = 99) are meaningless. signoff voids the run and gives no range, overlap or span.

**output_swing at ss_cold.** 209.1 mVppd at the nominal point and 195.0 to 227.7 mVppd over the samples, against 300. The driver's bias current is 0.101 mA against 0.222 to 0.240 mA at the hot crossings, as in the sign-off, where the rppd-referenced bias current falls with temperature. At ff_slow_passives, which is cold with the resistors at wcs, it is 0.121 mA, and the swing holds at 347 mVppd (330 mVppd in the worst sample).

**range_low at ss_fast_passives.** 3.954 GHz against 3.92. The run itself is sound (the swing at the lowest code is 2.33 V, every window settled and the divide ratio is 32). The range is 3.954 to 4.557 GHz, 66 MHz above the ss corner at its low end (3.888 GHz) and 91 MHz at its top (4.466 GHz), and the only difference from ss is res and cap at bcs. 4.000 GHz still lies inside the range, at coarse code 3.

**range_high at ff_slow_passives.** 4.044 GHz against 4.08. The run is sound as well (2.81 V swing at the highest code, ratio 32). The range is 3.497 to 4.044 GHz, 69 MHz below the ff corner's top (4.113 GHz), with res and cap at wcs the only difference from ff. 4.000 GHz lies inside the range, at coarse code 30 of 31.

**divider at ss_cold, 5 GHz.** signoff voids the divider run because "the measure t_last, t_div8_last found nothing". At 5 GHz the first div rise comes 10.35 ns after the release, against 8.27 ns at 4 GHz, and the second comes 9.6 ns after the first, which is 48 periods of 5 GHz instead of 32. The sixth div rise does not come within the run, so no ratio is measured (the deck prints ratio_5ghz = 0, and its count of 63 rises to the first edge rests on the failed measure). clk4g reaches -0.04 V and 1.22 V. The 3 and 4 GHz runs and the release at eight phases in the same deck divide by 32, but they count for nothing while the run is void. The DCO's range at ss_cold is not measured, so it is not known whether the divider keeps up at the top of the range there. It divides by 32 at 5 GHz at the other three crossings.

The bbpd run at ss_cold is valid, but its threshold depends on the previous decision there by 4.2 ps (38.38 ps after a late decision, 42.57 ps after an early one), and its aperture is 2.24 ps against 0.15 ps at the other crossings. No row judges it.

### Run

The command was `make crossings` in the work tree at commit 804cb79. The tree had uncommitted changes in rtl/, benches/logic.py, benches/model.py, model/loop.py and tests/faults/, none of which the five benches read, besides the crossings configuration and its make target. The cells, the block decks and the sign-off configurations were as committed.

| measure | value |
|---|---|
| wall time | 20 minutes 3 s, two corners at a time |
| CPU time | 2175 s user and 17 s system (36.5 minutes) |
| dco analysis time a corner | 233 to 240 s (37 s at ss_cold, up to its failure) |
| refbuf and bbpd analysis time a corner | 14 to 15 s and 13 to 14 s |
| exit status | 1 from every corner's `signoff sim`, 2 from make |

Other runs shared the machine's 8 cores during the run (a load average near 7 when it was read), so the times are upper bounds. The driver runs are 11 a corner (the nominal point and 10 samples).

### Resized core at the other three crossings

The table and failures above are from the first core. On the resized core (a 100u/100u pair over two rppd tail resistors, a 2.75 nH coil and a 4.3u coarse unit) the dco bench alone was run again at the three crossings that the locked limits do not hold, one `signoff sim benches/crossings.toml dco --corner C -j 1` each, on the work tree of commit bc10b3a with the model bench's deck code shared (no change to the dco deck), extracted core:

| figure | ff_hot_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|
| startup_gain, startup_gain_crossings (2.5 and 2.0 at least) | 4.450 met | 3.177 met | 4.998 met |
| range_low, GHz (3.92 at most) | 3.581 met | 3.852 met | 3.546 met |
| range_high, GHz (4.08 at least) | 4.188 met | 4.432 met | 4.142 met |
| coarse_overlap, MHz (0 at least) | 8.65 met | 11.42 met | 16.82 met |
| fine_span, intermediate steps (1 at least) | 4.53 met | 4.24 met | 4.64 met |
| supply_pushing, MHz/V (200 at most, stretch) | 537 missed | 640 missed | 569 missed |
| coarse code that holds 4.000 GHz | 23 | 9 | 25 |
| core power at the centre code, mW | 2.99 | 2.17 | 3.45 |
| divide ratio at both range ends | 32, 32 | 32, 32 | 32, 32 |

So the two range misses of the first core at the passives crossings are met on the resized core. Each run took 300 to 306 s of analysis. The driver, divider, refbuf and bbpd benches were not run again at these crossings, and the divider's void run at 5 GHz and ss_cold stays open.
