// Fuslo loop logic
module fuslo_logic
  import fuslo_pkg::*;
(
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        bb_up,
  input  logic        hold,
  input  logic [4:0]  preset_coarse,
  input  logic [2:0]  preset_inter,
  input  logic [7:0]  preset_fine,
  output logic [4:0]  coarse,
  output logic [2:0]  inter,
  output logic [30:0] fine_th,
  output logic [4:0]  fine_integer
);

  logic [1:0] reset_sync;
  logic reset_n;
  state_t state;
  gear_t gear;
  logic load;
  gain_t gain_acquisition, gain_middle, gain_tracking;
  logic [LEVEL_WIDTH-1:0] level;
  // Only the integer part of the integrator leaves the logic, as a probe.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [LEVEL_WIDTH-1:0] integrator;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0] fine;

  // Synchronise reset release
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // Sequence states
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      state <= STATE_PRESET;
    else
      case (state)
        STATE_PRESET: state <= STATE_ACQUIRE;
        default:      state <= state;
      endcase
  end

  assign load = state == STATE_PRESET;
  assign gear = GEAR_ACQUISITION;

  // Default gains
  assign gain_acquisition = GAIN_ACQUISITION;
  assign gain_middle      = GAIN_MIDDLE;
  assign gain_tracking    = GAIN_TRACKING;

  // Load coarse and intermediate presets
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      coarse <= 5'd16;
      inter  <= 3'd1;
    end else if (load || hold) begin
      coarse <= preset_coarse;
      inter  <= preset_inter;
    end
  end

  // Fine path
  // bb_up is the detector's decision from edge k, held by its latch, and is
  // taken at edge k+1 straight into the integrator and the fine code
  // registers. The codes therefore move one reference cycle after the decision.
  pi_filter filter (
    .clk              (ref_clk),
    .rst_n            (reset_n),
    .bb_up            (bb_up),
    .load             (load),
    .hold             (hold),
    .preset           (preset_fine),
    .gear             (gear),
    .gain_acquisition (gain_acquisition),
    .gain_middle      (gain_middle),
    .gain_tracking    (gain_tracking),
    .integrator       (integrator),
    .level            (level)
  );

  dsm modulator (
    .clk   (ref_clk),
    .rst_n (reset_n),
    .level (level),
    .code  (fine)
  );

  thermometer encoder (
    .code             (fine),
    .thermometer_code (fine_th)
  );

  assign fine_integer = integrator[LEVEL_WIDTH-1:FRACTION];

endmodule
