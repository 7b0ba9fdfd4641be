// Fine-bank PI filter
module pi_filter
  import fuslo_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   bb_up,
  input  logic                   load,
  input  logic                   hold,
  input  logic [7:0]             preset,
  input  gear_t                  gear,
  input  gain_t                  gain_acquisition,
  input  gain_t                  gain_middle,
  input  gain_t                  gain_tracking,
  output logic [LEVEL_WIDTH-1:0] integrator,
  output logic [LEVEL_WIDTH-1:0] level
);

  localparam int WIDE = LEVEL_WIDTH + 2;
  localparam logic [FRACTION:0] ONE = 1 << FRACTION;
  localparam logic signed [WIDE-1:0] INTEGRATOR_MAX = 31 << FRACTION;
  localparam logic signed [WIDE-1:0] LEVEL_MAX = (31 << FRACTION) - 1;
  localparam logic [LEVEL_WIDTH-1:0] INTEGRATOR_RESET = 16 << FRACTION;

  gain_t gain;
  logic [FRACTION+1:0] kp;
  logic [FRACTION:0] ki;
  logic signed [WIDE-1:0] kp_term, ki_term, integrator_sum, level_sum;
  logic [LEVEL_WIDTH-1:0] preset_level, integrator_next;

  // Select gear gains
  always_comb begin
    case (gear)
      GEAR_MIDDLE:   gain = gain_middle;
      GEAR_TRACKING: gain = gain_tracking;
      default:       gain = gain_acquisition;
    endcase
  end

  // Form signed steps
  assign kp = (FRACTION + 2)'(ONE >> gain.kp_major) + (FRACTION + 2)'(ONE >> gain.kp_minor);
  assign ki = ONE >> gain.ki;
  assign kp_term = bb_up ? $signed(WIDE'(kp)) : -$signed(WIDE'(kp));
  assign ki_term = bb_up ? $signed(WIDE'(ki)) : -$signed(WIDE'(ki));

  // Widen preset from 5.3 and saturate
  assign preset_level = (preset > 8'd248) ? LEVEL_WIDTH'(INTEGRATOR_MAX) : {preset, 11'b0};

  // Saturate integrator at the rails
  always_comb begin
    integrator_sum = $signed(WIDE'(integrator)) + ki_term;
    if (load || hold)
      integrator_next = preset_level;
    else if (integrator_sum < 0)
      integrator_next = '0;
    else if (integrator_sum > INTEGRATOR_MAX)
      integrator_next = LEVEL_WIDTH'(INTEGRATOR_MAX);
    else
      integrator_next = integrator_sum[LEVEL_WIDTH-1:0];
  end

  // Add proportional term and clamp
  // The level is combinational from bb_up, so the modulator registers its
  // code on the same edge as the integrator and the loop keeps one cycle of latency.
  always_comb begin
    level_sum = $signed(WIDE'(integrator_next));
    if (!(load || hold))
      level_sum = level_sum + kp_term;
    if (level_sum < 0)
      level = '0;
    else if (level_sum > LEVEL_MAX)
      level = LEVEL_WIDTH'(LEVEL_MAX);
    else
      level = level_sum[LEVEL_WIDTH-1:0];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integrator <= INTEGRATOR_RESET;
    else
      integrator <= integrator_next;
  end

endmodule
