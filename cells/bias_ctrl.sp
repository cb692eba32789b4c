* Test-mode decoder and trim buffers
.subckt bias_ctrl vdd vss test sel0 sel1 sel2 trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7
+ t0 t1 t2 t3 t4

* invert the select bits
xis0 sel0 vss vss vdd vdd sel0_b sky130_fd_sc_hd__inv_1
xis1 sel1 vss vss vdd vdd sel1_b sky130_fd_sc_hd__inv_1
xis2 sel2 vss vss vdd vdd sel2_b sky130_fd_sc_hd__inv_1

* decode the selected output, gated by test
xnd0 test sel2_b sel1_b sel0_b vss vss vdd vdd en_b0 sky130_fd_sc_hd__nand4_1
xnd1 test sel2_b sel1_b sel0   vss vss vdd vdd en_b1 sky130_fd_sc_hd__nand4_1
xnd2 test sel2_b sel1   sel0_b vss vss vdd vdd en_b2 sky130_fd_sc_hd__nand4_1
xnd3 test sel2_b sel1   sel0   vss vss vdd vdd en_b3 sky130_fd_sc_hd__nand4_1
xnd4 test sel2   sel1_b sel0_b vss vss vdd vdd en_b4 sky130_fd_sc_hd__nand4_1
xnd5 test sel2   sel1_b sel0   vss vss vdd vdd en_b5 sky130_fd_sc_hd__nand4_1
xnd6 test sel2   sel1   sel0_b vss vss vdd vdd en_b6 sky130_fd_sc_hd__nand4_1
xnd7 test sel2   sel1   sel0   vss vss vdd vdd en_b7 sky130_fd_sc_hd__nand4_1

* drive the pad gates
xen0 en_b0 vss vss vdd vdd en0 sky130_fd_sc_hd__inv_1
xen1 en_b1 vss vss vdd vdd en1 sky130_fd_sc_hd__inv_1
xen2 en_b2 vss vss vdd vdd en2 sky130_fd_sc_hd__inv_1
xen3 en_b3 vss vss vdd vdd en3 sky130_fd_sc_hd__inv_1
xen4 en_b4 vss vss vdd vdd en4 sky130_fd_sc_hd__inv_1
xen5 en_b5 vss vss vdd vdd en5 sky130_fd_sc_hd__inv_1
xen6 en_b6 vss vss vdd vdd en6 sky130_fd_sc_hd__inv_1
xen7 en_b7 vss vss vdd vdd en7 sky130_fd_sc_hd__inv_1

* buffer the trim code
* The switch gates see the full supply, so the array's on-resistance follows
* vdd and not the pin's driver.
xbt0 trim0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1
xbt1 trim1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
xbt2 trim2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
xbt3 trim3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
xbt4 trim4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1
.ends bias_ctrl
