// Start-up sequencer, search and gears
module sequencer
  import fuslo_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   bb_up,
  input  logic [3:0]             count_step,
  input  logic                   monitor_flag,
  input  logic                   monitor_end,
  input  logic [MONITOR_WIDTH-1:0] monitor_total,
  input  logic                   enable,
  input  logic                   preset_mode,
  input  logic                   hold,
  input  logic [1:0]             gear_override,
  input  logic [4:0]             preset_coarse,
  input  logic [2:0]             preset_inter,
  input  logic [7:0]             preset_fine,
  input  logic                   clear_loss,
  input  logic [4:0]             fine,
  input  logic [LEVEL_WIDTH-1:0] integrator,
  output state_t                 state,
  output logic [4:0]             coarse,
  output logic [2:0]             inter,
  output gear_t                  gear,
  output logic                   filter_load,
  output logic                   filter_freeze,
  output logic [LEVEL_WIDTH-1:0] filter_value,
  output logic                   div_rst,
  output logic                   lock,
  output logic                   loss_seen,
  output logic                   cal_fail
);

  logic every_edge_clk;

  typedef enum logic [1:0] {
    PHASE_PULL,
    PHASE_MIDDLE,
    PHASE_TRACKING
  } phase_t;

  typedef enum logic [1:0] {
    RATIO_NONE,
    RATIO_MEASURING,
    RATIO_MEASURED
  } ratio_state_t;

  typedef enum logic [2:0] {
    PLAN_IDLE,
    PLAN_NOMINAL,
    PLAN_LOAD,
    PLAN_STEP,
    PLAN_APPLY
  } plan_t;

  typedef enum logic [2:0] {
    RETUNE_IDLE,
    RETUNE_MEASURE,
    RETUNE_SCALE,
    RETUNE_JUDGE,
    RETUNE_STEP,
    RETUNE_LOAD
  } retune_t;

  localparam logic [LEVEL_WIDTH-1:0] FINE_START = LEVEL_WIDTH'(START_FINE << FRACTION);
  localparam logic [LEVEL_WIDTH-1:0] FINE_MAX = LEVEL_WIDTH'(31 << FRACTION);
  localparam logic [LEVEL_WIDTH-1:0] RATIO_FIRST = LEVEL_WIDTH'(RATIO_NOMINAL << FRACTION);
  localparam logic signed [PLAN_WIDTH-1:0] PLAN_MIDDLE = PLAN_WIDTH'(START_FINE << FRACTION);
  localparam logic signed [PLAN_WIDTH-1:0] PLAN_LOW = PLAN_WIDTH'(COARSE_MARGIN << FRACTION);
  localparam logic signed [PLAN_WIDTH-1:0] PLAN_HIGH = PLAN_WIDTH'((31 - COARSE_MARGIN) << FRACTION);
  localparam logic signed [PLAN_WIDTH-1:0] PLAN_TOP = PLAN_WIDTH'(31 << FRACTION);
  localparam logic [COARSE_WIDTH-1:0] COARSE_MAX = '1;

  // Registers
  phase_t phase, phase_next;
  ratio_state_t ratio_state, ratio_state_next;
  state_t state_next;
  logic [4:0] coarse_next;
  logic [2:0] inter_next;
  logic [2:0] search_bit, search_bit_next;
  logic [1:0] inter_bit;
  logic [9:0] cycles, cycles_next;
  logic [13:0] count_sum, count_sum_next;
  logic [10:0] gear_cycles, gear_cycles_next;
  logic [8:0] ups, ups_next;
  logic [1:0] ups_low, gear_cycles_low;
  logic [6:0] ups_high;
  logic [8:0] gear_cycles_high;
  logic [1:0] good_windows, good_windows_next;
  logic [9:0] lock_count, lock_count_next, last_lock_count, last_lock_count_next;
  logic loss_armed, loss_armed_next;
  logic restart, restart_next;
  logic [1:0] restart_cycles, restart_cycles_next;
  logic [4:0] saturated_cycles, saturated_cycles_next;
  logic saturated_side, saturated_side_next;
  logic [LEVEL_WIDTH-1:0] ratio, ratio_next;
  logic [LEVEL_WIDTH-1:0] ratio_origin, ratio_origin_next;
  logic ratio_up, ratio_up_next;
  logic [LEVEL_WIDTH-1:0] measured_ratio;
  plan_t plan, plan_next;
  logic plan_measure, plan_measure_next;
  logic plan_up, plan_up_next;
  logic plan_second, plan_second_next;
  logic plan_fit, plan_fit_next;
  logic signed [PLAN_WIDTH-1:0] plan_level, plan_level_next;
  logic [2:0] plan_inter, plan_inter_next;
  ratio_state_t coarse_state, coarse_state_next;
  logic [COARSE_WIDTH-1:0] coarse_ratio, coarse_ratio_next;
  logic [COARSE_WIDTH-1:0] measured_coarse, nominal_coarse;
  logic loss_valid, loss_valid_next;
  logic [4:0] loss_coarse, loss_coarse_next;
  logic timeout_valid, timeout_valid_next;
  logic [4:0] timeout_coarse, timeout_coarse_next;
  logic [2:0] timeout_inter, timeout_inter_next;
  logic [11:0] sustain_cycles, sustain_cycles_next;
  logic [2:0] monitor_windows, monitor_windows_next;
  retune_t retune, retune_next;
  logic signed [5:0] retune_error, retune_error_next;
  logic signed [PLAN_WIDTH-1:0] retune_level, retune_level_next;
  logic retune_coarse, retune_coarse_next;
  logic signed [6:0] slip, slip_next;
  logic slip_tracking, slip_load;
  logic enter_track;
  logic preset_mode_last;
  logic loss_seen_next;
  logic bb_up_last;

  // Events
  logic automatic_gears, searching, running, pull;
  logic integrator_used;
  logic [LEVEL_WIDTH-1:0] integrator_seen;
  logic [3:0] count_counted, count_locked;
  logic [9:0] search_last;
  logic [13:0] count_total, search_target;
  logic search_fast;
  logic window_end, lock_window_start, lock_window_end, balanced, lock_detected, timeout, middle_done;
  logic loss_window_end, one_sided, frequency_end, off_frequency;
  logic frequency_judge, frequency_wide, frequency_wide_next;
  logic lock_next, cal_fail_next;
  logic high, low, saturated, step_possible, range_exhausted, handoff;
  logic handoff_ready, coarse_handoff, plan_short, plan_room;
  logic signed [PLAN_WIDTH-1:0] plan_ratio, plan_coarse, plan_integrator, measured_difference;
  logic [LEVEL_WIDTH-1:0] plan_value;
  logic [PLAN_WIDTH+2:0] nominal_step;
  logic monitor_loss, loss_relock, loss_search, repeat_loss, repeat_timeout;
  logic [8:0] ups_total;
  logic [9:0] ups_twice;
  logic [11:0] lock_count_total, pair_count, pair_count_next;
  logic retune_start, retune_window_end, retune_wide;
  logic signed [14:0] retune_count;
  logic signed [PLAN_WIDTH-1:0] retune_scale, middle_upper, middle_lower;
  logic [3:0] retune_moves, retune_moves_next;
  logic [LEVEL_WIDTH-1:0] retune_value;

  // Pass the integrator on only where the sequencer reads it
  // It moves every cycle in tracking, and its adders and compares here would switch with it. Every
  // read lies in the middle gear's last cycle, a saturated fine code, the plan's load or a retune's
  // count.
  assign integrator_used = middle_done || saturated || plan == PLAN_LOAD || retune == RETUNE_MEASURE;
  assign integrator_seen = integrator_used ? integrator : '0;

  // Pass the div8 count on only to the counts that run
  assign count_counted = searching || retune == RETUNE_MEASURE ? count_step : '0;
  assign count_locked = pull ? count_step : '0;

  // Decode common conditions
  assign automatic_gears = gear_override == 2'd0;
  assign searching = state == STATE_COARSE || state == STATE_INTER;
  assign running = (state == STATE_ACQUIRE || state == STATE_TRACK) && !restart;
  assign pull = running && phase == PHASE_PULL;

  // Judge a search window
  // A count equal to the target reads as fast, so the search keeps the
  // highest code that is certainly slow.
  assign search_last = state == STATE_COARSE ? 10'(SEARCH_SETTLE_CYCLES + COARSE_WINDOW - 1)
                                             : 10'(SEARCH_SETTLE_CYCLES + INTER_WINDOW - 1);
  assign search_target = state == STATE_COARSE ? 14'(COUNTS_PER_CYCLE * COARSE_WINDOW)
                                               : 14'(COUNTS_PER_CYCLE * INTER_WINDOW);
  assign count_total = count_sum + 14'(count_counted);
  assign window_end = searching && !restart && cycles == search_last;
  assign search_fast = count_total >= search_target;
  assign inter_bit = search_bit[1:0];

  // Judge bb_up windows
  // Count each decision one edge late, from a register
  // The windows then stay off the path from bb_up through the events into the filter's load,
  // which is too long for one reference cycle at the slow corner. Every check compares twice
  // the count with a constant.
  assign ups_total = ups + 9'(bb_up_last);
  assign ups_twice = {ups_total, 1'b0};
  assign lock_window_end = pull && gear_cycles[5:0] == 6'(LOCK_WINDOW - 1);
  assign loss_window_end = running && phase == PHASE_TRACKING && gear_cycles[7:0] == 8'(LOSS_WINDOW - 1);
  assign balanced = ups_twice >= 10'(LOCK_WINDOW - LOCK_LIMIT) && ups_twice <= 10'(LOCK_WINDOW + LOCK_LIMIT);

  // Check the div8 count over the two lock windows
  // A loop slipping cycles 20 MHz off can give two balanced windows in a row,
  // but it is at least three counts off 512 over them, and a locked loop at
  // most one. The two windows' sum so far is kept in a register, so the check
  // adds only this cycle's count.
  assign lock_count_total = pair_count + 12'(count_locked);
  assign lock_detected = lock_window_end && balanced && int'(good_windows) == LOCK_WINDOWS - 1
                         && lock_count_total >= 12'(2 * COUNTS_PER_CYCLE * LOCK_WINDOW - LOCK_COUNT_LIMIT)
                         && lock_count_total <= 12'(2 * COUNTS_PER_CYCLE * LOCK_WINDOW + LOCK_COUNT_LIMIT);
  assign timeout = pull && automatic_gears && !lock_detected
                   && gear_cycles == 11'(ACQUIRE_TIMEOUT - 1);
  assign middle_done = running && phase == PHASE_MIDDLE && gear_cycles == 11'(MIDDLE_CYCLES - 1);
  assign one_sided = loss_window_end && loss_armed && (ups_twice > 10'(LOSS_WINDOW + LOSS_LIMIT)
                                                       || ups_twice < 10'(LOSS_WINDOW - LOSS_LIMIT));

  // Judge the monitor's 1024-cycle div8 sum in track, one edge after each sub-window closes
  // The monitor's four sub-windows must all lie in track. The judgement is registered, which keeps
  // the monitor's adders off the events that load the filter.
  assign frequency_end = state == STATE_TRACK && !restart && monitor_end
                         && int'(monitor_windows) >= MONITOR_SUBWINDOWS;
  assign off_frequency = frequency_judge && frequency_wide && state == STATE_TRACK && !restart;

  // Take the monitor flag once its four sub-windows all lie in track
  // The first sub-window end after entering track closes a sub-window that began before it.
  assign monitor_loss = state == STATE_TRACK && !restart && monitor_flag
                        && int'(monitor_windows) == MONITOR_SUBWINDOWS + 1;
  always_comb begin
    monitor_windows_next = monitor_windows;
    if (state != STATE_TRACK)
      monitor_windows_next = '0;
    else if (monitor_end && int'(monitor_windows) <= MONITOR_SUBWINDOWS)
      monitor_windows_next = monitor_windows + 3'd1;
  end

  // Judge fine saturation
  assign high = fine > 5'(HANDOFF_HIGH);
  assign low = fine < 5'(HANDOFF_LOW);
  assign saturated = running && (high || low) && saturated_side == high
                     && saturated_cycles == 5'(HANDOFF_CYCLES - 1);
  assign step_possible = high ? inter != 3'd7 : inter != 3'd0;
  assign range_exhausted = saturated && !step_possible && (high ? coarse == 5'd31 : coarse == 5'd0);
  // Hand off in the tracking gear, and in the acquisition gear of a relock or an earlier hand-off
  // A supply step in track can move the DCO further than the fine bank reaches, and the relock
  // that follows would otherwise saturate the fine code until its acquire times out.
  assign handoff_ready = saturated && automatic_gears && phase != PHASE_MIDDLE && plan == PLAN_IDLE
                         && ratio_state == RATIO_MEASURED && (state == STATE_TRACK || coarse_state != RATIO_NONE);
  assign handoff = handoff_ready && step_possible;
  assign coarse_handoff = handoff_ready && !step_possible && coarse_state == RATIO_MEASURED
                          && (high ? coarse != 5'd31 : coarse != 5'd0);

  // Plan a coarse step, one inter step a cycle
  // The inter move is the whole number of inter steps that leaves the fine code nearest its
  // middle, and the integrator takes the remainder, so a coarse step that is no whole number of
  // inter steps, or is uneven across a carry, still lands inside the fine range.
  assign plan_ratio = PLAN_WIDTH'(ratio);
  assign plan_coarse = PLAN_WIDTH'(coarse_ratio);
  assign plan_integrator = PLAN_WIDTH'(integrator_seen);
  assign plan_short = plan_up ? plan_level < middle_lower : plan_level > middle_upper;
  assign plan_room = plan_up ? plan_inter != 3'd0 : plan_inter != 3'd7;
  assign plan_value = plan_level < 0 ? '0 : plan_level > PLAN_TOP ? FINE_MAX : LEVEL_WIDTH'(plan_level);

  // Take the coarse step from the integrator's move
  // The plan level keeps the loaded integrator plus or minus the step it assumed, so the step is
  // one difference. A step of zero or less means the measurement failed and the nominal step is kept.
  assign measured_difference = plan_up ? plan_level - plan_integrator : plan_integrator - plan_level;
  assign measured_coarse = measured_difference <= 0 ? coarse_ratio
                           : measured_difference > PLAN_WIDTH'(COARSE_MAX) ? COARSE_MAX
                           : COARSE_WIDTH'(measured_difference);
  assign nominal_step = (PLAN_WIDTH + 3)'(((PLAN_WIDTH + 5)'(ratio) * (PLAN_WIDTH + 5)'(COARSE_QUARTERS)) >> 2);
  assign nominal_coarse = nominal_step > (PLAN_WIDTH + 3)'(COARSE_MAX) ? COARSE_MAX : COARSE_WIDTH'(nominal_step);

  // Track the div8 phase slip in the tracking gear
  // A locked loop keeps the slip within one count. A step the tracking gear can't follow
  // slips while the bang-bang counts stay balanced, so only the div8 count sees it.
  assign slip_tracking = state == STATE_TRACK && !restart && phase == PHASE_TRACKING && !retune_start;
  assign slip_next = slip_tracking ? slip + 7'(count_step) - 7'(COUNTS_PER_CYCLE) : '0;
  assign slip_load = slip_tracking ? count_step != 4'(COUNTS_PER_CYCLE) : slip != '0;

  // Retune from a div8 count in place of a search
  // The codes move by the counted error in measured inter and coarse steps, and the loop
  // relocks in the acquisition gear.
  assign retune_start = state == STATE_TRACK && !restart && automatic_gears && !preset_mode
                        && ratio_state == RATIO_MEASURED
                        && (slip >= 7'(FREQUENCY_LIMIT) || slip <= -7'(FREQUENCY_LIMIT) || off_frequency || one_sided);
  assign retune_window_end = retune == RETUNE_MEASURE && cycles == 10'(SEARCH_SETTLE_CYCLES + RETUNE_WINDOW - 1);
  assign retune_count = 15'(count_total) - 15'(COUNTS_PER_CYCLE * RETUNE_WINDOW);
  assign retune_wide = retune_count > 15'(RETUNE_COUNT_MAX) || retune_count < -15'(RETUNE_COUNT_MAX);
  assign retune_value = retune_level < 0 ? '0 : retune_level > PLAN_TOP ? FINE_MAX : LEVEL_WIDTH'(retune_level);

  // Classify loss of lock
  assign loss_relock = state == STATE_TRACK && (one_sided || timeout) && !retune_start;
  assign loss_search = state == STATE_TRACK && (off_frequency || monitor_loss) && !retune_start;
  assign repeat_loss = loss_valid && loss_coarse == coarse;
  assign repeat_timeout = timeout_valid && timeout_coarse == coarse && timeout_inter == inter;

  // Move the integrator against an inter step, within the rails
  function automatic logic [LEVEL_WIDTH-1:0] move(input logic [LEVEL_WIDTH-1:0] level,
                                                  input logic [LEVEL_WIDTH-1:0] amount,
                                                  input logic down);
    if (down)
      return level > amount ? level - amount : '0;
    return FINE_MAX - level > amount ? level + amount : FINE_MAX;
  endfunction

  // Scale a ratio for the retune, and bound the fine middle by half of it
  function automatic logic [3*PLAN_WIDTH-1:0] bounds_of(input logic [LEVEL_WIDTH-1:0] step);
    logic signed [PLAN_WIDTH-1:0] wide, half;
    wide = PLAN_WIDTH'(step);
    half = PLAN_WIDTH'(step >> 1);
    return {wide + (wide >>> 3), PLAN_MIDDLE + half, PLAN_MIDDLE - half};
  endfunction

  // Take the ratio from the integrator's move
  // A move against the step's sign means the measurement failed, and the
  // nominal ratio is kept instead.
  always_comb begin
    if (ratio_up)
      measured_ratio = integrator_seen < ratio_origin ? ratio_origin - integrator_seen : RATIO_FIRST;
    else
      measured_ratio = integrator_seen > ratio_origin ? integrator_seen - ratio_origin : RATIO_FIRST;
  end

  // Select gear
  always_comb begin
    if (!automatic_gears)
      gear = gear_t'(gear_override - 2'd1);
    else if (phase == PHASE_MIDDLE)
      gear = GEAR_MIDDLE;
    else if (phase == PHASE_TRACKING)
      gear = GEAR_TRACKING;
    else
      gear = GEAR_ACQUISITION;
  end

  // Next state
  always_comb begin
    enter_track = 1'b0;
    state_next = state;
    phase_next = phase;
    coarse_next = coarse;
    inter_next = inter;
    search_bit_next = search_bit;
    cycles_next = cycles + 10'd1;
    count_sum_next = count_total;
    gear_cycles_next = gear_cycles + 11'd1;

    // Hold the counts that nothing reads
    // In acquire and track the div8 window runs only for a retune.
    if ((state == STATE_ACQUIRE || state == STATE_TRACK) && retune == RETUNE_IDLE) begin
      cycles_next = cycles;
      count_sum_next = count_sum;
    end
    ups_next = ups_total;
    good_windows_next = good_windows;
    loss_armed_next = loss_armed;
    restart_next = restart;
    restart_cycles_next = restart_cycles;
    saturated_cycles_next = (high || low) ? ((saturated_side == high) ? saturated_cycles + 5'd1 : 5'd1) : 5'd0;
    saturated_side_next = high;
    ratio_state_next = ratio_state;
    ratio_next = ratio;
    ratio_origin_next = ratio_origin;
    ratio_up_next = ratio_up;
    plan_next = plan;
    plan_measure_next = plan_measure;
    plan_up_next = plan_up;
    plan_second_next = plan_second;
    plan_fit_next = plan_fit;
    plan_level_next = plan_level;
    plan_inter_next = plan_inter;
    coarse_state_next = coarse_state;
    coarse_ratio_next = coarse_ratio;
    loss_valid_next = loss_valid;
    loss_coarse_next = loss_coarse;
    timeout_valid_next = timeout_valid;
    timeout_coarse_next = timeout_coarse;
    timeout_inter_next = timeout_inter;

    // Count the cycles locked in track, up to the history's clear
    // The count restarts on every entry to track, so it is held at zero outside it. It stands still
    // while the history is empty, since a loss or a timeout is recorded only on leaving track.
    if (state != STATE_TRACK || restart)
      sustain_cycles_next = '0;
    else if (sustain_cycles != 12'(HISTORY_CLEAR_CYCLES - 1) && (loss_valid || timeout_valid))
      sustain_cycles_next = sustain_cycles + 12'd1;
    else
      sustain_cycles_next = sustain_cycles;
    retune_next = retune;
    retune_error_next = retune_error;
    retune_level_next = retune_level;
    retune_moves_next = retune_moves;
    retune_coarse_next = retune_coarse;
    loss_seen_next = loss_seen && !clear_loss;
    filter_load = 1'b0;
    filter_freeze = 1'b0;
    filter_value = FINE_START;

    case (state)

      // Hold start-up codes
      STATE_STARTUP: begin
        filter_load = 1'b1;
        if (cycles == 10'(STARTUP_CYCLES - 1)) begin
          state_next = STATE_COARSE;
          coarse_next = 5'(START_COARSE);
          inter_next = 3'(COARSE_SEARCH_INTER);
          search_bit_next = 3'd4;
          cycles_next = '0;
          count_sum_next = '0;
        end
      end

      // Search coarse then inter, most significant bit first
      STATE_COARSE, STATE_INTER: begin
        filter_load = 1'b1;
        if (state == STATE_COARSE)
          filter_value = LEVEL_WIDTH'(COARSE_SEARCH_FINE << FRACTION);
        if (cycles < 10'(SEARCH_SETTLE_CYCLES))
          count_sum_next = '0;
        if (restart) begin
          cycles_next = cycles;
          restart_cycles_next = restart_cycles + 2'd1;
          if (restart_cycles == 2'(DIVIDER_RESET_CYCLES - 1)) begin
            restart_next = 1'b0;
            state_next = STATE_ACQUIRE;
            phase_next = PHASE_PULL;
            gear_cycles_next = '0;
            ups_next = '0;
            good_windows_next = '0;
          end
        end else if (window_end) begin
          cycles_next = '0;
          count_sum_next = '0;
          if (state == STATE_COARSE) begin
            if (search_fast)
              coarse_next[search_bit] = 1'b0;
            if (search_bit == 3'd0) begin
              state_next = STATE_INTER;
              inter_next = 3'd4;
              search_bit_next = 3'd2;
            end else begin
              coarse_next[search_bit - 3'd1] = 1'b1;
              search_bit_next = search_bit - 3'd1;
            end
          end else begin
            if (search_fast)
              inter_next[inter_bit] = 1'b0;
            if (search_bit == 3'd0) begin
              restart_next = 1'b1;
              restart_cycles_next = '0;
            end else begin
              inter_next[inter_bit - 2'd1] = 1'b1;
              search_bit_next = search_bit - 3'd1;
            end
          end
        end
      end

      // Acquire, measure the bank ratios once, then track
      STATE_ACQUIRE, STATE_TRACK: begin

        // Step the plan
        case (plan)
          PLAN_NOMINAL: begin
            coarse_ratio_next = nominal_coarse;
            plan_next = PLAN_LOAD;
          end
          PLAN_LOAD: begin
            plan_level_next = plan_up ? plan_integrator - plan_coarse : plan_integrator + plan_coarse;
            plan_inter_next = inter;
            plan_next = PLAN_STEP;
          end
          PLAN_STEP: begin
            if (plan_short && plan_room) begin
              plan_level_next = plan_up ? plan_level + plan_ratio : plan_level - plan_ratio;
              plan_inter_next = plan_up ? plan_inter - 3'd1 : plan_inter + 3'd1;
            end else begin
              // Measure only where the inter bank reaches the fine middle
              // A plan cut short by the inter bank's end leaves the fine code near one end, and a
              // real step larger than the nominal one then runs it out of range (ff).
              plan_fit_next = !plan_short && plan_level >= PLAN_LOW && plan_level <= PLAN_HIGH
                              && (plan_up ? coarse != 5'd31 : coarse != 5'd0);
              plan_next = PLAN_APPLY;
            end
          end
          default: ;
        endcase

        // Clear the loss history after a long enough lock
        if (state == STATE_TRACK && !restart && sustain_cycles == 12'(HISTORY_CLEAR_CYCLES - 1)) begin
          loss_valid_next = 1'b0;
          timeout_valid_next = 1'b0;
        end

        // Close bb_up windows
        if (lock_window_end || loss_window_end)
          ups_next = '0;
        if (lock_window_end)
          good_windows_next = balanced ? good_windows + 2'd1 : 2'd0;
        if (loss_window_end)
          loss_armed_next = 1'b1;

        // Take the first event that applies
        if (restart) begin
          filter_freeze = 1'b1;
          plan_next = PLAN_IDLE;
          cycles_next = cycles;
          count_sum_next = count_sum;
          restart_cycles_next = restart_cycles + 2'd1;
          if (restart_cycles == 2'(DIVIDER_RESET_CYCLES - 1)) begin
            restart_next = 1'b0;
            state_next = STATE_ACQUIRE;
            phase_next = PHASE_PULL;
            gear_cycles_next = '0;
            ups_next = '0;
            good_windows_next = '0;
          end
        end else if (retune != RETUNE_IDLE) begin
          filter_freeze = 1'b1;
          plan_next = PLAN_IDLE;
          gear_cycles_next = '0;
          case (retune)

            // Count div8 with the codes held
            RETUNE_MEASURE: begin
              if (cycles < 10'(SEARCH_SETTLE_CYCLES))
                count_sum_next = '0;
              if (retune_window_end && retune_wide) begin
                retune_next = RETUNE_IDLE;
                state_next = STATE_STARTUP;
                cycles_next = 10'(STARTUP_CYCLES - 1);
              end else if (retune_window_end) begin
                retune_error_next = 6'(retune_count);
                retune_level_next = plan_integrator;
                retune_next = RETUNE_SCALE;
              end
            end

            // Scale the count to fine LSB, one count a cycle
            RETUNE_SCALE: begin
              if (retune_error > 0) begin
                retune_level_next = retune_level - retune_scale;
                retune_error_next = retune_error - 6'sd1;
              end else if (retune_error < 0) begin
                retune_level_next = retune_level + retune_scale;
                retune_error_next = retune_error + 6'sd1;
              end else begin
                retune_next = RETUNE_JUDGE;
              end
            end

            // Judge the next step against the level, one edge ahead of the step
            // The compares and the adds of one step missed setup at the slow corner on one edge.
            RETUNE_JUDGE: begin
              retune_moves_next = {
                retune_level > middle_upper && inter != 3'd7,
                retune_level < middle_lower && inter != 3'd0,
                retune_level > PLAN_TOP && coarse != 5'd31 && !retune_coarse && coarse_state == RATIO_MEASURED,
                retune_level < 0 && coarse != 5'd0 && !retune_coarse && coarse_state == RATIO_MEASURED
              };
              retune_next = RETUNE_STEP;
            end

            // Step inter toward the fine middle, and coarse once where the fine bank runs out
            // A coarse step is taken only past the fine bank's ends, because the carries make it the
            // least certain move, and the acquisition gear's hand-offs finish a level near an end.
            RETUNE_STEP: begin
              retune_next = RETUNE_JUDGE;
              if (retune_moves[3]) begin
                inter_next = inter + 3'd1;
                retune_level_next = retune_level - plan_ratio;
              end else if (retune_moves[2]) begin
                inter_next = inter - 3'd1;
                retune_level_next = retune_level + plan_ratio;
              end else if (retune_moves[1]) begin
                coarse_next = coarse + 5'd1;
                retune_coarse_next = 1'b1;
                retune_level_next = retune_level - plan_coarse;
              end else if (retune_moves[0]) begin
                coarse_next = coarse - 5'd1;
                retune_coarse_next = 1'b1;
                retune_level_next = retune_level + plan_coarse;
              end else begin
                retune_next = RETUNE_LOAD;
              end
            end

            // Load the level one edge after the last step
            // The step compares against the measured ratio, and a load that followed them on the
            // same edge missed setup into the modulator at the slow corner.
            RETUNE_LOAD: begin
              filter_load = 1'b1;
              filter_value = retune_value;
              retune_next = RETUNE_IDLE;
              restart_next = 1'b1;
              restart_cycles_next = '0;
              saturated_cycles_next = '0;
            end

            default: ;
          endcase
        end else if (range_exhausted) begin
          state_next = STATE_CAL_FAIL;
        end else if (state == STATE_ACQUIRE && timeout) begin
          plan_next = PLAN_IDLE;
          if (repeat_timeout) begin
            state_next = STATE_CAL_FAIL;
          end else begin
            timeout_valid_next = 1'b1;
            timeout_coarse_next = coarse;
            timeout_inter_next = inter;
            state_next = STATE_STARTUP;
            cycles_next = 10'(STARTUP_CYCLES - 1);
          end
        end else if (retune_start) begin
          state_next = STATE_ACQUIRE;
          phase_next = PHASE_PULL;
          retune_next = RETUNE_MEASURE;
          retune_coarse_next = 1'b0;
          cycles_next = '0;
          count_sum_next = '0;
          gear_cycles_next = '0;
          plan_next = PLAN_IDLE;
          loss_seen_next = 1'b1;
        end else if (loss_relock || loss_search) begin
          plan_next = PLAN_IDLE;
          loss_seen_next = 1'b1;
          loss_valid_next = 1'b1;
          loss_coarse_next = coarse;
          if (repeat_loss) begin
            state_next = STATE_CAL_FAIL;
          end else if (loss_search) begin
            state_next = STATE_STARTUP;
            cycles_next = 10'(STARTUP_CYCLES - 1);
          end else if (preset_mode) begin
            state_next = STATE_ACQUIRE;
            phase_next = PHASE_PULL;
            gear_cycles_next = '0;
            ups_next = '0;
            good_windows_next = '0;
          end else begin
            restart_next = 1'b1;
            restart_cycles_next = '0;
          end
        end else if (plan == PLAN_APPLY && plan_measure && !plan_fit && !plan_second) begin
          plan_up_next = !plan_up;
          plan_second_next = 1'b1;
          plan_next = PLAN_LOAD;
        end else if (plan == PLAN_APPLY && plan_measure && !plan_fit) begin
          coarse_state_next = RATIO_MEASURED;
          plan_next = PLAN_IDLE;
          enter_track = 1'b1;
        end else if (plan == PLAN_APPLY) begin
          if (plan_measure)
            coarse_state_next = RATIO_MEASURING;
          coarse_next = plan_up ? coarse + 5'd1 : coarse - 5'd1;
          inter_next = plan_inter;
          filter_load = 1'b1;
          filter_value = plan_value;
          plan_level_next = plan_up ? plan_level + plan_coarse : plan_level - plan_coarse;
          plan_next = PLAN_IDLE;
          phase_next = PHASE_PULL;
          gear_cycles_next = '0;
          ups_next = '0;
          good_windows_next = '0;
          saturated_cycles_next = '0;
        end else if (lock_detected) begin
          phase_next = PHASE_MIDDLE;
          gear_cycles_next = '0;
        end else if (middle_done && state == STATE_TRACK) begin
          phase_next = PHASE_TRACKING;
          gear_cycles_next = '0;
          ups_next = '0;
          loss_armed_next = 1'b0;
        end else if (middle_done && automatic_gears && ratio_state == RATIO_NONE) begin
          ratio_state_next = RATIO_MEASURING;
          ratio_origin_next = integrator_seen;
          ratio_up_next = inter == 3'd0 || (inter != 3'd7 && integrator_seen >= FINE_START);
          inter_next = ratio_up_next ? inter + 3'd1 : inter - 3'd1;
          filter_load = 1'b1;
          filter_value = move(integrator_seen, RATIO_FIRST, ratio_up_next);
          phase_next = PHASE_PULL;
          gear_cycles_next = '0;
          ups_next = '0;
          good_windows_next = '0;
        end else if (middle_done && automatic_gears && ratio_state == RATIO_MEASURING
                     && coarse_state == RATIO_NONE) begin
          ratio_state_next = RATIO_MEASURED;
          ratio_next = measured_ratio;
          plan_measure_next = 1'b1;
          plan_up_next = inter >= 3'd4;
          plan_second_next = 1'b0;
          plan_next = PLAN_NOMINAL;
        end else if (middle_done) begin
          if (ratio_state == RATIO_MEASURING) begin
            ratio_state_next = RATIO_MEASURED;
            ratio_next = measured_ratio;
          end
          if (coarse_state == RATIO_MEASURING) begin
            coarse_state_next = RATIO_MEASURED;
            coarse_ratio_next = measured_coarse;
          end
          enter_track = 1'b1;
        end else if (handoff) begin
          inter_next = high ? inter + 3'd1 : inter - 3'd1;
          filter_load = 1'b1;
          filter_value = move(integrator_seen, ratio, high);

          // Move the coarse measurement's reference with the integrator
          // A coarse step far from the nominal one runs the fine code to an end while it is
          // measured (8.4 inter steps at ff_hot against 5.25), and the hand-off moves both alike.
          if (coarse_state == RATIO_MEASURING)
            plan_level_next = high ? plan_level - plan_ratio : plan_level + plan_ratio;
          phase_next = PHASE_PULL;
          gear_cycles_next = '0;
          ups_next = '0;
          good_windows_next = '0;
          saturated_cycles_next = '0;
        end else if (coarse_handoff) begin
          plan_measure_next = 1'b0;
          plan_up_next = high;
          plan_next = PLAN_LOAD;
        end

        // Enter the tracking gear
        if (enter_track) begin
          state_next = STATE_TRACK;
          phase_next = PHASE_TRACKING;
          gear_cycles_next = '0;
          ups_next = '0;
          loss_armed_next = 1'b0;
          cycles_next = '0;
          count_sum_next = '0;
        end
      end

      // Hold codes after a failed calibration
      STATE_CAL_FAIL: begin
        filter_freeze = 1'b1;
        cycles_next = cycles;
        count_sum_next = count_sum;
      end

      default: ;

    endcase

    // Enter a search through one start-up cycle, or reload presets in preset mode
    if (state_next == STATE_STARTUP && state != STATE_STARTUP) begin
      ratio_state_next = RATIO_NONE;
      coarse_state_next = RATIO_NONE;
      plan_next = PLAN_IDLE;
      retune_next = RETUNE_IDLE;
      coarse_next = 5'(START_COARSE);
      inter_next = 3'(START_INTER);
      restart_next = 1'b0;
    end

    // Leave unused codes through a new search
    // An upset that leaves a register on an unused code would otherwise hold the loop with neither
    // lock nor cal_fail raised.
    if (state > STATE_CAL_FAIL || phase > PHASE_TRACKING || plan > PLAN_APPLY || retune > RETUNE_LOAD
        || ratio_state > RATIO_MEASURED || coarse_state > RATIO_MEASURED) begin
      state_next = STATE_STARTUP;
      phase_next = PHASE_PULL;
      coarse_next = 5'(START_COARSE);
      inter_next = 3'(START_INTER);
      cycles_next = 10'(STARTUP_CYCLES - 1);
      restart_next = 1'b0;
      ratio_state_next = RATIO_NONE;
      coarse_state_next = RATIO_NONE;
      plan_next = PLAN_IDLE;
      retune_next = RETUNE_IDLE;
    end

    // Load presets
    if (preset_mode && (hold || !preset_mode_last || state == STATE_STARTUP || searching
                        || state_next == STATE_STARTUP)) begin
      state_next = STATE_ACQUIRE;
      phase_next = PHASE_PULL;
      coarse_next = preset_coarse;
      inter_next = preset_inter;
      filter_load = 1'b1;
      filter_freeze = 1'b0;
      filter_value = widen_preset(preset_fine);
      gear_cycles_next = '0;
      ups_next = '0;
      good_windows_next = '0;
      restart_next = 1'b0;
      saturated_cycles_next = '0;
      plan_next = PLAN_IDLE;
      retune_next = RETUNE_IDLE;
    end

    // Return to start-up while disabled
    if (!enable) begin
      state_next = STATE_STARTUP;
      phase_next = PHASE_PULL;
      coarse_next = 5'(START_COARSE);
      inter_next = 3'(START_INTER);
      cycles_next = '0;
      count_sum_next = '0;
      restart_next = 1'b0;
      ratio_state_next = RATIO_NONE;
      coarse_state_next = RATIO_NONE;
      plan_next = PLAN_IDLE;
      retune_next = RETUNE_IDLE;
      loss_valid_next = 1'b0;
      timeout_valid_next = 1'b0;
      loss_seen_next = 1'b0;
      filter_load = 1'b1;
      filter_freeze = 1'b0;
      filter_value = FINE_START;
    end
  end

  // Count div8 in each lock window
  assign lock_window_start = gear_cycles_next[5:0] == 6'd0;
  assign lock_count_next = lock_window_start ? 10'd0 : lock_count + 10'(count_locked);
  assign last_lock_count_next = lock_window_end ? lock_count + 10'(count_locked) : last_lock_count;
  assign pair_count_next = 12'(last_lock_count_next) + 12'(lock_count_next);

  // Register the status outputs
  // They come from flip-flops, so they can't glitch as the state changes.
  assign lock_next = state_next == STATE_TRACK && !restart_next;
  assign cal_fail_next = state_next == STATE_CAL_FAIL;

  // Judge the frequency once a sub-window
  assign frequency_wide_next = monitor_end ? monitor_total >= MONITOR_WIDTH'(COUNTS_PER_CYCLE * FREQUENCY_WINDOW + FREQUENCY_LIMIT)
                                             || monitor_total <= MONITOR_WIDTH'(COUNTS_PER_CYCLE * FREQUENCY_WINDOW - FREQUENCY_LIMIT)
                                           : frequency_wide;

  // Clock the every-edge flip-flops through an always-on gate, level with the gated groups
  clock_gate every_edge_gate (.clk (clk), .enable (1'b1), .gated_clk (every_edge_clk));

  // Clock every edge what moves every edge in tracking
  // Each split register is two variables, since Icarus leaves a variable unknown where a process
  // and a port drive different bits of it.
  assign ups = {ups_high, ups_low};
  assign gear_cycles = {gear_cycles_high, gear_cycles_low};
  always_ff @(posedge every_edge_clk or negedge rst_n) begin
    if (!rst_n) begin
      ups_low          <= '0;
      gear_cycles_low  <= '0;
      bb_up_last       <= 1'b0;
    end else begin
      ups_low          <= ups_next[1:0];
      gear_cycles_low  <= gear_cycles_next[1:0];
      bb_up_last       <= bb_up;
    end
  end

  // Load the slip only on a div8 step other than four, or to clear it
  enabled_register #(
    .WIDTH (7)
  ) slip_register (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (slip_load),
    .next   (slip_next),
    .value  (slip)
  );

  // Gate every other register on a change
  gated_register #(
    .WIDTH (7)
  ) ups_upper (
    .clk   (clk),
    .rst_n (rst_n),
    .next  (ups_next[8:2]),
    .value (ups_high)
  );

  gated_register #(
    .WIDTH (29),
    .RESET ({STATE_STARTUP, PHASE_PULL, 5'(START_COARSE), 3'(START_INTER), 3'd4, 2'd0, 1'b0, 1'b0, 2'd0,
             3'd0, 1'b0, 1'b0, 1'b0, 1'b0})
  ) mode_register (
    .clk   (clk),
    .rst_n (rst_n),
    .next  ({state_next, phase_next, coarse_next, inter_next, search_bit_next, good_windows_next,
             loss_armed_next, restart_next, restart_cycles_next, monitor_windows_next, preset_mode,
             loss_seen_next, lock_next, cal_fail_next}),
    .value ({state, phase, coarse, inter, search_bit, good_windows, loss_armed, restart, restart_cycles,
             monitor_windows, preset_mode_last, loss_seen, lock, cal_fail})
  );

  gated_register #(
    .WIDTH (44),
    .RESET ({RATIO_NONE, 1'b0, PLAN_IDLE, 1'b0, 1'b0, 1'b0, 1'b0, 3'd0, RATIO_NONE, 1'b0, 5'd0, 1'b0, 5'd0,
             3'd0, RETUNE_IDLE, 6'd0, 4'd0, 1'b0})
  ) calibration_register (
    .clk   (clk),
    .rst_n (rst_n),
    .next  ({ratio_state_next, ratio_up_next, plan_next, plan_measure_next, plan_up_next, plan_second_next,
             plan_fit_next, plan_inter_next, coarse_state_next, loss_valid_next, loss_coarse_next,
             timeout_valid_next, timeout_coarse_next, timeout_inter_next, retune_next, retune_error_next,
             retune_moves_next, retune_coarse_next}),
    .value ({ratio_state, ratio_up, plan, plan_measure, plan_up, plan_second, plan_fit, plan_inter,
             coarse_state, loss_valid, loss_coarse, timeout_valid, timeout_coarse, timeout_inter, retune,
             retune_error, retune_moves, retune_coarse})
  );

  gated_register #(
    .WIDTH (24)
  ) search_count_register (
    .clk   (clk),
    .rst_n (rst_n),
    .next  ({cycles_next, count_sum_next}),
    .value ({cycles, count_sum})
  );

  gated_register #(
    .WIDTH (9)
  ) gear_count_upper (
    .clk   (clk),
    .rst_n (rst_n),
    .next  (gear_cycles_next[10:2]),
    .value (gear_cycles_high)
  );

  gated_register #(
    .WIDTH (32)
  ) lock_count_register (
    .clk   (clk),
    .rst_n (rst_n),
    .next  ({lock_count_next, last_lock_count_next, pair_count_next}),
    .value ({lock_count, last_lock_count, pair_count})
  );

  // Enable the ratios, levels and saturation count from short decodes
  // Their next values come through the event chain, and a change compare after it missed setup
  // into the clock gates by up to 0.31 ns at the slow corner. Each enable covers every edge on
  // which the group can change.
  enabled_register #(
    .WIDTH (2 * LEVEL_WIDTH + COARSE_WIDTH),
    .RESET ({RATIO_FIRST, FINE_START, COARSE_WIDTH'(0)})
  ) ratio_register (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (middle_done || plan == PLAN_NOMINAL),
    .next   ({ratio_next, ratio_origin_next, coarse_ratio_next}),
    .value  ({ratio, ratio_origin, coarse_ratio})
  );

  // Keep the retune's scale and the fine middle's bounds in registers
  // They follow the ratio, which holds still once measured, one edge later, so that no adder lies
  // between the ratio and the plan's and retune's compares. The plan's first step comes two edges
  // after a new ratio.
  gated_register #(
    .WIDTH (3 * PLAN_WIDTH),
    .RESET (bounds_of(RATIO_FIRST))
  ) bound_register (
    .clk   (clk),
    .rst_n (rst_n),
    .next  (bounds_of(ratio)),
    .value ({retune_scale, middle_upper, middle_lower})
  );

  enabled_register #(
    .WIDTH (2 * PLAN_WIDTH)
  ) level_register (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (plan != PLAN_IDLE || retune != RETUNE_IDLE || coarse_state == RATIO_MEASURING),
    .next   ({plan_level_next, retune_level_next}),
    .value  ({plan_level, retune_level})
  );

  enabled_register #(
    .WIDTH (6)
  ) saturation_register (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (high || low || saturated_cycles != '0 || saturated_side != high),
    .next   ({saturated_cycles_next, saturated_side_next}),
    .value  ({saturated_cycles, saturated_side})
  );

  gated_register #(
    .WIDTH (12)
  ) sustain_register (
    .clk   (clk),
    .rst_n (rst_n),
    .next  (sustain_cycles_next),
    .value (sustain_cycles)
  );

  // Enable the frequency judgement at each sub-window end and one edge after it
  // Its next value comes from the monitor's four-count sum, too late for a change compare.
  enabled_register #(
    .WIDTH (2)
  ) frequency_register (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (monitor_end || frequency_judge),
    .next   ({frequency_end, frequency_wide_next}),
    .value  ({frequency_judge, frequency_wide})
  );

  assign div_rst = restart;

endmodule
