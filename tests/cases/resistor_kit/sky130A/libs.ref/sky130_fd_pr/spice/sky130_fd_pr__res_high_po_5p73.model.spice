* Stand-in of the fixed-width resistor file, laid out as the kit's
.subckt  sky130_fd_pr__res_high_po_5p73 r0 r1 b
+ 
.param  w = 5.730 l = 5 mult = 1.0
+ rcon = 68.05
+ rend = {rcon+sky130_fd_pr__res_high_po__var_mult*6}
rend r0 r1 r = {rend}
c1 r0 b c = {crpf_precision*1e-12+crpfsw_precision_16_2*1e-6}
.ends sky130_fd_pr__res_high_po_5p73
