module two_inverters (in);
  input in;
  wire w;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(w));
  sky130_fd_sc_hd__clkinv_8 u2 (.A(w), .Y());
endmodule
