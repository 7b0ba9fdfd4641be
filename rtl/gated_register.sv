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

  // Enable the clock on edges that would load a new value
  enabled_register #(
    .WIDTH (WIDTH),
    .RESET (RESET)
  ) register (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (next != value),
    .next   (next),
    .value  (value)
  );

endmodule
