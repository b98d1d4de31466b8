khoquietrail short: vout shorted to vss through 1 ohm for 10 us, from 4 ma
.include ../ip/khoquietrail.spice
.include fixture.spice

Vsupply supply 0 {vdd}
Rsupply supply vdd 0.5
Vreference reference 0 1.0
Rreference reference vref 10k
Xdut vdd 0 vref vout khoquietrail

Vclock clocksource 0 0
Rclock clocksource clk 1k
Xdomain vout 0 clk q domain

* 4 mA from the sink's steady branch
Isteady 0 isteady 0.4m
Iswitch 0 iswitch 0
Vidle idlesource 0 0
Ridle idlesource idle 1k
Xsink vout 0 isteady iswitch idle sink

* the short, a wide switch in series with 1 ohm, closed from 2 to 12 us with 1 ns edges
Vgate gatesource 0 pulse(0 1.8 2u 1n 1n 10u 40u)
Rgate gatesource shortgate 50
Vshort vout shorted 0
Rshort shorted switched 1
* w=16000: near 0.05 ohm on, a twentieth of the short
* l=0.15, the kit's shortest, and 10 um fingers, inside the kit's binned widths
Xswitch switched shortgate 0 0 sky130_fd_pr__nfet_01v8 w=16000 l=0.15 nf=1600 ad=2320 as=2320 pd=16464 ps=16464

.control
set numdgt=10
set num_threads=1
save v(vout) v(shortgate) i(Vshort) i(Vsupply)
tran 2n 20u
let supply = -i(Vsupply)
wrdata short.dat v(shortgate) v(vout) i(Vshort) supply
.endc
.end
