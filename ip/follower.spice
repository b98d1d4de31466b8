.subckt follower VDD VSS GATE VOUT VBN

* native pass device, ten fingers of 50 um
* w=500: 4 ma changes vgs by about 90 mv, so the undershoot stays near 130 mv at ff_hot
* l=0.5: shortest modelled length, for the highest gm per gate capacitance
XM5A VDD GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.5 nf=1 ad=20 as=20 pd=100.8 ps=100.8
XM5B VDD GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.5 nf=1 ad=20 as=20 pd=100.8 ps=100.8
XM5C VDD GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.5 nf=1 ad=20 as=20 pd=100.8 ps=100.8
XM5D VDD GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.5 nf=1 ad=20 as=20 pd=100.8 ps=100.8
XM5E VDD GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.5 nf=1 ad=20 as=20 pd=100.8 ps=100.8
XM5F VDD GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.5 nf=1 ad=20 as=20 pd=100.8 ps=100.8
XM5G VDD GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.5 nf=1 ad=20 as=20 pd=100.8 ps=100.8
XM5H VDD GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.5 nf=1 ad=20 as=20 pd=100.8 ps=100.8
XM5I VDD GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.5 nf=1 ad=20 as=20 pd=100.8 ps=100.8
XM5J VDD GATE VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=50 L=0.5 nf=1 ad=20 as=20 pd=100.8 ps=100.8

* bleeder, eighteen unit sinks, near 210 ua at tt
* at least 100 ua at every corner keeps gm5, and the follower pole, up with no load
* the two beyond sixteen take the tail's second unit and a little of iq's margin for 2 nf of domain
XM7A VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7B VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7C VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7D VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7E VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7F VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7G VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7H VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7I VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7J VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7K VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7L VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7M VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7N VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7O VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7P VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7Q VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7R VOUT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends follower
