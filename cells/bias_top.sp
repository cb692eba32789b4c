* Trimmed bias, eight outputs
.include bias_core.sp

.subckt bias_top vdd vss trim0 trim1 trim2 trim3 trim4 test sel0 sel1 sel2
+ out0 out1 out2 out3 out4 out5 out6 out7 pad

* trim and test-mode logic
xctrl vdd vss test sel0 sel1 sel2 trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7
+ t0 t1 t2 t3 t4 bias_ctrl

* core with the OTA strapped to the mirror gates
xcore vdd vss pg pg ns vss t0 t1 t2 t3 t4 bias_core

* cascode reference
xdist vdd vss pg vbn vbc dist

* output sinks
xsink0 vdd vss vbn vbc en0 en_b0 out0 pad sink
xsink1 vdd vss vbn vbc en1 en_b1 out1 pad sink
xsink2 vdd vss vbn vbc en2 en_b2 out2 pad sink
xsink3 vdd vss vbn vbc en3 en_b3 out3 pad sink
xsink4 vdd vss vbn vbc en4 en_b4 out4 pad sink
xsink5 vdd vss vbn vbc en5 en_b5 out5 pad sink
xsink6 vdd vss vbn vbc en6 en_b6 out6 pad sink
xsink7 vdd vss vbn vbc en7 en_b7 out7 pad sink

* estimated wire loads of the reference lines
cwvbn vbn vss 60f
cwvbc vbc vss 60f
cwpad pad vss 80f
.ends bias_top
