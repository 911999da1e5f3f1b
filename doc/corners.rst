Corners
=======

The locked corners are tt (1.80 V, 25 °C), ss (1.71 V, 125 °C, resistors and
capacitors high) and ff (1.89 V, −40 °C, resistors and capacitors low). Each
block's shortest bench was also run once, outside CI, at the crossings that the
specification's ranges allow:

.. list-table::
   :header-rows: 1

   * - name
     - devices
     - supply (V)
     - temperature (°C)
     - resistors and capacitors
   * - tt_cold
     - tt
     - 1.71
     - −40
     - nominal
   * - ss_cold
     - ss
     - 1.71
     - −40
     - high
   * - tt_hot_low
     - tt
     - 1.71
     - 125
     - nominal
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
   * - ff_hot
     - ff
     - 1.89
     - 125
     - low
   * - ff_rc_high
     - ff
     - 1.89
     - −40
     - high
   * - ss_rc_low
     - ss
     - 1.71
     - 125
     - low
   * - sf
     - sf
     - 1.80
     - 25
     - nominal
   * - fs
     - fs
     - 1.80
     - 25
     - nominal

tt_cold, tt_hot_low and ff_hot were added for the front end. The front-end
configuration (``signoff/front_end.toml``) runs the comparator's static trip
points and PRBS7 through one front end, with signoff's 30 mismatch samples, at
tt_cold and ss_cold, where the comparator's static hysteresis was found to
collapse, and at tt_hot_low, ff_hot_low and ff_hot, where it was found to narrow.
It also runs both on the nominal die at the other crossings of 1.71 and 1.89 V
with −40 and 125 °C and tt, ss and ff transistors: ff_rc_high and ss_rc_low
above, and tt_cold_high (tt, 1.89 V, −40 °C), ss_cold_high (ss, 1.89 V, −40 °C,
high), ff_cold_low (ff, 1.71 V, −40 °C, high), tt_hot_high (tt, 1.89 V, 125 °C)
and ss_hot_high (ss, 1.89 V, 125 °C, low), which no block bench here was run
at. On the samples at tt_cold it holds each die's static margin, the distance
from zero input to the nearer trip point, there and at tt. The clock configuration
(``signoff/clocks.toml``) powers both interpolators up at ss_cold on signoff's 30
mismatch samples and sweeps both through their codes there on the nominal die.
Of the block benches below only the comparator's was run at tt_cold.

These corners are defined in ``thocs/spice.py`` (``CROSSED``) and are run by
setting ``CORNER`` before a block bench, for example
``CORNER=ss_cold python3 -m benches.blocks.tx ss_cold $PWD/build/run/tx_ss_cold``.
The comparator's figures below come from its extracted netlist. The other
blocks' figures are from schematic simulation, made before the comparator was
drawn, from the runs named with each table. The skewed corners sf and fs can
also be run through the whole lane with the extracted comparator (Skewed
corners). None of these runs was made by CI.

Transmit chain
--------------

The bridge bench carries the mux, the predriver and the bridge into the
misaligned coil model, with rx_bias on the receive side
(``python3 -m benches.blocks.tx <corner> <dir>`` at tt, ss and ff, and its bridge
figures alone at the crossed corners).

.. list-table::
   :header-rows: 1

   * - corner
     - current (mA)
     - reversal (ps)
     - peaks a pulse
     - pulse at the pins (mV)
     - transmit delay (ps)
     - supply (mA)
   * - tt
     - 17.00
     - 49.9
     - 1
     - 524
     - 313
     - 17.43
   * - ss
     - 13.53
     - 49.1
     - 1
     - 476
     - 383
     - 14.23
   * - ff
     - 21.43
     - 55.6
     - 1
     - 574
     - 251
     - 21.48
   * - ss_cold
     - 12.79
     - 46.9
     - 1
     - 422
     - 387
     - 13.41
   * - ff_hot_low
     - 16.86
     - 50.8
     - 1
     - 496
     - 305
     - 17.31
   * - ff_rc_high
     - 19.54
     - 54.0
     - 1
     - 648
     - 250
     - 19.94
   * - ss_rc_low
     - 14.80
     - 48.4
     - 1
     - 439
     - 383
     - 15.32
   * - sf
     - 15.61
     - 47.9
     - 1
     - 498
     - 321
     - 16.16
   * - fs
     - 18.09
     - 51.4
     - 1
     - 547
     - 308
     - 18.43

