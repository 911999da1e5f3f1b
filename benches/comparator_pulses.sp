comparator bench, pulses through the receive coil
vdd vdd 0 {vdd}

* transmit drive, 50 ohm each side, btx written by the bench script
rtxa src tx_a 50
rtxb tx_b 0 50
xcoil tx_a tx_b in_a ct in_b 0 0 0 coil_link_misaligned

xbias ct in_a in_b vdd 0 rx_bias
xcmp in_a in_b out outb vdd 0 rx_comparator
* two sampler inputs and wire, estimated
cla out 0 30f
clb outb 0 30f

.csparam stop_time={tstop}
.csparam max_step={tmax}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran $&max_step $&stop_time 0 $&max_step
meas tran supply_a avg i(vdd) from=1n to=1.3n
echo "supply_a = $&supply_a"
wrdata comparator_train.dat v(in_a) v(in_b) v(out) v(outb) v(ct)
.endc
.end
