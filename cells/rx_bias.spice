.subckt rx_bias ct in_a in_b vdd vss
* replica of both comparator halves, inputs and outputs shorted
* input and diode inverters, latch pairs, and the one shared set of starving sources and head mirror,
* in the comparator's drawn finger widths, so the replica sits in the same model bins
xmn ct ct vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xmp ct ct vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xmnd ct ct vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.3 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xmpd ct ct vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=4
xmlp ct ct head vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=4
xmln ct ct tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4
xmt tail ct vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.6 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnref pbias ct vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpm pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh head pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bypass, 34 x 34 um gives 2.06 pf at cap low
xcb ct vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* damping, body 50 ohm at tt and 64 ohm at ss (res high, 125 c), q about 0.45
* each in head adds about 16 ohm at tt that neither netlist carries, so the drawn resistor is nearer 66 ohm
xrda in_a ct sky130_fd_pr__res_generic_po w=2 l=2
xrdb in_b ct sky130_fd_pr__res_generic_po w=2 l=2
.ends rx_bias
