* Cascode reference
.subckt dist vdd vss pg vbn vbc

* copy the core branch current (MP3)
xmp3a vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3b vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3c vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3d vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wide-swing reference, one sink without its gates
xmrc vbn vbc mirror vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmrm mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58

* cascode bias from a half-current replica
* The mirror copy carries 5 uA on the full-current gate, so it sits in triode
* about 45 mV up. The 1/1.1 diode above it runs 44 times denser than the
* sink cascode, and its extra Vgs puts the mirror drains near 0.25 V at 27 C,
* about 0.11 V over Vdsat. Both devices follow the sink's own over process and
* temperature, so at the trimmed current vbc moves by under 20 mV across the
* three corners.
xmp4a vbc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp4b vbc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbc vbc vbc replica vss sky130_fd_pr__nfet_01v8 w=1 l=1.1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbm replica vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=7 ad=8.12 as=8.12 pd=56.58 ps=56.58
.ends dist
