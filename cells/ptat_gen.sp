* PTAT generator
.subckt ptat_gen vdd vss oap pgp pt0 pt1 pt2 pt3 pt4

* Q1 and Q2, one unit against eight
* Each unit is a separate instance, so that mismatch is drawn per device.
xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Rp and its trim, about 37 kOhm at code 16
xrp eb e2 pt0 pt1 pt2 pt3 pt4 vss ptrim_array

* Mirror MQ1 and MQ2, 1.45 uA a branch at 27 C
* W/L of 0.5 holds Vov near 0.4 V, so a unit of 128 um2 matches to about
* 0.5 %, and pgp stays near 0.6 V or over at 1.62 V and 0 C.
xmq1 ea pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmq2 eb pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bias diode nd from a half copy
xmqd nd pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd nd nd vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OTA tail, twice the diode
* Vov near 0.1 V leaves the tail 90 mV over its saturation voltage with the
* inputs at 0.54 V (ff, 110 C).
xtail tail nd vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Input pair in weak inversion, 200 um2 a side in two halves
* ea drives the output side, because the path through eb carries Rp and
* outweighs the positive path through ea.
xina oap ea tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinb oap ea tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinc load eb tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xind load eb tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Mirror load at the current density of MQ
* The output sits where MQ needs it with the inputs balanced, so the OTA has
* almost no systematic offset. Each load has a quarter of the input gm.
xlda load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.59 l=20 ad=0.751 as=0.751 pd=5.76 ps=5.76
xldb load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.59 l=20 ad=0.751 as=0.751 pd=5.76 ps=5.76
xldc oap load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.59 l=20 ad=0.751 as=0.751 pd=5.76 ps=5.76
xldd oap load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.59 l=20 ad=0.751 as=0.751 pd=5.76 ps=5.76

* Sense nd with a weak pull-up against a strong pull-down
* The sense does not watch ea, which sits near 0.54 V at ff and 110 C. nd
* stays over 0.52 V in regulation, and the sense trips near 0.30 V at ff,
* 110 C and 1.98 V. The pull-up gates are tied to vss: on nd, their gate
* area coupled the supply ramp into nd and held the kick off until the end
* of the ramp. The pull-up draws under 0.3 uA.
xsupa sense vss sup1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsupb sup1 vss sup2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsupc sup2 vss sup3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsupd sup3 vss sup4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsupe sup4 vss sup5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsupf sup5 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsdn sense nd vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Pull pgp low while the core is off
xkick pgp sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ptat_gen
