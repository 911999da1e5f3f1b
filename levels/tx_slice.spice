.subckt tx_slice d_even d_odd ck ckb coil_a coil_b vdd_mux vdd_drv vss
xmux d_even d_odd ck ckb q qb vdd_mux vss tx_mux2
xpre q qb pa na pb nb vdd_drv vss tx_predriver
xbridge pa na pb nb coil_a coil_b vdd_drv vss tx_hbridge
* wire, mux to predriver, about 20 um
cw_q q vss 3f
cw_qb qb vss 3f
* wire, predriver to bridge gates, about 30 um each
cw_pa pa vss 4.5f
cw_na na vss 4.5f
cw_pb pb vss 4.5f
cw_nb nb vss 4.5f
.ends tx_slice
