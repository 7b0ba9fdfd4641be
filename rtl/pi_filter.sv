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
  output logic [LEVEL_WIDTH-1:RESIDUE_LSB] up_level,
  output logic [LEVEL_WIDTH-1:RESIDUE_LSB] down_level,
  output logic [LEVEL_WIDTH-1:RESIDUE_LSB] held_level,
  output logic                   hold
);

  logic every_edge_clk;

  localparam int WIDE = LEVEL_WIDTH + 1;
  localparam logic [FRACTION:0] ONE = 1 << FRACTION;
  localparam logic [WIDE-1:0] INTEGRATOR_MAX = 31 << FRACTION;
  localparam logic [WIDE-1:0] LEVEL_MAX = (31 << FRACTION) - 1;
  localparam logic [LEVEL_WIDTH-1:0] INTEGRATOR_RESET = 16 << FRACTION;
  localparam int WALK_TOP = TRACKING_BIT + 2;

  // Integral step and the sum of both steps of one gear
  typedef struct packed {
    logic [FRACTION:0]   ki;
    logic [FRACTION+2:0] both;
  } steps_t;

  // Take the gain as a plain word, since Icarus evaluates no member select in a constant function
  function automatic steps_t steps_of(input logic [11:0] gain);
    logic [FRACTION+1:0] kp;
    logic [FRACTION:0] ki;
    kp = (FRACTION + 2)'(ONE >> gain[11:8]) + (FRACTION + 2)'(ONE >> gain[7:4]);
    ki = ONE >> gain[3:0];
    return {ki, (FRACTION + 3)'(kp) + (FRACTION + 3)'(ki)};
  endfunction

  logic [LEVEL_WIDTH-1:0] integrator_next;
  logic [TRACKING_BIT-1:0] integrator_fraction_value;
  logic [WALK_TOP:TRACKING_BIT] integrator_walk;
  logic [LEVEL_WIDTH-1:WALK_TOP+1] integrator_upper_value;
  gain_t gain;
  steps_t steps;
  logic [FRACTION:0] ki;
  logic [FRACTION+2:0] step;
  logic [WIDE-1:0] up_integrator_sum, up_level_sum, down_level_difference;
  logic [LEVEL_WIDTH-1:0] up_integrator, down_integrator;
  logic [LEVEL_WIDTH-1:0] held_value, stepped;
  logic fraction_load, upper_load;

  // Select the gear's gains
  always_comb begin
    case (gear)
      GEAR_MIDDLE:   gain = gain_middle;
      GEAR_TRACKING: gain = gain_tracking;
      default:       gain = gain_acquisition;
    endcase
  end

  // Register the gear's steps
  // A gear change or a gain write acts one edge later, and the shifts and their adders stay off the
  // path from the integrator to the code. The register is clocked only when a step changes.
  gated_register #(
    .WIDTH ($bits(steps_t)),
    .RESET (steps_of(GAIN_ACQUISITION))
  ) step_register (
    .clk   (clk),
    .rst_n (rst_n),
    .next  (steps_of(gain)),
    .value (steps)
  );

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
  assign up_level = up_level_sum > LEVEL_MAX ? LEVEL_MAX[LEVEL_WIDTH-1:RESIDUE_LSB]
                                             : up_level_sum[LEVEL_WIDTH-1:RESIDUE_LSB];
  assign down_integrator = integrator > LEVEL_WIDTH'(ki) ? integrator - LEVEL_WIDTH'(ki) : '0;
  assign down_level_difference = WIDE'(integrator) - WIDE'(step);
  always_comb begin
    if (integrator <= LEVEL_WIDTH'(step))
      down_level = '0;
    else if (down_level_difference > LEVEL_MAX)
      down_level = LEVEL_MAX[LEVEL_WIDTH-1:RESIDUE_LSB];
    else
      down_level = down_level_difference[LEVEL_WIDTH-1:RESIDUE_LSB];
  end

  // Hold on a load or a freeze, without the proportional term
  // The held value is zero otherwise, so that the modulator's held adder stays still in tracking.
  assign hold = load || freeze;
  assign held_value = load ? load_value : freeze ? integrator : '0;
  assign held_level = held_value[LEVEL_WIDTH-1:RESIDUE_LSB];

  // Select by the decision
  // The modulator selects its level the same way, from bb_up on the same edge as the integrator,
  // so the loop keeps one cycle of latency.
  assign stepped = bb_up ? up_integrator : down_integrator;
  assign integrator_next = hold ? held_value : stepped;

  // Clock the every-edge flip-flops through an always-on gate, level with the gated groups
  clock_gate every_edge_gate (.clk (clk), .enable (1'b1), .gated_clk (every_edge_clk));

  // Clock every edge only the bits that the tracking gear moves
  // The parts are variables of their own, since Icarus leaves a variable unknown where a process
  // and a port drive different bits of it.
  assign integrator = {integrator_upper_value, integrator_walk, integrator_fraction_value};
  // The bits from three above the tracking gear's step move only on a carry.
  always_ff @(posedge every_edge_clk or negedge rst_n) begin
    if (!rst_n)
      integrator_walk <= INTEGRATOR_RESET[WALK_TOP:TRACKING_BIT];
    else
      integrator_walk <= integrator_next[WALK_TOP:TRACKING_BIT];
  end

  // Enable the gated parts on a hold, or where the step moves them
  // A change compare after the held value followed the sequencer's events and missed setup into
  // the clock gate at the slow corner, so the compare looks only at the stepped integrator.
  assign fraction_load = hold || stepped[TRACKING_BIT-1:0] != integrator[TRACKING_BIT-1:0];
  assign upper_load = hold || stepped[LEVEL_WIDTH-1:WALK_TOP+1] != integrator[LEVEL_WIDTH-1:WALK_TOP+1];

  enabled_register #(
    .WIDTH (TRACKING_BIT),
    .RESET (INTEGRATOR_RESET[TRACKING_BIT-1:0])
  ) integrator_fraction (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (fraction_load),
    .next   (integrator_next[TRACKING_BIT-1:0]),
    .value  (integrator_fraction_value)
  );

  enabled_register #(
    .WIDTH (LEVEL_WIDTH - WALK_TOP - 1),
    .RESET (INTEGRATOR_RESET[LEVEL_WIDTH-1:WALK_TOP+1])
  ) integrator_upper (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (upper_load),
    .next   (integrator_next[LEVEL_WIDTH-1:WALK_TOP+1]),
    .value  (integrator_upper_value)
  );

endmodule
