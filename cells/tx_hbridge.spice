.subckt tx_hbridge pa na pb nb coil_a coil_b vdd vss

* leg a high side, 120 um, 29 ohm at 3430 ohm um
* the pfet tracks the poly at ss (+18% against +17%)
xpa leg_a pa vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
* leg a low side, 100 um, 8 ohm at 810 ohm um
* a wider nfet buys little current and costs predriver energy
xna leg_a na vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* leg b, as leg a
xpb leg_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnb leg_b nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* current setting, 19 ohm a leg for 17.0 ma at tt and 13.5 ma at ss
* ten strips of 190 ohm at 1.7 ma each
xra leg_a coil_a vss sky130_fd_pr__res_high_po w=5.73 l=2.1 m=10
xrb leg_b coil_b vss sky130_fd_pr__res_high_po w=5.73 l=2.1 m=10

* no speed-up capacitor across the setting resistors
* one of 0.97 pf raised the received peak by 7% but overshot the current, and its return rang 33 mv at tt

* local decoupling, 11 pf
xcd vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* wire, about 60 um
cw_leg_a leg_a vss 9f
cw_leg_b leg_b vss 9f
.ends tx_hbridge
