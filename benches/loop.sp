khoquietrail loop: loop gain opened at fb, no load and 4 ma, without and with the largest domain capacitance
.include ../ip/khoquietrail.spice
.include fixture.spice

Vclock clocksource 0 0
Rclock clocksource clk 1k
Iswitch 0 iswitch 0
Vstep stepsource 0 0
Rstep stepsource step 1k

* khoquietrail's own wiring, with a series source at the core's fb pin
* fb drives only the ota's gate, so -v(sense)/v(fb) is the loop gain
Vsupply1 supply1 0 {vdd}
Rsupply1 supply1 vdd1 0.5
Vreference1 reference1 0 1.0
Rreference1 reference1 vref1 10k
Xcore1 vdd1 0 vref1 fb1 vcore1 core
Xbypass1 rail1 0 bypass
Rrail1 vcore1 rail1 0.2
Crail1 vcore1 0 0.3p
Rsense1 rail1 sense1 5
Csense1 sense1 0 50f
Vinject1 fb1 sense1 dc 0 ac 1
Xdomain1 rail1 0 clk q1 domain
* the meter takes the sink's current out of the idle supply current
Iload1 0 isteady1 0
Vmeter1 rail1 load1 0
Xsink1 load1 0 isteady1 iswitch step sink

* the same with the largest domain capacitance on the rail
Vsupply2 supply2 0 {vdd}
Rsupply2 supply2 vdd2 0.5
Vreference2 reference2 0 1.0
Rreference2 reference2 vref2 10k
Xcore2 vdd2 0 vref2 fb2 vcore2 core
Xbypass2 rail2 0 bypass
Rrail2 vcore2 rail2 0.2
Crail2 vcore2 0 0.3p
Rsense2 rail2 sense2 5
Csense2 sense2 0 50f
Vinject2 fb2 sense2 dc 0 ac 1
Xdomain2 rail2 0 clk q2 domain
Iload2 0 isteady2 0
Vmeter2 rail2 load2 0
Xsink2 load2 0 isteady2 iswitch step sink
Xdomaincap2 rail2 0 domaincap

.control
op
let rail1 = v(rail1)
let rail2 = v(rail2)
let supply1 = -i(Vsupply1) - i(Vmeter1)
let supply2 = -i(Vsupply2) - i(Vmeter2)
echo "rail_none = $&rail1" > live_0ma.txt
echo "rail_max = $&rail2" >> live_0ma.txt
echo "supply_none = $&supply1" >> live_0ma.txt
echo "supply_max = $&supply2" >> live_0ma.txt
ac dec 40 100 300meg
wrdata loop_0ma.txt v(fb1) v(sense1) v(rail1) v(xcore1.gate) v(fb2) v(sense2) v(rail2) v(xcore2.gate)

* the sinks draw ten times their bench currents
alter Iload1 dc=0.4m
alter Iload2 dc=0.4m
op
let rail1 = v(rail1)
let rail2 = v(rail2)
let supply1 = -i(Vsupply1) - i(Vmeter1)
let supply2 = -i(Vsupply2) - i(Vmeter2)
echo "rail_none = $&rail1" > live_4ma.txt
echo "rail_max = $&rail2" >> live_4ma.txt
echo "supply_none = $&supply1" >> live_4ma.txt
echo "supply_max = $&supply2" >> live_4ma.txt
ac dec 40 100 300meg
wrdata loop_4ma.txt v(fb1) v(sense1) v(rail1) v(xcore1.gate) v(fb2) v(sense2) v(rail2) v(xcore2.gate)
.endc
.end
