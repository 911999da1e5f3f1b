.subckt tx_hbridge pa na pb nb coil_a coil_b vdd vss

* leg a high side, 120 um, 29 ohm at 3430 ohm um
* the pfet tracks the poly at ss (+18% against +17%)
xpa leg_a pa vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
* leg a low side, 150 um, 5.4 ohm at 810 ohm um
* kept small because the nfet loses 47% at ss
xna leg_a na vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=30 ad=1.45 as=1.45 pd=10.58 ps=10.58

* leg b, as leg a
xpb leg_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb leg_b nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=30 ad=1.45 as=1.45 pd=10.58 ps=10.58

* current setting, 32 ohm a leg
* six strips of 190 ohm at 2.6 ma each
xra leg_a coil_a vss sky130_fd_pr__res_high_po w=5.73 l=2.1 m=6
xrb leg_b coil_b vss sky130_fd_pr__res_high_po w=5.73 l=2.1 m=6

* local decoupling, 11 pf
xcd vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* wire, about 60 um
cw_leg_a leg_a vss 9f
cw_leg_b leg_b vss 9f
.ends tx_hbridge
