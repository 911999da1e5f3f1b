.subckt rx_bias ct in_a in_b vdd vss
* replica of both comparator halves, inputs and outputs shorted
* input and diode inverters, latch pairs, and the one shared pair of starving devices
xmn ct ct vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xmp ct ct vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xmnd ct ct vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmpd ct ct vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmlp ct ct head vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
xmln ct ct tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2
xmh head ct vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmt tail ct vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* bypass, 34 x 34 um gives 2.06 pf at cap low
xcb ct vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* damping, 82 ohm at tt, 105 ohm at ss (res high, 125 c) for q 0.7
xrda in_a ct sky130_fd_pr__res_generic_po w=2 l=3.3
xrdb in_b ct sky130_fd_pr__res_generic_po w=2 l=3.3

* wire, about 40 um to the coil tap
cw_ct ct vss 6f
.ends rx_bias
