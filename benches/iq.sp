khoquietrail iq: supply current after power-up, domain idle, no load
.include ../ip/khoquietrail.spice
.include fixture.spice

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 0.5
Vreference reference 0 1.0
Rreference reference vref 10k
Xdut vdd 0 vref vout khoquietrail

Vclock clocksource 0 0
Rclock clocksource clk 1k
Xdomain vout 0 clk q domain
Iload 0 isteady 0
Iswitch 0 iswitch 0
Vstep stepsource 0 0
Rstep stepsource step 1k
Xsink vout 0 isteady iswitch step sink

.control
* ten digits keep close time steps apart in the written record
set numdgt=10
tran 20n 60u uic
let supply = -i(Vsupply)
wrdata iq.txt v(vout) supply
.endc
.end
