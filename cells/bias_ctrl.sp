* Test-mode decoder and trim buffers
.subckt bias_ctrl vdd vss test sel0 sel1 sel2 sel3 trim0 trim1 trim2 trim3 trim4
+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 en_b8 en_b9
+ t0 t1 t2 t3 t4 pt0 pt1 pt2 pt3 pt4

* invert the select bits
xis0 sel0 vss vss vdd vdd sel0_b sky130_fd_sc_hd__inv_1
xis1 sel1 vss vss vdd vdd sel1_b sky130_fd_sc_hd__inv_1
xis2 sel2 vss vss vdd vdd sel2_b sky130_fd_sc_hd__inv_1
xis3 sel3 vss vss vdd vdd sel3_b sky130_fd_sc_hd__inv_1

* gate test with the top select bit
* test_low feeds eight nand4 inputs, so it gets the stronger cell.
xlow test sel3_b vss vss vdd vdd test_low sky130_fd_sc_hd__and2_2
xhigh test sel3 vss vss vdd vdd test_high sky130_fd_sc_hd__and2_1

* decode the selected output
xnd0 test_low  sel2_b sel1_b sel0_b vss vss vdd vdd en_b0 sky130_fd_sc_hd__nand4_1
xnd1 test_low  sel2_b sel1_b sel0   vss vss vdd vdd en_b1 sky130_fd_sc_hd__nand4_1
xnd2 test_low  sel2_b sel1   sel0_b vss vss vdd vdd en_b2 sky130_fd_sc_hd__nand4_1
xnd3 test_low  sel2_b sel1   sel0   vss vss vdd vdd en_b3 sky130_fd_sc_hd__nand4_1
xnd4 test_low  sel2   sel1_b sel0_b vss vss vdd vdd en_b4 sky130_fd_sc_hd__nand4_1
xnd5 test_low  sel2   sel1_b sel0   vss vss vdd vdd en_b5 sky130_fd_sc_hd__nand4_1
xnd6 test_low  sel2   sel1   sel0_b vss vss vdd vdd en_b6 sky130_fd_sc_hd__nand4_1
xnd7 test_low  sel2   sel1   sel0   vss vss vdd vdd en_b7 sky130_fd_sc_hd__nand4_1
xnd8 test_high sel2_b sel1_b sel0_b vss vss vdd vdd en_b8 sky130_fd_sc_hd__nand4_1
xnd9 test_high sel2_b sel1_b sel0   vss vss vdd vdd en_b9 sky130_fd_sc_hd__nand4_1

* drive the pad gates
xen0 en_b0 vss vss vdd vdd en0 sky130_fd_sc_hd__inv_1
xen1 en_b1 vss vss vdd vdd en1 sky130_fd_sc_hd__inv_1
xen2 en_b2 vss vss vdd vdd en2 sky130_fd_sc_hd__inv_1
xen3 en_b3 vss vss vdd vdd en3 sky130_fd_sc_hd__inv_1
xen4 en_b4 vss vss vdd vdd en4 sky130_fd_sc_hd__inv_1
xen5 en_b5 vss vss vdd vdd en5 sky130_fd_sc_hd__inv_1
xen6 en_b6 vss vss vdd vdd en6 sky130_fd_sc_hd__inv_1
xen7 en_b7 vss vss vdd vdd en7 sky130_fd_sc_hd__inv_1
xen8 en_b8 vss vss vdd vdd en8 sky130_fd_sc_hd__inv_1
xen9 en_b9 vss vss vdd vdd en9 sky130_fd_sc_hd__inv_1

* buffer both trim codes
* The switch gates see the full supply, so each array's on-resistance
* follows vdd and not the pin's driver.
xbt0 trim0 vss vss vdd vdd t0 sky130_fd_sc_hd__buf_1
xbt1 trim1 vss vss vdd vdd t1 sky130_fd_sc_hd__buf_1
xbt2 trim2 vss vss vdd vdd t2 sky130_fd_sc_hd__buf_1
xbt3 trim3 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_1
xbt4 trim4 vss vss vdd vdd t4 sky130_fd_sc_hd__buf_1
xbp0 ptrim0 vss vss vdd vdd pt0 sky130_fd_sc_hd__buf_1
xbp1 ptrim1 vss vss vdd vdd pt1 sky130_fd_sc_hd__buf_1
xbp2 ptrim2 vss vss vdd vdd pt2 sky130_fd_sc_hd__buf_1
xbp3 ptrim3 vss vss vdd vdd pt3 sky130_fd_sc_hd__buf_1
xbp4 ptrim4 vss vss vdd vdd pt4 sky130_fd_sc_hd__buf_1
.ends bias_ctrl
