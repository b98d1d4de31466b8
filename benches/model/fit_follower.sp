khoquietrail model fit, current into a forced output with the loop open and the gate held

.include ${circuit}
.temp ${temp}

Vsupply vdd 0 ${vdd}
Vref vref 0 1.0
Vfb fb 0 ${vfb_4}
Xcore vdd 0 vref fb vout core
Vforce vout 0 ${vout_4}

.control
${osdi}
set num_threads=1
set numdgt=12
option reltol=1e-6 vntol=1e-10
dc Vforce 0.85 1.6 2.5m
wrdata fit_follower.txt i(Vforce) i(Vsupply) v(xcore.gate)
.endc

.end
