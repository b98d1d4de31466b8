.subckt core VDD VSS VREF FB VOUT
Xbias VDD VSS VBN bias
Xota VDD VSS VBN VREF FB GATE ota
Xfollower VDD VSS GATE VOUT VBN follower

* cc, nineteen 30 um mim units for 34.5 pf
* 30 um: the largest side that the kit's mim device generator draws, so the fewest units
* with gm1 near 0.2 ms the unity-gain frequency is 0.7 mhz, below the follower pole with 200 pf of domain
XCC0 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC1 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC2 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC3 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC4 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC5 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC6 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC7 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC8 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC9 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC10 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC11 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC12 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC13 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC14 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC15 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC16 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC17 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC18 GATE VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends core
