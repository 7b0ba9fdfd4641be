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
  output logic [LEVEL_WIDTH-1:0] up_level,
  output logic [LEVEL_WIDTH-1:0] down_level,
  output logic [LEVEL_WIDTH-1:0] held_value,
  output logic                   hold
);

  localparam int WIDE = LEVEL_WIDTH + 1;
  localparam logic [FRACTION:0] ONE = 1 << FRACTION;
  localparam logic [WIDE-1:0] INTEGRATOR_MAX = 31 << FRACTION;
  localparam logic [WIDE-1:0] LEVEL_MAX = (31 << FRACTION) - 1;
  localparam logic [LEVEL_WIDTH-1:0] INTEGRATOR_RESET = 16 << FRACTION;

  // Integral step and the sum of both steps of one gear
  typedef struct packed {
    logic [FRACTION:0]   ki;
    logic [FRACTION+2:0] both;
  } steps_t;

  function automatic steps_t steps_of(input gain_t gain);
    logic [FRACTION+1:0] kp;
    kp = (FRACTION + 2)'(ONE >> gain.kp_major) + (FRACTION + 2)'(ONE >> gain.kp_minor);
    steps_of.ki = ONE >> gain.ki;
    steps_of.both = (FRACTION + 3)'(kp) + (FRACTION + 3)'(steps_of.ki);
  endfunction

  logic [LEVEL_WIDTH-1:0] integrator_next;
  steps_t acquisition_steps, middle_steps, tracking_steps, steps;
  logic [FRACTION:0] ki;
  logic [FRACTION+2:0] step;
  logic [WIDE-1:0] up_integrator_sum, up_level_sum, down_level_difference;
  logic [LEVEL_WIDTH-1:0] up_integrator, down_integrator;

  // Register each gear's steps
  // A gain write then acts two edges later, and the shifts and their adders stay off the path
  // from the integrator to the code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acquisition_steps <= steps_of(GAIN_ACQUISITION);
      middle_steps      <= steps_of(GAIN_MIDDLE);
      tracking_steps    <= steps_of(GAIN_TRACKING);
    end else begin
      acquisition_steps <= steps_of(gain_acquisition);
      middle_steps      <= steps_of(gain_middle);
      tracking_steps    <= steps_of(gain_tracking);
    end
  end

  // Select gear steps
  // The selection is registered, so a gear change acts one edge later and the gear select stays
  // off the path from the integrator to the code, which missed setup at the slow corner.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      steps <= steps_of(GAIN_ACQUISITION);
    else
      case (gear)
        GEAR_MIDDLE:   steps <= middle_steps;
        GEAR_TRACKING: steps <= tracking_steps;
        default:       steps <= acquisition_steps;
      endcase
  end

  assign ki = steps.ki;
  assign step = steps.both;

  // Work out both signs from the registered integrator
  // bb_up then only selects, so it stays off the adders. The level is the integrator after its
  // update plus the proportional term, and since the integrator rail lies above the level's clamp,
  // the level of each sign is the integrator plus both steps, clamped once.
  assign up_integrator_sum = WIDE'(integrator) + WIDE'(ki);
  assign up_integrator = up_integrator_sum > INTEGRATOR_MAX ? LEVEL_WIDTH'(INTEGRATOR_MAX)
                                                             : up_integrator_sum[LEVEL_WIDTH-1:0];
  assign up_level_sum = WIDE'(integrator) + WIDE'(step);
  assign up_level = up_level_sum > LEVEL_MAX ? LEVEL_WIDTH'(LEVEL_MAX) : up_level_sum[LEVEL_WIDTH-1:0];
  assign down_integrator = integrator > LEVEL_WIDTH'(ki) ? integrator - LEVEL_WIDTH'(ki) : '0;
  assign down_level_difference = WIDE'(integrator) - WIDE'(step);
  always_comb begin
    if (integrator <= LEVEL_WIDTH'(step))
      down_level = '0;
    else if (down_level_difference > LEVEL_MAX)
      down_level = LEVEL_WIDTH'(LEVEL_MAX);
    else
      down_level = down_level_difference[LEVEL_WIDTH-1:0];
  end

  // Hold on a load or a freeze, without the proportional term
  assign hold = load || freeze;
  assign held_value = load ? load_value : integrator;

  // Select by the decision
  // The modulator selects its level the same way, from bb_up on the same edge as the integrator,
  // so the loop keeps one cycle of latency.
  assign integrator_next = hold ? held_value : bb_up ? up_integrator : down_integrator;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integrator <= INTEGRATOR_RESET;
    else
      integrator <= integrator_next;
  end

endmodule
