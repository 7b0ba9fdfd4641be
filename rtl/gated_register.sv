// Register clocked only on a change
module gated_register #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] next,
  output logic [WIDTH-1:0] value
);

  logic gated_clk;

  // Gate the clock on edges that would load the same value
  // The clock also runs in reset, so that a reset that is low from power-up still sets the value
  // in simulation, where the reset acts only on its falling edge.
  clock_gate gate (
    .clk       (clk),
    .enable    (next != value || !rst_n),
    .gated_clk (gated_clk)
  );

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n)
      value <= RESET;
    else
      value <= next;
  end

endmodule
