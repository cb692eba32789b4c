* Matched groups of the core, named by their nets as extracted
.subckt bias_core vdd vss oa pg ns rgnd t0 t1 t2 t3 t4
X1 vss na na vss sky130_fd_pr__nfet_01v8 w=8 l=8
X2 nb na ns vss sky130_fd_pr__nfet_01v8 w=8 l=8
X3 ns na nb vss sky130_fd_pr__nfet_01v8 w=8 l=8
X4 na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8
X5 vdd pg nb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8
X6 vdd pg na vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8
X7 xota_diode na xota_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=10
X8 xota_tail nb xota_first vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=10
X9 xota_tail na vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=10
X10 xota_diode xota_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
X11 vdd xota_diode xota_first vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8
X12 oa xota_first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=4
X13 sense na vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
X14 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=8
.ends bias_core
