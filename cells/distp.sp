* PTAT cascode reference
.subckt distp vdd vss pgp pg vbnp vbcp

* copy the PTAT branch four times
xmqa vbnp pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmqb vbnp pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmqc vbnp pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmqd vbnp pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* add a share of the constant-gm branch
xmpa vbnp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=8 ad=1.949 as=1.949 pd=14.02 ps=14.02
xmpb vbnp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=8 ad=1.949 as=1.949 pd=14.02 ps=14.02

* wide-swing reference, one sink without its gates
xmrc vbnp vbcp mirror vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmrm mirror vbnp vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias from a half-current replica of both shares
xmqe vbcp pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmqf vbcp pgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpc vbcp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=8 ad=1.949 as=1.949 pd=14.02 ps=14.02
xmbc vbcp vbcp replica vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbm replica vbnp vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends distp
