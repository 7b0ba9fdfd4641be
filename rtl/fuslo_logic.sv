// Fuslo loop logic
module fuslo_logic
  import fuslo_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        bb_up,
  input  logic        div8,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        wr,
  output logic [7:0]  rdata,
  output logic [4:0]  coarse,
  output logic [2:0]  inter,
  output logic [30:0] fine_th,
  output logic        div_rst,
  output logic        lock,
  output logic        cal_fail,
  output logic [4:0]  fine_integer
);

  logic [1:0] reset_sync;
  logic reset_n;
  logic [3:0] count_step;
  logic enable, preset_mode, hold, clear_loss, loss_seen;
  logic [1:0] gear_override;
  logic [4:0] preset_coarse;
  logic [2:0] preset_inter;
  logic [7:0] preset_fine;
  gain_t gain_acquisition, gain_middle, gain_tracking;
  state_t state;
  gear_t gear;
  logic filter_load, filter_freeze;
  logic [LEVEL_WIDTH-1:0] filter_value, integrator;
  logic [LEVEL_WIDTH-1:RESIDUE_LSB] up_level, down_level, held_level;
  logic filter_hold;
  logic [4:0] fine;
  logic [MONITOR_WIDTH-1:0] monitor_count, monitor_total;
  logic monitor_valid, monitor_flag, monitor_window_end;

  // Synchronise reset release
  // Two plain flip-flops on ref_clk: the first may go metastable as rst_n releases, so it feeds
  // nothing but the second, and no change compare or clock gate.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  div8_counter counter (
    .ref_clk    (ref_clk),
    .reset_n    (reset_n),
    .div8       (div8),
    .rst_n      (rst_n),
    .count_step (count_step)
  );

  frequency_monitor monitor (
    .clk        (ref_clk),
    .rst_n      (reset_n),
    .count_step (count_step),
    .count      (monitor_count),
    .total      (monitor_total),
    .valid      (monitor_valid),
    .flag       (monitor_flag),
    .window_end (monitor_window_end)
  );

  registers bus (
    .clk              (ref_clk),
    .rst_n            (reset_n),
    .addr             (addr),
    .wdata            (wdata),
    .wr               (wr),
    .rdata            (rdata),
    .enable           (enable),
    .preset_mode      (preset_mode),
    .hold             (hold),
    .gear_override    (gear_override),
    .preset_coarse    (preset_coarse),
    .preset_inter     (preset_inter),
    .preset_fine      (preset_fine),
    .gain_acquisition (gain_acquisition),
    .gain_middle      (gain_middle),
    .gain_tracking    (gain_tracking),
    .clear_loss       (clear_loss),
    .state            (state),
    .lock             (lock),
    .loss_seen        (loss_seen),
    .cal_fail         (cal_fail),
    .coarse           (coarse),
    .inter            (inter),
    .fine             (fine),
    .monitor_count    (monitor_count),
    .monitor_valid    (monitor_valid),
    .monitor_flag     (monitor_flag)
  );

  sequencer control (
    .clk           (ref_clk),
    .rst_n         (reset_n),
    .bb_up         (bb_up),
    .count_step    (count_step),
    .monitor_flag  (monitor_flag),
    .monitor_end   (monitor_window_end),
    .monitor_total (monitor_total),
    .enable        (enable),
    .preset_mode   (preset_mode),
    .hold          (hold),
    .gear_override (gear_override),
    .preset_coarse (preset_coarse),
    .preset_inter  (preset_inter),
    .preset_fine   (preset_fine),
    .clear_loss    (clear_loss),
    .fine          (fine),
    .integrator    (integrator),
    .state         (state),
    .coarse        (coarse),
    .inter         (inter),
    .gear          (gear),
    .filter_load   (filter_load),
    .filter_freeze (filter_freeze),
    .filter_value  (filter_value),
    .div_rst       (div_rst),
    .lock          (lock),
    .loss_seen     (loss_seen),
    .cal_fail      (cal_fail)
  );

  // Fine path
  // bb_up is the detector's decision from edge k, held by its latch, and is
  // taken at edge k+1 straight into the integrator and the fine code
  // registers. The codes therefore move one reference cycle after the decision.
  pi_filter filter (
    .clk              (ref_clk),
    .rst_n            (reset_n),
    .bb_up            (bb_up),
    .load             (filter_load),
    .freeze           (filter_freeze),
    .load_value       (filter_value),
    .gear             (gear),
    .gain_acquisition (gain_acquisition),
    .gain_middle      (gain_middle),
    .gain_tracking    (gain_tracking),
    .integrator       (integrator),
    .up_level         (up_level),
    .down_level       (down_level),
    .held_level       (held_level),
    .hold             (filter_hold)
  );

  dsm modulator (
    .clk        (ref_clk),
    .rst_n      (reset_n),
    .bb_up      (bb_up),
    .hold       (filter_hold),
    .up_level   (up_level),
    .down_level (down_level),
    .held_level (held_level),
    .code       (fine)
  );

  thermometer encoder (
    .code             (fine),
    .thermometer_code (fine_th)
  );

  assign fine_integer = integrator[LEVEL_WIDTH-1:FRACTION];

endmodule
