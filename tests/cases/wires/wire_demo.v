module wire_demo (in, out);
  input in;
  output out;
  wire w;
  sky130_fd_sc_hd__demo_inv u1 (.A(in), .Y(w));
  sky130_fd_sc_hd__demo_buf u2 (.A(w), .X(out));
endmodule
