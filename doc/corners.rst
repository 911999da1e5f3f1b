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
   * - ff_hot_low
     - ff
     - 1.71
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

tt_cold was added for the front end. The front-end configuration
(``signoff/front_end.toml``) runs the comparator's static trip points and PRBS7
through one front end at tt_cold and ss_cold, where the comparator's static
hysteresis was found to collapse. Of the block benches below only the
comparator's was run at tt_cold.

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
bench (``python3 benches/front_end.py trip --corner <corner>``). Both were run on
the extracted comparator and rx_bias of commit 5d5a505, with the transmit cells'
schematics, outside CI. The current is that of rx_bias and rx_comparator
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
     - 55
     - 60
     - 0, 0
     - 1.47
     - 220
     - 7.6
   * - ss
     - 90
     - 90
     - 0, 0
     - 1.12
     - 349
     - 5.9
   * - ff
     - 40
     - 45
     - 0, 0
     - 2.14
     - 133
     - no figure
   * - tt_cold
     - 60
     - 60
     - 0, 0
     - 1.03
     - 247
     - 8.5
   * - ss_cold
     - 90
     - 85
     - 0, 0
     - 0.71
     - 407
     - 10.2
   * - ff_hot_low
     - 45
     - 50
     - 0, 0
     - 1.76
     - 143
     - 1.3
   * - ff_rc_high
     - 40
     - 45
     - 0, 0
     - 2.14
     - 129
     - no figure
   * - ss_rc_low
     - 90
     - 90
     - 0, 0
     - 1.12
     - 352
     - 5.9
   * - sf
     - 55
     - 55
     - 0, 0
     - 1.22
     - 217
     - 5.5
   * - fs
     - 60
     - 65
     - 0, 0
     - 1.71
     - 225
     - 8.7

No corner misses a 98 mV pulse or toggles on a 22 mV pulse. The pulse threshold
spans 42.5 to 90 mV against the 45 to 75 mV budget, high at ss and ss_rc_low and
low at ff and ff_rc_high. The static hysteresis is wider at tt_cold and ss_cold
than at tt, and narrowest at ff_hot_low. At ff and ff_rc_high the trip bench's
sweeps do not settle on one branch, so it gives no figure there.

At ss_cold the drawn comparator ignores every 22 mV pulse that follows a 98 mV
pulse. A train of 16 alternating 20 mV pulses with no larger pulse among them
(``--quiet-train``) moves it only on the first pulse, which sets the state of a
run that starts balanced, and on none of the other 15, as at tt, ss, ff and
tt_cold. The comparator before the latch change, extracted, toggled on 11 of
those 15 at ss_cold.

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

The interpolator bench steps the data interpolator through all 64 codes, 5 ns a
code, into the data load, then sets and clears idle at each of the 8 phases of
its counter (``CORNER=<corner> python3 -m benches.blocks.pi <corner> <dir> --load
data``). The locked corners come from the lane runs of the results table.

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
     - 5.1
     - 51.8
     - 0
     - 41.3, 37.9
     - 0
     - 1.10
   * - ss
     - 7.6
     - 56.0
     - 1
     - 48.3, 46.8
     - 0
     - 1.00
   * - ff
     - 6.6
     - 50.4
     - 0
     - 36.5, 31.4
     - 0
     - 1.23
   * - ff_hot_low
     - 6.0
     - 52.4
     - 0
     - 44.0, 40.6
     - 0
     - 1.15
   * - ff_rc_high
     - 4.7
     - 50.8
     - 0
     - 36.6, 31.4
     - 0
     - 1.13
   * - ss_rc_low
     - 6.9
     - 54.0
     - 0
     - 48.2, 46.8
     - 0
     - 1.09
   * - sf
     - 5.2
     - 50.8
     - 0
     - 43.5, 37.8
     - 0
     - 1.10
   * - fs
     - 5.3
     - 53.1
     - 0
     - 40.1, 38.3
     - 0
     - 1.09

The lost pulse at ss is the code-capture fault of the failures document. At
ss_cold the sweep failed: the output clock runs only from 18.4 to 27.5 ns and then
stops high, so no code could be measured. That corner stands on the pending list.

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

The interpolator stops at ss_cold, which no locked corner shows. The mux misses
its clock-to-q budget at ss_cold (128.9 ps against 120), the bridge current there
is 12.8 mA against 13, the comparator's pulse threshold is 87.5 to 90 mV at
ss_cold, ss and ss_rc_low against a budget ceiling of 75 (it still catches every
98 mV pulse), its static hysteresis is 1.3 mV at ff_hot_low, and the sampler's
two decision instants differ by more than 10 ps at sf and ss_cold. Every other block
held its rows at every crossed corner run.
