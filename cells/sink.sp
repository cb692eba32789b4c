* Output sink
.subckt sink vdd vss vbn vbc en en_b out pad

* cascoded mirror
* 80 um2 at Vov near 0.12 V for matching, the cascode wide enough to sit in
* weak inversion so that it needs only about 0.1 V.
xmm mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmc cascode vbc mirror vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* client gate, on while en is low
* Low-threshold devices keep the drop under 20 mV through the middle of the
* range, where both channels are weak at 1.62 V.
xmno cascode en_b out vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpo cascode en out vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pad gate, on while en is high
xmnp cascode en pad vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpp cascode en_b pad vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends sink
