pi idle stop and start

* quadrature clocks, 1 GHz behind 50 ohm, 60 ps edges, ck_q lags ck_i by a quarter period
vsrc_i src_i 0 pulse(0 {vdd} 0 60p 60p 440p 1n)
vsrc_ib src_ib 0 pulse({vdd} 0 0 60p 60p 440p 1n)
vsrc_q src_q 0 pulse(0 {vdd} 250p 60p 60p 440p 1n)
vsrc_qb src_qb 0 pulse({vdd} 0 250p 60p 60p 440p 1n)
rsrc_i src_i ck_i 50
rsrc_ib src_ib ck_ib 50
rsrc_q src_q ck_q 50
rsrc_qb src_qb ck_qb 50

* code 37, held
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 {vdd}
vcode1 code1 0 0
vcode0 code0 0 {vdd}

* idle comes from the bench module, set and cleared once at each eighth of the clock period

vpi vdd 0 {vdd}
xpi ck_i ck_ib ck_q ck_qb code5 code4 code3 code2 code1 code0 idle ck ckb vdd 0 pi

* loads as in the code sweep
vsamp vdd_samp 0 {vdd}
vsd sd 0 0
rsd sd samp_d 1k
vsdb sdb 0 {vdd}
rsdb sdb samp_db 1k
xsamp_rise samp_d samp_db ck samp_q0 samp_qb0 vdd_samp 0 sampler
xsamp_fall samp_d samp_db ckb samp_q1 samp_qb1 vdd_samp 0 sampler
cspine_ck ck 0 7.5f
cspine_ckb ckb 0 7.5f

* the clock chain has no dc state of its own behind its coupling caps, and its flops would hold any,
* so the self-biased inverters start near their trip point (nodeset) and the latches are held in one state
* while the operating point is found (ic): clk low, every flop low and the gate shut; as mere nodesets
* the latches fell to their metastable midpoint at ff (see pi.sp)
.nodeset v(xpi.sb_p)=0.85 v(xpi.sb_n)=0.85 v(xpi.se_p)=0.85 v(xpi.se_n)=0.85
.ic v(xpi.c2_p)=0 v(xpi.c3_n)=0 v(xpi.xfs0.m)=0 v(xpi.xfs1.m)=0 v(xpi.xfs2.m)=0 v(xpi.xfs3.m)=0
+ v(xpi.xfc4.m)=0 v(xpi.xfc5.m)=0 v(xpi.xfi0.m)=0 v(xpi.xfi1.m)=0 v(xpi.xfc0.m)=0 v(xpi.xfc1.m)=0
+ v(xpi.xfc2.m)=0 v(xpi.xfg.m)=0 v(xpi.s0)=0 v(xpi.s1)=0 v(xpi.s2)=0 v(xpi.s3)=0
+ v(xpi.c4)=0 v(xpi.c5)=0 v(xpi.i0)=0 v(xpi.idq)=0 v(xpi.c0)=0 v(xpi.c1)=0
+ v(xpi.c2)=0 v(xpi.g)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck_i) v(ck) v(ckb)
tran 1p 140n 0 20p
wrdata pi_idle.txt v(ck_i) v(ck) v(ckb)
.endc
.end
