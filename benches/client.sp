* Client diode
* The same PMOS diode loads every output in every bench. An lvt device keeps
* its node at 0.45 V or more at slow_cold and 1.62 V.
.subckt client out vdd
xm out out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends client
