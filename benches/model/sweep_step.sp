khoquietrail model sweep, load step with 1 ns edges on the model and its bypass capacitance

.include ${model}
.temp ${temp}

Vsupply supply 0 ${vdd}
Rsupply supply vdd 0.5
Vref reference 0 1.0
Rref reference vref 10k
Nmodel vdd 0 vref vout vout gate khoquietrail_fit

* load step at the times of the transistor step bench, the current scaled from the step voltage
Vstep step 0 pulse(0 1.8 2u 1n 1n 10u 40u)
Iload vout 0 ${low}
Gload vout 0 step 0 ${slope}

.control
${osdi}
set num_threads=1
set numdgt=10
save v(step) v(vout) v(gate)
tran 1n 22u
wrdata sweep_step.txt v(step) v(vout) v(gate)
.endc

.end
