// First-order delta-sigma modulator
module dsm
  import fuslo_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [LEVEL_WIDTH-1:0] level,
  output logic [4:0]             code
);

  logic [FRACTION-1:0] residue;
  logic [FRACTION:0] sum;

  // Add fraction to residue
  assign sum = {1'b0, residue} + {1'b0, level[FRACTION-1:0]};

  // Carry into integer part
  // The level never exceeds 30.99, so the integer part plus the carry fits in five bits.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      code    <= 5'd16;
    end else begin
      residue <= sum[FRACTION-1:0];
      code    <= level[LEVEL_WIDTH-1:FRACTION] + 5'(sum[FRACTION]);
    end
  end

endmodule
