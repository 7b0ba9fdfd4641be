// div8 Gray counter and crossing
module div8_counter (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       div8,
  input  logic       rst_n,
  output logic [3:0] count_step
);

  // A reference cycle holds at most five div8 edges at the range top (4.45 GHz), so the count
  // wraps at eight and its difference modulo eight is still exact.
  localparam int WIDTH = 3;

  logic [1:0] div8_reset_sync;
  logic div8_reset_n;
  logic [WIDTH-1:0] gray, gray_binary, gray_next;
  logic [WIDTH-1:0] gray_meta, gray_sampled;
  logic [WIDTH-1:0] sampled, sampled_last;

  // Synchronise reset release into div8
  // The synchroniser stays on div8's own clock, since a clock gate here made the tree balance div8
  // with delay buffers that cost more than the two flip-flops.
  always_ff @(posedge div8 or negedge rst_n) begin
    if (!rst_n)
      div8_reset_sync <= '0;
    else
      div8_reset_sync <= {div8_reset_sync[0], 1'b1};
  end
  assign div8_reset_n = div8_reset_sync[1];

  // Count div8 in Gray code
  // Only the Gray word is kept on div8, and its next value comes through binary, so exactly one
  // bit changes on each div8 edge and the ref_clk samples never see a binary carry in flight.
  assign gray_binary = gray ^ (gray >> 1) ^ (gray >> 2);
  assign gray_next = (gray_binary + 3'd1) ^ ((gray_binary + 3'd1) >> 1);

  always_ff @(posedge div8 or negedge div8_reset_n) begin
    if (!div8_reset_n)
      gray <= '0;
    else
      gray <= gray_next;
  end

  // Bring into ref_clk through two flip-flops
  // The difference of successive samples, modulo 8, is registered once more, so that the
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
      count_step   <= 4'(WIDTH'(sampled - sampled_last));
    end
  end

  // Convert to binary
  assign sampled = gray_sampled ^ (gray_sampled >> 1) ^ (gray_sampled >> 2);

endmodule
