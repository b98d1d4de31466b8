khoquietrail bias: generator start-up inside the loaded core on 10 us and 1 ms supply ramps
.param tramp=10u

.include ../ip/core.spice
.include ../ip/bypass.spice

* the dc value serves the live operating point, the ramp the transient
vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsupply supply vdd 0.5
vreference reference 0 1.0
rreference reference vref 10k
xcore vdd 0 vref fb vout core
rsense vout fb 5
xbypass vout 0 bypass

* unit sink replica on a copy of vbn, gate and drain, so it carries the generator's diode current
eunit unitcopy 0 xcore.vbn 0 1
vunit unitcopy unitdrain 0
xunit unitdrain unitcopy 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up replica on copies of the nets around xs_start
epgate pgatecopy 0 xcore.xbias.pgate 0 1
ekick kickcopy 0 xcore.xbias.kick 0 1
vstart pgatecopy startdrain 0
xstart startdrain kickcopy 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
* ten digits keep close time steps apart in the written record
set numdgt=10
set num_threads=1

op
let unit = i(vunit)
let start = i(vstart)
let start_vgs = v(xcore.xbias.kick)
echo "unit = $&unit" > live.txt
echo "start = $&start" >> live.txt
echo "start_vgs = $&start_vgs" >> live.txt

* both ramps start from 0 v on every node and run 30 us past their end
tran 10n 40u 0 10n uic
let unit = i(vunit)
wrdata ramp_10u.txt unit

alterparam tramp=1m
reset
tran 0.1u 1.03m 0 0.2u uic
let unit = i(vunit)
wrdata ramp_1m.txt unit
.endc

.end
