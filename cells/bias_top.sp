* Trimmed bias, eight constant-gm and two PTAT outputs
.include bias_core.sp
.include ptat_core.sp

.subckt bias_top vdd vss trim0 trim1 trim2 trim3 trim4 ptrim0 ptrim1 ptrim2 ptrim3 ptrim4
+ test sel0 sel1 sel2 sel3 out0 out1 out2 out3 out4 out5 out6 out7 ptat0 ptat1 pad

* trim and test-mode logic
xctrl vdd vss test sel0 sel1 sel2 sel3 trim0 trim1 trim2 trim3 trim4
+ ptrim0 ptrim1 ptrim2 ptrim3 ptrim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 en_b8 en_b9
+ t0 t1 t2 t3 t4 pt0 pt1 pt2 pt3 pt4 bias_ctrl

* core with the OTA strapped to the mirror gates
xcore vdd vss pg pg ns vss t0 t1 t2 t3 t4 bias_core

* PTAT core
xptat vdd vss pgp pt0 pt1 pt2 pt3 pt4 ptat_core

* cascode references
xdist vdd vss pg vbn vbc dist
xdistp vdd vss pgp pg vbnp vbcp distp

* constant-gm output sinks
xsink0 vdd vss vbn vbc en0 en_b0 out0 pad sink
xsink1 vdd vss vbn vbc en1 en_b1 out1 pad sink
xsink2 vdd vss vbn vbc en2 en_b2 out2 pad sink
xsink3 vdd vss vbn vbc en3 en_b3 out3 pad sink
xsink4 vdd vss vbn vbc en4 en_b4 out4 pad sink
xsink5 vdd vss vbn vbc en5 en_b5 out5 pad sink
xsink6 vdd vss vbn vbc en6 en_b6 out6 pad sink
xsink7 vdd vss vbn vbc en7 en_b7 out7 pad sink

* PTAT output sinks
xsinkp0 vdd vss vbnp vbcp en8 en_b8 ptat0 pad sink
xsinkp1 vdd vss vbnp vbcp en9 en_b9 ptat1 pad sink

* estimated wire loads of the reference lines
* The PTAT lines reach two sinks where vbn and vbc reach eight, and pg runs
* on from dist to distp.
cwvbn vbn vss 60f
cwvbc vbc vss 60f
cwvbnp vbnp vss 20f
cwvbcp vbcp vss 20f
cwpg pg vss 20f
cwpgp pgp vss 20f
cwpad pad vss 100f
.ends bias_top
