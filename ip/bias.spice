.subckt bias VDD VSS VBN

* pmos pair, 1 : 8
* w=60 each: moderate inversion (gm/id 12 to 20), so the current lies between ut ln(8) / r_set and twice that
* l=2: l = 4 would take twice the area for a fifth less supply sensitivity
xp_diode pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xp_ratio1 VBN pgate degen VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xp_ratio2 VBN pgate degen VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xp_ratio3 VBN pgate degen VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xp_ratio4 VBN pgate degen VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xp_ratio5 VBN pgate degen VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xp_ratio6 VBN pgate degen VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xp_ratio7 VBN pgate degen VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xp_ratio8 VBN pgate degen VDD sky130_fd_pr__pfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* r_set, three stripes
* 34.5 squares set the unit sink near 11 ua at tt
* w=1.41: one of the widths that the kit models for res_high_po, wide enough for matching
* the stripes lie on an n-well tied to vdd, so their capacitance follows the supply
xr_set1 VDD link1 VDD sky130_fd_pr__res_high_po w=1.41 l=11.5
xr_set2 link1 link2 VDD sky130_fd_pr__res_high_po w=1.41 l=11.5
xr_set3 link2 degen VDD sky130_fd_pr__res_high_po w=1.41 l=11.5

* nmos mirror
* the diode is exactly the unit sink, so every sink on vbn copies it one to one
xn_diode VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* l = 8 because its drain follows vdd, which halves the supply sensitivity of a short copy;
* w = 24 brings its current back near the diode's
xn_mirror pgate VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* start-up
* xs_sense copies a quarter of the unit current into kick against the constant pull-up xs_load.
* while the generator is dead kick rises and xs_start pulls pgate down. once it runs kick sits
* within 40 mv of vss, and xs_start leaks at most 13 pa, near 1e-4 % of the unit current
* xs_load, 0.4 to 0.9 ua; w = 0.5 because the model at w = 0.42, l = 20 fails its check at ss
xs_load kick VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* xs_sense, a quarter of a unit sink, so it wins over xs_load by more than 2.5 at every corner
xs_sense kick VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xs_start, minimum width and l = 1 to keep its leakage into pgate near 10 pa at ff_hot
xs_start pgate kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
