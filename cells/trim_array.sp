* Trim resistor array
* Written by trim_array.py: edit the generator, not this file
.subckt trim_array top bot t0 t1 t2 t3 t4 vss

* Fixed string, 77 units
xrf1 top f1 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf2 f1 f2 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf3 f2 f3 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf4 f3 f4 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf5 f4 f5 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf6 f5 f6 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf7 f6 f7 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf8 f7 f8 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf9 f8 f9 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf10 f9 f10 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf11 f10 f11 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf12 f11 f12 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf13 f12 f13 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf14 f13 f14 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf15 f14 f15 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf16 f15 f16 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf17 f16 f17 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf18 f17 f18 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf19 f18 f19 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf20 f19 f20 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf21 f20 f21 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf22 f21 f22 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf23 f22 f23 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf24 f23 f24 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf25 f24 f25 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf26 f25 f26 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf27 f26 f27 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf28 f27 f28 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf29 f28 f29 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf30 f29 f30 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf31 f30 f31 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf32 f31 f32 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf33 f32 f33 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf34 f33 f34 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf35 f34 f35 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf36 f35 f36 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf37 f36 f37 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf38 f37 f38 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf39 f38 f39 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf40 f39 f40 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf41 f40 f41 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf42 f41 f42 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf43 f42 f43 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf44 f43 f44 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf45 f44 f45 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf46 f45 f46 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf47 f46 f47 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf48 f47 f48 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf49 f48 f49 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf50 f49 f50 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf51 f50 f51 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf52 f51 f52 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf53 f52 f53 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf54 f53 f54 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf55 f54 f55 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf56 f55 f56 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf57 f56 f57 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf58 f57 f58 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf59 f58 f59 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf60 f59 f60 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf61 f60 f61 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf62 f61 f62 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf63 f62 f63 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf64 f63 f64 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf65 f64 f65 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf66 f65 f66 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf67 f66 f67 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf68 f67 f68 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf69 f68 f69 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf70 f69 f70 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf71 f70 f71 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf72 f71 f72 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf73 f72 f73 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf74 f73 f74 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf75 f74 f75 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf76 f75 f76 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrf77 f76 f77 vss sky130_fd_pr__res_high_po w=5.73 l=1.055

* Segment of bit 4, 16 units
xrs4_1 f77 s4_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_2 s4_1 s4_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_3 s4_2 s4_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_4 s4_3 s4_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_5 s4_4 s4_5 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_6 s4_5 s4_6 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_7 s4_6 s4_7 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_8 s4_7 s4_8 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_9 s4_8 s4_9 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_10 s4_9 s4_10 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_11 s4_10 s4_11 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_12 s4_11 s4_12 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_13 s4_12 s4_13 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_14 s4_13 s4_14 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_15 s4_14 s4_15 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs4_16 s4_15 s4_16 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
* Switch of bit 4, under 2.5% of its segment at 1.62 V
xsw4_1 f77 t4 s4_16 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw4_2 f77 t4 s4_16 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw4_3 f77 t4 s4_16 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Segment of bit 3, 8 units
xrs3_1 s4_16 s3_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs3_2 s3_1 s3_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs3_3 s3_2 s3_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs3_4 s3_3 s3_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs3_5 s3_4 s3_5 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs3_6 s3_5 s3_6 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs3_7 s3_6 s3_7 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs3_8 s3_7 s3_8 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
* Switch of bit 3, under 2.5% of its segment at 1.62 V
xsw3_1 s4_16 t3 s3_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3_2 s4_16 t3 s3_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3_3 s4_16 t3 s3_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3_4 s4_16 t3 s3_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3_5 s4_16 t3 s3_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Segment of bit 2, 4 units
xrs2_1 s3_8 s2_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs2_2 s2_1 s2_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs2_3 s2_2 s2_3 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs2_4 s2_3 s2_4 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
* Switch of bit 2, under 2.5% of its segment at 1.62 V
xsw2_1 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_2 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_3 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_4 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_5 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_6 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_7 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_8 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_9 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Segment of bit 1, 2 units
xrs1_1 s2_4 s1_1 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
xrs1_2 s1_1 s1_2 vss sky130_fd_pr__res_high_po w=5.73 l=1.055
* Switch of bit 1, under 2.5% of its segment at 1.62 V
xsw1_1 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_2 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_3 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_4 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_5 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_6 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_7 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_8 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_9 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_10 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_11 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_12 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_13 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_14 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_15 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_16 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_17 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_18 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Segment of bit 0, 1 units
xrs0_1 s1_2 bot vss sky130_fd_pr__res_high_po w=5.73 l=1.055
* Switch of bit 0, under 2.5% of its segment at 1.62 V
xsw0_1 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_2 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_3 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_4 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_5 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_6 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_7 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_8 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_9 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_10 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_11 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_12 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_13 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_14 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_15 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_16 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_17 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_18 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_19 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_20 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_21 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_22 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_23 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_24 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_25 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_26 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_27 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_28 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_29 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_30 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_31 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_32 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_33 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_34 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_35 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw0_36 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends trim_array
