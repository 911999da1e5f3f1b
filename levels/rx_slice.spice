.subckt rx_slice in_a in_ct in_b ck_i ck_ib ck_q ck_qb
+ dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 ecode5 ecode4 ecode3 ecode2 ecode1 ecode0 idle
+ data7 data6 data5 data4 data3 data2 data1 data0 edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0 ck_word
+ vdd_fe vdd_pi vdd_dig vss

* front end
xbias in_ct in_a in_b vdd_fe vss rx_bias
xcmp in_a in_b out outb vdd_fe vss rx_comparator

* clocks
xpid ck_i ck_ib ck_q ck_qb dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 idle ck_d ck_db vdd_pi vss pi
xpie ck_i ck_ib ck_q ck_qb ecode5 ecode4 ecode3 ecode2 ecode1 ecode0 idle ck_e ck_eb vdd_pi vss pi

* samplers and demux
xsd0 out outb ck_d d0 d0b vdd_dig vss sampler
xsd1 out outb ck_db d1 d1b vdd_dig vss sampler
xse0 out outb ck_e e0 e0b vdd_dig vss sampler
xse1 out outb ck_eb e1 e1b vdd_dig vss sampler
xdmx d0 d1 e0 e1 ck_d ck_db data7 data6 data5 data4 data3 data2 data1 data0
+ edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0 ck_word vdd_dig vss demux

* wire, comparator to the four samplers, about 60 um
cw_out out vss 9f
cw_outb outb vss 9f
* wire, clock spines, about 50 um each
cw_ck_d ck_d vss 7.5f
cw_ck_db ck_db vss 7.5f
cw_ck_e ck_e vss 7.5f
cw_ck_eb ck_eb vss 7.5f
* wire, samplers to demux, about 30 um
cw_d0 d0 vss 4.5f
cw_d1 d1 vss 4.5f
cw_e0 e0 vss 4.5f
cw_e1 e1 vss 4.5f
.ends rx_slice
