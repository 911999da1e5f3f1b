thocs lane: prbs7 through tx_slice, the coil model and rx_slice

* tx die supply, package and die decoupling
vtx vtx_pkg 0 {vdd}
rtx vtx_pkg vtx_l 0.2
ltx vtx_l vdd_tx 100p
ctx vdd_tx 0 200p
vm_mux vdd_tx vdd_mux 0
vm_drv vdd_tx vdd_drv 0

* rx die supply, package and die decoupling
vrx vrx_pkg 0 {vdd}
rrx vrx_pkg vrx_l 0.2
lrx vrx_l vdd_rx 100p
crx vdd_rx 0 200p
vm_fe vdd_rx vdd_fe 0
vm_pi vdd_rx vdd_pi 0
vm_dig vdd_rx vdd_dig 0

* transmit die
xtx d_even d_odd ck_tx ck_txb coil_a coil_b vdd_mux vdd_drv 0 tx_slice

* coils, misaligned
xcoil coil_a coil_b rx_a rx_ct rx_b agg_a agg_b 0 coil_link_misaligned

* aggressor bridge quiet, both low sides on, so its coil rests at vss
xagg vdd_agg vdd_agg vdd_agg vdd_agg agg_a agg_b vdd_agg 0 tx_hbridge
vm_agg vdd_tx vdd_agg 0

* receive die
xrx rx_a rx_ct rx_b ck_i ck_ib ck_q ck_qb
+ dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ecode5 ecode4 ecode3 ecode2 ecode1 ecode0 idle
+ data7 data6 data5 data4 data3 data2 data1 data0 edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0 ck_word
+ vdd_fe vdd_pi vdd_dig 0 rx_slice

* the interpolators' start-up state follows their codes, so benches/lane.py writes it with the stimulus

* logic inputs, about one standard-cell flop each
cl_d7 data7 0 3f
cl_d6 data6 0 3f
cl_d5 data5 0 3f
cl_d4 data4 0 3f
cl_d3 data3 0 3f
cl_d2 data2 0 3f
cl_d1 data1 0 3f
cl_d0 data0 0 3f
cl_e7 edge7 0 3f
cl_e6 edge6 0 3f
cl_e5 edge5 0 3f
cl_e4 edge4 0 3f
cl_e3 edge3 0 3f
cl_e2 edge2 0 3f
cl_e1 edge1 0 3f
cl_e0 edge0 0 3f
cl_word ck_word 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rx_a) v(rx_b) v(xrx.out) v(xrx.ck_d) v(xrx.ck_db) v(ck_tx) v(ck_word)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(edge7) v(edge6) v(edge5) v(edge4) v(edge3) v(edge2) v(edge1) v(edge0)
+ i(vm_mux) i(vm_drv) i(vm_fe) i(vm_pi) i(vm_dig) i(vtx) i(vrx) @l.xcoil.ltx[i]
run
rusage totiter accept rejected time
wrdata lane.txt v(rx_a) v(rx_b) v(xrx.out) v(xrx.ck_d) v(xrx.ck_db) v(ck_tx) v(ck_word)
+ v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(edge7) v(edge6) v(edge5) v(edge4) v(edge3) v(edge2) v(edge1) v(edge0)
+ i(vm_mux) i(vm_drv) i(vm_fe) i(vm_pi) i(vm_dig) i(vtx) i(vrx) @l.xcoil.ltx[i]
echo "lane_done = 1"
.endc
.end
