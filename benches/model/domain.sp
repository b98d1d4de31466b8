khoquietrail model bench, supply current of the clocked domain and the load on a stiff 1.0 V rail

.include ${circuit}
.include ${fixture}
.temp ${temp}

.options reltol=1e-5

Vrail rail 0 1.0

* 5 MHz clock and load switch, as on the switching_10k bench
Vclock clocksource 0 pulse(0 1.0 100n 1n 1n 99n 200n)
Rclock clocksource clock 50
Vstep stepsource 0 pulse(0 1.8 100n 1n 1n 99n 200n)
Rstep stepsource step 50

Xdomain rail 0 clock q domain
Xsink rail 0 isteady iswitch step sink
Isteady 0 isteady 50u
Iswitch 0 iswitch 700u

.control
${osdi}
set num_threads=1
set numdgt=10
tran 0.1n ${stop}
wrdata domain.txt i(Vrail) v(clock) v(q)
.endc

.end
