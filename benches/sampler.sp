sampler setup, hold and clock to q
.param period=1n dstep=1.25p cycles=400
.param tclock={1n}
* start 140 ps ahead, off the clock's breakpoints by a fraction of a step
.param tdata={tclock-300.13p}
.csparam tstop={tclock+(cycles+1)*period}

* supplies
vsampler vdds 0 {vdd}
vdriver vddd 0 {vdd}

* clock, 60 ps edges behind 50 ohm
vck ckin 0 pulse(0 {vdd} {tclock-30p} 60p 60p {period/2-60p} {period})
rck ckin ck 50

* data, one edge a cycle, each dstep later against the clock than the last
vdin din 0 pulse(0 {vdd} {tdata} 60p 60p {period+dstep-60p} {2*(period+dstep)})
rdin din dgate 50

* comparator output buffer
xbufp d dgate vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufn d dgate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three more samplers at about 9 ff and 60 um of wire, estimate
cload_d d 0 36f

xdut d ck q qb vdds 0 sampler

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
wrdata sampler.txt v(ck) v(d) v(q) v(qb) i(vsampler)
.endc
.end
