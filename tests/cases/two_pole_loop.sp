ideal two-pole loop, dc gain 1000, poles at 1 khz and 2 mhz
* the loop is opened by a series source, as in the regulator's loop bench
Vinj in ret dc 0 ac 1
G1 0 n1 in 0 1m
R1 n1 0 1meg
C1 n1 0 159.15494p
E2 n2 0 n1 0 1
R2 n2 out 1k
C2 out 0 79.577472p
Einv ret 0 out 0 -1
.control
ac dec 100 10 100meg
wrdata two_pole_loop.txt v(in) v(ret)
.endc
.end
