// div8 Gray counter and crossing
module div8_counter (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       div8,
  input  logic       rst_n,
  output logic [3:0] count_step
);

  logic [1:0] div8_reset_sync;
  logic div8_reset_n;
  logic [3:0] binary, gray;
  logic [3:0] gray_meta, gray_sampled;
  logic [3:0] sampled, sampled_last;

  // Synchronise reset release into div8
  always_ff @(posedge div8 or negedge rst_n) begin
    if (!rst_n)
      div8_reset_sync <= '0;
    else
      div8_reset_sync <= {div8_reset_sync[0], 1'b1};
  end
  assign div8_reset_n = div8_reset_sync[1];

  // Count div8 in Gray code
  // The Gray word is a register of its own, so exactly one bit changes on each
  // div8 edge and the ref_clk samples never see a binary carry in flight.
  always_ff @(posedge div8 or negedge div8_reset_n) begin
    if (!div8_reset_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 4'd1;
      gray   <= (binary + 4'd1) ^ ((binary + 4'd1) >> 1);
    end
  end

  // Bring into ref_clk through two flip-flops
  // The difference of successive samples, modulo 16, is registered once more, so that the
  // conversion and the subtraction stay off the sequencer's paths into the filter.
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      gray_meta    <= '0;
      gray_sampled <= '0;
      sampled_last <= '0;
      count_step   <= '0;
    end else begin
      gray_meta    <= gray;
      gray_sampled <= gray_meta;
      sampled_last <= sampled;
      count_step   <= sampled - sampled_last;
    end
  end

  // Convert to binary
  assign sampled = gray_sampled ^ (gray_sampled >> 1) ^ (gray_sampled >> 2) ^ (gray_sampled >> 3);

endmodule
