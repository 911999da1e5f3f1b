pi code sweep

* quadrature clocks, 1 GHz behind 50 ohm, 60 ps edges, ck_q lags ck_i by a quarter period
vsrc_i src_i 0 pulse(0 {vdd} 0 60p 60p 440p 1n)
vsrc_ib src_ib 0 pulse({vdd} 0 0 60p 60p 440p 1n)
vsrc_q src_q 0 pulse(0 {vdd} 250p 60p 60p 440p 1n)
vsrc_qb src_qb 0 pulse({vdd} 0 250p 60p 60p 440p 1n)
rsrc_i src_i ck_i 50
rsrc_ib src_ib ck_ib 50
rsrc_q src_q ck_q 50
rsrc_qb src_qb ck_qb 50

* the code register takes two cycles to pass a new code and at ss the output takes up to three more to settle,
* so each code is held for 5 ns and only its last edge is taken
.param settle=16n step=5n

* gray count through all 64 codes, one code per step, then 0 again
* below the top bit, bit k rises at step 2^k and falls at step 3*2^k, with a period of 2^(k+2) steps
vcode0 s0 0 pulse(0 {vdd} {settle+1*step} 100p 100p {2*step-100p} {4*step})
vcode1 s1 0 pulse(0 {vdd} {settle+2*step} 100p 100p {4*step-100p} {8*step})
vcode2 s2 0 pulse(0 {vdd} {settle+4*step} 100p 100p {8*step-100p} {16*step})
vcode3 s3 0 pulse(0 {vdd} {settle+8*step} 100p 100p {16*step-100p} {32*step})
vcode4 s4 0 pulse(0 {vdd} {settle+16*step} 100p 100p {32*step-100p} {64*step})
vcode5 s5 0 pulse(0 {vdd} {settle+32*step} 100p 100p {32*step-100p} {64*step})
rcode0 s0 code0 1k
rcode1 s1 code1 1k
rcode2 s2 code2 1k
rcode3 s3 code3 1k
rcode4 s4 code4 1k
rcode5 s5 code5 1k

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

* start-up state of the interpolator (self-biased inverters near their trip point, latches held
* at code 0 with the gate open): benches/blocks/pi.py writes it, from the one definition that the lane uses

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck_i) v(ck) v(ckb) i(vpi)
tran 1p 346n 0 20p
wrdata pi_sweep.txt v(ck_i) v(ck) v(ckb) i(vpi)
.endc
.end
