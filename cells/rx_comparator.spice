.subckt rx_comparator in_a in_b out outb vdd vss
* w is one drawn finger and m the finger count, since the kit's models are binned by finger width
* input inverters, about 34 ff of gate per end
* nmos at twice the minimum length, since at 0.15 um its vth mismatch set most of the offset
* lvt pmos, because the standard pmos at 0.85 v of gate drive is cut off at ss and -40 c
xmnl nl in_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmpl nl in_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmnr nr in_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xmpr nr in_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2

* diode inverters at the input stage's lengths, so like devices and not gds set the node conductance
* 0.7 um a finger, small enough that the latch's gain over them stays above 1 at every corner
xmndl nl nl vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=2
xmpdl nl nl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=2
xmndr nr nr vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=2
xmpdr nr nr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=2

* latch, wide enough to stay in weak inversion on the starved current at every corner
* nmos at the inverters' length, since at 0.15 um its higher vth starved it at -40 c
xmla nl nr head vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=2
xmlb nr nl head vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=2
xmna nl nr tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xmnb nr nl tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2

* starving sources, lvt nmos gated by a local replica inverter, with the head a pmos mirror of xmnref;
* against the input nmos this current rises by 1.5 from 25 to -40 c, which keeps the hysteresis from
* shrinking as the inverters' gm/id grows in the cold
* xmt at 0.6 um against xmnref's 0.5 sinks less than the head gives, so the held low node sits nearer
* ct and the held levels straddle the buffer's trip more evenly
xmt tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.6 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnref pbias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh head pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpbias bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds bias still while the latch drains slew, 8 x 8 um
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* buffer first stage, the input inverters' lengths, so its trip tracks ct over the corners
* nmos 4 um against the pmos's 3, which sets the trip below ct, between the held levels: the held low
* node lies further from ct than the high one, and at ss and -40 c a trip at ct left the rising node
* so little drive that the rising output took 430 ps, over 500 ps on dice with offset
xmn1a nrb nr vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1a nrb nr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1b nlb nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1b nlb nl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stage, fo3 into 30 ff of samplers and wire, standard pmos since its input swings rail to rail
xmn2a out nrb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2a out nrb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xmn2b outb nlb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2b outb nlb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
.ends rx_comparator
