thocs front end: prbs7 through tx_slice and the misaligned coils into rx_bias, rx_comparator and the samplers

* tx die supply, package and die decoupling
vtx vtx_pkg 0 {vdd}
rtx vtx_pkg vtx_l 0.2
ltx vtx_l vdd_tx 100p
ctx vdd_tx 0 200p

* rx die supply, package and die decoupling
vrx vrx_pkg 0 {vdd}
rrx vrx_pkg vrx_l 0.2
lrx vrx_l vdd_rx 100p
crx vdd_rx 0 200p

* transmit die
xtx d_even d_odd ck_tx ck_txb coil_a coil_b vdd_tx vdd_tx 0 tx_slice

* coils, misaligned
xcoil coil_a coil_b rx_a rx_ct rx_b agg_a agg_b 0 coil_link_misaligned

* aggressor bridge quiet, both low sides on, so its coil rests at vss
xagg vdd_tx vdd_tx vdd_tx vdd_tx agg_a agg_b vdd_tx 0 tx_hbridge

* front end
xbias rx_ct rx_a rx_b vdd_rx 0 rx_bias
xcmp rx_a rx_b out outb vdd_rx 0 rx_comparator

* samplers, clocked as in rx_slice
xsd0 out outb ck_d d0 d0b vdd_rx 0 sampler
xsd1 out outb ck_db d1 d1b vdd_rx 0 sampler
xse0 out outb ck_e e0 e0b vdd_rx 0 sampler
xse1 out outb ck_eb e1 e1b vdd_rx 0 sampler

* wire, comparator to the four samplers, about 60 um
cw_out out 0 9f
cw_outb outb 0 9f
* wire, clock spines, about 50 um each
cw_ck_d ck_d 0 7.5f
cw_ck_db ck_db 0 7.5f
cw_ck_e ck_e 0 7.5f
cw_ck_eb ck_eb 0 7.5f
* wire, samplers to the demux, about 30 um
cw_d0 d0 0 4.5f
cw_d1 d1 0 4.5f
cw_e0 e0 0 4.5f
cw_e1 e1 0 4.5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(rx_a) v(rx_b)
run
rusage totiter accept rejected time
wrdata front_end_prbs.txt v(out) v(rx_a) v(rx_b)
echo "prbs_done = 1"
.endc
.end
