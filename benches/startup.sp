khoquietrail startup: 10 us supply ramp from 0 v, no load, without and with the largest domain capacitance
.include ../ip/khoquietrail.spice
.include fixture.spice

Vclock clocksource 0 0
Rclock clocksource clk 1k
Iload 0 isteady 0
Iswitch 0 iswitch 0
Vstep stepsource 0 0
Rstep stepsource step 1k

* supply ramp time
.param ramp=10u
.csparam ramp={ramp}

* the dc value serves the live operating point, the ramp the transient
Vsupply1 supply1 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Rsupply1 supply1 vdd1 0.5
Vreference1 reference1 0 1.0
Rreference1 reference1 vref1 10k
Xdut1 vdd1 0 vref1 rail1 khoquietrail
Xdomain1 rail1 0 clk q1 domain
Xsink1 rail1 0 isteady iswitch step sink

Vsupply2 supply2 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Rsupply2 supply2 vdd2 0.5
Vreference2 reference2 0 1.0
Rreference2 reference2 vref2 10k
Xdut2 vdd2 0 vref2 rail2 khoquietrail
Xdomain2 rail2 0 clk q2 domain
Xsink2 rail2 0 isteady iswitch step sink
Xdomaincap2 rail2 0 domaincap

.control
* ten digits keep close time steps apart in the written record
set numdgt=10
op
let rail1 = v(rail1)
let rail2 = v(rail2)
let supply1 = -i(Vsupply1)
let supply2 = -i(Vsupply2)
echo "rail_none = $&rail1" > live.txt
echo "rail_max = $&rail2" >> live.txt
echo "supply_none = $&supply1" >> live.txt
echo "supply_max = $&supply2" >> live.txt

* every node starts at 0 v
* the time step and the run scale with the ramp, 20 ns and 60 us for the 10 us ramp
let tstep = ramp / 500
let tstop = ramp + 50u
tran $&tstep $&tstop uic
let supply1 = -i(Vsupply1)
let supply2 = -i(Vsupply2)
wrdata startup.txt v(rail1) supply1 v(rail2) supply2
.endc
.end
