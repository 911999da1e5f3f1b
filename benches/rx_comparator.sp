rx_comparator block bench
vdd vdd 0 {vdd}
xbias ct in_a in_b vdd 0 rx_bias
xcmp in_a in_b out outb vdd 0 rx_comparator
* two sampler inputs and wire, estimated
cla out 0 30f
clb outb 0 30f

* floating differential drive, 50 ohm each side with 50 ps edges, so rx_bias alone sets the common mode
.param gain={(50+82)/82}
vd sa sb pwl(0 -0.15 2n -0.15 3n 0 4n 0 24n 0.1 64n -0.1 84n 0 86n 0
+ 88n 0 88.05n {0.1*gain} 88.3n {0.1*gain} 88.35n 0
+ 90n 0 90.05n {-0.1*gain} 90.3n {-0.1*gain} 90.35n 0
+ 92n 0 92.05n {0.2*gain} 92.3n {0.2*gain} 92.35n 0
+ 94n 0 94.05n {-0.2*gain} 94.3n {-0.2*gain} 94.35n 0
+ 96n 0 96.05n {0.3*gain} 96.3n {0.3*gain} 96.35n 0
+ 98n 0 98.05n {-0.3*gain} 98.3n {-0.3*gain} 98.35n 0)
rsa sa in_a 50
rsb sb in_b 50

* trip point copy on its own supply, inputs tied, swept at dc
vt vt 0 0.9
rt vt tin 50
vddt vddt 0 {vdd}
xtrip tin tin tripout tripoutb vddt 0 rx_comparator
clc tripout 0 30f
cld tripoutb 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vt 0.6 1.2 0.5m
meas dc trip_v find v(tin) when v(xtrip.nl)=v(tin)
let skew = v(xtrip.nl) - v(xtrip.nr)
meas dc trip_skew find skew when v(xtrip.nl)=v(tin)
echo "trip_v = $&trip_v"
echo "trip_skew_v = $&trip_skew"
tran 2p 100n
meas tran ct_v avg v(ct) from=1n to=2n
meas tran supply_a avg i(vdd) from=1n to=2n
echo "ct_v = $&ct_v"
echo "supply_a = $&supply_a"
wrdata rx_comparator.dat v(in_a) v(in_b) v(out) v(outb) v(ct)
.endc
.end
