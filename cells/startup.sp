* Start-up
.subckt startup vdd vss na pg first sense awake

* Sense na with a weak, high-threshold pull-up against a strong pull-down
* The pull-up is a long pfet_01v8 because its threshold near 1 V keeps it
* off once na has risen, so the sense node draws almost nothing in regulation.
xsup sense na vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdn sense na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Pull pg low while the core is off
xkick pg sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Invert sense for the clamp
* Minimum width and 1 um long, since it switches only while the core starts.
* Its off nfet leaks tens of pA at fast_hot.
xawakep awake sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xawaken awake sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Hold the OTA's driver off while the core is off
* A starved first stage leaves first wherever it was, and with first low the
* driver holds pg up against the kick. At 1/1 the clamp keeps the driver's Vsg
* under about 0.25 V against the Miller capacitor while the kick pulls pg
* down, and once released it leaks about 4 pA into first at fast_hot.
xclamp first awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends startup
