Design review
=============

Before design work the plan was checked against the requirements by working concrete cases through it by reading and arithmetic: headroom, range, stability and start-up at the worst corner, the logic's sequences, and the CPU time of the longest run. Only faults shown by a failing case were kept. Rows R1 to R11 were fixed in the plan before any circuit was drawn, and no requirement was eased. Cases S1 to S4 came from a second reading of the plan and the specification. Where a fix or its test belongs to a part that is not built yet, the row says so and names its entry in ``signoff/pending``.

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
     - Logic bench cases just above and below each coarse boundary, and the lock-time row at every corner. Not built yet (``fuslo:spec:logic_cases``, ``fuslo:spec:lock_time``). The divider already has its ``div8`` tap.
   * - R2
     - high
     - A tracking integrator step of 2^-11 LSB truncates to zero in a 5.10 integrator, so the tracking gear holds only 3.9 ppm.
     - The integrator has 5 integer and 14 fraction bits.
     - Filter unit test: 2048 one-sided cycles at the tracking Ki move the integrator by exactly one LSB (``tests/test_filter.py``).
   * - R3
     - high
     - A bank hand-off in tracking re-centres fine against one inter step of 4.4 to 11.7 LSB and leaves up to 6 LSB, which trips loss of lock.
     - The inter-to-fine ratio is measured once after first lock, each hand-off moves the integrator by it, and the acquisition and middle gears run again with loss of lock masked.
     - Logic bench drift ramp through two hand-offs, and the same in the model. Not built yet (``hand_off``).
   * - R4
     - high
     - With the end coarse code 20 MHz short, acquire has no exit but lock, so neither lock nor cal_fail is ever asserted.
     - Acquire times out after 1024 cycles, and cal_fail is asserted on end-of-range saturation, on two timeouts at the same codes or on a second loss of lock at the same coarse code.
     - Logic bench case with the range 20 MHz short. Not built yet (``fuslo:spec:logic_cases``).
   * - R5
     - medium
     - At the stretch phase noise the DCO wanders more than the tracking Kp corrects in a cycle, so a 64-cycle window falsely trips loss of lock.
     - Loss of lock is a difference over 128 in 256 cycles.
     - Model locked run at ss for 200 us, and a logic bench locked case. Not built yet (``lock_detect``).
   * - R6
     - high
     - The acquisition integrator can stop 0.1 LSB off, which the tracking Kp can't hold, so about one lock in five is lost at the gear shift.
     - A middle gear (Kp 1/4, Ki 1/64, 256 cycles) so that each gear's integrator step is below the next gear's Kp, with loss of lock masked for one window after each change.
     - Lock-time row at every corner from reset, and the logic bench count of losses of lock over many seeds. Not built yet (``gear_sequence``). The filter already takes the three gears' gains.
   * - R7
     - medium
     - During the hand-off wait the integrator climbs past 31 and a 5-bit value wraps to 0, a 15.5 MHz step the wrong way.
     - The integrator saturates at 0 and 31, and the modulator input is clamped to 0 to 30.99.
     - Filter unit test with bb_up held one-sided for 100 cycles each way (``tests/test_filter.py``).
   * - R8
     - high
     - A whole transistor loop through lock, gear shift and 32 measured cycles takes about 90 minutes a corner.
     - The whole transistor loop runs at tt in the acquisition gear for 0.7 us from a 25 ps phase error, with presets from a short open-loop run of the same deck. Every corner uses the settling run and the ten-cycle run.
     - ``loop`` bench (rows ``lock_typical`` and ``power``). The settling and ten-cycle runs are not built yet (``fuslo:spec:lock_corners``, ``fuslo:spec:cycles_count``, ``fuslo:spec:cycles_correction``, ``fuslo:spec:model_agreement``).
   * - R9
     - medium
     - A 20 mV offset at a 300 mVppd swing moves the duty cycle by 4.2%, so 30 mismatch samples pass together with probability 1.4%.
     - The whole output path shares 9.4 mV output-referred at 3 sigma.
     - Duty-cycle row, 10 samples at each corner. Not in the configuration yet (``fuslo:spec:duty_cycle``).
   * - R10
     - medium
     - Linearised at the modulator residue alone, the detector gain gives 0.75 MHz at ss, under the 0.8 MHz limit.
     - The gain is linearised at the total jitter, and the tracking Kp is 3/64 LSB.
     - Bandwidth row at every corner, and a model unit test of the bang-bang gain. Not built yet (``fuslo:spec:bandwidth``).
   * - R11
     - medium
     - Trapezoidal integration lowers a 4 GHz tank by (wh)^2/12, 5.3 MHz at a 5 ps step, so presets taken at another step start several LSB off.
     - Range and fine figures at 1.25 ps or with the shift stated, and the loop takes its presets from its own deck at its own step.
     - ``loop`` bench prints the preset error it starts from. The dco bench prints the centre frequency at both steps.
   * - S1
     - high
     - Nothing aligns the divider to the reference before acquire. A divider edge 3 ns late makes every bit read late, fine passes 29 and hands off needlessly, and acquire rings past its 1024-cycle timeout.
     - The divider gets a reset released on a ref_clk edge at the entry to acquire, and hand-off is blocked until first lock. The worst lock time over every divider phase is reported.
     - Not built yet (``divider_reset``). The transistor loop starts from presets with a set 25 ps error, so it does not exercise this case.
   * - S2
     - high
     - A 30 mV supply step in tracking moves the DCO by 0.6 LSB, bb_up stays one-sided for about 2270 cycles, loss of lock sends the logic back to coarse, and a second such step at the same coarse code latches cal_fail.
     - A one-sided count returns to the acquisition gear at the present codes before any search, and the loss history is cleared after a sustained lock.
     - Not built yet (``relock``). Logic bench case with a step of 0.1 LSB.
   * - S3
     - high
     - Inverting bank drivers on every bank give the coarse varactors (gate on the tank, driven at source and drain) the opposite direction from the switched cells, so the coarse search would run to the wrong end.
     - Codes are defined at the logic outputs. The bank driver is non-inverting on the coarse bank and inverting on the NMOS-switched cells, and the bank tables are measured through the bank driver.
     - The dco bench drives every bank through the bank driver and prints each bank's step, positive when the frequency rises with the code. The ``loop`` bench measures each step in its open-loop run and stops when any bank lowers the frequency as its code rises.
   * - S4
     - medium
     - An offset of 0.43% in tracking makes bb_up a square wave of 235 cycles, whose one-sided runs stay under the loss-of-lock limit, and the monitor count stays under its threshold of 20, so lock stays asserted.
     - Loss of lock is also declared when the 1024-cycle count differs from 4096 by 3 or more after a full window in tracking. The monitor flag keeps its threshold of 20.
     - Not built yet (``lock_detect``, ``fuslo:spec:monitor_flag``).
