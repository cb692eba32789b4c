* Start-up
.subckt startup vdd vss na pg sense

* Sense na with a weak, high-threshold pull-up against a strong pull-down
* The pull-up is a long pfet_01v8 because its threshold near 1 V keeps it
* off once na has risen, so the sense node draws almost nothing in regulation.
xsup sense na vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdn sense na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Pull pg low while the core is off
xkick pg sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends startup
