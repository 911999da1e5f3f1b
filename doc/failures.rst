Design failures
===============

Each failure met while building the slice is kept here with its cause and its
fix, or with the reason it is still open. Figures name the run that showed them.
All are from schematic simulation (transistors with junction areas and estimated
wire loads); nothing here is from an extracted layout.

Bridge current reversal slower than budgeted
--------------------------------------------

The bridge bench (``benches/tx_hbridge.sp``, whole transmit chain into the
misaligned coil model) measured a current reversal of 91 ps (20 to 80%) at tt and
94 ps at ss, against a budget of 60 and 65 ps. The coil's own L/R time constant is
about 28 ps, which alone gives about 39 ps. The rest comes from the bridge devices
turning on over the last part of their gate swing and from the dead time that keeps
the bridge free of shoot-through. With the non-overlap at -15 ps the reversal was
69 ps, but shoot-through added 0.3 mA. The non-overlap was kept at +5.7 ps.

Open. A slower reversal lowers the pulse peak at the comparator. Faster turn-on
(a stronger last predriver stage or boosted gate drive) has not been tried.

Bridge current under 12 mA at ss
--------------------------------

The same bench gave 14.76 mA at tt and 11.63 mA at ss (1.71 V, 125 °C, resistors
high), against at least 12 mA. Every part of the loop grows at ss: the kit poly
resistor by about 17%, the PMOS by 18%, the NMOS by 47% and the met5 coil from
12.4 to 18.8 ohm. Even ideal switches would leave about 1.2 times the tt
resistance and about 11.8 mA.

Open. Holding the ss current needs more than 15 mA at tt (which the energy row
does not allow), or a current set by a reference that tracks the corner.

Comparator misses every 100 mV pulse at ss
------------------------------------------

The comparator bench (``benches/comparator.py``) passed at tt, at ff and with five
mismatch seeds at tt, but at ss it missed all 32 pulses of 98 mV. The hysteresis is
set by the ratio of the cross-coupled PMOS latch to the input inverters' NMOS, and
this ratio moves with the corner. A sweep of the latch width showed that ss needs
2.0 um or less while ff needs 2.25 um or more to ignore 22 mV pulses, so no single
width serves both.

Open. The width was kept at 2.25 um, which passes tt and ff. A hysteresis that
follows the replica bias, or a faster input stage, is the next attempt.

Comparator slower than budgeted
-------------------------------

The comparator block bench (``benches/rx_comparator.sp``) measured 216 ps from the
input's half height to the output's half swing for a 200 mV pulse at tt, 279 ps at
ss and 152 ps at ff, against 150 ps. The latch nodes slew slowly. Larger input
inverters or smaller buffers gained at most about 20 ps.

Open. The delay is absolute and enters the code choice, so it costs no margin by
itself, but it spreads with overdrive and so closes the eye.

Alignment dropped received bits
-------------------------------

The first lane run on behavioural stand-ins compared only 42 of about 160 received
bits with no error. The alignment skipped received bits to find the latency, and a
latency of 118 bits left only 42 to compare. Alignment now searches the phase of the
repeating PRBS7 pattern instead (``measure.align_periodic``), so every received bit
is compared.

Inductor current not written
----------------------------

The coil current that marks each transmitted transition came out of ``wrdata`` as a
constant. ngspice keeps a device quantity such as ``@l.xcoil.ltx[i]`` only at the
operating point unless it is named in a ``save`` line before the run. The lane deck
now saves every vector that it writes.

Sampler clock to q taken inside its aperture
--------------------------------------------

The sampler bench sweeps one data edge a cycle across the clock and took its
clock-to-q reference from the widest-setup quarter of the sweep. A planted
synthetic case showed that a sweep starting inside the aperture inflates that
reference and yields a negative setup with no error. The real sampler showed the
same fault in a milder form: its clock to q keeps falling as the data edge moves
earlier, even 180 ps ahead of the clock, because the data complement and the
internal nodes are still settling. The falling output took 110 ps at 89 ps of setup
against 93 ps at wide hold, so the first figures (setup 27.9 ps, aperture 88 ps at
tt) were optimistic.

The reference is now taken at wide hold, where the data has been still for most of
a period before the clock, and the sweep covers 500 ps. With the usual 10% push-out
of clock to q, the sampler bench gives these figures:

.. list-table::
   :header-rows: 1

   * - corner
     - setup (ps)
     - hold (ps)
     - aperture (ps)
     - clock to q (ps)
     - decision instant, rising and falling data (ps)
   * - tt
     - 103
     - 67
     - 170
     - 103
     - 3, 32
   * - ss
     - 174
     - 91
     - 265
     - 139
     - -6, 44
   * - ff
     - 58
     - 49
     - 106
     - 79
     - 5, 25

Open. The aperture is far over the 40 ps budget. The decision itself happens within
about 45 ps of the clock, so the lane places its codes on the mean decision instant.
Taking the complement from the comparator's ``outb`` instead of an inner inverter is
the next attempt.

Comparator fails under mismatch at tt
-------------------------------------

With 30 fixed-seed mismatch samples at tt
(``signoff sim signoff/lane.toml comparator --samples 30``, commit 57547e5), 7
samples missed 100 mV pulses (the worst all 32) and 6 toggled on 20 mV pulses (the
worst 16 times). The hysteresis is about 25 mV on a slow ramp and 50 to 70 mV for a
230 ps pulse, so an offset of a few sigma moves one of the two thresholds past its
pulse. Five seeds run during design had all passed.

Open. The hysteresis must be centred between 20 and 100 mV with room for about
20 mV of offset at 3 sigma, at every corner. This is the same redesign as the
slow-corner failure above.

Eye closes at ss
----------------

The lane at ss (``signoff run signoff/lane.toml``, commit 974e575) carried 160
bits with no error but gave an eye width of 0.45 UI at the comparator output
against 0.55, a sampling margin of 0.063 UI and a pulse peak of 199 mV against
200. The comparator's delay depends strongly on overdrive at ss (279 ps at 200 mV,
455 ps at 100 mV), and the pulse amplitude varies with the run length through the
bridge's supply, so the output edges spread. The pulse peak follows from the
bridge current and reversal above.

Open, with the bridge and comparator items above.

Typical corner named differently by signoff
-------------------------------------------

The first whole sign-off run failed every bench at tt with ``KeyError: 'typ'``.
signoff sets ``SIGNOFF_RES=typ`` and ``SIGNOFF_CAP=typ`` at the typical corner,
while the coil model knows the nominal resistor corner as ``nom``. The corner
set-up now maps every value other than high and low to nominal, with a test.
