* Two-stage Miller OTA
.subckt ota vdd vss inp inn out first diode bias cz

* Bias the sink from the core diode node through a low-pass near 220 kHz
* Straight from na, the sink would close a positive loop through the core
* (pg down, na up, more sink current, pg further down) that crosses unity near
* 4 MHz. The capacitor is MIM because a MOS capacitor of this size leaks enough
* gate current to pull the bias node down through the filter resistor.
* The pole is held this low because near 400 kHz the loop margin at slow_cold
* falls to about 53 degrees.
* Five equal straight units, so the strip fits the core without a bend
xrf1 inn rf1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf5 rf4 bias vss sky130_fd_pr__res_high_po w=0.35 l=100
xcf bias vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* Tail, about a sixth of the branch current
* Its gate is inn (na), so the OTA is off whenever the core is off. The lvt
* device still carries a tenth of its final current with na 0.25 V short of
* its final level, where a standard device carries a fortieth, so the first
* stage does not starve during start-up.
xtail tail inn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair, long and narrow to hold gm near 3 uS
* Each side is two 0.5/10 halves, so the pair is drawn in common centroid.
xinna diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinnb diode inn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinpa first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinpb first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Mirror load, two 0.5/8 halves a side in common centroid
xldaa diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xldab diode diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xldba first diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xldbb first diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Second stage, half the branch current
* The driver is 13 load units, about 1.3 times what balances the sink, so pg
* is pulled up if the first stage runs out of headroom at high current.
* Following pg, the driver still carries less than the sink, so the output
* keeps pulling pg down while the core is waking up.
* The sink is a long lvt device rather than a copy of M1. It pulls pg down
* with several times the current of a copy while na is still low, and its
* lower gm/I weakens the positive path through na.
xdrv out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=4 ad=1.885 as=1.885 pd=13.58 ps=13.58
xsink out bias vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Miller capacitor with nulling resistor
* Rz near 70 kOhm puts the zero just under the second stage's pole, which
* lifts the worst margin from 59 to 72 degrees (ff, resistor low) and keeps
* the gain margin near 15 dB. Near 100 kOhm the margin reached 88 degrees
* but the gain margin fell to 10 dB.
xrz first cz vss sky130_fd_pr__res_high_po w=0.5 l=105
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=38 l=38

.ends ota
