.subckt demux d0 d1 e0 e1 ck ckb data7 data6 data5 data4 data3 data2 data1 data0 edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0 ck_word vdd vss

* clock phases, 22 flops at 1.7 um of clocked gate each and 150 um of wire, about 70 ff
* fanout about 6, two parallel devices
xclkpp clk ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xclkpn clk ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2
xclknp clkb ck vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xclknn clkb ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2
* wire, about 150 um
cw_clk clk vss 22f
cw_clkb clkb vss 22f

* retiming, with a sampler clock to q of up to 150 ps at ss and 1.2 ghz
* d1 is taken on the next rising edge, half a cycle after its sample.
* e0 is taken on the next rising edge, three quarters of a cycle after its sample.
* e1 would have only a quarter cycle to the next rising edge, so it is taken on the falling
* edge three quarters of a cycle after its sample and reaches the rising edge half a cycle later.
* d0, d1 and e0 spend one rising stage here so that all four streams enter their chains together.
* flops at drive 1 throughout
xrd0 d0 clk clkb d0r vdd vss dff
xrd1 d1 clk clkb d1r vdd vss dff
xre0 e0 clk clkb e0r vdd vss dff
xre1 e1 clkb clk e1r vdd vss dff
* wire, about 10 um
cw_d0r d0r vss 1.5f
cw_d1r d1r vss 1.5f
cw_e0r e0r vss 1.5f
cw_e1r e1r vss 1.5f

* d0 chain
xsd00 d0r clk clkb d0s0 vdd vss dff
xsd01 d0s0 clk clkb d0s1 vdd vss dff
xsd02 d0s1 clk clkb d0s2 vdd vss dff
xsd03 d0s2 clk clkb d0s3 vdd vss dff
* wire, about 10 um
cw_d0s0 d0s0 vss 1.5f
cw_d0s1 d0s1 vss 1.5f
cw_d0s2 d0s2 vss 1.5f
cw_d0s3 d0s3 vss 1.5f

* d1 chain
xsd10 d1r clk clkb d1s0 vdd vss dff
xsd11 d1s0 clk clkb d1s1 vdd vss dff
xsd12 d1s1 clk clkb d1s2 vdd vss dff
xsd13 d1s2 clk clkb d1s3 vdd vss dff
* wire, about 10 um
cw_d1s0 d1s0 vss 1.5f
cw_d1s1 d1s1 vss 1.5f
cw_d1s2 d1s2 vss 1.5f
cw_d1s3 d1s3 vss 1.5f

* e0 chain
xse00 e0r clk clkb e0s0 vdd vss dff
xse01 e0s0 clk clkb e0s1 vdd vss dff
xse02 e0s1 clk clkb e0s2 vdd vss dff
xse03 e0s2 clk clkb e0s3 vdd vss dff
* wire, about 10 um
cw_e0s0 e0s0 vss 1.5f
cw_e0s1 e0s1 vss 1.5f
cw_e0s2 e0s2 vss 1.5f
cw_e0s3 e0s3 vss 1.5f

* e1 chain
xse10 e1r clk clkb e1s0 vdd vss dff
xse11 e1s0 clk clkb e1s1 vdd vss dff
xse12 e1s1 clk clkb e1s2 vdd vss dff
xse13 e1s2 clk clkb e1s3 vdd vss dff
* wire, about 10 um
cw_e1s0 e1s0 vss 1.5f
cw_e1s1 e1s1 vss 1.5f
cw_e1s2 e1s2 vss 1.5f
cw_e1s3 e1s3 vss 1.5f

* divide by 4, two-flop johnson counter on the falling edge, any start state is in its cycle
xdiva divbb clkb clk diva vdd vss dff
xdivb diva clkb clk divb vdd vss dff
* counter feedback, minimum
xdivip divbb divb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdivin divbb divb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire, about 10 um
cw_diva diva vss 1.5f
cw_divb divb vss 1.5f
cw_divbb divbb vss 1.5f

* word clock, 16 flops at 1.7 um of clocked gate each, 100 um of wire and the logic, about 60 ff
* word clock complement, fanout about 4
xcwnp ck_wordb diva vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcwnn ck_wordb diva vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* word clock driver, fanout about 6
xcwpp ck_word ck_wordb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xcwpn ck_word ck_wordb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2
* wire, about 100 um
cw_ck_wordb ck_wordb vss 15f
cw_ck_word ck_word vss 15f

* word register, taken mid-cycle of the chains because the counter runs on the falling edge
* data0 is the oldest d0 sample
xwdata7 d1s0 ck_word ck_wordb data7 vdd vss dff
xwdata6 d0s0 ck_word ck_wordb data6 vdd vss dff
xwdata5 d1s1 ck_word ck_wordb data5 vdd vss dff
xwdata4 d0s1 ck_word ck_wordb data4 vdd vss dff
xwdata3 d1s2 ck_word ck_wordb data3 vdd vss dff
xwdata2 d0s2 ck_word ck_wordb data2 vdd vss dff
xwdata1 d1s3 ck_word ck_wordb data1 vdd vss dff
xwdata0 d0s3 ck_word ck_wordb data0 vdd vss dff
xwedge7 e1s0 ck_word ck_wordb edge7 vdd vss dff
xwedge6 e0s0 ck_word ck_wordb edge6 vdd vss dff
xwedge5 e1s1 ck_word ck_wordb edge5 vdd vss dff
xwedge4 e0s1 ck_word ck_wordb edge4 vdd vss dff
xwedge3 e1s2 ck_word ck_wordb edge3 vdd vss dff
xwedge2 e0s2 ck_word ck_wordb edge2 vdd vss dff
xwedge1 e1s3 ck_word ck_wordb edge1 vdd vss dff
xwedge0 e0s3 ck_word ck_wordb edge0 vdd vss dff
* wire, about 20 um
cw_data0 data0 vss 3f
cw_data1 data1 vss 3f
cw_data2 data2 vss 3f
cw_data3 data3 vss 3f
cw_data4 data4 vss 3f
cw_data5 data5 vss 3f
cw_data6 data6 vss 3f
cw_data7 data7 vss 3f
cw_edge0 edge0 vss 3f
cw_edge1 edge1 vss 3f
cw_edge2 edge2 vss 3f
cw_edge3 edge3 vss 3f
cw_edge4 edge4 vss 3f
cw_edge5 edge5 vss 3f
cw_edge6 edge6 vss 3f
cw_edge7 edge7 vss 3f
.ends demux
