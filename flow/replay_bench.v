// Gate-level replay of the locked run
`timescale 1fs/1fs
module tb;

  reg ref_clk = 1'b0;
  reg rst_n = 1'b1;
  reg bb_up = 1'b0;
  reg div8 = 1'b0;
  reg wr = 1'b0;
  reg [3:0] addr = 4'd0;
  reg [7:0] wdata = 8'd0;
  wire [7:0] rdata;
  wire [4:0] coarse;
  wire [2:0] inter;
  wire [30:0] fine_th;
  wire div_rst, lock, cal_fail;
  wire [4:0] fine_integer;

  fuslo_logic dut (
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

  integer events, status, checked, mismatches, edge_index;
  integer level [0:6];
  integer expected [0:6];
  reg [7:0] kind;
  reg [63:0] moment;
  reg [31:0] actual [0:6];
  reg done;

  initial begin
    $sdf_annotate(`SDF, dut);
    events = $fopen(`EVENTS, "r");
    if (events == 0) begin
      $display("replay: no event file %s", `EVENTS);
      $finish;
    end
    checked = 0;
    mismatches = 0;
    done = 1'b0;

    // Step through the events in time order
    while (!done) begin
      status = $fscanf(events, " %c %d", kind, moment);
      if (status != 2) begin
        $display("replay: event file ends without a stop at %0d fs", $time);
        $finish;
      end
      if (moment > $time)
        #(moment - $time);
      case (kind)
        "i": begin
          status = $fscanf(events, "%d %d %d %d %d %d %d", level[0], level[1], level[2], level[3],
                           level[4], level[5], level[6]);
          rst_n = level[0];
          ref_clk = level[1];
          bb_up = level[2];
          div8 = level[3];
          wr = level[4];
          addr = level[5];
          wdata = level[6];
        end
        "c": begin
          status = $fscanf(events, "%d %d %d %d %d %d %d %d", edge_index, expected[0], expected[1],
                           expected[2], expected[3], expected[4], expected[5], expected[6]);
          actual[0] = coarse;
          actual[1] = inter;
          actual[2] = fine_th;
          actual[3] = fine_integer;
          actual[4] = div_rst;
          actual[5] = lock;
          actual[6] = cal_fail;
          checked = checked + 1;
          if (actual[0] !== expected[0] || actual[1] !== expected[1] || actual[2] !== expected[2]
              || actual[3] !== expected[3] || actual[4] !== expected[4] || actual[5] !== expected[5]
              || actual[6] !== expected[6]) begin
            mismatches = mismatches + 1;
            if (mismatches <= 5) begin
              $write("replay: mismatch at edge %0d (%0d fs): coarse %0d inter %0d fine_th %h fine_integer %0d ",
                     edge_index, $time, coarse, inter, fine_th, fine_integer);
              $display("div_rst %b lock %b cal_fail %b, RTL %0d %0d %h %0d %0d %0d %0d", div_rst, lock, cal_fail,
                       expected[0], expected[1], expected[2], expected[3], expected[4], expected[5], expected[6]);
            end
          end
          if (checked % 2048 == 0) begin
            $display("replay: %0d edges checked at %0d ns", checked, $time / 1000000);
            $fflush;
          end
        end
        "d": begin
          $display("replay: dump from %0d ns", $time / 1000000);
          $fflush;
          $dumpfile(`VCD);
          `include "dump_pins.vh"
        end
        "s": done = 1'b1;
        default: begin
          $display("replay: unknown event %c at %0d fs", kind, moment);
          $finish;
        end
      endcase
    end
    $display("replay: checked %0d edges, %0d mismatches", checked, mismatches);
    $finish;
  end

endmodule
