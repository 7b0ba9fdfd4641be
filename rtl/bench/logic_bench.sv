// Loop logic bus bench
`timescale 1ns / 1fs
module logic_bench;

  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;
  logic bb_up = 1'b0;
  logic div8 = 1'b0;
  logic wr = 1'b0;
  logic [3:0] addr = '0;
  logic [7:0] wdata = '0;
  logic [7:0] rdata;
  logic [4:0] coarse, fine_integer;
  logic [2:0] inter;
  logic [30:0] fine_th, fine_vector;
  logic [14:0] code_vector;
  logic div_rst, lock, cal_fail, wrapper_match;

  int stimulus, status, cycle;
  int reset_value, bb_value, wr_value, addr_value, data_value;
  real div8_half_ns;
  string stimulus_path;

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
    .fine_th      (fine_th),
    .div_rst      (div_rst),
    .lock         (lock),
    .cal_fail     (cal_fail),
    .fine_integer (fine_integer)
  );

  fuslo_cosim wrapper (
    .in_vector   ({rst_n, ref_clk, bb_up, div8, wr, addr, wdata}),
    .code_vector (code_vector),
    .fine_vector (fine_vector)
  );

  assign wrapper_match = code_vector == {coarse, inter, fine_integer, div_rst, lock}
                         && fine_vector == fine_th;

  // Run div8 freely, four edges a reference cycle unless told otherwise
  initial begin
    if (!$value$plusargs("div8_half_ns=%f", div8_half_ns))
      div8_half_ns = 1.0;
    forever #(div8_half_ns) div8 = ~div8;
  end

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "no +stimulus file");
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "cannot open %s", stimulus_path);

    // Apply one line a cycle, print the outputs after the edge
    cycle = 0;
    while (!$feof(stimulus)) begin
      status = $fscanf(stimulus, "%d %d %d %d %d\n", reset_value, bb_value, wr_value,
                       addr_value, data_value);
      if (status != 5)
        break;
      rst_n = reset_value[0];
      bb_up = bb_value[0];
      wr = wr_value[0];
      addr = addr_value[3:0];
      wdata = data_value[7:0];
      #4.5 ref_clk = 1'b1;
      #1 $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle, coarse, inter,
                  $countones(fine_th), fine_integer, fine_th, div_rst, lock, cal_fail, rdata,
                  wrapper_match);
      #2.5 ref_clk = 1'b0;
      cycle++;
    end
    $fclose(stimulus);
    $finish;
  end

endmodule
