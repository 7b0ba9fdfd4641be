// Fine-bank PI filter
module pi_filter
  import fuslo_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   bb_up,
  input  logic                   load,
  input  logic                   freeze,
  input  logic [LEVEL_WIDTH-1:0] load_value,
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
  logic [LEVEL_WIDTH-1:0] integrator_next, integrator_narrow, level_narrow;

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

  // Saturate integrator at the rails
  assign integrator_sum = $signed(WIDE'(integrator)) + ki_term;
  assign integrator_narrow = integrator_sum[LEVEL_WIDTH-1:0];
  always_comb begin
    if (load)
      integrator_next = load_value;
    else if (freeze)
      integrator_next = integrator;
    else if (integrator_sum < 0)
      integrator_next = '0;
    else if (integrator_sum > INTEGRATOR_MAX)
      integrator_next = LEVEL_WIDTH'(INTEGRATOR_MAX);
    else
      integrator_next = integrator_narrow;
  end

  // Add proportional term and clamp
  // The level is combinational from bb_up, so the modulator registers its
  // code on the same edge as the integrator and the loop keeps one cycle of latency.
  assign level_sum = (load || freeze) ? $signed(WIDE'(integrator_next))
                                       : $signed(WIDE'(integrator_next)) + kp_term;
  assign level_narrow = level_sum[LEVEL_WIDTH-1:0];
  always_comb begin
    if (level_sum < 0)
      level = '0;
    else if (level_sum > LEVEL_MAX)
      level = LEVEL_WIDTH'(LEVEL_MAX);
    else
      level = level_narrow;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integrator <= INTEGRATOR_RESET;
    else
      integrator <= integrator_next;
  end

endmodule
