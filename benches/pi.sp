pi code sweep

* the quadrature clocks come from benches/quadrature_clocks.spice

* code pins from the bench module: pwl behind 1k, one gray step every third period through all 64 codes and on
* to 0 again, each step about half a period from the register edge as placed at tt and checked against xpi.clk

* idle held low, as in the lane
vidle sidle 0 0
ridle sidle idle 1k

vpi vdd 0 {vdd}
xpi ck_i ck_ib ck_q ck_qb code5 code4 code3 code2 code1 code0 idle ck ckb vdd 0 pi

* loads at the sampler pins: a rising-edge sampler on ck and a falling-edge one on ckb, data held low,
* the clock spine (about 50 um each), and the demux clock pins that the bench module adds for the data interpolator
vsamp vdd_samp 0 {vdd}
vsd sd 0 0
rsd sd samp_d 1k
vsdb sdb 0 {vdd}
rsdb sdb samp_db 1k
xsamp_rise samp_d samp_db ck samp_q0 samp_qb0 vdd_samp 0 sampler
xsamp_fall samp_d samp_db ckb samp_q1 samp_qb1 vdd_samp 0 sampler
cspine_ck ck 0 7.5f
cspine_ckb ckb 0 7.5f

* start-up state of the interpolator (latches held at the sweep's first code with the gate open):
* benches/blocks/pi.py writes it, from the one definition that the lane uses

* tstop comes from the bench module
.csparam tstop={tstop}

* 12.5 ps steps: with no xspice element trtol stays at its default, and 20 ps steps then moved the edges by up
* to 4.3 ps against 10 ps
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck_i) v(ck) v(ckb) i(vpi) v(xpi.clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1p $&tstop 0 12.5p
wrdata pi_sweep.txt v(ck_i) v(ck) v(ckb) i(vpi) v(xpi.clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
