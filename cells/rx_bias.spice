.subckt rx_bias ct in_a in_b vdd vss
* replica of both input inverters, inputs and outputs shorted
xmn ct ct vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xmp ct ct vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
* replica of the latch pair
xml ct ct vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 m=2

* bypass, 34 x 34 um gives 2.06 pf at cap low
xcb ct vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* damping, 82 ohm at tt, 105 ohm at ss (res high, 125 c) for q 0.7
xrda in_a ct sky130_fd_pr__res_generic_po w=2 l=3.3
xrdb in_b ct sky130_fd_pr__res_generic_po w=2 l=3.3

* wire, about 40 um to the coil tap
cw_ct ct vss 6f
.ends rx_bias
