pi code changes with skewed code bits

* quadrature clocks, 1 GHz behind 50 ohm, ck_q lags ck_i by a quarter period, each a limited sine whose 10-90%
* edge takes 48 ps, as the 60 ps ramps that they replace did: k = 2 atanh(0.8) / (2 pi f 48 ps) = 7.285. Ramps set
* a breakpoint at each corner, four to an edge; the smooth source sets none, and the sweep takes about a third
* fewer steps at the same phases (ss, within 2.3 ps of the ramps' after their common shift)
bsrc_i src_i 0 v={vdd/2*(1+tanh(7.285*sin(2*pi*1e9*(time-30e-12))))}
bsrc_ib src_ib 0 v={vdd/2*(1-tanh(7.285*sin(2*pi*1e9*(time-30e-12))))}
bsrc_q src_q 0 v={vdd/2*(1+tanh(7.285*sin(2*pi*1e9*(time-280e-12))))}
bsrc_qb src_qb 0 v={vdd/2*(1-tanh(7.285*sin(2*pi*1e9*(time-280e-12))))}
rsrc_i src_i ck_i 50
rsrc_ib src_ib ck_ib 50
rsrc_q src_q ck_q 50
rsrc_qb src_qb ck_qb 50

* the six code pins come from the bench module, each behind 1 kohm, with every bit at its own delay

* idle held low, as in the lane
vidle sidle 0 0
ridle sidle idle 1k

vpi vdd 0 {vdd}
xpi ck_i ck_ib ck_q ck_qb code5 code4 code3 code2 code1 code0 idle ck ckb vdd 0 pi

* loads at the sampler pins, as in the code sweep: a rising-edge sampler on ck, a falling-edge one on ckb,
* data held low, the clock spine, and the demux clock pins that the bench module adds
vsamp vdd_samp 0 {vdd}
vsd sd 0 0
rsd sd samp_d 1k
vsdb sdb 0 {vdd}
rsdb sdb samp_db 1k
xsamp_rise samp_d samp_db ck samp_q0 samp_qb0 vdd_samp 0 sampler
xsamp_fall samp_d samp_db ckb samp_q1 samp_qb1 vdd_samp 0 sampler
cspine_ck ck 0 7.5f
cspine_ckb ckb 0 7.5f

* start-up state at code 0 with the gate open, written by the bench module

* tstop comes from the bench module
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck_i) v(ck) v(ckb) v(xpi.clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1p $&tstop 0 20p
wrdata pi_code_skew.txt v(ck_i) v(ck) v(ckb) v(xpi.clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
