// Loop logic around a behavioural DCO
`timescale 1ns / 1fs
module loop_bench;

  localparam real REF_PERIOD = 8.0;
  localparam real REF_START = 4.0;
  localparam real RETUNE = 0.01;
  localparam real TARGET_GHZ = 4.0;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic bb_up = 1'b0;
  logic div8 = 1'b0;
  logic wr = 1'b0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic [7:0] rdata;
  logic [4:0] coarse, fine_integer;
  logic [2:0] inter;
  logic [30:0] fine_th;
  logic div_rst, lock, cal_fail;

  real centre_mhz, coarse_mhz, inter_mhz, fine_mhz, drift_mhz_per_us, noise_ps, start_ps;
  real step_mhz, step_ns;
  real error_ns, now_ns, frequency_ghz, phase_time, phase_cycles, target_cycles, wake_ns, wait_ns;
  logic rising;
  logic decision = 1'b0;
  int cycles, seed, release_cycles, cycle, div8_edges, preset;
  int lock_cycle, loss_cycle, state_last, inter_last;
  int noise_seed;

  fuslo_logic core (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .bb_up        (bb_up),
    .div8         (div8),
    .addr         (addr),
    .wdata        (wdata),
    .wr           (wr),
    .rdata        (rdata),
    .coarse       (coarse),
    .inter        (inter),
    .fine_th      (fine_th),
    .div_rst      (div_rst),
    .lock         (lock),
    .cal_fail     (cal_fail),
    .fine_integer (fine_integer)
  );

  // Tune the DCO from the codes
  // Every bank is linear here. centre_mhz is the offset from 4.000 GHz at
  // codes (16, 1, 16), the drift starts at time zero and the step at
  // step_ns.
  function automatic real frequency();
    return TARGET_GHZ + 1e-3 * (centre_mhz
           + coarse_mhz * (real'(coarse) - 16.0)
           + inter_mhz * (real'(inter) - 1.0)
           + fine_mhz * (real'($countones(fine_th)) - 16.0)
           + drift_mhz_per_us * $realtime / 1000.0
           + ($realtime >= step_ns ? step_mhz : 0.0));
  endfunction

  // Time of the next retune, just after the codes settle on a reference edge
  // The search starts a picosecond on, so that rounding at a retune instant
  // never returns that same instant.
  function automatic real next_retune(input real now);
    return REF_START + RETUNE
           + REF_PERIOD * ($floor((now + 1e-3 - REF_START - RETUNE) / REF_PERIOD) + 1.0);
  endfunction

  // Divide the DCO by 8, stopped while div_rst is high
  // The DCO phase is integrated piecewise between reference edges, since a
  // half period timed at the old frequency across a code change puts an
  // error of about 0.1 ps on the edge that depends on which side of the
  // reference edge the divider sits. The divider restarts release_cycles DCO
  // cycles after div_rst falls, with that first div8 edge also a
  // divide-by-32 edge.
  initial begin
    frequency_ghz = frequency();
    phase_time = 0.0;
    phase_cycles = 0.0;
    target_cycles = 4.0;
    rising = 1'b1;
    div8_edges = 0;
    forever begin
      wake_ns = next_retune($realtime);
      wait_ns = (target_cycles - phase_cycles - ($realtime - phase_time) * frequency_ghz) / frequency_ghz;
      if ($realtime + wait_ns < wake_ns) begin
        #(wait_ns);
        div8 = rising;
        if (rising && div8_edges % 4 == 0)
          decide();
        div8_edges += int'(rising);
        rising = !rising;
        target_cycles += 4.0;
      end else begin
        #(wake_ns - $realtime);
        phase_cycles += ($realtime - phase_time) * frequency_ghz;
        phase_time = $realtime;
        frequency_ghz = frequency();
        if (div_rst) begin
          div8 = 1'b0;
          @(negedge div_rst);
          phase_cycles = 0.0;
          phase_time = $realtime;
          frequency_ghz = frequency();
          target_cycles = real'(release_cycles);
          rising = 1'b1;
          div8_edges = 0;
        end
      end
    end
  end

  // Compare a divide-by-32 edge with the nearest reference edge
  task automatic decide();
    now_ns = $realtime;
    error_ns = now_ns - (REF_START + REF_PERIOD * $floor((now_ns - REF_START) / REF_PERIOD + 0.5));
    decision = error_ns + 1e-3 * noise_ps * $dist_normal(noise_seed, 0, 1000) / 1000.0 > 0.0;
  endtask

  // Present the decision after the edge it belongs to
  // Every divider edge lies within half a period of its reference edge, so
  // the decision is known by the falling edge and the logic takes it on the
  // next rising edge.
  always @(negedge ref_clk)
    bb_up = decision;

  // Write one register on the next edge
  task automatic write(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    wr = 1'b1;
    addr = address;
    wdata = data;
    @(negedge ref_clk);
    wr = 1'b0;
    addr = 4'd10;
  endtask

  initial begin
    if (!$value$plusargs("centre_mhz=%f", centre_mhz)) centre_mhz = 0.0;
    if (!$value$plusargs("coarse_mhz=%f", coarse_mhz)) coarse_mhz = 17.0;
    if (!$value$plusargs("inter_mhz=%f", inter_mhz)) inter_mhz = 3.5;
    if (!$value$plusargs("fine_mhz=%f", fine_mhz)) fine_mhz = 0.5;
    if (!$value$plusargs("drift_mhz_per_us=%f", drift_mhz_per_us)) drift_mhz_per_us = 0.0;
    if (!$value$plusargs("noise_ps=%f", noise_ps)) noise_ps = 1.0;
    if (!$value$plusargs("start_ps=%f", start_ps)) start_ps = 0.0;
    if (!$value$plusargs("step_mhz=%f", step_mhz)) step_mhz = 0.0;
    if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = 0.0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 6000;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("release_cycles=%d", release_cycles)) release_cycles = 32;
    if (!$value$plusargs("preset=%d", preset)) preset = -1;
    noise_seed = seed;
    release_cycles = release_cycles + $rtoi(start_ps * 1e-3 * TARGET_GHZ);
    addr = 4'd10;
  end

  // Reset, then optionally start in preset mode
  initial begin
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    #1;
    if (preset >= 0) begin
      repeat (3) @(negedge ref_clk);
      write(4'd1, 8'(preset >> 16));
      write(4'd2, 8'((preset >> 8) & 7));
      write(4'd3, 8'(preset & 255));
      write(4'd0, 8'h03);
    end
  end

  // Clock
  initial begin
    #(REF_START);
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD / 2.0) ref_clk = 1'b0;
      #(REF_PERIOD / 2.0);
    end
  end

  // Report events and the result
  initial begin
    lock_cycle = -1;
    loss_cycle = -1;
    state_last = -1;
    inter_last = -1;
    for (cycle = 0; cycle < cycles; cycle++) begin
      @(posedge ref_clk);
      #1;
      if (int'(core.state) != state_last || int'(inter) != inter_last)
        $display("cycle %0d state %0d codes %0d %0d %0d integer %0d lock %0d div_rst %0d f_mhz %.3f",
                 cycle, core.state, coarse, inter, $countones(fine_th), fine_integer, lock,
                 div_rst, 1e3 * frequency() - 4000.0);
      state_last = int'(core.state);
      inter_last = int'(inter);
      if (lock && lock_cycle < 0)
        lock_cycle = cycle;
      if (core.loss_seen && loss_cycle < 0)
        loss_cycle = cycle;

      // Name the cause of a loss of lock taken on the next edge
      @(negedge ref_clk);
      #(REF_PERIOD / 4.0);
      if (core.control.timeout && core.state == 3'd3)
        $display("cycle %0d acquire timeout at codes %0d %0d", cycle + 1, coarse, inter);
      if (core.control.loss_relock || core.control.loss_search)
        $display("cycle %0d loss of lock: one-sided %0d, frequency %0d, timeout %0d, repeated %0d",
                 cycle + 1, core.control.one_sided, core.control.off_frequency,
                 core.control.timeout, core.control.repeat_loss);
      if (core.control.retune_start)
        $display("cycle %0d retune: slip %0d, frequency %0d, one-sided %0d",
                 cycle + 1, core.control.slip, core.control.off_frequency, core.control.one_sided);
    end
    $display("lock_cycle = %0d", lock_cycle);
    $display("loss_cycle = %0d", loss_cycle);
    $display("cal_fail = %0d", cal_fail);
    $display("final_codes = %0d %0d %0d", coarse, inter, $countones(fine_th));
    $display("final_error_mhz = %.3f", 1e3 * frequency() - 4000.0);
    $display("ratio_lsb = %.3f", real'(core.control.ratio) / 16384.0);
    $finish;
  end

endmodule
