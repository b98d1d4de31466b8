.subckt ota VDD VSS VBN INP INN OUT

* input pair, four fingers a side for a common-centroid layout
* l=8: intrinsic gain near 350, the largest share of the ota's gain
* w=100 a side: weak inversion at 5.7 ua a side, so gm1 near 0.1 ms sets the ugb with cc
XM1A MIR INP TAIL VSS sky130_fd_pr__nfet_01v8 W=25 L=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1B MIR INP TAIL VSS sky130_fd_pr__nfet_01v8 W=25 L=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1C MIR INP TAIL VSS sky130_fd_pr__nfet_01v8 W=25 L=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1D MIR INP TAIL VSS sky130_fd_pr__nfet_01v8 W=25 L=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2A OUT INN TAIL VSS sky130_fd_pr__nfet_01v8 W=25 L=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2B OUT INN TAIL VSS sky130_fd_pr__nfet_01v8 W=25 L=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2C OUT INN TAIL VSS sky130_fd_pr__nfet_01v8 W=25 L=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2D OUT INN TAIL VSS sky130_fd_pr__nfet_01v8 W=25 L=8 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* mirror load, lvt so that the diode leaves m1 headroom at 1.7 v
* l=8: its gds is a third of the pair's, so the gain stays near 48 db
XM3A MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3B MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4A OUT MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4B OUT MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, one unit sink on vbn, near 11.5 ua at tt
* one unit halves gm1 and with it the unity-gain frequency, below the follower pole with 2 nf of domain
* w=8: saturation voltage near 0.17 v under a tail node of 0.29 v at ss_cold
XM6A TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ota
