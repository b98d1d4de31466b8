khoquietrail noise: rail noise at 4 ma, and a check that the kit's poly resistor is noisy
.include ../ip/khoquietrail.spice
.include fixture.spice

Vsupply supply 0 {vdd} ac 1
Rsupply supply vdd 0.5
Vreference reference 0 1.0
Rreference reference vref 10k
Xdut vdd 0 vref vout khoquietrail

Vclock clocksource 0 0
Rclock clocksource clk 1k
Xdomain vout 0 clk q domain

* a current source is noiseless, so the rail shows the regulator's noise alone
Vmeter vout load 0
Iload load 0 4m

* one stripe of the generator's resistor on its own, fed by a noiseless source
Itest 0 poly 10u ac 1
Xpoly poly 0 0 sky130_fd_pr__res_high_po w=1.41 l=11.5

.control
set num_threads=1
op
let rail = v(vout)
let supply = -i(Vsupply) - i(Vmeter)
let polyres = v(poly) / 10u
echo "rail = $&rail" > live.txt
echo "supply = $&supply" >> live.txt
echo "poly_ohm = $&polyres" >> live.txt

noise v(vout) Vsupply dec 20 10 10meg
setplot noise1
wrdata noise_rail.txt onoise_spectrum
setplot noise2
echo "total_10meg = $&onoise_total" > noise_total.txt

* the reference's source resistance adds its own 12.9 nv per root hz at 27 c, so it is also run ideal
alter Rreference 1m
noise v(vout) Vsupply dec 20 10 10meg
setplot noise3
wrdata noise_rail_ideal_reference.txt onoise_spectrum

noise v(poly) Itest dec 10 10 100k
setplot noise5
wrdata noise_poly.txt onoise_spectrum
.endc
.end
