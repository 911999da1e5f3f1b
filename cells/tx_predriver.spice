.subckt tx_predriver a ab pa na pb nb vdd vss

* leg a input, 9 ff on the mux
xi1ap s1a ab vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1an s1a ab vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leg a taper, fo3.5
xi2ap s2a s1a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi2an s2a s1a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg a pfet side, weak pull-up delays turn-on
xi3pap s3pa s2a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi3pan s3pa s2a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg a nfet side, weak pull-down delays turn-on
xi3nap s3na s2a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi3nan s3na s2a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg a pfet gate, 120 um bridge pfet, fo2 for the edge budget
xi4pap pa s3pa vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi4pan pa s3pa vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg a nfet gate, 150 um bridge nfet, fo2 for the edge budget
xi4nap na s3na vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi4nan na s3na vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg b input, 9 ff on the mux
xi1bp s1b a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1bn s1b a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leg b taper, fo3.5
xi2bp s2b s1b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi2bn s2b s1b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg b pfet side, weak pull-up delays turn-on
xi3pbp s3pb s2b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi3pbn s3pb s2b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg b nfet side, weak pull-down delays turn-on
xi3nbp s3nb s2b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi3nbn s3nb s2b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg b pfet gate, 120 um bridge pfet, fo2 for the edge budget
xi4pbp pb s3pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi4pbn pb s3pb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* leg b nfet gate, 150 um bridge nfet, fo2 for the edge budget
xi4nbp nb s3nb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi4nbn nb s3nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire, about 15 um
cw_s1a s1a vss 2.2f
cw_s2a s2a vss 2.2f
cw_s3pa s3pa vss 2.2f
cw_s3na s3na vss 2.2f
cw_s1b s1b vss 2.2f
cw_s2b s2b vss 2.2f
cw_s3pb s3pb vss 2.2f
cw_s3nb s3nb vss 2.2f
* wire to the bridge, about 60 um
cw_pa pa vss 9f
cw_na na vss 9f
cw_pb pb vss 9f
cw_nb nb vss 9f
.ends tx_predriver
