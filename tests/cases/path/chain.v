// Ten-cell timed path of section 4.B, with an inv_1 as the load of its output
module lastcorner_path (path_in, path_out);
  input path_in;
  output path_out;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, load_y;

  sky130_fd_sc_hd__inv_1 u1 (.A(path_in), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__nor2_1 u3 (.A(n2), .B(1'b0), .Y(n3));
  sky130_fd_sc_hd__a21o_1 u4 (.A1(n3), .A2(1'b1), .B1(1'b0), .X(n4));
  sky130_fd_sc_hd__buf_1 u5 (.A(n4), .X(n5));
  sky130_fd_sc_hd__mux2_1 u6 (.A0(n5), .A1(1'b0), .S(1'b0), .X(n6));
  sky130_fd_sc_hd__inv_1 u7 (.A(n6), .Y(n7));
  sky130_fd_sc_hd__nand2_1 u8 (.A(1'b1), .B(n7), .Y(n8));
  sky130_fd_sc_hd__nor2_1 u9 (.A(1'b0), .B(n8), .Y(n9));
  sky130_fd_sc_hd__a21o_1 u10 (.A1(1'b0), .A2(1'b0), .B1(n9), .X(path_out));
  sky130_fd_sc_hd__inv_1 u11 (.A(path_out), .Y(load_y));
endmodule
