khoquietrail load step, 0.5 to 4 mA and 0 to 4 mA and back, with no domain capacitance, 200 pf and 1 nf

.include ../ip/khoquietrail.spice
.include fixture.spice

* supply and reference
Vsupply supply 0 {vdd}
Vref reference 0 1.0

* load step, 1 ns edges
* sink references, a tenth of the load before and added by the step
.param steady=50u added=350u
Vstep stepsource 0 pulse(0 1.8 2u 1n 1n 10u 40u)
Rstep stepsource step 50

* domain idle
Vclock clocksource 0 0
Rclock clocksource clock 50

* rail with the domain alone
Rsupply supply vdd 0.5
Rref reference vref 10k
Xdut vdd 0 vref vout khoquietrail
Xdomain vout 0 clock q domain
Xsink vout 0 isteady iswitch step sink
Isteady 0 isteady {steady}
Iswitch 0 iswitch {added}

* rail with 200 pf of domain capacitance
Rsupplycap supply vddcap 0.5
Rrefcap reference vrefcap 10k
Xdutcap vddcap 0 vrefcap voutcap khoquietrail
Xdomaincap voutcap 0 clock qcap domain
Xsinkcap voutcap 0 isteadycap iswitchcap step sink
Isteadycap 0 isteadycap {steady}
Iswitchcap 0 iswitchcap {added}
Xcap voutcap 0 domaincap units=110

* rail with the largest domain capacitance
Rsupplylarge supply vddlarge 0.5
Rreflarge reference vreflarge 10k
Xdutlarge vddlarge 0 vreflarge voutlarge khoquietrail
Xdomainlarge voutlarge 0 clock qlarge domain
Xsinklarge voutlarge 0 isteadylarge iswitchlarge step sink
Isteadylarge 0 isteadylarge {steady}
Iswitchlarge 0 iswitchlarge {added}
Xcaplarge voutlarge 0 domaincap

* the same load from no load, so its release leaves only the bleeder
Rsupplyidle supply vddidle 0.5
Rrefidle reference vrefidle 10k
Xdutidle vddidle 0 vrefidle voutidle khoquietrail
Xdomainidle voutidle 0 clock qidle domain
Xsinkidle voutidle 0 isteadyidle iswitchidle step sink
Isteadyidle 0 isteadyidle 0
Iswitchidle 0 iswitchidle {steady + added}

Rsupplyidlecap supply vddidlecap 0.5
Rrefidlecap reference vrefidlecap 10k
Xdutidlecap vddidlecap 0 vrefidlecap voutidlecap khoquietrail
Xdomainidlecap voutidlecap 0 clock qidlecap domain
Xsinkidlecap voutidlecap 0 isteadyidlecap iswitchidlecap step sink
Isteadyidlecap 0 isteadyidlecap 0
Iswitchidlecap 0 iswitchidlecap {steady + added}
Xcapidle voutidlecap 0 domaincap units=110

Rsupplyidlelarge supply vddidlelarge 0.5
Rrefidlelarge reference vrefidlelarge 10k
Xdutidlelarge vddidlelarge 0 vrefidlelarge voutidlelarge khoquietrail
Xdomainidlelarge voutidlelarge 0 clock qidlelarge domain
Xsinkidlelarge voutidlelarge 0 isteadyidlelarge iswitchidlelarge step sink
Isteadyidlelarge 0 isteadyidlelarge 0
Iswitchidlelarge 0 iswitchidlelarge {steady + added}
Xcapidlelarge voutidlelarge 0 domaincap

.control
* ten digits keep close time steps apart in the written record
set numdgt=10
set num_threads=1
save v(step) v(vout) v(voutcap) v(voutlarge) v(voutidle) v(voutidlecap) v(voutidlelarge)
tran 1n 22u
wrdata step.dat v(step) v(vout) v(voutcap) v(voutlarge) v(voutidle) v(voutidlecap) v(voutidlelarge)
.endc

.end
