// Co-simulation wrapper bench
`timescale 1ns / 1ps
module logic_bench;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic bb_up = 1'b0;
  logic hold = 1'b0;
  logic [4:0] preset_coarse = '0;
  logic [2:0] preset_inter = '0;
  logic [7:0] preset_fine = '0;
  logic [12:0] code_vector;
  logic [30:0] fine_vector;

  int stimulus, status, cycle;
  int reset_value, bb_value, hold_value, coarse_value, inter_value, fine_value;
  string stimulus_path;

  fuslo_cosim wrapper (
    .in_vector   ({rst_n, ref_clk, bb_up, 1'b0, hold, preset_coarse, preset_inter, preset_fine}),
    .code_vector (code_vector),
    .fine_vector (fine_vector)
  );

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "no +stimulus file");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "cannot open %s", stimulus_path);

    // Apply one line a cycle, print the codes after the edge
    cycle = 0;
    while (!$feof(stimulus)) begin
      status = $fscanf(stimulus, "%d %d %d %d %d %d\n", reset_value, bb_value,
                       hold_value, coarse_value, inter_value, fine_value);
      if (status != 6)
        break;
      rst_n = reset_value[0];
      bb_up = bb_value[0];
      hold = hold_value[0];
      preset_coarse = coarse_value[4:0];
      preset_inter = inter_value[2:0];
      preset_fine = fine_value[7:0];
      #4 ref_clk = 1'b1;
      #1 $display("%0d %0d %0d %0d %0d %0d", cycle, code_vector[12:8], code_vector[7:5],
                  $countones(fine_vector), code_vector[4:0], fine_vector);
      #3 ref_clk = 1'b0;
      cycle++;
    end
    $fclose(stimulus);
    $finish;
  end

endmodule
