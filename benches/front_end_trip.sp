thocs front end trip: rx_comparator behind rx_bias, its input difference swept at dc
vdd vdd 0 {vdd}
xbias ct in_a in_b vdd 0 rx_bias
xcmp in_a in_b out outb vdd 0 rx_comparator
* two sampler inputs and wire, estimated
cla out 0 30f
clb outb 0 30f

* differential drive around the centre tap, 50 ohm each side, its sign set by direction
vd d 0 -80m
ea sa ct d 0 {0.5*direction}
eb sb ct d 0 {-0.5*direction}
rsa sa in_a 50
rsb sb in_b 50

* in hspice compatibility, which reads the kit's models, ngspice solves every point of a dc sweep as a new
* operating point, and inside the loop that can land on the latch's unstable balance. the nodeset starts every
* point from the latch state of the sweep's first point, which an operating point there measures first.
.nodeset v(xcmp.nl)={start_nl} v(xcmp.nr)={start_nr}
.csparam sweep={sweep}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let start_nl = v(xcmp.nl)
let start_nr = v(xcmp.nr)
echo "start_nl = $&start_nl"
echo "start_nr = $&start_nr"
if sweep > 0
  dc vd -80m 80m 0.05m
  wrdata front_end_trip.txt v(in_a) v(in_b) v(out)
  echo "sweep_done = 1"
end
.endc
.end
