khoquietrail dc: rail over load
.include ../ip/khoquietrail.spice
.include fixture.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vreference reference 0 1.0
Rreference reference vref 10k
Xdut vdd 0 vref vout khoquietrail

* domain idle, clock held low through its source resistance
Vclock clocksource 0 0
Rclock clocksource clk 1k
Xdomain vout 0 clk q domain

* load from the sink's steady branch, ten times its bench current
Iload 0 isteady 0
Iswitch 0 iswitch 0
Vstep stepsource 0 0
Rstep stepsource step 1k
Xsink vout 0 isteady iswitch step sink

.control
dc Iload 0 0.4m 0.025m
let high = vecmax(v(vout))
let low = vecmin(v(vout))
echo "vout_max_v = $&high"
echo "vout_min_v = $&low"
.endc
.end
