module fuslo_logic (ref_clk, rst_n, bb_up, div8, addr, wdata, wr, rdata, coarse, inter, fine_th, div_rst, lock,
                    cal_fail, fine_integer);
  input ref_clk;
  input rst_n;
  input bb_up;
  input div8;
  input [3:0] addr;
  input [7:0] wdata;
  input wr;
  output [7:0] rdata;
  output [4:0] coarse;
  output [2:0] inter;
  output [30:0] fine_th;
  output div_rst;
  output lock;
  output cal_fail;
  output [4:0] fine_integer;

  wire ref_late;
  wire div8_late;
  wire gray;
  wire gray_n;

  sg13g2_buf_1 ref_tree (.A(ref_clk), .X(ref_late));
  sg13g2_buf_1 div8_tree (.A(div8), .X(div8_late));
  sg13g2_dfrbp_1 counter_gray_0___DFF_PN0_ (.CLK(div8_late), .D(gray_n), .RESET_B(rst_n), .Q(gray), .Q_N(gray_n));
  sg13g2_dfrbp_1 counter_gray_meta_0___DFF_PN0_ (.CLK(ref_late), .D(gray), .RESET_B(rst_n), .Q(coarse[0]));

  assign coarse[4:1] = 4'b0;
  assign rdata = 8'b0;
  assign inter = 3'b0;
  assign fine_th = 31'b0;
  assign fine_integer = 5'b0;
  assign div_rst = 1'b0;
  assign lock = 1'b0;
  assign cal_fail = 1'b0;
endmodule
