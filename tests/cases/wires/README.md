# Wire cases

These files let OpenSTA read a SPEF written by `src/wires/spef.rs` in the round-trip test `opensta_reads_back_each_resistance_and_the_total`. The two cells are made up: their tables are round numbers of ours, and no value in them comes from an ngspice run.

| File | Holds | Used for |
| --- | --- | --- |
| `demo_cells.lib` | Liberty `sard_wires_demo` in the kit's units (ns, pF, kohm): `sky130_fd_sc_hd__demo_inv` (A in, Y = !A) and `sky130_fd_sc_hd__demo_buf` (A in, X = A), each with 2 by 2 delay and transition tables | `read_liberty`, the cells of u1 and u2 |
| `wire_demo.v` | module `wire_demo`: port `in` to u1 (demo_inv), net `w` from u1/Y to u2/A, u2 (demo_buf) to port `out` | `read_verilog` and `link_design`, the net the SPEF annotates |
| `demo_cells.sp` | empty subcircuits of the two cells, with pins A, Y or X, VGND and VPWR | `write_path_spice -lib_subckt_file`, which prints each resistor and node capacitance of `w` as OpenSTA read them |
| `demo_models.sp` | a comment line only | `write_path_spice -model_file`, which must name a readable file |
