module small (a,
    sel,
    y,
    low,
    high);
 input [1:0] a;
 input sel;
 output [1:0] y;
 output low;
 output high;

 wire n1;
 wire \n.2 ;
 wire tied;
 wire spare;

 assign tied = 1'b1;
 assign low = 1'b0;
 assign high = y[0];

 sg13g2_nand2b_1 \u1$nand  (.Y(n1),
    .A_N(a[1]),
    .B(sel));
 sg13g2_inv_1 u2 (.A(n1),
    .Y(\n.2 ));
 sg13g2_mux2_1 u3 (.S(tied),
    .A0(\n.2 ),
    .A1(a[0]),
    .X(y[0]));
 sg13g2_buf_1 u4 (.A(1'b0),
    .X(spare));
 sg13g2_dfrbp_1 u5 (.CLK(sel),
    .D(n1),
    .RESET_B(tied),
    .Q(y[1]),
    .Q_N());
 sg13g2_fill_2 FILLER_0 ();
 sg13g2_decap_4 FILLER_1 ();
endmodule
