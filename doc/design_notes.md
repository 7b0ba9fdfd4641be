# Design notes

Each entry is a failure that cost a run, with its cause and its fix.

## Loop bench

**Stand-in oscillator phase ran off in the operating point.** The behavioural phase integrator (a current into 1 F with a 1 Tohm leak) solved its DC point as I times R, about -1e20 V. The integrating current is now switched on just after time zero.

**Reference shift moved the oscillator phase.** The first alignment delayed every reference edge, including those before the presets were loaded. The codes then left their reset values at a different time, and the oscillator gained 2 cycles (0.5 ns) between the two runs because the reset codes sit 300 MHz low. Only the edges after the presets have settled are now shifted, so the oscillator's history up to the release is the same in the aligned and closed runs.

**Preset frequency read 1.7 MHz low.** The frequency window of the aligned run began before the fine path (filter, modulator and thermometer registers) had taken the preset. The window now starts one reference cycle after the first open-loop window.
