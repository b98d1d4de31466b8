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

* load regulation over the same sweep, and line regulation at 4 mA
let unloaded = v(vout)[0]
let loaded = v(vout)[length(v(vout)) - 1]
let load_regulation = (unloaded - loaded) * 1e3 / 4
echo "load_regulation_mv_per_ma = $&load_regulation"
alter Iload 0.4m
dc Vsupply 1.7 1.95 0.05
let line_regulation = (v(vout)[length(v(vout)) - 1] - v(vout)[0]) * 1e3 / 0.25
echo "line_regulation_mv_per_v = $&line_regulation"
.endc
.end
