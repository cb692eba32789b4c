* Output sink
.subckt sink vdd vss vbn vbc en en_b out pad

* cascoded mirror
* The mirror's mismatch is almost all threshold, so it is made longer as well
* as larger: 196 um2 at W/L 4 (Vov near 0.14 V at 27 C) for about 0.3 % sigma
* an output. Its Vdsat rises about 11 mV over a W/L of 5, which the cascode
* bias in dist follows. The cascode is wide enough to sit in weak inversion,
* and long enough to hold the output resistance near 100 MOhm with the mirror
* drain at about 0.25 V.
xmm mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58
xmc cascode vbc mirror vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* client gate, on while en is low
* Low-threshold devices keep the drop under 20 mV through the middle of the
* range at 1.62 V. The PMOS leg is split, and its midpoint is pulled to vss
* while the gate is off. A deselected client pin floats up to within 0.2 V of
* vdd, where one low-threshold PMOS leaks about 150 nA at 110 C.
xmno cascode en_b out vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpo1 cascode en out_middle vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmpo2 out_middle en out vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmdo out_middle en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pad gate, on while en is high
xmnp cascode en pad vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpp1 cascode en_b pad_middle vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmpp2 pad_middle en_b pad vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmdp pad_middle en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sink
