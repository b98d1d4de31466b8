khoquietrail model fit, small-signal records of the core and its GATE with the loop opened at FB

.include ${circuit}
.temp ${temp}

Vref vref 0 1.0

* loop gain, series source at fb, no load and 4 mA; vref of their own, whose current is the ota's input admittance
Vsupply_loop_0 vdd_loop_0 0 ${vdd}
Vref_loop_0 vref_loop_0 0 1.0
Xcore_loop_0 vdd_loop_0 0 vref_loop_0 fb_loop_0 vout_loop_0 core
Xbypass_loop_0 vout_loop_0 0 bypass
Vinject_loop_0 fb_loop_0 vout_loop_0 dc 0 ac 1

Vsupply_loop_4 vdd_loop_4 0 ${vdd}
Vref_loop_4 vref_loop_4 0 1.0
Xcore_loop_4 vdd_loop_4 0 vref_loop_4 fb_loop_4 vout_loop_4 core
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

* gate admittance, fb held: a current into the core's node gate, which ngspice names xcore_gate_L.gate
Vsupply_gate_0 vdd_gate_0 0 ${vdd}
Vfb_gate_0 fb_gate_0 0 ${vfb_0}
Xcore_gate_0 vdd_gate_0 0 vref fb_gate_0 vout_gate_0 core
Xbypass_gate_0 vout_gate_0 0 bypass
Iinject_gate_0 0 xcore_gate_0.gate dc 0 ac 1

Vsupply_gate_4 vdd_gate_4 0 ${vdd}
Vfb_gate_4 fb_gate_4 0 ${vfb_4}
Xcore_gate_4 vdd_gate_4 0 vref fb_gate_4 vout_gate_4 core
Xbypass_gate_4 vout_gate_4 0 bypass
Iload_gate_4 vout_gate_4 0 4m
Iinject_gate_4 0 xcore_gate_4.gate dc 0 ac 1

* output admittance, fb held, no load and 4 mA
Vsupply_output_0 vdd_output_0 0 ${vdd}
Vfb_output_0 fb_output_0 0 ${vfb_0}
Xcore_output_0 vdd_output_0 0 vref fb_output_0 vout_output_0 core
Vforce_output_0 vout_output_0 0 dc ${vfb_0} ac 1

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
* the follower's gate, GATE of the core, in every record
wrdata fit_ac.txt v(vout_loop_0) v(fb_loop_0) i(Vsupply_loop_0) v(vout_loop_4) v(fb_loop_4) i(Vsupply_loop_4) v(vout_supply_0) v(vout_supply_4) i(Vforce_output) v(xcore_loop_0.gate) v(xcore_loop_4.gate) v(xcore_supply_0.gate) v(xcore_supply_4.gate) v(xcore_output.gate) v(xcore_gate_0.gate) v(vout_gate_0) v(xcore_gate_4.gate) v(vout_gate_4) i(Vref_loop_0) i(Vref_loop_4) i(Vforce_output_0) v(xcore_output_0.gate)
.endc

.end
