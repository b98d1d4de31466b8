khoquietrail load domain alone on a stiff rail, clocked at 5 and 25 MHz

.include fixture.spice

.param rail=1.0 mhz=5

Vrail rail 0 {rail}

* clock from the rail's own level, with real edges
Vclock clocksource 0 pulse(0 {rail} 100n 1n 1n {0.5u/mhz - 1n} {1u/mhz})
Rclock clocksource clock 50

Xdomain rail 0 clock q domain

.control
set numdgt=10
set num_threads=1
* 42 clock periods: ten to settle the counter, then three repeats of its cycle
foreach mhz 5 25
  foreach rail 0.925 0.950 0.975 1.000 1.025
    alterparam mhz = $mhz
    alterparam rail = $rail
    reset
    let stop = 100n + 42u / $mhz
    save v(clock) v(q)
    tran 0.2n $&stop
    wrdata domain_{$mhz}mhz_{$rail}v.dat v(clock) v(q)
    destroy all
  end
end
.endc

.end
