* PTAT generator
.subckt ptat_gen vdd vss oap pgp pt0 pt1 pt2 pt3 pt4

* Q1 and Q2, one unit against eight
xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Rp with its trim
xrp eb e2 pt0 pt1 pt2 pt3 pt4 vss ptrim_array

* Mirror MQ1 and MQ2
xmq1 ea pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmq2 eb pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bias diode nd from a half copy
xmqd nd pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd nd nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OTA tail
xtail tail nd vss vss sky130_fd_pr__nfet_01v8 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Input pair in weak inversion, 200 um2 a side in two halves
xina oap ea tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinb oap ea tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinc load eb tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xind load eb tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Mirror load at the current density of MQ
xlda load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.59 l=20 ad=0.751 as=0.751 pd=5.76 ps=5.76
xldb load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.59 l=20 ad=0.751 as=0.751 pd=5.76 ps=5.76
xldc oap load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.59 l=20 ad=0.751 as=0.751 pd=5.76 ps=5.76
xldd oap load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.59 l=20 ad=0.751 as=0.751 pd=5.76 ps=5.76

* Sense nd with a weak pull-up against a strong pull-down
xsupa sense nd sup1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsupb sup1 nd sup2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsupc sup2 nd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdn sense nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Pull pgp low while the core is off
xkick pgp sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ptat_gen
