module conditional_arcs (input a, input b1, output tied, output free);
  sky130_fd_sc_hd__a22oi_4 held (.A1(a), .A2(1'b1), .B1(1'b0), .B2(1'b1), .Y(tied));
  sky130_fd_sc_hd__a22oi_4 open (.A1(a), .A2(1'b1), .B1(b1), .B2(1'b0), .Y(free));
endmodule
