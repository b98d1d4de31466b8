khoquietrail under load bursts at 25 MHz and the clocked domain at 5 MHz, 4 mA in bursts of two sizes

.include ../ip/khoquietrail.spice
.include fixture.spice

* supply and reference
Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vref reference 0 1.0
Rref reference vref 10k

* 5 MHz domain clock, rising with every fifth burst
* the kit's cells at ss and -10 C do not count at 25 MHz on a rail near 1.0 V
Vclock clocksource 0 pulse(0 1.0 100n 1n 1n 99n 200n)
Rclock clocksource clock 50

* 25 MHz load switch
Vstep stepsource 0 pulse(0 1.8 100n 1n 1n 19n 40n)
Rstep stepsource step 50

Xdut vdd 0 vref vout khoquietrail
Xdomain vout 0 clock q domain

* 0.5 mA steady and 7 mA while the switch is on, 4 mA mean
Vload vout load 0
Xsink load 0 isteady iswitch step sink
Isteady 0 isteady 50u
Iswitch 0 iswitch 700u

* a second regulator with half the burst, 2.25 mA steady and 3.5 mA while the switch is on
Xdutlight vdd 0 vref voutlight khoquietrail
Xdomainlight voutlight 0 clock qlight domain
Vloadlight voutlight loadlight 0
Xsinklight loadlight 0 isteadylight iswitchlight step sink
Isteadylight 0 isteadylight 225u
Iswitchlight 0 iswitchlight 350u

.control
* ten digits keep close time steps apart in the written record
set numdgt=10
set num_threads=1
save v(step) v(clock) v(q) v(vout) i(vload) v(qlight) v(voutlight) i(vloadlight)
tran 0.5n 10u
wrdata switching.dat v(clock) v(q) v(vout) i(vload) v(qlight) v(voutlight) i(vloadlight)
wrdata bursts.dat v(step)
.endc

.end
