thocs front end trip: rx_comparator behind rx_bias, its input difference ramped slowly
vdd vdd 0 {vdd}
xbias ct in_a in_b vdd 0 rx_bias
xcmp in_a in_b out outb vdd 0 rx_comparator
* two sampler inputs and wire, estimated
cla out 0 30f
clb outb 0 30f

* floating differential drive, 50 ohm each side, its sign set by direction, so rx_bias alone sets the common
* mode. rx_bias's damping resistors halve it at the pins, so the pins move 2 mV a microsecond, from -40 to
* 40 mV: the comparator's nodes settle within nanoseconds, so each point is the static state of the branch the
* comparator is on
.param ramp_start=1u ramp_stop=41u
vd sa sb pwl(0 {-0.08*direction} {ramp_start} {-0.08*direction} {ramp_stop} {0.08*direction})
rsa sa in_a 50
rsb sb in_b 50

* the ramp starts on the latch state of its first point, which an operating point there measures first. a dc
* sweep instead solves every point as a new operating point in hspice compatibility, which reads the kit's
* models, and near a trip point that can land on the other branch
.nodeset v(xcmp.nl)={start_nl} v(xcmp.nr)={start_nr}
.csparam sweep={sweep}
.csparam ramp_start={ramp_start}
.csparam ramp_stop={ramp_stop}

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
  tran 10n $&ramp_stop $&ramp_start 10n
  wrdata front_end_trip.txt v(in_a) v(in_b) v(out)
  echo "sweep_done = 1"
end
.endc
.end
