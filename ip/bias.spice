.subckt bias VDD VSS VBN

* pmos pair, 1 : 8
* w=60 each: moderate inversion (gm/id 12 to 20), so the current follows n ut ln(8) / r_set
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
* kick is high while vbn is low and pulls pgate down; once running, vbn holds kick near 0 v
* and xs_pull is off. the gate of xs_up is on vbn, not vss, to keep its running current small
* xs_pull, l = 1 for low leakage when off, about 20 ua peak while starting
xs_pull pgate kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* xs_up, weak and long, 11 na at tt and 0.12 ua at ff_hot while running
xs_up kick VBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* xs_down, narrow and long, so it loses to xs_up until vbn carries real current
xs_down kick VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cw_pgate pgate VSS 12f
cw_degen degen VSS 6f
cw_link1 link1 VSS 2f
cw_link2 link2 VSS 2f
cw_vbn VBN VSS 10f
cw_kick kick VSS 2f

.ends bias
