* Beta multiplier
.subckt bgm vdd vss pg na nb ns

* Mirror pair MP1 and MP2, four lvt units each, 256 um2 a side for matching
* Every 8/8 unit is drawn on its own island with 1 um diffusion ends.
xmp1a na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=8 as=8 pd=18 ps=18
xmp1b na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=8 as=8 pd=18 ps=18
xmp1c na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=8 as=8 pd=18 ps=18
xmp1d na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=8 as=8 pd=18 ps=18
xmp2a nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=8 as=8 pd=18 ps=18
xmp2b nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=8 as=8 pd=18 ps=18
xmp2c nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=8 as=8 pd=18 ps=18
xmp2d nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=8 as=8 pd=18 ps=18

* Diode M1, 64 um2 at Vov 0.28 V and 10 uA
xm1 na na vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=8 as=8 pd=18 ps=18

* Degenerated M2, four units of M1
xm2a nb na ns vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=8 as=8 pd=18 ps=18
xm2b nb na ns vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=8 as=8 pd=18 ps=18
xm2c nb na ns vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=8 as=8 pd=18 ps=18
xm2d nb na ns vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=8 as=8 pd=18 ps=18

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
