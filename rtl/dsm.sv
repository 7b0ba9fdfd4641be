// First-order delta-sigma modulator
module dsm
  import fuslo_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   bb_up,
  input  logic                   hold,
  input  logic [LEVEL_WIDTH-1:0] up_level,
  input  logic [LEVEL_WIDTH-1:0] down_level,
  input  logic [LEVEL_WIDTH-1:0] held_value,
  output logic [4:0]             code
);

  localparam logic [LEVEL_WIDTH-1:0] LEVEL_MAX = (31 << FRACTION) - 1;

  logic [FRACTION-1:0] residue;
  logic [FRACTION-1:TRACKING_BIT] residue_dither;
  logic [TRACKING_BIT-1:0] residue_fraction_value;
  logic [LEVEL_WIDTH-1:0] up_sum, down_sum, held_sum, sum;

  // Add the residue to each level
  // The integer part of level plus residue is the integer part plus the fraction's carry. The
  // level never exceeds 30.99, so it fits in five bits. Each level gets its own adder, so that
  // bb_up and the sequencer's load select only after the adders. A held value is clamped to the
  // level's range here, beside its adder.
  assign up_sum = up_level + LEVEL_WIDTH'(residue);
  assign down_sum = down_level + LEVEL_WIDTH'(residue);
  assign held_sum = held_value > LEVEL_MAX ? LEVEL_MAX + LEVEL_WIDTH'(residue)
                                           : held_value + LEVEL_WIDTH'(residue);
  assign sum = hold ? held_sum : bb_up ? up_sum : down_sum;

  // Clock every edge only the bits that the tracking gear's levels reach
  // The parts are variables of their own, since Icarus leaves a variable unknown where a process
  // and a port drive different bits of it.
  assign residue = {residue_dither, residue_fraction_value};
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue_dither <= '0;
      code                              <= 5'd16;
    end else begin
      residue_dither <= sum[FRACTION-1:TRACKING_BIT];
      code                              <= sum[LEVEL_WIDTH-1:FRACTION];
    end
  end

  gated_register #(
    .WIDTH (TRACKING_BIT)
  ) residue_fraction (
    .clk   (clk),
    .rst_n (rst_n),
    .next  (sum[TRACKING_BIT-1:0]),
    .value (residue_fraction_value)
  );

endmodule
