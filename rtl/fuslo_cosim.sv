// Loop logic co-simulation wrapper
module fuslo_cosim (
  input  logic [16:0] in_vector,
  output logic [14:0] code_vector,
  output logic [30:0] fine_vector
);

  logic rst_n, ref_clk, bb_up, div8, wr;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic [4:0] coarse, fine_integer;
  logic [2:0] inter;
  logic div_rst, lock;

  // The bus read-back and cal_fail stay inside the co-simulation.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] rdata;
  logic cal_fail;
  /* verilator lint_on UNUSEDSIGNAL */

  // Unpack inputs, first d_cosim node at the MSB
  assign {rst_n, ref_clk, bb_up, div8, wr, addr, wdata} = in_vector;

  fuslo_logic core (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .bb_up        (bb_up),
    .div8         (div8),
    .addr         (addr),
    .wdata        (wdata),
    .wr           (wr),
    .rdata        (rdata),
    .coarse       (coarse),
    .inter        (inter),
    .fine_th      (fine_vector),
    .div_rst      (div_rst),
    .lock         (lock),
    .cal_fail     (cal_fail),
    .fine_integer (fine_integer)
  );

  assign code_vector = {coarse, inter, fine_integer, div_rst, lock};

endmodule
