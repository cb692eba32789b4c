* PTAT trim resistor array
* Written by ptrim_array.py: edit the generator, not this file
* Each unit is one stripe of 5.73 by 14.9 um
.subckt ptrim_array top bot pt0 pt1 pt2 pt3 pt4 vss

* Fixed string, 25 units
xrf1 top f1 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf2 f1 f2 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf3 f2 f3 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf4 f3 f4 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf5 f4 f5 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf6 f5 f6 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf7 f6 f7 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf8 f7 f8 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf9 f8 f9 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf10 f9 f10 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf11 f10 f11 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf12 f11 f12 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf13 f12 f13 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf14 f13 f14 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf15 f14 f15 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf16 f15 f16 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf17 f16 f17 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf18 f17 f18 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf19 f18 f19 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf20 f19 f20 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf21 f20 f21 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf22 f21 f22 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf23 f22 f23 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf24 f23 f24 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrf25 f24 f25 vss sky130_fd_pr__res_high_po w=5.73 l=14.9

* Segment of bit 4, 16 units
xrs4_1 f25 s4_1 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_2 s4_1 s4_2 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_3 s4_2 s4_3 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_4 s4_3 s4_4 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_5 s4_4 s4_5 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_6 s4_5 s4_6 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_7 s4_6 s4_7 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_8 s4_7 s4_8 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_9 s4_8 s4_9 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_10 s4_9 s4_10 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_11 s4_10 s4_11 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_12 s4_11 s4_12 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_13 s4_12 s4_13 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_14 s4_13 s4_14 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_15 s4_14 s4_15 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs4_16 s4_15 s4_16 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
* Switch of bit 4, under 2.5% of its segment at 1.62 V
xsw4_1 f25 pt4 s4_16 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw4_2 f25 pt4 s4_16 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Segment of bit 3, 8 units
xrs3_1 s4_16 s3_1 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs3_2 s3_1 s3_2 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs3_3 s3_2 s3_3 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs3_4 s3_3 s3_4 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs3_5 s3_4 s3_5 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs3_6 s3_5 s3_6 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs3_7 s3_6 s3_7 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs3_8 s3_7 s3_8 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
* Switch of bit 3, under 2.5% of its segment at 1.62 V
xsw3_1 s4_16 pt3 s3_8 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3_2 s4_16 pt3 s3_8 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3_3 s4_16 pt3 s3_8 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Segment of bit 2, 4 units
xrs2_1 s3_8 s2_1 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs2_2 s2_1 s2_2 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs2_3 s2_2 s2_3 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs2_4 s2_3 s2_4 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
* Switch of bit 2, under 2.5% of its segment at 1.62 V
xsw2_1 s3_8 pt2 s2_4 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_2 s3_8 pt2 s2_4 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_3 s3_8 pt2 s2_4 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_4 s3_8 pt2 s2_4 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_5 s3_8 pt2 s2_4 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Segment of bit 1, 2 units
xrs1_1 s2_4 s1_1 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
xrs1_2 s1_1 s1_2 vss sky130_fd_pr__res_high_po w=5.73 l=14.9
* Switch of bit 1, under 2.5% of its segment at 1.62 V
xsw1_1 s2_4 pt1 s1_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw1_2 s2_4 pt1 s1_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw1_3 s2_4 pt1 s1_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw1_4 s2_4 pt1 s1_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw1_5 s2_4 pt1 s1_2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Segment of bit 0, 1 units
xrs0_1 s1_2 bot vss sky130_fd_pr__res_high_po w=5.73 l=14.9
* Switch of bit 0, under 2.5% of its segment at 1.62 V
xsw0_1 s1_2 pt0 bot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_2 s1_2 pt0 bot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_3 s1_2 pt0 bot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_4 s1_2 pt0 bot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_5 s1_2 pt0 bot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_6 s1_2 pt0 bot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_7 s1_2 pt0 bot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_8 s1_2 pt0 bot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_9 s1_2 pt0 bot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_10 s1_2 pt0 bot vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends ptrim_array
