* Empty subcircuits of the two made-up cells, for OpenSTA's write_path_spice
.subckt sky130_fd_sc_hd__demo_inv A Y VGND VPWR
.ends
.subckt sky130_fd_sc_hd__demo_buf A X VGND VPWR
.ends
