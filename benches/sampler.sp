sampler decision window, setup, hold and clock to q
.csparam tstop={tclock+(cycles+0.5)*period}

* supplies
vsampler vdds 0 {vdd}
vdriver vddd 0 {vdd}

* clock, 60 ps edges behind 50 ohm
vck ckin 0 pulse(0 {vdd} {tclock-30p} 60p 60p {period/2-60p} {period})
rck ckin ck 50

* data and complement come from the stimulus include, full swing behind 50 ohm
rdin din dfirst 50
rdbin dbin dbfirst 50

* a first stage and a copy of the comparator's output stage, one for out and one for outb
xfirstp dgate dfirst vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirstn dgate dfirst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirstbp dbgate dbfirst vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirstbn dbgate dbfirst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire, about 5 um
cw_dgate dgate 0 0.75f
cw_dbgate dbgate 0 0.75f
xoutp d dgate vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoutn d dgate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoutbp db dbgate vddd vddd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoutbn db dbgate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* three more samplers at about 4 ff and 60 um of wire, estimate
cload_d d 0 21f
cload_db db 0 21f

xdut d db ck q qb vdds 0 sampler

* demux input, tg diffusion, inverter gate and 30 um wire, estimate
cload_q q 0 10f
* qb unused, wire stub
cload_qb qb 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1p $&tstop 0 5p
wrdata sampler.txt v(ck) v(d) v(db) v(q) v(qb) i(vsampler)
.endc
.end