Every corner holds the pulse row with room. The current at ss_cold is 12.8 mA,
under the 13 mA budget, and stands on the pending list as a budget item.

The mux bench and the demux bench (1.2 GHz) were run at every crossed corner
with the shared flip-flop placed. The demux made no word error at any of them.
The mux's clock to q is the figure that moves:

.. list-table::
   :header-rows: 1

   * - corner
     - mux clock to q (ps)
     - demux, ck_word to data (ps)
   * - ss_cold
     - 128.9
     - 192.2
   * - ff_hot_low
     - 87.8
     - 112.4
   * - ff_rc_high
     - 75.1
     - 101.3
   * - ss_rc_low
     - 119.5
     - 176.9
   * - sf
     - 98.2
     - 137.3
   * - fs
     - 94.0
     - 130.2

The mux misses its 120 ps budget at ss_cold, which stands on the pending list.

Comparator
----------

The comparator bench sends 32 pulses of 98 mV and 32 of 22 mV through the
receive coil model and searches the pulse amplitude in 5 mV steps
(``CORNER=<corner> python3 benches/comparator.py``). The static hysteresis is
half the distance between the trip points of the front-end configuration's trip
bench, which ramps the input difference at 2 mV/µs across ±40 mV each way
(``python3 benches/front_end.py trip --corner <corner>``). The comparator bench
ran on the extracted comparator and rx_bias of commit 2930ee8, whose cells are
those of commit 676290c, with the transmit cells' schematics, outside CI; the
trip bench ran on the same extracted cells on commit 54f15df, outside CI. The current is that of rx_bias and rx_comparator
together, and the delay runs from the centre of a 98 mV pulse to the toggle.

.. list-table::
   :header-rows: 1

   * - corner
     - largest ignored (mV)
     - smallest caught (mV)
     - missed, false toggles
     - current (mA)
     - delay (ps)
     - static hysteresis (mV)
   * - tt
     - 60
     - 50
     - 0, 0
     - 1.48
     - 199
     - 5.9
   * - ss
     - 100
     - 75
     - 0, 0
     - 1.13
     - 309
     - 4.3
   * - ff
     - 40
     - 40
     - 0, 0
     - 2.15
     - 121
     - 6.9
   * - tt_cold
     - 60
     - 60
     - 0, 0
     - 1.02
     - 228
     - 7.0
   * - ss_cold
     - 85
     - 85
     - 0, 0
     - 0.70
     - 371
     - 8.8
   * - tt_hot_low
     - 80
     - 50
     - 0, 0
     - 1.43
     - 199
     - 2.2
   * - ff_hot_low
     - 65
     - 25
     - 15, 16
     - 1.79
     - 177
     - 0.1
   * - ff_hot
     - 55
     - 25
     - 15, 16
     - 2.43
     - 159
     - 1.0
   * - ff_rc_high
     - 40
     - 40
     - 0, 0
     - 2.15
     - 118
     - 6.9
   * - ss_rc_low
     - 100
     - 75
     - 0, 0
     - 1.13
     - 313
     - 4.3
   * - sf
     - 55
     - 50
     - 0, 0
     - 1.22
     - 193
     - 4.1
   * - fs
     - 65
     - 55
     - 0, 0
     - 1.71
     - 204
     - 6.8

