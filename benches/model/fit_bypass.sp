khoquietrail model fit, admittance of the bypass array

.include ${circuit}
.temp ${temp}

Vforce node 0 dc 1.0 ac 1
Xbypass node 0 bypass

.control
${osdi}
set num_threads=1
set numdgt=12
option reltol=1e-6 vntol=1e-10
ac dec 10 10k 1meg
wrdata fit_bypass.txt i(Vforce)
.endc

.end
