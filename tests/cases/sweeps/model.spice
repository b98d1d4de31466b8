* macromodel card fitted at tt, kept as a test input
.model khoquietrail_fit khoquietrail vdd0=1.8 vout0=1.00007285 gm1=0.000206842473 itail=2.31737403e-05 vos=0.00202799301 go=-6.76844305e-08 gin=7.47573484e-07 cc=3.45e-11 is5=0.000155887865 n5=1.1749891 vt5=0 lambda5=3.41411517 theta5=0.512535279 cgs5=6.02424611e-13 cgd5=1.01742936e-12 ib=0.000185228084 gb=1.07668738e-05 ibias=2.17659837e-05 kvb=0.0259235764 cr=2.0198495e-10
