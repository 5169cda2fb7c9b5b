"""Corner re-characterisation of sky130_fd_sc_hd combinational cells."""
