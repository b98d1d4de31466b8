khoquietrail model fit, bleeder current against the supply with the follower off

.include ${circuit}
.temp ${temp}

Vsupply vdd 0 ${vdd}
Vref vref 0 1.0
Vfb fb 0 ${vfb_4}
Xcore vdd 0 vref fb vout core
Vforce vout 0 1.6

.control
${osdi}
set num_threads=1
set numdgt=12
option reltol=1e-6 vntol=1e-10
dc Vsupply ${vdd_low} ${vdd_high} 5m
wrdata fit_bias.txt i(Vforce) i(Vsupply)
.endc

.end
