.subckt tx_predriver a ab pa na pb nb vdd vss

* leg a input, 9 ff on the mux
xi1ap s1a ab vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1an s1a ab vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leg a taper, fo3 and fo4
xi2ap s2a s1a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi2an s2a s1a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg a, one node for both gate drivers, fo2.2 into them
xi3ap s3a s2a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi3an s3a s2a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* the gates of each leg overlap by about 14 ps at their conduction thresholds, because a dead time
* lets the coil current stall halfway through the reversal
* the overlap costs about 2 ma of through-current at tt

* leg a pfet gate, 120 um bridge pfet
* strong pull-up turns it off fast, weak pull-down turns it on more slowly
xi4pap pa s3a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi4pan pa s3a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg a nfet gate, 100 um bridge nfet
* strong pull-down turns it off fast, weaker pull-up turns it on later, 42 ps 20-80% at tt
xi4nap na s3a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi4nan na s3a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg b input, 9 ff on the mux
xi1bp s1b a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1bn s1b a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leg b, as leg a
xi2bp s2b s1b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi2bn s2b s1b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi3bp s3b s2b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi3bn s3b s2b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi4pbp pb s3b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi4pbn pb s3b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi4nbp nb s3b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=7 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi4nbn nb s3b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg alignment, a third of the taper stage
* the cross-coupled pair makes both legs switch together, whatever the skew of a and ab and the
* difference of the chains' rise and fall delays, so neither leg waits for the other
xx2abp s2b s2a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx2abn s2b s2a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xx2bap s2a s2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx2ban s2a s2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire, about 15 um
cw_s1a s1a vss 2.2f
cw_s2a s2a vss 2.2f
cw_s3a s3a vss 2.2f
cw_s1b s1b vss 2.2f
cw_s2b s2b vss 2.2f
cw_s3b s3b vss 2.2f
* wire to the bridge, about 60 um
cw_pa pa vss 9f
cw_na na vss 9f
cw_pb pb vss 9f
cw_nb nb vss 9f
.ends tx_predriver
