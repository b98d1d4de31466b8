khoquietrail model fit, closed-loop operating points of the core and GATE over load

.include ${circuit}
.temp ${temp}

Vsupply vdd 0 ${vdd}
Vref vref 0 1.0
Xcore vdd 0 vref vout vout core
Xbypass vout 0 bypass
Iload vout 0 0

.control
${osdi}
set num_threads=1
set numdgt=12
option reltol=1e-6 vntol=1e-10
dc Iload 0 4.5m 0.5m
wrdata fit_op.txt v(vout) i(Vsupply) v(xcore.gate)
.endc

.end
