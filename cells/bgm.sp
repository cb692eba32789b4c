* Beta multiplier
.subckt bgm vdd vss pg na nb ns

* Mirror pair MP1 and MP2, four lvt units each, 256 um2 a side for matching
xmp1a na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1b na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1c na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1d na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2a nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2b nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2c nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2d nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Diode M1, 64 um2 at Vov 0.28 V and 10 uA
xm1 na na vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Degenerated M2, four units of M1
xm2a nb na ns vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b nb na ns vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2c nb na ns vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2d nb na ns vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Rab, about 300 kOhm in six units
* It carries no current in regulation. It sets the impedance at nb, so the
* core gain and its pole at nb stay where the OTA can hold the loop.
xrab1 na rab1 vss sky130_fd_pr__res_high_po w=0.69 l=105
xrab2 rab1 rab2 vss sky130_fd_pr__res_high_po w=0.69 l=105
xrab3 rab2 rab3 vss sky130_fd_pr__res_high_po w=0.69 l=105
xrab4 rab3 rab4 vss sky130_fd_pr__res_high_po w=0.69 l=105
xrab5 rab4 rab5 vss sky130_fd_pr__res_high_po w=0.69 l=105
xrab6 rab5 nb vss sky130_fd_pr__res_high_po w=0.69 l=105

.ends bgm
