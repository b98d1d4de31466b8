* macromodel card fitted at tt, kept as a test input
.model khoquietrail_fit khoquietrail vdd0=1.8 vout0=1.00043467 vgate0=0.997570984 gm1=0.000112855857 itail=1.10194106e-05 vos=-0.000434670078 fm=3997207.36 cin=1.3911769e-12 go=9.80121652e-09 gin=4.32513994e-07 cc=1.52816728e-11 czero=1.91296177e-11 rz=12498.3223 is5=0.000489025891 n5=1.05839376 vt5=-0.218902304 lambda5=1.23494621 theta5=5.16138322e-16 cgs5=4.12643296e-13 cgd5=1.47602648e-13 cout=1.41557014e-12 ib=0.000208393749 gb=1.20967195e-05 ibias=2.28746906e-05 kvb=0.0259190819 cr=2.0198495e-10
