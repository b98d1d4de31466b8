khoquietrail model bench, supply rejection of the transistors and of the model, 4 mA

.include ${circuit}
.include ${regulator}
.include ${model}
.temp ${temp}

* transistors
Vsupply_transistors supply_transistors 0 dc ${vdd} ac 1
Rsupply_transistors supply_transistors vdd_transistors 0.5
Vref_transistors reference_transistors 0 1.0
Rref_transistors reference_transistors vref_transistors 10k
Xtransistors vdd_transistors 0 vref_transistors vout_transistors khoquietrail
Iload_transistors vout_transistors 0 4m

* model, fb at the output
Vsupply_model supply_model 0 dc ${vdd} ac 1
Rsupply_model supply_model vdd_model 0.5
Vref_model reference_model 0 1.0
Rref_model reference_model vref_model 10k
Nmodel vdd_model 0 vref_model vout_model vout_model khoquietrail_fit
Iload_model vout_model 0 4m

.control
${osdi}
set num_threads=1
set numdgt=12
op
print v(vout_transistors) v(vout_model)
ac dec 20 1k 10meg
wrdata compare.txt v(vdd_transistors) v(vout_transistors) v(vdd_model) v(vout_model)
.endc

.end
