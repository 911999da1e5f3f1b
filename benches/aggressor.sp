thocs aggressor: two victim lanes on one prbs7, one beside a driven aggressor coil and one beside a quiet one

* victim lane from the tx pins to the samplers, with its own supplies
.subckt victim_lane d_even d_odd ck_tx ck_txb ck_d ck_db ck_e ck_eb agg_a agg_b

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
.ends victim_lane

* victims
xquiet d_even_quiet d_odd_quiet ck_tx_quiet ck_txb_quiet ck_d_quiet ck_db_quiet ck_e_quiet ck_eb_quiet
+ agg_a_quiet agg_b_quiet victim_lane
xdriven d_even_driven d_odd_driven ck_tx_driven ck_txb_driven ck_d_driven ck_db_driven ck_e_driven ck_eb_driven
+ agg_a_driven agg_b_driven victim_lane

* aggressor supplies, apart from the victims' so that the two copies differ only in the aggressor
vagq vagq_pkg 0 {vdd}
ragq vagq_pkg vagq_l 0.2
lagq vagq_l vdd_agg_quiet 100p
cagq vdd_agg_quiet 0 200p
vagd vagd_pkg 0 {vdd}
ragd vagd_pkg vagd_l 0.2
lagd vagd_l vdd_agg_driven 100p
cagd vdd_agg_driven 0 200p

* quiet aggressor bridge, both low sides on, so its coil rests at vss
xagg_quiet vdd_agg_quiet vdd_agg_quiet vdd_agg_quiet vdd_agg_quiet agg_a_quiet agg_b_quiet vdd_agg_quiet 0 tx_hbridge

* driven aggressor, its own transmit chain on its own prbs and clock
xagg_driven d_even_agg d_odd_agg ck_agg ck_aggb agg_a_driven agg_b_driven vdd_agg_driven vdd_agg_driven 0 tx_slice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xquiet.out) v(xdriven.out) v(xquiet.rx_a) v(xquiet.rx_b) v(xdriven.rx_a) v(xdriven.rx_b)
+ v(agg_a_driven) v(agg_b_driven) @l.xdriven.xcoil.lagg[i]
run
rusage totiter accept rejected time
wrdata aggressor.txt v(xquiet.out) v(xdriven.out) v(xquiet.rx_a) v(xquiet.rx_b) v(xdriven.rx_a) v(xdriven.rx_b)
+ v(agg_a_driven) v(agg_b_driven) @l.xdriven.xcoil.lagg[i]
echo "aggressor_done = 1"
.endc
.end
