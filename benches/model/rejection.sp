khoquietrail model bench, 10 kHz supply tone under the clocked domain's recorded current, model

.include ${model}
.temp ${temp}

.options reltol=1e-5

Vsupply supply 0 sin(${vdd} 50m 10k)
Rsupply supply vdd 0.5
Vref reference 0 1.0
Rref reference vref 10k
Nmodel vdd 0 vref vout vout khoquietrail_fit

* the domain and the load, repeated every pattern period
* a current source's pwl does not repeat in ngspice, so a voltage in volts stands for the load in amperes
Vpattern pattern 0 pwl(${load}) r=0
Gload vout 0 pattern 0 1

.control
${osdi}
set num_threads=1
set numdgt=10
tran 5n 210u
wrdata rejection.txt v(vdd) v(vout)
.endc

.end
