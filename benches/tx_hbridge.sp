tx_hbridge block bench

* whole chain into the misaligned coils, runs of 1 to 4 equal bits
* serial bits 00000010110011100011110000101101000110

* supply, package and die decoupling
vsup sup 0 {vdd}
rsup sup sup_l 0.2
lsup sup_l vdd_die 50p
cdie vdd_die die_esr 200p
rdie die_esr 0 0.1
vmux vdd_die vdd_mux 0
vpre vdd_die vdd_pre 0
vbr vdd_die vdd_br 0

* 1 ghz transmit clock behind 50 ohm
vck ck_s 0 pulse(0 {vdd} 0.47n 60p 60p 440p 1n)
vckb ckb_s 0 pulse({vdd} 0 0.47n 60p 60p 440p 1n)
rck ck_s ck 50
rckb ckb_s ckb 50

* half-rate data behind 50 ohm, launched at the ck rise
vde de_s 0 pwl(0 {0*vdd} 3.470n {0*vdd} 3.530n {1*vdd} 5.470n {1*vdd} 5.530n {0*vdd} 6.470n {0*vdd} 6.530n {1*vdd} 8.470n {1*vdd} 8.530n {0*vdd} 9.470n {0*vdd} 9.530n {1*vdd} 11.470n {1*vdd} 11.530n {0*vdd} 13.470n {0*vdd} 13.530n {1*vdd} 15.470n {1*vdd} 15.530n {0*vdd} 18.470n {0*vdd} 18.530n {1*vdd})
vdo do_s 0 pwl(0 {0*vdd} 4.470n {0*vdd} 4.530n {1*vdd} 5.470n {1*vdd} 5.530n {0*vdd} 6.470n {0*vdd} 6.530n {1*vdd} 7.470n {1*vdd} 7.530n {0*vdd} 9.470n {0*vdd} 9.530n {1*vdd} 11.470n {1*vdd} 11.530n {0*vdd} 14.470n {0*vdd} 14.530n {1*vdd} 16.470n {1*vdd} 16.530n {0*vdd} 17.470n {0*vdd} 17.530n {1*vdd} 18.470n {1*vdd} 18.530n {0*vdd})
rde de_s d_even 50
rdo do_s d_odd 50

* transmit chain
xmux d_even d_odd ck ckb q qb vdd_mux 0 tx_mux2
xpre q qb pa na pb nb vdd_pre 0 tx_predriver
xbr pa na pb nb coil_a coil_b vdd_br 0 tx_hbridge
vsense coil_a tx_a 0
xcoil tx_a coil_b rx_a rx_ct rx_b agg_a agg_b 0 coil_link_misaligned

* receive side, own supply
vrx vdd_rx 0 {vdd}
xbias rx_ct rx_a rx_b vdd_rx 0 rx_bias
* the comparator as the load, its output free
xcmp rx_a rx_b cmp_out cmp_outb vdd_rx 0 rx_comparator

* quiet aggressor, shorted
rgla agg_a 0 1m
rglb agg_b 0 1m

.control
set num_threads=1
* device currents are written only if saved before the run
save v(ck) v(ckb) v(q) i(vsense) i(vmux) i(vpre) i(vbr) v(vdd_br) v(rx_a) v(rx_b)
save @m.xbr.xpa.msky130_fd_pr__pfet_01v8[id] @m.xbr.xna.msky130_fd_pr__nfet_01v8[id]
save @m.xbr.xpb.msky130_fd_pr__pfet_01v8[id] @m.xbr.xnb.msky130_fd_pr__nfet_01v8[id]
tran 1p 20.7n 0 2p
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ck) v(ckb) v(q) i(vsense) i(vmux) i(vpre) i(vbr) v(vdd_br) v(rx_a) v(rx_b)
+ @m.xbr.xpa.msky130_fd_pr__pfet_01v8[id] @m.xbr.xna.msky130_fd_pr__nfet_01v8[id]
+ @m.xbr.xpb.msky130_fd_pr__pfet_01v8[id] @m.xbr.xnb.msky130_fd_pr__nfet_01v8[id]
.endc
.end
