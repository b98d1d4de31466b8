khoquietrail model fit, small-signal records of the core with the loop opened at FB

.include ${circuit}
.temp ${temp}

Vref vref 0 1.0

* loop gain, series source at fb, no load and 4 mA
Vsupply_loop_0 vdd_loop_0 0 ${vdd}
Xcore_loop_0 vdd_loop_0 0 vref fb_loop_0 vout_loop_0 core
Xbypass_loop_0 vout_loop_0 0 bypass
Vinject_loop_0 fb_loop_0 vout_loop_0 dc 0 ac 1

Vsupply_loop_4 vdd_loop_4 0 ${vdd}
Xcore_loop_4 vdd_loop_4 0 vref fb_loop_4 vout_loop_4 core
Xbypass_loop_4 vout_loop_4 0 bypass
Vinject_loop_4 fb_loop_4 vout_loop_4 dc 0 ac 1
Iload_loop_4 vout_loop_4 0 4m

* supply to output, fb held at its closed-loop level
Vsupply_supply_0 vdd_supply_0 0 dc ${vdd} ac 1
Vfb_supply_0 fb_supply_0 0 ${vfb_0}
Xcore_supply_0 vdd_supply_0 0 vref fb_supply_0 vout_supply_0 core
Xbypass_supply_0 vout_supply_0 0 bypass

Vsupply_supply_4 vdd_supply_4 0 dc ${vdd} ac 1
Vfb_supply_4 fb_supply_4 0 ${vfb_4}
Xcore_supply_4 vdd_supply_4 0 vref fb_supply_4 vout_supply_4 core
Xbypass_supply_4 vout_supply_4 0 bypass
Iload_supply_4 vout_supply_4 0 4m

* output admittance, fb held, 4 mA
Vsupply_output vdd_output 0 ${vdd}
Vfb_output fb_output 0 ${vfb_4}
Xcore_output vdd_output 0 vref fb_output vout_output core
Iload_output vout_output 0 4m
Vforce_output vout_output 0 dc ${vout_4} ac 1

.control
${osdi}
set num_threads=1
set numdgt=12
option reltol=1e-6 vntol=1e-10
ac dec 20 10 30meg
wrdata fit_ac.txt v(vout_loop_0) v(fb_loop_0) i(Vsupply_loop_0) v(vout_loop_4) v(fb_loop_4) i(Vsupply_loop_4) v(vout_supply_0) v(vout_supply_4) i(Vforce_output)
.endc

.end
