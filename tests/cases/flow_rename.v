module snippet (a, b, clk, rst_n, y);
  input a;
  input b;
  input clk;
  input rst_n;
  output y;

  wire \next.d ;
  wire \state.q[0] ;
  wire \state.copy ;
  wire \select.out ;

  sg13g2_inv_1 \control.invert$_NOT_  (.A(a), .Y(\next.d ));
  sg13g2_dfrbp_1 \state.q[0]$_DFF_PN0_  (.CLK(clk), .D(\next.d ), .RESET_B(rst_n), .Q(\state.q[0] ));
  sg13g2_buf_1 state_q_0___DFF_PN0_ (.A(\state.q[0] ), .X(\state.copy ));
  sg13g2_mux2_1 select_mux (.A0(\state.copy ), .A1(b), .S(b), .X(\select.out ));
  sg13g2_buf_1 \17$  (.A(\select.out ), .X(y));
endmodule
