* clocked domain, a self-correcting five-bit johnson counter, so q repeats 1111100000
.subckt domain VRAIL VSS CLK Q
Xclock CLK VSS VSS VRAIL VRAIL tree sky130_fd_sc_hd__clkbuf_4
Xbit0 tree d0 VSS VSS VRAIL VRAIL q0 q0n sky130_fd_sc_hd__dfxbp_1
Xbit1 tree q0 VSS VSS VRAIL VRAIL q1 sky130_fd_sc_hd__dfxtp_1
Xbit2 tree q1 VSS VSS VRAIL VRAIL q2 sky130_fd_sc_hd__dfxtp_1
Xbit3 tree q2 VSS VSS VRAIL VRAIL q3 sky130_fd_sc_hd__dfxtp_1
Xbit4 tree q3 VSS VSS VRAIL VRAIL Q sky130_fd_sc_hd__dfxtp_1

* d0 = !(q | q3 & !q0) keeps the ten states of the count and leads every other state into them within ten clocks
Xcorrect q3 q0n Q VSS VSS VRAIL VRAIL d0 sky130_fd_sc_hd__a21oi_1

* wire loads
Cclk tree VSS 12f
Cd0 d0 VSS 2f
Cq0 q0 VSS 3f
Cq0n q0n VSS 2f
Cq1 q1 VSS 3f
Cq2 q2 VSS 3f
Cq3 q3 VSS 4f
Cq Q VSS 4f
.ends domain

* load current sink, ten times the bench currents into isteady and iswitch
.subckt sink VOUT VSS ISTEADY ISWITCH STEP

* steady mirror
* self-cascode, so the drain voltage of the output hardly moves its current
* the upper device is four times wider and half as long, eight times stronger, which keeps the lower one near saturation
Xsteadytop ISTEADY ISTEADY steadyref VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
Xsteadyref steadyref ISTEADY VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
* ten times the reference's fingers
Xsteadyouttop VOUT ISTEADY steadyout VSS sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=120 ad=87 as=88.45 pd=634.8 ps=645.4
Xsteadyout steadyout ISTEADY VSS VSS sky130_fd_pr__nfet_01v8 w=150 l=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3

* switched mirror
* w=100: about 0.75 v of gate at 0.7 ma, near that of the steady mirror
* l=1 in the reference and its copy, so that the ratio is set by the fingers alone
Xswitchref ISWITCH ISWITCH VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
* ten times the reference's fingers
Xswitchout tail ISWITCH VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=1 nf=200 ad=145 as=146.4 pd=1058 ps=1069
* w=200: drops about 0.2 v at 7 ma, which brings the mirror's drain near its reference's
* l=0.15: the kit's shortest, for the fastest switch under the 1 ns step
Xswitch VOUT STEP tail VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* wire loads
Csteadyout steadyout VSS 20f
Ctail tail VSS 40f
.ends sink

* largest domain capacitance that the regulator supports, 1 nf
* units of 30 x 30 um are 1.82 pf each, so 550 units make 1 nf and 110 make 200 pf
.subckt domaincap VRAIL VSS units=550
Xunit VRAIL VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={units}
.ends domaincap
