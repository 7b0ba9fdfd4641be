// div8 Gray counter and crossing
module div8_counter (
  input  logic       ref_clk,
  input  logic       reset_n,
  input  logic       div8,
  input  logic       rst_n,
  output logic [3:0] count_step
);

  logic every_edge_clk;

  // A reference cycle holds at most five div8 edges at the range top (4.45 GHz), so the count
  // wraps at eight and its difference modulo eight is still exact.
  localparam int WIDTH = 3;

  logic [WIDTH-1:0] gray, gray_binary, gray_next;
  logic [WIDTH-1:0] gray_meta, gray_sampled;
  logic [WIDTH-1:0] sampled, sampled_last;

  // Count div8 in Gray code
  // Only the Gray word is kept on div8, and its next value comes through binary, so exactly one
  // bit changes on each div8 edge and the ref_clk samples never see a binary carry in flight.
  // rst_n releases the word with no synchroniser: a div8 edge at the release can leave only the
  // bit that was about to change undecided, and either reading is a valid 3-bit start.
  assign gray_binary = gray ^ (gray >> 1) ^ (gray >> 2);
  assign gray_next = (gray_binary + 3'd1) ^ ((gray_binary + 3'd1) >> 1);

  always_ff @(posedge div8 or negedge rst_n) begin
    if (!rst_n)
      gray <= '0;
    else
      gray <= gray_next;
  end

  // Clock the every-edge flip-flops through an always-on gate, level with the gated groups
  clock_gate every_edge_gate (.clk (ref_clk), .enable (1'b1), .gated_clk (every_edge_clk));

  // Bring into ref_clk through two flip-flops
  // The difference of successive samples, modulo 8, is registered once more, so that the
  // conversion and the subtraction stay off the sequencer's paths into the filter.
  always_ff @(posedge every_edge_clk or negedge reset_n) begin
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
