Design review
=============

Before design work the plan was checked against the requirements by working concrete cases through it by reading and arithmetic: headroom, range, stability and start-up at the worst corner, the logic's sequences, and the CPU time of the longest run. Only faults shown by a failing case were kept. Rows R1 to R11 were fixed in the plan before any circuit was drawn, and no requirement was eased. Cases S1 to S4 came from a second reading of the plan and the specification. Rows V1 to V6 came from a review of the first transistor loop, which read the cells, the benches and the loop bench and ran short single-block decks at tt, ss and ff. Row V7 was found by the model at the fast corner. Row W8 came from a clean-clone CI run on a machine whose cores other runs shared. Rows W1 to W7 and W9 came from a review of the built design, and rows X1 to X5 from a review of the supply plan. Rows Y1 to Y8 and Y10 came from a review of the built design after the five corners, and rows Z1 to Z4 from a review of the plan beyond the specification. Rows AA6 to AA8 came from a review of the logic after its clock gates, and row BB5 from a review of the plan's logic budget. Row Z5 belongs to the duty-cycle monitor, which is not built yet, and stands in ``signoff/pending``. Where a fix or its test belongs to a part that is not built yet, the row says so and names its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - Counting the 125 MHz divider output over 512 cycles resolves only 7.8 MHz, so the coarse search can stop one code low and leave 20 MHz that the intermediate and fine banks from their mid codes can't reach.
     - The search counts the divide-by-8 tap (four counts a reference cycle) in a Gray counter. Coarse takes 5 x 256 cycles with inter held at 1, inter takes 3 x 512 cycles, and a count equal to 4W reads as fast.
     - Logic bench case 2 (a coarse boundary 0.2 MHz above and below the target), and the ``lock_time`` row at every corner (``model`` bench).
   * - R2
     - high
     - A tracking integrator step of 2^-11 LSB truncates to zero in a 5.10 integrator, so the tracking gear holds only 3.9 ppm.
     - The integrator has 5 integer and 14 fraction bits.
     - Filter unit test: 2048 one-sided cycles at the tracking Ki move the integrator by exactly one LSB (``tests/test_filter.py``).
   * - R3
     - high
     - A bank hand-off in tracking re-centres fine against one inter step of 4.4 to 11.7 LSB and leaves up to 6 LSB, which trips loss of lock.
     - The inter-to-fine ratio is measured once after first lock, each hand-off moves the integrator by it, and the acquisition and middle gears run again with loss of lock masked.
     - Logic bench cases "temperature drift after calibration", "supply drift after calibration" and "drift across two coarse codes", ramps through 12 to 36 hand-offs with no search, closed around the model.
   * - R4
     - high
     - With the end coarse code 20 MHz short, acquire has no exit but lock, so neither lock nor cal_fail is ever asserted.
     - Acquire times out after 1024 cycles, and cal_fail is asserted on end-of-range saturation, on two timeouts at the same codes or on a second loss of lock at the same coarse code.
     - Logic bench case 3, the range 20 MHz short at the top and the bottom, cal_fail at 63.0 us against a bound of 64.1 us.
   * - R5
     - medium
     - At the stretch phase noise the DCO wanders more than the tracking Kp corrects in a cycle, so a 64-cycle window falsely trips loss of lock.
     - Loss of lock is a difference over 128 in 256 cycles.
     - Logic bench case 9, a 200 us locked run at -110 dBc/Hz with no loss of lock (model).
   * - R6
     - high
     - The acquisition integrator can stop 0.1 LSB off, which the tracking Kp can't hold, so about one lock in five is lost at the gear shift.
     - A middle gear (Kp 1/4, Ki 1/64, 256 cycles) so that each gear's integrator step is below the next gear's Kp, with loss of lock masked for one window after each change.
     - ``lock_time`` row at every corner from reset, and logic bench case 8, the gear sequence over 20 seeds with no loss of lock.
   * - R7
     - medium
     - During the hand-off wait the integrator climbs past 31 and a 5-bit value wraps to 0, a 15.5 MHz step the wrong way.
     - The integrator saturates at 0 and 31, and the modulator input is clamped to 0 to 30.99.
     - Filter unit test with bb_up held one-sided for 100 cycles each way (``tests/test_filter.py``).
   * - R8
     - high
     - A whole transistor loop through lock, gear shift and 32 measured cycles takes about 90 minutes a corner.
     - The whole transistor loop runs at tt in the acquisition gear, with presets from a short open-loop run of the same deck, which also gives the divider's phase. The closed run starts about 10 ps early of the detector's threshold and lasts 0.5 us on the 3 nH core (0.7 us on the first core). Every corner uses the settling run and the ten-cycle run.
     - ``loop`` bench at tt (rows ``lock_typical`` and ``power``), ``settle`` bench (row ``lock_corners``) and ``cycles`` bench (rows ``cycles_count``, ``cycles_correction`` and ``model_agreement``) at every corner.
   * - R9
     - medium
     - A 20 mV offset at a 300 mVppd swing moves the duty cycle by 4.2%, so 30 mismatch samples pass together with probability 1.4%.
     - The whole output path shares 9.4 mV output-referred at 3 sigma.
     - Duty-cycle row, 10 samples at each corner. Not in the configuration yet (``fuslo:spec:duty_cycle``).
   * - R10
     - medium
     - Linearised at the modulator residue alone, the detector gain gives 0.75 MHz at ss, under the 0.8 MHz limit.
     - The gain is linearised at the total jitter, and the tracking Kp is 3/64 LSB.
     - ``bandwidth`` row at every corner (``model`` bench), and a unit test of the bang-bang gain against a simulated detector sequence (``tests/test_model_response.py``).
   * - R11
     - medium
     - Trapezoidal integration lowers a 4 GHz tank by (wh)^2/12, 5.3 MHz at a 5 ps step, so presets taken at another step start several LSB off.
     - Range and fine figures at 1.25 ps or with the shift stated, and the loop takes its presets from its own deck at its own step.
     - ``loop`` bench prints the preset error it starts from. The dco bench prints the centre frequency at both steps.
   * - S1
     - high
     - Nothing aligns the divider to the reference before acquire. A divider edge 3 ns late makes every bit read late, fine passes 29 and hands off needlessly, and acquire rings past its 1024-cycle timeout.
     - The divider gets a reset released on a ref_clk edge at the entry to acquire, and hand-off is blocked until first lock. The worst lock time over every divider phase is reported.
     - Row V6. Logic bench case 7 sweeps 16 divider phases from reset, and the ``lock_time`` row is the worst of 8 phases. The transistor loop starts in preset mode, which never resets the divider.
   * - S2
     - high
     - A 30 mV supply step in tracking moves the DCO by 0.6 LSB, bb_up stays one-sided for about 2270 cycles, loss of lock sends the logic back to coarse, and a second such step at the same coarse code latches cal_fail.
     - A one-sided count returns to the acquisition gear at the present codes before any search, and the loss history is cleared after a sustained lock.
     - The step was re-derived from the measured pushing (row W2): logic bench cases "10 mV supply steps" and "30 mV supply steps" (7.8 and 23.4 MHz), with no search, no cal_fail and no monitor flag.
   * - S3
     - high
     - Inverting bank drivers on every bank give the coarse varactors (gate on the tank, driven at source and drain) the opposite direction from the switched cells, so the coarse search would run to the wrong end.
     - Codes are defined at the logic outputs. The bank driver is non-inverting on the coarse bank and inverting on the NMOS-switched cells, and the bank tables are measured through the bank driver.
     - The dco bench drives every bank through the bank driver and prints each bank's step, positive when the frequency rises with the code. The ``loop`` bench measures each step in its open-loop run and stops when any bank lowers the frequency as its code rises.
   * - S4
     - medium
     - An offset of 0.43% in tracking makes bb_up a square wave of 235 cycles, whose one-sided runs stay under the loss-of-lock limit, and the monitor count stays under its threshold of 20, so lock stays asserted.
     - Loss of lock is also declared when the 1024-cycle count differs from 4096 by 3 or more after a full window in tracking. The monitor flag keeps its threshold of 20.
     - Logic bench case 6, a 0.43% offset in tracking that declares loss of lock, and case 11, where errors of plus and minus 0.45% held for 12 sub-windows raise no monitor flag. The planted fault ``logic_monitor_limit`` gives the 1024-cycle check the monitor's threshold of 20 and must fail case 6.
   * - V1
     - high
     - At ss and the start-up code (16, 1, 16) the first core sat at a 0.563 V common mode and 1.15 mA with gm of 5.50 mS (NMOS) and 4.89 mS (PMOS). The real part of the differential tank impedance at resonance was +1648 ohm, a net loss, and +583 ohm at code (0, 0, 0). Starts of 10 mV and 0.25 V a side both decayed within 35 ns, so the ss range read from the zero crossings of a dying ring.
     - The coil is 3 nH differential at the same Q of 10 (Rp about 750 ohm), the pair is 48u/72u and the coarse varactor has a 0.3 um channel with a third of the series loss. Every bank was resized for the smaller tank capacitance, and the fixed MIM retrimmed. The small-signal loop gain at ss is 2.70 at (0, 0, 0), the largest-capacitance code, and 3.13 at (16, 1, 16).
     - ``dco`` bench at tt, ss and ff: the real part of the differential tank impedance at resonance at the start-up and largest-capacitance codes, the growth from a 1 mV start, and the amplitude in every frequency window, where a window under 80% of the settled swing reads 0 Hz (-217 to -255 ohm at ss, schematic).
   * - V2
     - high
     - The divider tap in the DCO buffer (1 um NMOS, 1.5 um PMOS) was about a third of an sg13g2_inv_4. Driven by a 0.49 V sine a side at the ss common mode it swung clk4g only 0.045 to 0.866 V at 4 GHz, and the divider gave no valid ratio at 4 and 5 GHz, while the divider bench clocked it from an inv_4.
     - The tap is now a 3u/5.25u first inverter on tank_p into a 2.96u/4.48u stage of sg13g2_inv_4 strength. The dummy on tank_n has the same first stage and a MIM load sized from the tank side's fundamental admittance, so the two sides match within 1 fF.
     - ``divider`` bench, clocked through dco_buffer from a 0.35 V sine a side at the tank's common mode: ratio 32 at 3, 4 and 5 GHz at tt, ss and ff. ``dco`` bench: divide ratio 32 at both range ends at every corner.
   * - V3
     - medium
     - The driver bench drove the driver with ideal rail-to-rail pulses behind 100 ohm, so the AC coupling and the self-biased inverters of the DCO buffer, which the duty-cycle budget of 9.4 mV includes, were not in it.
     - The driver bench runs the oscillator, dco_buffer, bias and driver into 100 ohm and 0.3 pF a side with mismatch on every device. The buffer's output inverters are now AC-coupled and self-biased, and the pre-driver pair is AC-coupled, biased at three quarters of the supply and widened to 10 um.
     - ``driver`` bench, 10 mismatch samples at each of tt, ss and ff (rows ``duty_cycle`` and ``output_swing``): 49.05 to 50.37% over the 30 samples.
   * - V4
     - medium
     - At ss every one of the bbpd bench's 15 fixed offsets read early up to +22.4 ps and the threshold was not bracketed. At ff it counted correct decisions below the threshold as wrong.
     - The bbpd bench bisects the divider-to-reference offset from -100 to +200 ps at each corner, after a far-late and a far-early decision, and counts wrong signs only beyond the threshold plus the aperture.
     - ``bbpd`` bench at tt, ss and ff: thresholds 25.0, 36.0 and 17.8 ps with 30 ps input edges, aperture 0.15 ps, no wrong sign.
   * - V5
     - medium
     - The drain of an off intermediate or fine switch had no DC path. At tt it was kicked to -0.19 V (peaks of -0.59 V) when the switch opened, then pumped itself positive by rectification (+0.085 V after 24 ns). The frequency drifted 26 kHz in 8 ns at a fixed code, and one fine step read +0.517 MHz freshly switched and -0.514 MHz back after 32 ns off.
     - An rhigh resistor from every intermediate and fine switch node to the complement of its gate (the logic's code bit) holds an off node at vdd, 30 kohm on the intermediate nodes and 100 kohm on the fine nodes.
     - Switch deck at tt (fine cell 16 off at 8 ns, on at 40 ns): the node dips to -0.028 V, settles within a few ns, and the step reads +0.485 MHz fresh and -0.492 MHz after 32 ns off. The ``fine`` bench prints the same comparison at every corner (``history_khz``).
   * - V6
     - high
     - From a divider phase error of several ns the acquisition gear needs several hundred cycles of integrator slew and rings past the 1024-cycle acquire timeout, so lock from reset depends on where the divider happens to start.
     - The divider has a reset (div_rst) that holds a fixed state, and the logic raises it for two reference cycles before acquire and releases it on the ref_clk edge that enters acquire. div first rises on the 31st clk4g rise after the release, within about 0.5 ns of the next reference edge at every corner.
     - ``divider`` bench: first-edge count 31 at every corner and eight release phases. Logic bench case 7, the divider phase sweep from reset over 16 phases (33.1 to 34.6 us, model), and the ``lock_time`` row over 8 divider phases at every corner.
   * - V7
     - high
     - Found by the model at ff, where the intermediate step falls to 2.6 MHz against coarse steps near 20 MHz. With the coarse search at inter 1 and fine 16, a coarse code read as slow could not be tuned up to 4.000 GHz, and 4 of 8 divider phases never locked.
     - The coarse search runs at inter 0 and fine 16, so the intermediate bank reaches 7 steps up from the search point. The tracking Kp is also lowered from 3/64 to 1/32 LSB, which moves the bandwidth from about 2.9 MHz to about 2 MHz, inside the target of 1.2 to 2.2 MHz.
     - ``model`` bench at ff (lock time 35.6 us over 8 divider phases), logic bench cases 1 and 2.
   * - W8
     - high
     - The clean-clone CI of the drawn core took 105 of its 120 minutes, and on a machine of the same kind that ran every bench at 1.7 to 2 times the CPU, the loop bench passed its 110-minute time-out and the ten-cycle bench its 60-minute one. ``make loop`` printed nothing for 110 minutes.
     - Any XSPICE device made ngspice lower trtol to 1, so the decks with the logic ran at a third of their step. They now set it back to 7, the oscillator decks factor with KLU, and the ten-cycle bench measures only the tables and the detector. The drawn core's sign-off runs beside the IP's, each bench's time-out is at least twice its highest measured CPU, and the long decks print their simulated time every three minutes.
     - CI's printed wall time: 39 and 40 minutes in two clean-clone runs (loop bench 14.5 minutes of CPU, ten-cycle bench 8.6 to 9.7 minutes a corner). The design notes, "Sign-off time", give the profile and how far each figure moved.
   * - W1
     - high
     - Supply pushing: the extracted core moved about -890 MHz/V at tt (codes (15, 1, 15)), carried by the pair's own capacitance, so 100 uV rms on the supply would cost most of the jitter budget.
     - The pair returns through a 43 ohm rppd tail, which lifts the strong corners off the rails, and it is sized 100u/100u for start-up. The supply is a noise source of the model, and the datasheet asks for a dedicated analog supply.
     - ``dco`` bench at every corner (``pushing_mhz_per_v``: 474 to 780 MHz/V in the clean-clone CI run of eb07a08, against 682 to 1269 MHz/V on the first core) and ``model`` bench (``supply_jitter``: 0.32 to 0.43 ps at four corners and 0.564 ps at ss_cold in the same run, open in ``signoff/pending``).
   * - W3
     - medium
     - Start-up at the cold crossing: a small-signal loop gain near 1.6 at ss, 1.14 V, -40 C, code (0, 0, 0).
     - Wider pair (100u/100u), coil and coarse bank resized to keep the range.
     - ``dco`` bench, rows ``startup_gain`` and ``startup_gain_crossings``: 2.15 at ss_cold, 3.05 at ss, 3.93 at tt, 5.10 and 5.17 at ff_hot and ff (clean-clone CI run of eb07a08, extracted core), against 1.66 at ss_cold on the first core.
   * - W2
     - high
     - Temperature drift after calibration: 30.6 MHz at ss from -40 to 125 C, and 53 MHz from the supply over half its range, against about 12 MHz of intermediate and 8 MHz of fine reach. Past the intermediate bank's end the logic searched again, and the clock stepped across the range for about 23 us.
     - The logic hands off between the coarse and intermediate banks in tracking as it does between the intermediate and fine banks. The coarse step is measured once after first lock where the intermediate bank reaches the fine middle, each coarse step moves the intermediate code by whole steps toward the fine middle with the remainder on the integrator, and the gears run again with loss of lock masked. A loss of lock in tracking retunes from a 256-cycle div8 count before it relocks, so a supply step needs no search.
     - Logic bench (model with the logic): drifts of 64.5 MHz each way (43 MHz across temperature at ss, plus half), 140.4 MHz each way (780 MHz/V over 1.14 to 1.26 V, plus half), across two coarse codes, and supply steps of 10 and 30 mV at 780 MHz/V, each with no search, no cal_fail and no monitor flag; rows ``logic_failures`` and ``lock_time``.
   * - W4
     - medium
     - The ten-cycle bench's model repeated the transistors' call inside their early/late bracket and took their measured frequency offset.
     - The model takes only the model bench's bank tables, detector threshold and divider pull at the corner, starts in lock on its own tables, and the step is 40 ps, so every cycle is decided more than 22 ps from the threshold. The transistors' calls are printed beside the model's as a diagnostic.
     - Row ``model_agreement`` (``cycles`` bench at tt, ss and ff).
   * - W5
     - medium
     - The detector gain linearised for a Gaussian error read the bandwidth high, since the error at the detector is mostly the modulator's uniform residue.
     - The bandwidth row is the -3 dB point of the time-domain loop's measured jitter transfer (ten tones on the reference edges, paired runs of opposite sign, fixed seeds, the supply noise in the loop, eight fine fractions), with the linearised figure printed beside it. The jitter budget takes the gain fitted to that transfer. The tracking Kp is back at the architecture's 3/64.
     - Rows ``bandwidth``, ``jitter`` and ``supply_jitter`` (``model`` bench at five corners), and a test of the time-domain transfer against the linear loop at its fitted gain (``tests/test_loop.py``).
   * - W6
     - low
     - The model bench took the intermediate and fine steps at the centre code, which runs at 4.108 GHz at ss and 3.815 GHz at ff.
     - Both block measurements scale the two tables once to 4.000 GHz by the cube law (``Dco.at_frequency``), and every model row takes them.
     - Rows ``bandwidth``, ``jitter`` and ``lock_time`` (``model`` bench), and a known-answer test of the scaling (``tests/test_model_dco.py``).
   * - W7
     - medium
     - The DCO's phase noise at 1 MHz was 11 to 13 dB above the coil's own, and the model could not say why, nor carry flicker.
     - The model bench takes .noise by device at 16 bias points of the cycle, weights each source by the impulse sensitivity, and adds each device's flicker upconverted by the ISF's mean. The PMOS pair gives about two thirds of the white part and its flicker a corner near 1 MHz.
     - Row ``phase_noise`` (stretch, ``model`` bench at ss) and the printed phase noise by source at 100 kHz, 1 MHz and 10 MHz at every corner; the datasheet's phase-noise plot.
   * - W9
     - medium
     - Driver swing at the cold crossing: 210 mVppd against 300, because the bias current fell with temperature.
     - The bias sums a gate-source reference with half a unit of the PTAT core current, flat within about 4% from -40 to 125 C.
     - ``driver`` bench at five corners, rows ``output_swing`` (332 to 471 mVppd, 332 at ss_cold) and ``duty_cycle`` (48.00 to 51.20% over the samples at ss_cold), clean-clone CI run of eb07a08.
   * - X1
     - high
     - No headroom for a series regulator from the 1.14 V pin at the cold crossing.
     - No regulator. The core stays on the pin and is sized for the cold crossing.
     - Rows ``startup_gain`` and ``startup_gain_crossings`` (``startup`` bench) and the range rows (``dco`` bench) at five corners.
   * - X2
     - medium
     - A supply rejection stated only at DC and up to 20 MHz misses part of the jitter band.
     - The transfer is measured over the band by supply steps and three tones (7.8, 31.25 and 62.5 MHz), and the row's supply level is 100 uV rms.
     - ``model`` bench: in the clean-clone CI run of eb07a08 the tones read within 3% of the settled pushing at all five corners (463 to 779 MHz/V at 7.8 MHz against 474 to 780 MHz/V settled), with no more than 0.5% fall from 7.8 to 62.5 MHz.
   * - X3
     - high
     - A step row needs a step response.
     - The pushing row is the settled change from plus and minus 30 mV, a stretch goal.
     - Row ``supply_pushing`` (``dco`` bench), and the logic bench's 10 mV and 30 mV supply-step cases at the largest measured pushing (row W2).
   * - X4
     - high
     - A reference from the bias block is too noisy and too temperature-dependent for a regulator.
     - No regulator in this design.
     - None.
   * - X5
     - high
     - A 2 us supply transient of the whole deck costs about 220 CPU-minutes.
     - Pushing comes from short settled runs in the ``dco`` bench (25 ns) and the ``model`` bench (steps and a 128 ns tone run).
     - In the clean-clone CI run of eb07a08 the ``dco`` bench took 348 to 419 s of analysis a corner and the ``model`` bench 614 to 669 s a corner.
   * - Y1
     - high
     - The coarse varactors' gates sat on the tank's common mode, on the knee of their C-V curve, and the common mode moves 0.587 V per volt of supply, so the units that are on carried a large share of the pushing (780 MHz/V at ss_cold).
     - Each gate is coupled to the tank through a cap_cmim about 0.9 of the on varactor and biased through a 30 kOhm rhigh from vbias, a PMOS follower of the bias block's gate-source reference, filtered by 300 kOhm and 2.4 pF. The coil is 2.53 nH.
     - ``dco`` bench at five corners, row ``supply_pushing`` (stretch) and the coarse unit's step printed beside it; ``model`` bench, row ``supply_jitter``. See the design notes, "Coarse varactors off the common mode" and "What is left of the pushing".
   * - Y2
     - high
     - The driver's tails ran in triode, so the swing followed process and temperature and tt ran 43% above its floor.
     - A 150-unit 4u/0.5u tail with 200 ohm loads, set from the swing that ss_cold needs; every tail has saturation headroom at every corner.
     - ``driver`` bench at five corners, row ``output_swing``; the bench prints each tail's current, drain voltage and saturation voltage.
   * - Y3
     - medium
     - Neither driver stage limited at 4 GHz, so an offset of about 10 mV put the worst mismatch sample on the duty-cycle limit.
     - A limiting pre-driver of three inverters (the first AC-coupled and self-biased) drives the output pair rail to rail, fed from two 3u/4.5u inverters on the tank nodes, and an offset loop (a 10u/3u pair on the low-passed outputs) injects a correction into the first inverter's self-bias node.
     - ``driver`` bench, row ``duty_cycle_link`` with ten samples at five corners, and a copy of the deck with a planted input offset. The loop's gain is about 1 (a planted 4 uA moved the duty from 52.44% open to 51.39% closed); the duty comes mostly from the full-swing feed, and the ten samples sit inside the link's limit at every corner. The planted fault ``driver_offset_sign`` (feedback of the wrong sign) fails ``output_swing``.
   * - Y4
     - medium
     - The pre-driver spent 1.36 mW for a gain of about 1, and the 175 ohm loads reflected +0.56 of a wave from the line.
     - The pass-through stage is gone. The datasheet states the 200 ohm source impedance, its reflection of +0.6 and the channel the output is meant for.
     - ``loop`` bench, row ``analog_power`` (``signoff/pending`` with its figure and attempts).
   * - Y5
     - low
     - The crossings ran the divider at a fixed 5 GHz, above the DCO's top, and no row judged the ratio at the range's ends.
     - Rows ``divide_ratio_lowest`` and ``divide_ratio_highest`` judge the ratio that the ``dco`` bench prints at both ends. ``make crossings`` runs the divider at the corner's range top plus 5%.
     - ``dco`` bench at five corners; the divider bench at ss_cold counted 32 at 4.606 GHz, the range top of 4.386 GHz plus 5% (``benches/crossings.sh``).
   * - Y6
     - high
     - The logic took as much power as the DCO core, buffers and divider together: a clock tree of sg13g2_buf_16, every flip-flop clocked on every edge (the three gears' step registers refilled each cycle from the gain registers), and a second 1024-cycle div8 count in the sequencer beside the monitor's.
     - The clock tree is built of sg13g2_buf_2 and sg13g2_buf_4 without the clock gates' insertion delay. Every register that loads less than once a cycle sits behind an sg13g2_lgcp_1 gate, enabled by a change compare or by a short decode. Only the selected gear's steps are held. The sequencer's frequency check reads the monitor's sum, and its adders see the integrator and the div8 count only where it reads them. The power figure is the flow bench's own gate-level replay of a locked run at the typical Liberty corner.
     - ``flow`` bench, row ``logic_power`` (2.15 mW against 1.5 in the clean-clone CI rehearsal of fde6cbd, open in ``signoff/pending``); ``logic`` bench, every case unchanged from the logic before gating.
   * - Y7
     - medium
     - The constraints timed div8 at 2.0 ns, while the coarse search runs the DCO to 4.450 GHz (div8 at 1.80 ns).
     - div8 and its Gray bound are constrained at 1.75 ns.
     - ``flow`` bench, rows ``flow_setup_slack`` and ``flow_hold_slack`` (hold +0.090 ns at the fast corner and setup -0.510 ns at the slow corner in the clean-clone CI rehearsal of fde6cbd, on the monitor's judged-sum clock gate, open in ``signoff/pending``; div8 itself meets its 1.75 ns).
   * - Y8
     - low
     - lock and cal_fail were decoded after the state register, so they could glitch, and the unused state codes held the loop with neither raised.
     - lock and cal_fail come from flip-flops loaded with the next state's decode, so they change on the same edge as before. An unused code of the state, gear phase, plan or retune register restarts the search. The fine thermometer stays decoded from the modulator's 5-bit register, because 31 flip-flops clocked every edge would cost about a fifth of the logic's budget, while a decode glitch of all 31 fine cells for 1 ns moves the DCO's phase by about 5 fs (31 x 0.7 MHz x 1 ns / 4 GHz).
     - Reset test, which puts each of five unused codes on its register and checks that the search restarts within three edges; ``logic`` bench case "unused register codes restart the search".
   * - Y10
     - low
     - The README labelled the centre code's tank impedance as the (0, 0, 0) figure.
     - The README prints the (0, 0, 0) figure under its label.
     - README, "Block figures".
   * - Z1
     - high
     - A flip-flop clocked every reference edge costs about 11.6 uW at the typical corner with its share of the tree and logic, so the 1.5 mW budget holds about 125 of them in tracking, and a div8 flip-flop counts four.
     - In tracking only the integrator's three moving bits, the modulator's residue and code, the bang-bang and slip counts' low bits, the monitor's low count bits and the div8 crossing are clocked every edge, 54 flip-flops in all, with the 3-bit Gray word and its synchroniser on div8. The split by group is printed.
     - ``flow`` bench: ``power_clock_mw``, ``power_sequential_mw`` and ``power_combinational_mw`` (clock tree 0.58, flip-flops 0.88 and gates 0.69 mW at typical in the clean-clone CI rehearsal of fde6cbd).
   * - Z2
     - high
     - A limiting output costs gate drive as well as its tail, and the analog budget did not close at one pair width.
     - The output stage was closed by arithmetic and an ss_cold operating point before it was built: 3.9 mA into 200 ohm loads and a 48 um pair, which keeps 0.23 V on the tail against 0.21 V of saturation voltage at ss.
     - ``driver`` bench, rows ``output_swing`` and ``duty_cycle``; ``loop`` bench, row ``analog_power``. See the design notes, "Output stage closed at one pair width".
   * - Z3
     - high
     - An AC-coupled varactor can't hold both states on the flat ends with a large coupling MIM.
     - The coupling, vbias, the unit and the coil were chosen together from VDD >= (V_on - V_off) + (k_on + k_off) a at five corners, with the off knee raised by the body effect (0.21 to 0.36 V above vdd). The on trough reaches the top of the knee at tt, ff and ff_hot.
     - ``dco`` bench at five corners, rows ``range_low``, ``range_high``, ``coarse_overlap``, ``fine_span`` and ``supply_pushing``; ``model`` bench, row ``supply_jitter``. A copy of the supply steps with the bank replaced by linear capacitors at ss_cold moved -428 MHz/V against -421 MHz/V with the bank.
   * - Z4
     - medium
     - With the offset loop closed, the duty error is the loop's residual over twice the differential amplitude, so the loop's offset with its sense network needs 1.25 mV sigma.
     - The loop's pair is 30 um2 a device, 1.0 mV sigma from the kit's threshold mismatch. The driver bench checks that the loop has settled between two windows before it reads the duty cycle.
     - ``driver`` bench, rows ``duty_cycle`` and ``duty_cycle_link``; the bench fails its figures while the loop still moves.
   * - AA6
     - high
     - A met row went on the pending list: flow_setup_slack read -0.510 ns at the slow corner on the monitor's judged-sum clock gate, and the change that met it was reverted because its gate-level replay disagreed with the RTL. The replay was at fault: it fed the netlist the div8 edges at the RTL's times, while the routed netlist takes a div8 edge until about 0.73 ns after the reference pin, so a count that lies between 1023 and 1024 was read differently.
     - The replay moves each div8 edge by the netlist's own latency difference at the Gray crossing (ref_clk at the synchroniser less div8 at the Gray flip-flops, from OpenSTA at the typical corner) and prints the shift and the closest approach of a div8 rise to a reference rise. The judged sum and the frequency judgement load at the sub-window end, the plan's and retune's bounds follow the ratio one edge later, the integrator's gated bits load from the stepped value, and the every-edge flip-flops sit behind an always-on gate, so every group is one gate deep. See the design notes, "The replay, not the netlist, disagreed" and "Setup missed at the clock gates, one path at a time".
     - ``flow`` bench, rows ``flow_setup_slack``, ``flow_hold_slack`` and ``route_violations``, and its replay (0 mismatches); a test that replays a short record on kit cells with one div8 edge inside the aperture and one outside.
   * - AA7
     - medium
     - The listed steps did not reach logic_power, the reset synchroniser was a change-gated register whose possibly metastable first stage fed a compare and a clock gate, and the power script timed div8 at the constraint's 571 MHz against the 500 MHz of lock.
     - The flow bench splits the power by instance group and takes each clock's period from the replay. The reset synchroniser is two plain flip-flops on ref_clk. Each step aimed at a measured part: the modulator's six residue bits and one adder, the tree without delay buffers or dummy loads and of sg13g2_buf_2 alone, the Gray word released from rst_n, the slip count and the loss-history count loaded only when they can move.
     - ``flow`` bench, row ``logic_power`` and its table by group; reset test; ``logic`` bench, every case.
   * - AA8
     - low
     - The logic guide described a 4-bit Gray counter and a difference modulo 16.
     - The guide describes the 3-bit counter and its difference modulo 8.
     - Logic guide, "Timing".
   * - BB5
     - high
     - A rule of so much a flip-flop clocked every edge predicted about 0.8 mW for the logic where 2.15 mW was measured, because the tree with its gates and the logic that toggles in tracking run whatever the flip-flop count.
     - The budget is kept in three lines, the tree with its gates 0.4 mW, the flip-flops on every edge 0.6 mW and the logic 0.5 mW, and each is read from the flow bench's split by group. The delay buffers that balanced the gates' insertion delay were removed instead of gathering the idle groups behind one gate at the root: the 25 gates' clock pins take 0.075 mW and the root tree 0.10 mW, so such a gate could save part of that, and the budget closed without it.
     - ``flow`` bench, row ``logic_power`` with ``power_clock_mw``, ``power_sequential_mw`` and ``power_combinational_mw``.
   * - CC1
     - low
     - The monitor's 10.27 us flag bound holds only with codes held, and drift keeps lock only below half the tracking integrator's largest rate; neither was stated.
     - The logic guide and datasheet state both.
     - Loop model runs at tt and ss.