No corner but ff_hot_low and ff_hot misses a 98 mV pulse or toggles on a 22 mV
pulse. At ff and 125 °C the comparator misses 15 of 32 pulses of 98 mV and
toggles on 16 of 32 pulses of 22 mV, since its static hysteresis has narrowed to
0.1 mV at 1.71 V and 1.0 mV at 1.89 V, which stands on the pending list. The
pulse threshold spans 40 to 87.5 mV against the 45 to 75 mV budget, high at ss,
ss_rc_low and ss_cold and low at ff, ff_rc_high and ff_hot. The static
hysteresis is wider at tt_cold and ss_cold than at tt and narrowest at ff and
125 °C.

A train of 16 alternating 20 mV pulses with no larger pulse among them
(``--quiet-train``) moves ``out`` on none of them at any corner of the table.
The option counts edges on ``out`` alone. At ff_hot both outputs sit high
before the first pulse, at zero input. ``out`` stays high throughout, while
``outb`` makes a full edge on every pulse of the train, falling after each
positive pulse and rising after each negative one, so the samplers, which read
``out`` against ``outb``, follow each 20 mV pulse. The cause is the narrowed
hysteresis of the paragraph above. At ff_hot_low the option counts no edge on
``out``. At tt neither output moves after the first pulse, which sets the state
from balance. These edges were read from the bench's ``out`` and ``outb``
waveforms at ff_hot, ff_hot_low and tt, extracted cells on commit 9029f54,
outside CI.


Sampler
-------

The sampler bench drives ``d`` and ``db`` from copies of the comparator's output
stage and sweeps the data against the clock in 1 ps steps near each decision
instant (``measure_sampler`` in ``benches/blocks/rxdigital.py``). Instants are
timed from the mid-supply crossing of ``d``.

.. list-table::
   :header-rows: 1

   * - corner
     - decision window (ps)
     - instants, rising and falling (ps)
     - clock to q (ps)
     - push-out aperture (ps)
   * - tt
     - 2.0
     - 28.4, 35.8
     - 103.7
     - 63.5
   * - ss
     - 1.1
     - 45.3, 47.9
     - 138.5
     - 91.3
   * - ff
     - 2.1
     - 15.8, 27.0
     - 79.2
     - 44.3
   * - ss_cold
     - 2.0
     - 28.3, 41.9
     - 126.5
     - 82.1
   * - ff_hot_low
     - 2.1
     - 30.3, 36.9
     - 103.9
     - 63.7
   * - sf
     - 2.0
     - 19.4, 31.4
     - 100.1
     - 51.9
   * - fs
     - 2.1
     - 36.8, 40.0
     - 107.8
     - 67.6

The sampler bench holds no kit resistor or capacitor, so ff_rc_high and ss_rc_low
give the ff and ss figures. The instants differ by more than 10 ps at ff, sf and
ss_cold, which stands on the pending list with its cause in the comparator's
output stage.

Interpolator
------------

The interpolator bench steps the data interpolator through all 64 codes, 4 ns a
code, into the data load, then sets and clears idle at each of the 8 phases of
its counter (``CORNER=<corner> python3 -m benches.blocks.pi <corner> <dir> --load
data``). Every row comes from that bench run alone on the schematic of the work
tree that became commit 2930ee8, outside CI.

