module sar_logic (clk,
    rst_n,
    cmp,
    eoc,
    hold);
 input clk;
 input rst_n;
 input cmp;
 output eoc;
 output hold;

 wire net;
 wire _007_;
 wire \sync[0] ;
 wire \clknet_1_0__leaf_slice_clk[5] ;

 sg13g2_tiehi \sync[0]$_DFF_PN0__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \sync[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net),
    .Q(\sync[0] ),
    .CLK(clk));
 sg13g2_buf_1 clkbuf_slice (.A(clk),
    .X(\clknet_1_0__leaf_slice_clk[5] ));
 sg13g2_nand2_1 _201_ (.Y(_007_),
    .A(cmp),
    .B(\sync[0] ));
 sg13g2_dfrbp_1 \hold$_DFF_PN0_  (.RESET_B(\sync[0] ),
    .D(_007_),
    .Q(),
    .Q_N(hold),
    .CLK(\clknet_1_0__leaf_slice_clk[5] ));
 sg13g2_dfrbpq_1 \eoc$_DFF_PN0_  (.RESET_B(\sync[0] ),
    .D(hold),
    .Q(eoc),
    .CLK(clk));
endmodule
