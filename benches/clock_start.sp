thocs clock start: both interpolators of rx_slice from a supply ramped up from 0

* rx die supply, ramped, package and die decoupling
vrx vrx_pkg 0 pwl(0 0 {ramp} {vdd})
rrx vrx_pkg vrx_l 0.2
lrx vrx_l vdd_rx 100p
crx vdd_rx 0 200p

* quadrature clocks at 1 ghz, ck_q a quarter period behind ck_i, squared by kit clock buffers on the same supply
bsrc_i src_i 0 v={vdd/2*(1+tanh(7.285*sin(2*pi*1e9*time)))}
bsrc_ib src_ib 0 v={vdd/2*(1-tanh(7.285*sin(2*pi*1e9*time)))}
bsrc_q src_q 0 v={vdd/2*(1+tanh(7.285*sin(2*pi*1e9*(time-250e-12))))}
bsrc_qb src_qb 0 v={vdd/2*(1-tanh(7.285*sin(2*pi*1e9*(time-250e-12))))}
xbuf_i src_i 0 0 vdd_rx vdd_rx ck_i sky130_fd_sc_hd__clkbuf_4
xbuf_ib src_ib 0 0 vdd_rx vdd_rx ck_ib sky130_fd_sc_hd__clkbuf_4
xbuf_q src_q 0 0 vdd_rx vdd_rx ck_q sky130_fd_sc_hd__clkbuf_4
xbuf_qb src_qb 0 0 vdd_rx vdd_rx ck_qb sky130_fd_sc_hd__clkbuf_4
* wire, about 40 um each to both interpolators
cw_ck_i ck_i 0 6f
cw_ck_ib ck_ib 0 6f
cw_ck_q ck_q 0 6f
cw_ck_qb ck_qb 0 6f

* codes and idle from kit tie cells: data code 21 (gray 011111), edge code 37 (gray 110111), idle low
xtie 0 0 vdd_rx vdd_rx hi lo sky130_fd_sc_hd__conb_1

* interpolators as rx_slice places them
xpid ck_i ck_ib ck_q ck_qb lo hi hi hi hi hi lo ck_d ck_db vdd_rx 0 pi
xpie ck_i ck_ib ck_q ck_qb hi hi lo hi hi hi lo ck_e ck_eb vdd_rx 0 pi

* samplers, holding a one
xsd0 hi lo ck_d d0 d0b vdd_rx 0 sampler
xsd1 hi lo ck_db d1 d1b vdd_rx 0 sampler
xse0 hi lo ck_e e0 e0b vdd_rx 0 sampler
xse1 hi lo ck_eb e1 e1b vdd_rx 0 sampler

* the demux's clock-phase inverters and the 70 ff they drive
xdmxpp dmx_clk ck_db vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xdmxpn dmx_clk ck_db 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2
xdmxnp dmx_clkb ck_d vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2
xdmxnn dmx_clkb ck_d 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=2 mult=2
cdmx_clk dmx_clk 0 70f
cdmx_clkb dmx_clkb 0 70f

* the transient's length comes from benches/clock_start.py

* wire, clock spines, about 50 um each
cw_ck_d ck_d 0 7.5f
cw_ck_db ck_db 0 7.5f
cw_ck_e ck_e 0 7.5f
cw_ck_eb ck_eb 0 7.5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck_i) v(ck_d) v(ck_db) v(ck_e) v(ck_eb) v(xpid.g) v(xpie.g)
run
rusage totiter accept rejected time
wrdata clock_start.txt v(ck_i) v(ck_d) v(ck_db) v(ck_e) v(ck_eb) v(xpid.g) v(xpie.g)
echo "clock_start_done = 1"
.endc
.end
