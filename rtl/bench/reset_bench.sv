// Reset bench for unknown outputs
`timescale 1ns / 1ps
module reset_bench;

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
  logic div_rst, lock, cal_fail;
  int unknown, unsafe;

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

  always #4 ref_clk = ~ref_clk;
  always #1 div8 = ~div8;

  // Count one output with any unknown bit
  task automatic check(input string name, input logic [63:0] value, input int width);
    logic [63:0] mask;
    mask = (64'd1 << width) - 64'd1;
    if ($isunknown(value & mask)) begin
      unknown++;
      $display("unknown output %s = %b", name, value[30:0]);
    end
  endtask

  initial begin
    unknown = 0;

    // Hold reset across four reference edges, then release between edges
    #1 rst_n = 1'b0;
    $display("reset asserted");
    #33 rst_n = 1'b1;
    $display("reset released at %0t", $time);

    // Let both synchronisers release
    repeat (8) @(posedge ref_clk);
    #2;

    // Check every output, and rdata at every address
    check("coarse", 64'(coarse), 5);
    check("inter", 64'(inter), 3);
    check("fine_th", 64'(fine_th), 31);
    check("div_rst", 64'(div_rst), 1);
    check("lock", 64'(lock), 1);
    check("cal_fail", 64'(cal_fail), 1);
    check("fine_integer", 64'(fine_integer), 5);
    check("code_vector", 64'(code_vector), 15);
    check("fine_vector", 64'(fine_vector), 31);
    for (int address = 0; address < 16; address++) begin
      addr = 4'(address);
      #0.5 check($sformatf("rdata at %0d", address), 64'(rdata), 8);
    end

    $display("checked outputs = %0d", 9 + 16);

    // Put registers on unused codes and check that the search restarts
    // The deposits reach into the register groups, whose packing follows the sequencer's order.
    unsafe = 0;
    for (int trial = 0; trial < 5; trial++) begin
      @(negedge ref_clk);
      case (trial)
        0: core.control.mode_register.register.value[28:26] = 3'd6;
        1: core.control.mode_register.register.value[28:26] = 3'd7;
        2: core.control.mode_register.register.value[25:24] = 2'd3;
        3: core.control.calibration_register.register.value[40:38] = 3'd7;
        default: core.control.calibration_register.register.value[13:11] = 3'd7;
      endcase
      @(posedge ref_clk);
      #1;
      if (core.control.state != fuslo_pkg::STATE_STARTUP || lock || cal_fail) begin
        unsafe++;
        $display("unused code %0d: state %0d after one edge", trial, core.control.state);
      end
      repeat (2) @(posedge ref_clk);
      #1;
      if (core.control.state != fuslo_pkg::STATE_COARSE || core.control.plan != 0 || core.control.retune != 0) begin
        unsafe++;
        $display("unused code %0d: no search after three edges", trial);
      end
    end
    $display("unused codes tried = 5, unsafe = %0d", unsafe);
    $display("unsafe_codes = %0d", unsafe);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
