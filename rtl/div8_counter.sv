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
  logic [3:0] gray, gray_binary, gray_next;
  logic [3:0] gray_meta, gray_sampled;
  logic [3:0] sampled, sampled_last;

  // Synchronise reset release into div8
  // The synchroniser is clocked only until it has released, since div8 runs at four times ref_clk.
  gated_register #(
    .WIDTH (2)
  ) div8_reset_sync_register (
    .clk   (div8),
    .rst_n (rst_n),
    .next  ({div8_reset_sync[0], 1'b1}),
    .value (div8_reset_sync)
  );
  assign div8_reset_n = div8_reset_sync[1];

  // Count div8 in Gray code
  // Only the Gray word is kept on div8, and its next value comes through binary, so exactly one
  // bit changes on each div8 edge and the ref_clk samples never see a binary carry in flight.
  assign gray_binary = gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3);
  assign gray_next = (gray_binary + 4'd1) ^ ((gray_binary + 4'd1) >> 1);

  always_ff @(posedge div8 or negedge div8_reset_n) begin
    if (!div8_reset_n)
      gray <= '0;
    else
      gray <= gray_next;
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
