// Frequency monitor
module frequency_monitor
  import fuslo_pkg::*;
(
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic [3:0]               count_step,
  output logic [MONITOR_WIDTH-1:0] count,
  output logic [MONITOR_WIDTH-1:0] total,
  output logic                     valid,
  output logic                     flag,
  output logic                     window_end
);

  logic every_edge_clk;

  localparam int SUB_WIDTH = MONITOR_WIDTH - 2;
  localparam int TARGET = COUNTS_PER_CYCLE * MONITOR_SUBWINDOW * MONITOR_SUBWINDOWS;
  // The sub-window's count moves four a cycle, so its bits from 4 up load on one edge in four.
  localparam int SUB_SPLIT = 4;
  localparam int CYCLE_SPLIT = 2;

  logic [7:0] cycles, cycles_next;
  logic [SUB_WIDTH-1:0] sub_count, sub_count_next, sub_total, sub_summed;
  logic [MONITOR_SUBWINDOWS-2:0][SUB_WIDTH-1:0] history, history_next;
  logic [1:0] filled, filled_next;
  logic [CYCLE_SPLIT-1:0] cycles_low;
  logic [7:CYCLE_SPLIT] cycles_high;
  logic [SUB_SPLIT-1:0] sub_count_low;
  logic [SUB_WIDTH-1:SUB_SPLIT] sub_count_high;
  logic [MONITOR_WIDTH-1:0] count_next;
  logic valid_next, flag_next;

  // Sum the open sub-window with the three before it
  // The sum is read only at a sub-window end, so the open count enters it only there and the adders
  // hold still in between.
  assign window_end = cycles == 8'(MONITOR_SUBWINDOW - 1);
  assign sub_total = sub_count + SUB_WIDTH'(count_step);
  assign sub_summed = window_end ? sub_total : '0;
  always_comb begin
    total = MONITOR_WIDTH'(sub_summed);
    for (int index = 0; index < MONITOR_SUBWINDOWS - 1; index++)
      total += MONITOR_WIDTH'(history[index]);
  end

  // Judge the sum at each sub-window end
  // The flag waits for four whole sub-windows after reset, so a part-filled sum never flags.
  always_comb begin
    cycles_next = cycles + 8'd1;
    sub_count_next = window_end ? '0 : sub_total;
    history_next = history;
    filled_next = filled;
    count_next = count;
    valid_next = valid;
    flag_next = flag;
    if (window_end) begin
      history_next = {history[MONITOR_SUBWINDOWS-3:0], sub_total};
      if (int'(filled) == MONITOR_SUBWINDOWS - 1) begin
        count_next = total;
        valid_next = 1'b1;
        flag_next = total >= MONITOR_WIDTH'(TARGET + MONITOR_LIMIT)
                    || total <= MONITOR_WIDTH'(TARGET - MONITOR_LIMIT);
      end else begin
        filled_next = filled + 2'd1;
      end
    end
  end

  // Clock the every-edge flip-flops through an always-on gate, level with the gated groups
  clock_gate every_edge_gate (.clk (clk), .enable (1'b1), .gated_clk (every_edge_clk));

  // Clock the low bits of both counts every edge
  // Each count is two variables, since Icarus leaves a variable unknown where a process and a port
  // drive different bits of it.
  assign cycles = {cycles_high, cycles_low};
  assign sub_count = {sub_count_high, sub_count_low};
  always_ff @(posedge every_edge_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles_low    <= '0;
      sub_count_low <= '0;
    end else begin
      cycles_low    <= cycles_next[CYCLE_SPLIT-1:0];
      sub_count_low <= sub_count_next[SUB_SPLIT-1:0];
    end
  end

  // Gate the high bits and the judged sum
  gated_register #(
    .WIDTH (8 - CYCLE_SPLIT)
  ) cycles_upper (
    .clk   (clk),
    .rst_n (rst_n),
    .next  (cycles_next[7:CYCLE_SPLIT]),
    .value (cycles_high)
  );

  gated_register #(
    .WIDTH (SUB_WIDTH - SUB_SPLIT)
  ) sub_count_upper (
    .clk   (clk),
    .rst_n (rst_n),
    .next  (sub_count_next[SUB_WIDTH-1:SUB_SPLIT]),
    .value (sub_count_high)
  );

  // Enable the judged sum at the sub-window end alone
  // A change compare after the four-count adder missed setup into the clock gate by 0.51 ns at the
  // slow corner, and nothing in the group loads at any other edge.
  enabled_register #(
    .WIDTH ($bits(history) + 2 + MONITOR_WIDTH + 2)
  ) judged (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (window_end),
    .next   ({history_next, filled_next, count_next, valid_next, flag_next}),
    .value  ({history, filled, count, valid, flag})
  );

endmodule
