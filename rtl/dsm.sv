// First-order delta-sigma modulator
module dsm
  import fuslo_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   bb_up,
  input  logic                   hold,
  input  logic [LEVEL_WIDTH-1:RESIDUE_LSB] up_level,
  input  logic [LEVEL_WIDTH-1:RESIDUE_LSB] down_level,
  input  logic [LEVEL_WIDTH-1:RESIDUE_LSB] held_level,
  output logic [4:0]             code
);

  logic every_edge_clk;

  localparam int TOP_WIDTH = LEVEL_WIDTH - RESIDUE_LSB;
  localparam logic [TOP_WIDTH-1:0] LEVEL_MAX = (31 << RESIDUE_WIDTH) - 1;

  logic [RESIDUE_WIDTH-1:0] residue;
  logic [TOP_WIDTH-1:0] level, sum;

  // Select the level, then add the residue
  // The integer part of level plus residue is the integer part plus the fraction's carry. The
  // level never exceeds 30.99, so it fits in five bits. A held value is clamped to the level's
  // range, and is zero except under hold. One adder after the select switches less than an adder
  // for each level would, and the path from bb_up through it still fits the slow corner's period.
  assign level = hold ? (held_level > LEVEL_MAX ? LEVEL_MAX : held_level) : bb_up ? up_level : down_level;
  assign sum = level + TOP_WIDTH'(residue);

  // Clock the every-edge flip-flops through an always-on gate, level with the gated groups
  clock_gate every_edge_gate (.clk (clk), .enable (1'b1), .gated_clk (every_edge_clk));

  always_ff @(posedge every_edge_clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      code    <= 5'd16;
    end else begin
      residue <= sum[RESIDUE_WIDTH-1:0];
      code    <= sum[TOP_WIDTH-1:RESIDUE_WIDTH];
    end
  end

endmodule
