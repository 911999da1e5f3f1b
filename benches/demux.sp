demux at speed behind four samplers
.csparam tstop={tclock+(cycles+0.5)*period}

* supplies
vdemux vddm 0 {vdd}
vsamplers vdds 0 {vdd}
vdriver vddd 0 {vdd}

* data clock and complement from the data interpolator, 60 ps edges behind 50 ohm
vck ckin 0 pulse(0 {vdd} {tclock-30p} 60p 60p {period/2-60p} {period})
rck ckin ck 50
vckb ckbin 0 pulse({vdd} 0 {tclock-30p} 60p 60p {period/2-60p} {period})
rckb ckbin ckb 50

* edge clock a quarter period later
vcke ckein 0 pulse(0 {vdd} {tclock+period/4-30p} 60p 60p {period/2-60p} {period})
rcke ckein ck_e 50
vckeb ckebin 0 pulse({vdd} 0 {tclock+period/4-30p} 60p 60p {period/2-60p} {period})
rckeb ckebin ck_eb 50

* data and edge streams and their complements come from the stimulus include, 60 ps edges
rsd srcd dgate 50
rsdb srcdb dbgate 50
rse srce egate 50
rseb srceb ebgate 50

* comparator output stages, inverting, one for out and one for outb
xbufdp d dgate vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbufdn d dgate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbufdbp db dbgate vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbufdbn db dbgate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbufep e egate vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbufen e egate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbufebp eb ebgate vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbufebn eb ebgate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* two more samplers at about 5 ff and 60 um of wire, estimate
cload_d d 0 19f
cload_db db 0 19f
cload_e e 0 19f
cload_eb eb 0 19f

* samplers
xd0 d db ck s_d0 s_d0b vdds 0 sampler
xd1 d db ckb s_d1 s_d1b vdds 0 sampler
xe0 e eb ck_e s_e0 s_e0b vdds 0 sampler
xe1 e eb ck_eb s_e1 s_e1b vdds 0 sampler
* sampler to demux wire, about 30 um
cw_d0 s_d0 0 4.5f
cw_d1 s_d1 0 4.5f
cw_e0 s_e0 0 4.5f
cw_e1 s_e1 0 4.5f
cw_d0b s_d0b 0 1f
cw_d1b s_d1b 0 1f
cw_e0b s_e0b 0 1f
cw_e1b s_e1b 0 1f

xdut s_d0 s_d1 s_e0 s_e1 ck ckb
+ data7 data6 data5 data4 data3 data2 data1 data0
+ edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0 ck_word vddm 0 demux

* logic flop d pins and 20 um of wire, estimate
cl7 data7 0 5f
cl6 data6 0 5f
cl5 data5 0 5f
cl4 data4 0 5f
cl3 data3 0 5f
cl2 data2 0 5f
cl1 data1 0 5f
cl0 data0 0 5f
cle7 edge7 0 5f
cle6 edge6 0 5f
cle5 edge5 0 5f
cle4 edge4 0 5f
cle3 edge3 0 5f
cle2 edge2 0 5f
cle1 edge1 0 5f
cle0 edge0 0 5f
* logic clock tree input, estimate
clck_word ck_word 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p $&tstop 0 20p
wrdata demux.txt v(ck) v(ck_word) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(edge7) v(edge6) v(edge5) v(edge4) v(edge3) v(edge2) v(edge1) v(edge0) i(vdemux)
.endc
.end
