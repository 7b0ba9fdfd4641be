module tiny (ref_clk,
    div8,
    bb_up,
    lock,
    rdata);
 input ref_clk;
 input div8;
 input bb_up;
 output lock;
 output [1:0] rdata;

 wire root_clock;
 wire gated_clock;
 wire leaf_clock;
 wire div8_clock;
 wire enable;
 wire shared;
 wire lock_next;
 wire lock_value;
 wire count;
 wire count_next;
 wire reset;
 wire high;
 wire \bus.read[1] ;

 sg13g2_buf_4 clkbuf_0_ref_clk (.A(ref_clk),
    .X(root_clock));
 sg13g2_lgcp_1 control_lock_register_gate_integrated_gate (.CLK(root_clock),
    .GATE(enable),
    .GCLK(gated_clock));
 sg13g2_buf_2 clkbuf_1_0__f_gated (.A(gated_clock),
    .X(leaf_clock));
 sg13g2_buf_2 clkload0 (.A(leaf_clock));
 sg13g2_dfrbpq_1 control_lock_register_value___DFFE_PN0P_ (.CLK(leaf_clock),
    .D(lock_next),
    .RESET_B(reset),
    .Q(lock_value));
 sg13g2_dfrbpq_1 reset_sync_1___DFF_PN0_ (.CLK(root_clock),
    .D(high),
    .RESET_B(1'b1),
    .Q(reset));
 sg13g2_buf_2 clkbuf_0_div8 (.A(div8),
    .X(div8_clock));
 sg13g2_dfrbpq_1 counter_gray_0___DFF_PN0_ (.CLK(div8_clock),
    .D(count_next),
    .RESET_B(reset),
    .Q(count));
 sg13g2_inv_1 _101_ (.A(count),
    .Y(count_next));
 sg13g2_nand2_1 _102_ (.A(bb_up),
    .B(count),
    .Y(shared));
 sg13g2_inv_1 _103_ (.A(shared),
    .Y(lock_next));
 sg13g2_buf_1 _104_ (.A(shared),
    .X(rdata[0]));
 sg13g2_xor2_1 _105_ (.A(lock_value),
    .B(bb_up),
    .X(enable));
 sg13g2_buf_1 output1 (.A(lock_value),
    .X(lock));
 sg13g2_tiehi _106_ (.L_HI(\bus.read[1] ));
 sg13g2_tiehi _107_ (.L_HI(high));
 sg13g2_antennanp ANTENNA_1 (.A(bb_up));
 assign rdata[1] = \bus.read[1] ;
endmodule
