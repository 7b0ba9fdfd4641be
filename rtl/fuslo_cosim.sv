// Loop logic co-simulation wrapper
module fuslo_cosim (
  input  logic [20:0] in_vector,
  output logic [12:0] code_vector,
  output logic [30:0] fine_vector
);

  logic rst_n, ref_clk, bb_up, hold;
  logic [4:0] preset_coarse;
  logic [2:0] preset_inter;
  logic [7:0] preset_fine;
  logic [4:0] code_c;
  logic [2:0] code_i;
  logic [4:0] fine_integer;

  // The frequency counter that uses div8 is not part of this logic yet.
  /* verilator lint_off UNUSEDSIGNAL */
  logic div8;
  /* verilator lint_on UNUSEDSIGNAL */

  // Unpack inputs, first d_cosim node at the MSB
  assign {rst_n, ref_clk, bb_up, div8, hold, preset_coarse, preset_inter, preset_fine} = in_vector;

  fuslo_logic core (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .bb_up         (bb_up),
    .hold          (hold),
    .preset_coarse (preset_coarse),
    .preset_inter  (preset_inter),
    .preset_fine   (preset_fine),
    .coarse        (code_c),
    .inter         (code_i),
    .fine_th       (fine_vector),
    .fine_integer  (fine_integer)
  );

  assign code_vector = {code_c, code_i, fine_integer};

endmodule
