* Fingers of the synthetic layout in tests/test_diffusion_ends.py
.subckt ends vdd vss
* one finger, the long end on the drain side
X1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=1
* one finger, the long end on the source side
X2 d2 g2 s2 vss sky130_fd_pr__nfet_01v8 ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=1
* four parallel fingers on one island, sources outside
X3a q gp p vdd sky130_fd_pr__pfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.5
X3b p gp q vdd sky130_fd_pr__pfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.5
X3c q gp p vdd sky130_fd_pr__pfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.5
X3d p gp q vdd sky130_fd_pr__pfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.5
* one finger turned by 90 degrees
X4 d4 g4 s4 vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 as=0.87
+ pd=6.58 ps=6.58 w=3 l=0.5
* two fingers in series through an unlabelled node
X5a xstack_mid ga5 a5 vss sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
X5b b5 gb5 xstack_mid vss sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=0.15
R1 d1 vss 1k
.ends ends
