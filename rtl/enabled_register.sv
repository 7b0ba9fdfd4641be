// Register clocked only when enabled
module enabled_register #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic [WIDTH-1:0] next,
  output logic [WIDTH-1:0] value
);

  logic gated_clk;

  // Run the clock in reset too
  // A reset that is low from power-up then still sets the value in simulation, where the reset acts
  // only on its falling edge.
  clock_gate gate (
    .clk       (clk),
    .enable    (enable || !rst_n),
    .gated_clk (gated_clk)
  );

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n)
      value <= RESET;
    else
      value <= next;
  end

endmodule
