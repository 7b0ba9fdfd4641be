// Frequency monitor
module frequency_monitor
  import fuslo_pkg::*;
(
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic [3:0]               count_step,
  output logic [MONITOR_WIDTH-1:0] count,
  output logic                     valid,
  output logic                     flag,
  output logic                     window_end
);

  localparam int SUB_WIDTH = MONITOR_WIDTH - 2;
  localparam int TARGET = COUNTS_PER_CYCLE * MONITOR_SUBWINDOW * MONITOR_SUBWINDOWS;

  logic [7:0] cycles;
  logic [SUB_WIDTH-1:0] sub_count, sub_total;
  logic [MONITOR_SUBWINDOWS-2:0][SUB_WIDTH-1:0] history;
  logic [1:0] filled;
  logic [MONITOR_WIDTH-1:0] total;

  // Sum the open sub-window with the three before it
  assign window_end = cycles == 8'(MONITOR_SUBWINDOW - 1);
  assign sub_total = sub_count + SUB_WIDTH'(count_step);
  always_comb begin
    total = MONITOR_WIDTH'(sub_total);
    for (int index = 0; index < MONITOR_SUBWINDOWS - 1; index++)
      total += MONITOR_WIDTH'(history[index]);
  end

  // Judge the sum at each sub-window end
  // The flag waits for four whole sub-windows after reset, so a part-filled sum never flags.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles    <= '0;
      sub_count <= '0;
      history   <= '0;
      filled    <= '0;
      count     <= '0;
      valid     <= 1'b0;
      flag      <= 1'b0;
    end else begin
      cycles <= cycles + 8'd1;
      if (window_end) begin
        sub_count <= '0;
        history   <= {history[MONITOR_SUBWINDOWS-3:0], sub_total};
        if (int'(filled) == MONITOR_SUBWINDOWS - 1) begin
          count <= total;
          valid <= 1'b1;
          flag  <= total >= MONITOR_WIDTH'(TARGET + MONITOR_LIMIT)
                   || total <= MONITOR_WIDTH'(TARGET - MONITOR_LIMIT);
        end else begin
          filled <= filled + 2'd1;
        end
      end else begin
        sub_count <= sub_total;
      end
    end
  end

endmodule
