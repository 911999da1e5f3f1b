.subckt rx_comparator in_a in_b out outb vdd vss
* w is one drawn finger and m the finger count, since the kit's models are binned by finger width
* input inverters, about 34 ff of gate per end
* nmos at twice the minimum length, since at 0.15 um its vth mismatch set most of the offset
* lvt pmos, because the standard pmos at 0.85 v of gate drive is cut off at ss and -40 c
xmnl nl in_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmpl nl in_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmnr nr in_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmpr nr in_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* diode inverters, a quarter of the input stage at its lengths, so like devices and not gds set the node conductance
xmndl nl nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xmpdl nl nl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xmndr nr nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xmpdr nr nr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

* latch, pmos and nmos pairs in the inverters' n:p ratio, near weak inversion on the starved current
xmla nl nr head vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xmlb nr nl head vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xmna nl nr tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2
xmnb nr nl tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2

* starving devices gated by a local replica inverter, so the latch current is a copy of the inverters' current
* and the threshold follows their gm/id; width swept against the pulse threshold at tt, ss and ff
xmt tail bias vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 m=2
xmh head bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.305 as=1.305 pd=9.58 ps=9.58 m=2
xmnbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpbias bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds bias still while the latch drains slew, 8 x 8 um
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* buffer first stage, the diode inverters at 1.5 times their width, so it trips at the nodes' common mode
* at every corner, since off that point the rising output lagged the falling one by about 300 ps at ss
xmn1a nrb nr vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp1a nrb nr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1b nlb nl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp1b nlb nl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stage, fo3 into 30 ff of samplers and wire, standard pmos since its input swings rail to rail
xmn2a out nrb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2a out nrb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xmn2b outb nlb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2b outb nlb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
.ends rx_comparator