.. list-table::
   :header-rows: 1

   * - corner
     - INL (deg)
     - worst duty (%)
     - lost pulses
     - edges at the samplers, rise and fall (ps)
     - idle, cycles missed modulo 8
     - supply (mA)
   * - tt
     - 4.3
     - 50.9
     - 0
     - 38.0, 34.9
     - 0
     - 1.32
   * - ss
     - 5.4
     - 51.8
     - 0
     - 45.9, 44.7
     - 0
     - 1.19
   * - ff
     - 6.5
     - 50.3
     - 0
     - 32.2, 28.2
     - 0
     - 1.49
   * - ss_cold
     - 5.1
     - 48.6
     - 0
     - 42.7, 36.6
     - 0
     - 1.13
   * - ff_hot_low
     - 4.6
     - 51.3
     - 0
     - 40.9, 38.4
     - 0
     - 1.37
   * - ff_rc_high
     - 3.8
     - 50.6
     - 0
     - 32.2, 28.2
     - 0
     - 1.34
   * - ss_rc_low
     - 4.5
     - 50.8
     - 0
     - 45.9, 44.7
     - 0
     - 1.31
   * - sf
     - 4.3
     - 50.9
     - 0
     - 40.4, 34.8
     - 0
     - 1.32
   * - fs
     - 4.7
     - 51.3
     - 0
     - 36.2, 35.4
     - 0
     - 1.31

No corner loses a pulse, and at every corner the sweep runs all 64 codes in one
period without a reversal. These sweeps have no mismatch. With signoff's 30
mismatch samples at ss_cold, both interpolators power up from a supply ramp and
every output runs at the input clock's period, with both clock gates open
(``signoff run signoff/clocks.toml`` on commit 2930ee8, outside CI). The same
configuration sweeps both interpolators at ss_cold with their own loads. On the
three-period dwell they ran all 64 codes with no reversal, no lost pulse and no
pin conflict, with INL 5.49° (data) and 5.41° (edge)
(``benches/lane.py sweeps --corner ss_cold``, schematic, outside CI).

Skewed corners
--------------

At sf and fs one device type is fast and the other slow. In the kit's sf
parameters the nmos is fast and the lvt pmos slow (nominal threshold shifts of
27 mV and 149 mV), and fs moves both the other way. The ratio of the
comparator's latch pmos to its input inverter nmos, which sets its hysteresis,
is therefore furthest from its typical value at these two corners, and the
replica places the centre tap at 843 mV at sf and 968 mV at fs.

``make skew`` runs the comparator bench and then the lane bench
(``benches/lane.py lane``) at sf and at fs. The two corners run side by side,
each lane with one block bench worker, and the table is written to
``build/skew.md``. The comparator is drawn again if its layout script has
changed, ``signoff extract signoff/comparator.toml rx_comparator`` writes
``build/extracted/rx_comparator.spice``, and that netlist is joined with the
schematics of the other eight cells from ``cells/`` into
``build/run/skew/cells.spice``. Both benches receive the joined file through
``SIGNOFF_NETLIST``, as under signoff in CI. ``SIGNOFF_HEADER`` is left unset,
so ``thocs/spice.py`` writes the header of the crossed corner. After each bench
its main deck (``lane/lane.sp`` or ``comparator_pulses.sp``) is read, and the
run fails unless rx_comparator is defined exactly once among the deck's includes,
under the title that the extraction gives it (``* rx_comparator, extracted by
Magic``). ``make skew`` exits with an error when either bench fails, prints too
few figures or did not simulate the extracted comparator, after the table has
been written.

A run of ``make skew`` on a working tree that still had the bridge's speed-up
capacitors and the 3.3 µm damping resistors missed the ring at both corners
(59.1 mV at sf and 28.2 mV at fs). No lane or comparator figures of the present
design at sf and fs are given here. They wait for a run of ``make skew`` on a
commit of the main branch.

Failures at the crossed corners
-------------------------------

The mux misses
its clock-to-q budget at ss_cold (128.9 ps against 120), the bridge current there
is 12.8 mA against 13, the comparator's pulse threshold is 87.5 to 90 mV at
ss_cold, ss and ss_rc_low against a budget ceiling of 75 (it still catches every
98 mV pulse), its static hysteresis is 0.1 mV at ff_hot_low and 1.0 mV at
ff_hot, where it misses 98 mV pulses and toggles on 22 mV pulses, and the sampler's
two decision instants differ by more than 10 ps at sf and ss_cold. Every other block
held its rows at every crossed corner run.
