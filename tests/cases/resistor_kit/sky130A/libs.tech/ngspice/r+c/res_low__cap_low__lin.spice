* Stand-in of a resistor corner file
.param
+ sky130_fd_pr__res_high_po__var_mult = -5.0
+ sky130_fd_pr__res_xhigh_po__var_mult = 0.15
