bias generator start-up with its tail and bleeder replicas
.param vfinal={vdd}
.param tramp=10u

* supply through the package and rail resistance
vsupply supply 0 dc {vfinal} pwl(0 0 {tramp} {vfinal})
rsupply supply vdd 0.5

.include ../ip/bias.spice

xbias vdd 0 vbn bias

* VBN route to the ota and the follower, estimated
croute vbn 0 30f

* tail replica, 2 units, drain at the ota's tail node
vtail tail 0 dc 0.35 pwl(0 0 {tramp} 0.35)
xtail1 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail2 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bleeder replica, 16 units, drain at the rail
vbleed bleed 0 dc 1.0 pwl(0 0 {tramp} 1.0)
xbleed1 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed2 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed3 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed4 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed5 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed6 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed7 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed8 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed9 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed10 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed11 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed12 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed13 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed14 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed15 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbleed16 bleed vbn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1

* live operating point with the supply up, from the dc values
op
let replicas = -i(vtail) - i(vbleed)
print replicas > live.txt

* both ramps start from 0 V on every node
tran 10n 40u 0 10n uic
let replicas = -i(vtail) - i(vbleed)
let generator = -i(vsupply)
wrdata ramp_10u.txt replicas generator

alterparam tramp=1m
reset
tran 0.1u 1.03m 0 0.2u uic
let replicas = -i(vtail) - i(vbleed)
let generator = -i(vsupply)
wrdata ramp_1m.txt replicas generator
.endc

.end
