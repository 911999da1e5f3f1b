Design failures
===============

Each failure met while building the slice is kept here with its cause and its
fix, or with the reason it is still open. Figures name the run that showed them.
Figures are from schematic simulation (transistors with junction areas and
estimated wire loads) unless a note names the extracted comparator.

Bridge current reversal slower than budgeted
--------------------------------------------

The bridge bench (``benches/tx_hbridge.sp``, whole transmit chain into the
misaligned coil model) measured a current reversal of 91 ps (20 to 80%) at tt and
94 ps at ss, against a budget of 60 and 65 ps, and every received pulse had two
peaks. The predriver's dead time and the skew between the two legs left both legs
low for tens of picoseconds. The coil current then only recharged the large drain
junctions, stalled near 5 mA and put a notch in the middle of each pulse.

Fixed. A cross-coupled inverter pair at the predriver's taper stage makes both
legs switch together, and the gate drivers turn off fast and on slower, so the
gates of a leg overlap by about 14 ps at their thresholds (1.9 mA of through
current at tt). A 0.97 pF MIM capacitor across each current-setting resistor holds
its drop through a reversal, so the coil sees about 2.5 V. The bridge bench now
gives 49.9 ps at tt and 49.1 ps at ss with one peak in every pulse, at every
corner and crossed corner run (``python3 -m benches.blocks.tx``, schematic).

Bridge current under 12 mA at ss
--------------------------------

The same bench gave 14.76 mA at tt and 11.63 mA at ss (1.71 V, 125 °C, resistors
high). Every part of the loop grows at ss: the kit poly resistor by about 17%, the
PMOS by 18%, the NMOS by 47% and the met5 coil from 12.4 to 18.8 ohm, so the ss
current tracks the tt current by about 0.78.

An earlier version of this note said that the energy row allows no more than
15 mA at tt. That was wrong. The limit of 25 pJ/b at 2 Gb/s is 27.8 mA from
1.8 V for the whole slice, so the bridge may take about 20 mA once the receive
side is counted.

Fixed. Ten strips of kit poly a leg (19 ohm) give 17.0 mA at tt and 13.5 mA at
ss, and the smallest ss pulse at the comparator pins is 476 mV in the bridge
bench. The transmit side costs 15.7 pJ/b at tt against its 15.6 budget, because a
fast reversal returns less charge than the stalled one did. At ss and −40 °C the
current is 12.8 mA, under the 13 mA budget, with a pulse of 422 mV.

Comparator misses every 100 mV pulse at ss
------------------------------------------

The comparator bench (``benches/comparator.py``) passed at tt, at ff and with five
mismatch seeds at tt, but at ss it missed all 32 pulses of 98 mV. The hysteresis was
set by the ratio of the cross-coupled PMOS latch to the input inverters' NMOS, and
the latch held only because its gain beat the inverters' output conductance, which
moves strongly with the corner. A sweep of the latch width showed that ss needs
2.0 um or less while ff needs 2.25 um or more to ignore 22 mV pulses. A copy at
twice the size gave pulse thresholds of 25 mV at ff, 57 mV at tt and 84 mV at ss,
and latches of one device type only lost their hysteresis at ff.

Fixed in the second design. Diode-connected inverters on each output node, a
quarter of the input stage, set the node conductance, and a starved CMOS latch
(NMOS and PMOS pairs, the starving devices biased by a self-biased inverter)
shifts the threshold. The static threshold stays within 9.5 to 25 mV over all
nine corners, and every corner catches all 32 pulses of 100 mV and ignores all
of 22 mV (``CORNER=<c> python3 benches/comparator.py``, schematic). The pulse
threshold still follows speed, because the ratio of pulse to static threshold
is about 2.3 at ff, 2.7 at tt and 3.5 at ss, so it spans 35 to 87.5 mV against
the 45 to 75 mV budget. The third design below brings it to 35 to 72.5 mV (table
in the corners document).

Comparator PMOS cut off at ss and −40 °C
----------------------------------------

With standard pfet_01v8 devices of 0.15 um biased at mid-supply, the NMOS and
PMOS thresholds together approach 1.71 V at ss and −40 °C. The front end drew
0.11 mA, the centre tap sat at 0.76 V and no pulse up to 145 mV toggled the
comparator. Every mid-biased PMOS is now a pfet_01v8_lvt of 0.35 um, and ss at
−40 °C catches 45 mV pulses at 0.53 mA.

Starving devices too small
--------------------------

With the latch's starving devices at 4.0 and 8.0 um, the threshold fell to 45 mV
at tt and 25 mV at ff, the comparator toggled on all 32 of the 22 mV pulses at ff,
and at ff, 1.71 V and 125 °C it missed 16 and toggled 16. They were put back to 4.5
and 9 um.

Comparator slower than budgeted
-------------------------------

The comparator block bench (``benches/rx_comparator.sp``) measured 216 ps from the
input's half height to the output's half swing for a 200 mV pulse at tt, 279 ps at
ss and 152 ps at ff, against 150 ps at the time and 200 ps at ss in the present
budget. The latch nodes slew slowly. The second design gives 204 ps at tt, 272 ps
at ss and 155 ps at ff, and the third 207, 258 and 173 ps.

Open. The delay is absolute and the link model and the trained codes include it,
so it costs no margin by itself, but it spreads with overdrive and so closes the eye.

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

The sampler now takes its complement from the comparator's ``outb``, and a
minimum PMOS precharges each side of the input pair, which had kept a trace of
the last data. The push-out aperture fell to 63.5 ps at tt and 91.3 ps at ss, and
the two decision instants measured from the crossing of ``d`` and ``db`` agree
within 0.3 ps at every corner. The push-out aperture is a timing figure for the
demux only. The link model uses the decision window (2.0 ps at tt, 1.1 ps at ss,
from a 1 ps sweep that tries each offset with the output resting at either bit).

Open as a budget item. The push-out aperture is over the 40 ps budget, which the
demux's retiming does not need (it works at 1.2 GHz at every corner).

Decision instants apart by up to 13.6 ps
----------------------------------------

Measured from the mid-supply crossing of ``out``, as the lane times its
transitions, the rising and falling decision instants differ by 11.1 ps at ff,
12.0 ps at sf and 13.6 ps at ss and −40 °C, against 10 ps. The comparator's
output stage (n 3 um, p 6 um) makes ``out`` and ``outb`` cross about 0.1 V above
mid-supply. Narrowing its PMOS to 4.5 um in a copy of the sampler bench cut the
spread to 1.1 ps at ff but slowed the ss −40 °C edge to 76 ps.

Open. The model takes both instants as measured, so the spread costs margin but
no agreement.

Weak sampler tail widens the window and moves both instants
-----------------------------------------------------------

A sampler whose tail length is written as 1.5 um instead of 0.15 um draws 1.0 mA
against 4.8 mA at tt. Both decision instants move by 105 to 110 ps, clock to q
reaches 355 ps at ss and the decision window grows to 16.7 ps, because the
resolved level now depends on the previous decision. The first fine sweep tried
each offset once and missed that memory. Each offset is now tried with ``q``
resting at either bit, and this slip is kept as a planted fault
(``tests/faults/sampler_weak_tail.patch``).

Comparator pole fitted to the wrong stimulus
--------------------------------------------

The link model's comparator was first fitted to the trapezoid pulses of
``comparator_delay.txt``. One pole came out near 620 ps, kept charge from the
previous pulse and missed nearly every coil pulse after the first two. The model
now fits its pole and lag on a transistor run of the comparator driven through
the coil model by the measured bridge current (48 bits of PRBS7), and keeps the
trapezoid table as a check.

Coil model driven on its terminals
----------------------------------

Driving the coil model's terminals with the measured bridge current gave a 343 mV
pulse against 261 mV at the transistor pins, because an ideal terminal source
leaves the transmit coil's own resonance undamped. The model drives the winding
instead and agrees within 0.3 to 2% in amplitude and 2.4 ps at the threshold.

Odd data clock assumed half a period after the even one
-------------------------------------------------------

The model first placed ck_db's rising edge half a period after ck_d's. The data
interpolator's complement rises 515 to 528 ps after its true output at tt, so
odd samples would sit 15 to 28 ps off. The model now reads a table of both edges
at every code from the interpolator sweep.

First compared word taken before the receive side settled
---------------------------------------------------------

With the settling time before the first compared word cut from 12 to 10 ns, the
tt lane counted 4 errors, all in the first word. That word's bits were sampled
about 3 to 5 ns into the run, while the interpolators' ac-coupled inputs were
still settling (ck_d 25 ps off its final phase at 3 ns). The settling time is
12 ns again.

At ff, with the third comparator design, the lane counted 2 errors in the first
compared word again, read at 18.4 ns, while tt and ss were clean. The settling time
was raised to 16 ns and the lane to 168 bits, so that at least 128 are compared.
The saved tt, ss and ff waveforms, read again with the 16 ns settling, give no
error at any corner on 128 bits.

Comparator fails under mismatch at tt
-------------------------------------

First attempt, the first-cut comparator. With 30 fixed-seed mismatch samples at tt
(``signoff sim signoff/lane.toml comparator --samples 30``, commit 57547e5), 7
samples missed 100 mV pulses (the worst all 32) and 6 toggled on 20 mV pulses (the
worst 16 times), which puts the offset near 31 mV sigma on the pulse scale. Five
seeds run during design had all passed.

Second attempt, the design with diode loads and a starved CMOS latch described
above. With ``SIGNOFF_SEED=n python3 benches/comparator.py --corner tt`` for n from
1 to 30, 6 samples fail. Seeds 10, 20, 21, 25 and 28 miss 15 or 16 of the 100 mV
pulses and toggle on 16 of the 22 mV ones, and seed 15 misses all 32. Over the 26
samples whose amplitude search found both thresholds, the offset is 18.1 mV sigma
on the pulse scale (mean threshold 54.7 mV), against the 6.7 mV budget. The four
samples outside the search's 20 to 110 mV range make the true figure larger. The
main contributors were not identified.

Third attempt. A static offset breakdown (one device group's mismatch at a time,
20 to 40 copies on one slow ramp, seed 1, tt) showed the input NMOS as the main
source (6.8 mV sigma of 8.9 mV static), ahead of the diode NMOS (3.1), the lvt
input PMOS (2.7) and the latch (1.8 and 1.2). The input NMOS went from 4/0.15 to
8/0.3 um, the diode NMOS from 1/0.15 to 2/0.3 um with the replica to match, and the
first buffer stage was resized to the diode inverters' ratio so that it trips at
the nodes' common mode. The static offset fell to 3.9 mV sigma, but the longer
devices slowed the comparator and the ratio of pulse to static threshold rose from
about 2.0 to 3.3 at tt. With 30 seeds at tt, 3 samples fail (seeds 11, 15 and 20,
each missing about 16 of the 100 mV pulses and toggling on about 16 of 22 mV), and
the offset is 14.0 mV sigma on the pulse scale. Every corner and crossed corner
still catches every 98 mV pulse and ignores every 22 mV pulse, and the pulse
threshold now spans 35 to 72.5 mV. The input capacitance grew from 21.8 to 34.4 fF
a coil end. Larger latch NMOS (6/0.3) and larger starving devices were tried on
the way and raised the ss threshold to 85 to 110 mV.

Under signoff's own 30 mismatch samples at tt (the clean-clone CI run of commit
8f2f460), 1 sample fails (sample 30, 16 pulses missed and 16 false toggles), and
the other 29 give 9.5 mV sigma on the pulse scale.

On the drawn comparator, extracted, with the wider fingers described below
(clean-clone CI run of commit 5ab6bcf), 4 of signoff's 30 samples fail (7, 9, 14
and 17, each missing 15 or 16 pulses of 98 mV and toggling on 16 of 22 mV), and
the offset over all 30 is 13.1 mV sigma on the pulse scale.

Open after three attempts. The offset on the pulse scale is about the static
offset times the pulse to static ratio, so a faster front end is worth as much as
more area. The two rows stand on the pending list with the third attempt's figure.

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

Tiny time steps beside the demux bench's clock edges
----------------------------------------------------

The demux bench wrote its stimulus times to seven digits, which put a second
breakpoint about 35 fs from each clock edge, so half of all time points (6266 of
13347) were steps under 0.5 ps. Writing thirteen digits made it worse, with
"timestep too small" at a clock edge. The stimulus is now written on a whole
femtosecond grid with the period on a 4 fs grid. The bench's cost fell from 226
to 96 CPU seconds at tt, mostly because it now runs 48 cycles instead of 100 and
checks that every word position holds both a 0 and a 1.

Transmit mux slow at ss and −40 °C
----------------------------------

With the shared flip-flop placed, the mux bench gives a clock to q of 128.9 ps at
ss, 1.71 V and −40 °C against the 120 ps budget (119.4 ps at ss). The committed
mux before the change gave the same figure. The slow path is the clocked mux stage
and its output inverter, not the flops, because the even data settles half a
cycle early.

Open. The 120 ps budget holds at the locked corners, and the lane's timing is
trained on the measured transmit delay, so the miss moves the trained code and
costs no margin by itself. It stands on the pending list.

Slow interpolator clock edges at the samplers
---------------------------------------------

In the tt lane ck_d rose in 67 ps and fell in 47 ps (20 to 80%) at the sampler
pins, and the interpolator bench gave 79 and 52 ps into a sampler, the demux clock
pins and the spine. The output stage (1.68/0.84 um into 4/2 um) was too small for
that load. A 3.36/1.68 um stage into 11/4 um gives 41 and 38 ps at tt and 48 and
47 ps at ss (``python3 -m benches.blocks.pi <corner> <dir> --load data``,
schematic). An intermediate 2.52 um first-stage PMOS had moved the duty cycle to
53.9%, and 3.36 um brings it back to 52.2%.

Interpolator INL at ff over the design target
---------------------------------------------

The two poles after the mixing pairs round the mixed square waves least at ff,
where poly and MIM are low, and INL was 8.4 degrees against the 7.5 designed.
Enlarging the third-pole MIM from 1.85 to 2.6 um square gives 6.6 degrees at ff,
5.1 at tt and 7.8 at ss. The ss figure is uncertain by a few degrees, because a
code takes up to three periods to settle there and some 4 ns steps end on the
first edge that carries the new code.

Interpolator idle bench operating point at ff
---------------------------------------------

The ac-coupled clock chain and the flip-flops have no DC state of their own, and
at ff the idle bench's operating point failed through gmin and source stepping
(singular at an inner node of the clock chain). Both interpolator decks now set
``.nodeset`` values on the self-biased inverters, the clock and the flip-flops.
The first idle request was also moved to 18 ns, because the gate flip-flop can
power up shut and then opens only when its counter wraps.

Interpolator loses a clock pulse on a code change at ss
-------------------------------------------------------

The ss sweep of the data interpolator showed its own clock losing a whole pulse
(``pi_missing_edges = 1``, worst duty 31.8%). On the step from code 23 to 24, the
step bits change from 1000 to 0111, and the bench's code source changed so close
to the code register's clock edge that the bits were captured on two successive
edges. The decoder held code 0 for one cycle, eight steps away. In the lane the
codes are static, but in use each slip of ck_d would slip the demux divider and
shift every later word. The logic's codes reach the pins through its own clock
tree, so their arrival against the register edge is not fixed by design.

The code-skew bench (``benches/pi_code_skew.py``: all 128 single steps, up and
down, bits skewed by up to 200 ps, the arrival walking across the register edge)
lost no edge on that cell but narrowed a clock pulse to 278.6 ps at ss and
411.5 ps at tt, against about 440 ps for clean steps.

Fix: the logic drives each interpolator with a Gray code from flops that load
with the loop's next phase, so a step moves one pin. The interpolator registers
the pins on its own clock, decodes them to its step and quadrant bits and
registers those again, so a step that meets the edge is taken as the old code or
the new one. A first decode of chained transmission-gate XORs settled 900 ps
after the clock edge at ss, so the second rank caught half-decoded codes and the
ss sweep showed 62 codes per period, 2 reversals and 18.0° INL. Two levels of
AOI22 gates settle in 560 ps. With them the skew bench gives no missing or extra
edge and a narrowest pulse of 462.2, 442.7 and 444.1 ps at tt, ss and ff, and the
ss data sweep loses no pulse (INL 7.8°, 64 codes, no reversal). The insertion
delay grew by about 18 ps and the supply current by 0.08 mA at ss. In the logic,
the edge offset first reached the edge code's Gray flops one cycle late after a
register write. It now crosses in two flops of its own, and the Gray pins equal
the model twin's codes on every cycle of the logic bench.

Interpolator stops at ss, 1.71 V and −40 °C
-------------------------------------------

At the crossed corner ss_cold the data interpolator's sweep stops with ck held
high (``benches/blocks/pi.py ss_cold``, schematic, the cell before the Gray-coded
register). A run at a fixed code keeps clocking, but after a code change the weak
cross-coupled pair behind the self-biased inverters latches: the inverters'
outputs still swing from 0.51 to 1.04 V, which is not enough to flip the pair. The
mixer delivers only 0.32 V peak to peak there, and the ac coupling leaves about
0.3 V on the first inverters' gates.

Three attempts, each on the same sweep at ss_cold:

1. Cross-coupled devices at l = 0.3 µm instead of 0.15: the clock stops at the
   third code step.
2. Cross-coupled pmos halved to 0.42 µm: the clock stops at the fifth step.
3. No cross coupling: the clock runs, but its duty cycle is 82%, six pulses are
   lost and the INL is 17.5°, because the inverter chain has too little gain to
   square a 0.3 V input at that corner.

The cross coupling hid a gain shortfall of the cml to cmos stage at slow
devices, low supply and cold. Fixed in the fourth design. The stage is now a
symmetric amplifier dc coupled to the mixer, in which copies of the pair's
currents pull each output up and down, and whose outputs swing 0.17 to 1.59 V at ss_cold from the mixer's 0.43 V peak to peak.
The data sweep at ss_cold runs all 65 codes with INL 4.79°, no reversal, no
missing pulse and a worst duty cycle of 52.0% (``benches/blocks/pi.py ss_cold``,
schematic, outside CI, on the work tree that became commit b35af2d).

Two tries on the way to it, at a fixed code at tt, ss_cold and ff:

1. One five-transistor amplifier (nmos pair, pmos mirror) for each polarity gave
   a duty cycle of 58 to 60% at all three. Its gain was about 5, and its balance
   point, the mirror's diode voltage (0.9 V at tt), sat above the trip point of
   the inverter behind it, so each edge turned about 60 mV of input away from
   the crossing. Fix: the symmetric amplifier, whose outputs turn where the
   inputs cross.
2. The symmetric amplifier behind minimum inverters gave 52.6% at tt but 58.5% at
   ss_cold, where its outputs stop short of the rails and the nmos mirror's pull-down is
   the slower. Fix: inverter pmos three times the nmos and a weak cross-coupled
   pair that averages the two sides' edges (50.4, 51.6 and 49.6% at tt, ss_cold
   and ff).

Lane operating point failed at ff with clocks started at mid-supply
-------------------------------------------------------------------

To shorten the interpolators' settling, the lane's reference clocks were first
made to rest at mid-supply until their first edge. At ff the operating point then
failed through gmin and source stepping, singular at a self-biased inverter of the
edge interpolator, because every CML input sat exactly balanced. The clocks start
from 0 V again, and the lane deck sets the same start-up node values as the
interpolator benches, with the clock gates open as in a running slice. The ff
operating point then converges by gmin stepping.

Interpolator operating point failed at ff under signoff's settings
------------------------------------------------------------------

In the CI run of commit 341f0dc the blocks bench stopped at ff: the data
interpolator's sweep deck reached its operating point only through a transient
start ("source stepping failed"), which the bench counts as a failed simulation.
The latches of the clock chain were given only as nodesets, and at ff, 1.89 V and
-40 °C the operating point fell to their metastable midpoint: c2_p and c2_n at
0.88 V, clk and clkb both at 0.79 V, and the gate flop low although set open.
Outside signoff, where ngspice read no start-up file, gmin stepping still reached
that point; with the start-up settings that signoff gives its runs (HSPICE-
compatible parsing), it failed as in CI.

Fixed. The interpolator decks hold the latches in one state of a running slice
while the operating point is found (``.ic``: clk low, every flop low, the gate
open or shut as the deck needs, with the gate at the supply instead of 1 V), and
keep nodesets only for the self-biased inverters. That state is now written by
``start_state`` in ``benches/blocks/pi.py``, which the lane uses too. The three
decks at ff then converge by gmin stepping, with clk at 0 V and clkb at the
supply. Benches run outside signoff now read the same ngspice start-up settings
(``benches/ngspice/.spiceinit``), so a local run meets what CI meets.

Lane operating point failed at ff on the trained codes
------------------------------------------------------

The next clean-clone CI run (commit 9377132) stopped the ff lane the same way:
gmin and source stepping failed and a transient start followed. The lane deck set
every interpolator register flop to 0 by nodeset, while the codes that the logic
trained at ff (data 55, edge 7) drive several of those flops' inputs high, so the
start-up guess fought the circuit. The same deck with those codes failed here
under signoff's start-up settings, and passed with the codes 49 and 1 of an
earlier check.

Fixed. ``benches/lane.py`` writes each interpolator's start-up state with the
stimulus, from its code: the register holds the code (step bits reversed in odd
quadrants, as ahead of the register), the idle synchroniser and counter hold 0 and
the gate is open, all by ``.ic``; the self-biased inverters keep their nodesets.
The lane's operating point at ff with codes 55 and 7, and with 49 and 1, at tt
with 55 and 7 and at ss with 20 and 36, then converges by gmin stepping with
ck_d low and ck_db at the supply.

Comparator bench stopped on a mismatch sample beyond its search
---------------------------------------------------------------

In the same run, signoff's mismatch sample 30 at tt toggled on every negative trial
pulse of the amplitude search, down to 20 mV, and the bench then stopped after
printing its counts. A stopped bench gives signoff no figures for that sample,
so every comparator row reported an error rather than the sample's misses.

Fixed. A threshold beyond the searched levels is a result, not a fault: the
search prints ``search_bracketed = 0`` and only the ignore and catch figures that
its trials give, and leaves out the pulse threshold and offset. Rerun here on
that sample's header: 16 of 32 pulses of 98 mV missed and 16 toggles on 22 mV
pulses, the largest pulse ignored 70 mV (positive) and the smallest caught
20 mV (negative), exit 0.

Model's interpolator reader stopped on a lost clock pulse
---------------------------------------------------------

The ss lane bench stopped while fitting the model, because the data interpolator's
sweep lost one pulse of its complement clock on the step from code 23 to 24 and
the phase reader wanted three edges in each step. The phase of a step needs only
its last two edges, so the reader now accepts two, and the loss itself is counted
by ``pi_missing_edges`` and held by the rows ``pi_data_pulses`` and
``pi_edge_pulses``.

Opposite lobe after each pulse above 20 mV
------------------------------------------

With the faster bridge, the tt lane (``benches/corners.py``, schematic, second
comparator design) gives an opposite lobe of 40 to 43 mV about 120 to 140 ps after
each isolated pulse of 515 mV, against the project's 20 mV row. With the third
comparator design the lane gives 44.6 mV at tt, 58.8 mV at ss and 14.0 mV at ff.
The first lane, with its stalled 91 ps reversal, gave 3.8 mV. The speed-up capacitors across the
current-setting resistors overshoot the bridge current by 3% at 100 ps after the
zero crossing, and its return, with the damped coil's own undershoot, makes the
lobe. The lanes made no bit error, and the comparator bench's link pulse gives one
toggle per transition at every corner, so no toggle follows from it at these
corners.

Three further attempts were run on the bridge bench with the comparator as its
load (``benches/tx_hbridge.sp``, tt and ss, schematic), which gives 32.8 mV at tt
and 52.0 mV at ss for the design above:

1. The speed-up capacitors were shrunk from 22 × 22 µm to 18, 14, 10, 7 and 4 µm
   and then left out. The lobe fell to 9.7 mV at tt and 13.4 mV at ss with none,
   while the peak fell only from 539 to 501 mV at tt and from 493 to 456 mV at ss.
   The reversal stayed between 54 and 62 ps at every corner, with one peak in
   each pulse, because the legs' overlap and not the capacitors prevents the
   stall.
2. Without the capacitors, the damping resistors were shortened from 3.3 to
   2.6 µm (63 Ω at tt, body only). The lobe fell to 5.1 mV at tt and 9.9 mV at ss
   on the bridge bench, and the ss lane (``signoff sim`` of the lane bench on the
   working tree, extracted comparator and rx_bias) gave 12.4 mV with a 391 mV
   peak, no bit error and an eye of 0.836 UI.
3. At 2.0 µm (50 Ω at tt) the bridge bench gave 0.2, 5.2 and 0.3 mV at tt, ss
   and ff with peaks of 396, 365 and 431 mV, and the ss lane gave 7.1 mV with a
   347 mV peak, no bit error, an eye of 0.833 UI and a model agreement of 9.1%.

The design takes the third: no speed-up capacitor and 2.0 µm resistors. The
resistor heads add about 16 Ω at tt, estimated from the kit's contact
resistance, that neither the schematic nor Magic's extraction carries, so the
drawn damping is about 66 Ω, between the second and third attempts.

Drawn comparator without hysteresis
-----------------------------------

The first layout of the comparator folded its devices into narrow fingers: the
starving nmos as nine of 0.5 µm, the head pmos as nine of 1 µm, the latch nmos
as four of 0.75 µm and the diode devices as four of 0.5 µm. It passed DRC and
LVS, but on its extracted netlist the pulse bench of ``signoff/comparator.toml``
missed 31 pulses of 98 mV and toggled on all 32 of 22 mV at ff (signoff run in the
working tree, rx_bias as schematic). A DC sweep of the input difference put the
hysteresis at 0.2, 0.2 and 0.7 mV at tt, ss and ff, against 9.2, 6.2 and 17.8 mV
for the schematic. The kit's models are binned by finger width, and the narrow
fingers are different devices. Folding the schematic one group at a time into the
drawn fingers showed the cause at ff: the starving devices took the hysteresis
from 17.5 to 5.5 mV, the diode devices to 10.5 mV and the latch nmos to 13.5 mV.

Fixed. The schematic now names each device's fingers (``w`` a finger, ``m`` the
count), two wide fingers for the pairs, the starving devices and the output pmos,
and the replica in rx_bias takes the same finger widths. The layout was drawn
again to those fingers. The hysteresis is 8.2, 5.7 and 12.8 mV on both the
schematic and the extracted netlist, and the extracted comparator misses no
pulse and toggles on none at tt, ss and ff (same bench). The comparator bench of
``signoff/lane.toml`` puts the extracted comparator's pulse threshold at 57.5 mV
at tt (``signoff sim``, rx_bias as schematic).

Model comparator pole fitted beyond a UI
----------------------------------------

In the clean-clone CI run of commit 624a37d, the first with the extracted
comparator, the blocks bench stopped at ss: the link model's comparator made 189
transitions for 191 bit transitions of its own tracking pattern. The fit on the
48-bit calibration run had put the rising pole at 1.88 ns and the falling pole at
1.47 ns. The received pulses there are about 400 mV against a static threshold of
15 mV, so the output timing hardly depends on the pole, and the search drifted to
the longest pole that still placed the calibration edges one for one. That pole
lost pulses on a longer pattern.

Fixed. The pole is searched up to one UI. On the same calibration run the fit
gives 500 ps rising and 208 ps falling, with the model's edges one for one on the
tracking pattern. The calibration run is kept in ``tests/cases/`` and a test holds
the fit to it.

Model training held at the loop's unstable point
------------------------------------------------

With the 2.0 µm damping resistors, the ss lane bench stopped before its transient:
the RTL, trained on the model in Icarus, ended in FAIL (checker errors) after 2112
words. The model was noiseless in that training. From the initial code 0 the
loop left ACQUIRE at once and then dithered between codes 63 and 0, where the
data clock sits on the transitions. There the model's votes were 51 early and 50
late over 50 cycles, against 199 to 0 two codes either side, so the deterministic
model held the loop on its unstable point until CHECK timed out. The model fitted
on the earlier design gave 118 early and 27 late at code 0 and escaped.

Fix: the lane's training keeps the reference jitter of the tracking row (3 ps rms)
on, as the tracking and training estimates already did. Three seeds then trained
in 321 words on the same parameters, and the ss lane ran on the trained codes.
A loop that can rest on its unstable point in the absence of noise is worth a
logic change (a CHECK failure that restarts ACQUIRE half a period away); it is
not made here.

Bridge bench loaded the comparator pins with 10 fF
--------------------------------------------------

The bridge bench's receive side carried 10 fF on each coil end as the comparator's
gates, an estimate from the first comparator. The present comparator's input
inverters alone hold about 90 fF of gate. The bench now places the comparator
itself as the load, which raised the ring that it shows from 29.7 to 32.8 mV at
tt on the old bridge.


Logic misses the word clock at the slow corner
----------------------------------------------

The stock OpenROAD flow (``flow/run.sh``) routes thocs_logic with no violation
and meets hold at both corners, but the worst setup slack is −10.02 ns at
ss_100C_1v60 and −0.59 ns at ff_n40C_1v95 with 5% derate. At the slow corner a
full adder takes about 1.1 ns and a clock to q about 0.8 ns. The PRBS checker's
16-bit error and transition counts, their window sums and the training state
change all fall in one 4 ns cycle, about 14.6 ns in all, and the Alexander totals
and the loop's 22-bit three-operand phase add take 8 to 10 ns. Synthesis without
the kit's full-adder cells gained only about 1.6 ns, and the committed RTL before
the Gray-coded pins gave −9.81 ns.

Three attempts followed, each timed at the synthesis level: the flow's synthesis
of thocs_logic, then OpenSTA at each corner with the SDC, after buffering but
without placement or wires. On the RTL above, that timing gives −10.96 ns at the
slow corner, close to the routed figure.

1. The whole slice pipelined. The votes took three register stages (marks,
   nibble counts, counts), the checker four, the sequencer's last-word compares
   and the window judgement a cycle each, and the loop registered its vote sign,
   its increment and then its phase in two 11-bit halves, the upper half a cycle
   behind with a registered carry. The logic bench passed all 13 cases with the
   model twin following cycle for cycle, and the worst word-clock path came to
   −2.6 ns (the integrator's add and clamp) with the phase halves at −2.1 ns. The
   codes then moved eight cycles after their samples instead of two. On the tt
   parameters over 200,000 bits (seed 1) the model's worst phase error rose from
   0.134 to 0.283 UI and its margin at 10^-12 fell from 0.65 to 0.36 UI, the limit
   cycle that the plan predicts for four words of latency.
2. Synthesis settings on that RTL. Without the kit's full-adder map (yosys's
   Kogge-Stone carry tree instead), the phase halves came to −4.8 ns, because ABC
   maps the tree back to a chain of majority gates. An ABC delay target of 1.5 or
   0.8 ns in place of 4 ns changed nothing that mattered.
3. Kogge-Stone adders written out in the RTL for the loop's halves, its
   integrator and its clamp compares. Synthesis extracted full adders from them
   again, and the halves stayed at −1.0 ns and the integrator at −3.0 ns.

At the slow corner a flip-flop's clock to q takes about 0.8 ns and an add about
0.33 ns a bit, so a 4 ns cycle holds about an 8-bit add. The loop that the plan
asks for (a vote count, a compare and a 22-bit three-operand add within two
cycles of the samples) cannot meet it, and the loop that meets it halves the
margin. The committed RTL keeps the two-cycle loop and takes only the parts of
the first attempt that leave the loop alone: the checker's four count stages, the
sequencer's registered vote flags, last-word compares and late window judgement,
the totals in a counter whose upper ten bits take the carry a cycle later, and an
edge phase beside the phase so that the edge pins need no add after it. With them
no word-clock path misses at the fast corner in the same timing, and the slow
corner stays at −7.05 ns on the loop. In the clean-clone CI run of commit d1ae1a4
the routed design meets setup at the fast corner by 0.545 ns and misses it at the
slow corner by 5.66 ns, so the row ``flow_setup_slow`` stays open.

Lane runs killed for lack of memory
-----------------------------------

A clean-clone CI run lost its tt and ss lanes when the kernel's out-of-memory
killer ended their ngspice, so the lane bench failed at both corners. A lane's
ngspice takes a large share of the machine's memory, the lane bench then ran its
two edge-order lanes beside the main one, and a release reading and a
``make skew`` run shared the machine with CI.

Fix: the two shifted lanes follow the main lane, so a lane bench holds at most
two lanes at once, and no other run shares the machine with CI.

A later release reading met the same cause as time rather than memory. It shared
the machine with a ``make skew`` run and then with a CI run, and its lane and
blocks benches passed their time limits at every corner. The CI run started
beside it was stopped and started again alone.

Edge-order votes at ss after an early shift
-------------------------------------------

In a clean-clone CI run, the ss lane on its trained codes carried its bits with
no error, but the short lane with both codes 4 early drew early and late votes
from ``rtl/bbpd.sv`` in nearly equal numbers, so the row ``edge_order_early`` was
missed at ss, while tt and ff voted clearly. The late shift voted clearly at every
corner. Near the trained edge code at ss, four steps of the edge interpolator
move its clock about as far as the model's comparator transitions lay from the
lane's, so the model-trained point stood about that far from the transistor
lane's own balance point. The early shift then landed near that balance point,
where the votes split, rather than on the early side of it.

The timing difference came from the length of the run before each transition,
which the model ignored. After a one-bit run the bridge current reverses before
it reaches its level and crosses zero 12.5 ps (rising) and 13.8 ps (falling) sooner than
after a longer run, and the comparator's output follows its latch flip sooner
when the flip before was recent. The comparator's pole was not the cause: the
calibration pulses are all of one height, so the fit cannot tell poles from 2 to
500 ps apart, and where it lands at its bound does not matter.

Fix (first attempt). The model takes the transmitter's delay after runs of two
bits or more and how much sooner it is after one bit, both from the tx bench's
own waves, and a comparator lag shortened by a recovery term times the part of
the swing that the latch nodes, settling with a fitted time constant, still lack
from the flip before. At ss the fit gives a settling time of 616 ps and a
recovery of 73.6 ps (rising) and 55.6 ps (falling), and the worst calibration
residual fell from 56.2 to 2.7 ps (8.4 to 0.4 ps at tt, where the recovery comes
out negative). In an ss lane outside CI on the extracted comparator and rx_bias,
the largest transition-time difference fell to 4.8 ps and the model's margin came
within 0.2% of the lane's (0.306 against 0.307 UI). Training chose codes 13 and
29, the early shift to 9 and 25 moved the edge clock 52.2 ps and drew 12 early
and 4 late votes (net 8), and the late shift drew 15 late votes, all with no bit
error. The interpolator's steps near code 27 are larger than near code 29, which
helps the early shift. The model's delay against overdrive (the comparator delay
table) still differs by up to 95.6 ps at ss, against 118.8 ps before.

A check that outran CI's two hours
----------------------------------

A landing CI run did not finish within CI's two hours. Its blocks bench passed
its time limit at two corners, and its flow bench was ended at its limit while
the detailed router was still repairing violations. Three causes added up:

- The blocks and lane benches each ran the interpolator sweeps, the transmit,
  receive and sampler benches and the model fit at every corner, on the same
  netlists, so that work was done twice.
- signoff takes the benches in the order of their rows, and the flow's rows come
  after those of the lane, the comparator's 30 samples and the blocks. The flow
  started late in the run, on 2 threads, beside many other processes on the
  8 cores.
- After detailed routing the stock flow repairs antennas and routes again, up to
  five times, and each time repeats pin access. In a run of the flow outside CI
  (30% utilisation, 4 threads), the first routing took 1,196 s, and each repair
  pass took about 11 minutes more. The violations went from 25 nets to 9 and
  then 5, and the run was stopped during the fourth pass.

The lane bench also ran its two shifted lanes after the main one. At tt, outside
CI, the main lane took 1,220 s of ngspice and the shifted ones 456 and 543 s.

Fix: the two benches share their fitted block runs and the fit, in a folder of
the signoff run that a hash of the corner, the model header and the cells names
(``benches/lane.py``); the first to reach a run computes it under a lock, the
other reads its figures. The interpolator's idle run is a job of its own, which
only the blocks bench needs. The shifted lanes run one after the other beside
the main lane, so a lane bench still holds two lanes at once. ``make check``
starts the flow's build first, in the background under a lock, and the flow
bench waits for it and reads its figures only if they were made from the same
sources (``flow/run.sh``). The flow uses 4 threads and one antenna repair pass
after routing, and prints the antenna violations that remain as a figure, held
by the project row ``flow_antennas``.

A clean-clone CI run with these fixes ran out the lane bench's time limit at ff.
The flow's build, started first, and the blocks benches finished, and so did the
lane bench at tt and ss, but at ff the first shifted lane ran beside the main
lane, and the bench had not finished when its limit ran out. The lane's rows had
no value at ff and the spec group ended in ERROR. The lane's fitted block runs
took far longer than alone, because the benches of all three corners, the
comparator samples and the flow's four threads shared the 8 cores. The lane's
limit is now 110 minutes. A check still needs far more CPU time than the 30
minute aim allows (pending ``ci_time``).

In that run the comparator bench's 33 runs held most of signoff's eight slots from
the start, beside the three lane benches and the flow's four threads, so the
lanes' block runs and lanes shared what the flow left with several more
processes. The code-skew bench, the last bench in signoff's order, started late
and ran its 540 ns in one long ngspice process. The faults then reran the
blocks bench at every corner, whose third worker ran the idle run, the transmit,
receive, sampler and demux benches one after the other, longer than either sweep.

Fix: the comparator and aggressor benches run at nice 5 (``signoff/lane.toml``),
so they take the cores that the lanes and the flow leave, and their limits are
now 60 and 45 minutes. The code-skew bench runs the way up and the way down as
two runs side by side, each from code 0 (64 on the way down). 64 changes span
260 ns, a whole number of periods, so each change meets the clocks and the
register edge as it did in one run. At tt outside CI the two runs gave the same
figures as the one run (no missing or extra edge, narrowest pulse 462.2 ps, 128
changes) in 522 s wall and 1,043 CPU seconds. The tests run beside signoff.

A repair with a 30% margin on the antenna ratios after global routing, tried on
a copy of the flow's build outside CI, added 153 diodes and 153 jumpers,
but after detailed routing the flow's own repair still inserted 95 diodes and
routed again, so it saved no routing pass and was not kept.

The clean-clone CI run of commit d1ae1a4, with these changes, ended SIGNOFF OPEN,
with 7 nets over the antenna ratios after the flow's one repair (pending
``flow_antennas``), but took 7,483 s, over CI's 7,200. The lanes' block runs
ended 27 minutes into the run and the tt and ss lane benches after 68 and 60
minutes, but at ff the main lane ran from minute 27 to minute 94 and its second
shifted lane, which waits for the first, to minute 102, most of that time beside
the flow's build, which held four cores at a raised priority until minute 72. The
spec group took 6,141 s and the faults 1,332 s, most of them the six interpolator
sweeps of the blocks bench with the planted fault (805 to 994 CPU seconds each).
Under load each Newton iteration of the lane cost 79 ms at tt and 95 ms at ff,
against about 37 ms for the tt lane run alone outside CI (1,220 s). Every
transistor instance of the kit's continuous models carries its own 48 binned
model cards, so each lane's ngspice holds about 1.8 GB, and the slowdown under
load is probably the memory traffic of the other runs; this was not measured.

The blocks bench had a fourth worker in that run, which put twelve ngspice runs
on the 8 cores during the faults, and they took 1,332 s, longer than with three
workers in the earlier run, so it has three again.

Fix, not yet through a whole check: the lane benches and the flow's build keep
the normal priority and every other bench gives way to them, the blocks, logic
and code-skew benches at nice 5 and the comparator and aggressor benches at nice
10 (``flow/run.sh``, ``signoff/lane.toml``); the blocks bench's limit is now 45
minutes. A clean-clone run of commit cfabda1, with the flow's build at nice 5
as well, ended the lane benches at ss and tt after 39 and 44 minutes (60 and 68
before), and ff's main lane, with nearly a core to itself, had 45 CPU minutes at
minute 66. But the build reached detailed routing only at minute 57, late enough
to become the longest chain, so the build now runs at the lanes' priority. That
run was still going when this was written.


Loop split by speed still misses the word clock at ss
-----------------------------------------------------

The loop's arithmetic was split by speed (a narrow phase on precomputed
candidates, the integral carry pipelined, the popcount as 3:2 trees cut at the
hold register), and synthesis now maps against the ss Liberty. Three structures
were tried, each timed outside CI with OpenSTA at ss_100C_1v60 with 5% derate on
an uncommitted work tree.

1. A 14-bit narrow phase (the code and all eight fraction bits that kp reaches)
   with three candidate adds and a one-cycle integral carry missed by 2.1 ns at
   synthesis level for one slice: each candidate's 8-bit carry, the vote select
   and the integrator's 17-bit add and clamp stayed in one cycle.
2. With synthesis's own generic ABC pass the fast carries came back as ripples
   of majority gates, and with the platform's adder map every carry is a full
   adder cell (about 0.9 ns at ss). ABC folded the late vote select into the
   candidate adds, and yosys shared the neighbour adds behind the select, which
   put the vote ahead of a carry chain again. One compare copy inside each select
   module, to split the vote's fanout, made the vote path worse (−1.27 against
   −0.60 ns for one slice).
3. The structure of commit 4f1d878: a narrow phase of the code and three
   fraction bits (kp[7:5]), the next code picked from the five neighbours of the
   present one and then by the vote, kp[4:0] and the integrator in a 13-bit
   fraction whose carry reaches the code two to three cycles later, the clamp
   decided by registered flags. vote_select and code_neighbours are kept as
   modules, ABC runs only in the Liberty mapping, and maj3 and mux4 cells are not
   used. One slice reached −0.60 ns at synthesis level, the whole design −2.1 ns,
   and −2.43 ns after the clock tree in a flow build outside CI, whose detailed
   routing was stopped unfinished. The placed design is about 1.5 ns slower than
   the synthesis estimate (clock to q of 0.8 to 0.94 ns, placement buffers,
   skew), and repair_timing recovered 0.1 ns in 6 minutes.

The paths that still miss after the clock tree are the vote path into the code
registers, the integrator and the fraction, rst_n into the reset synchronisers
(a 2 ns input delay into a 4 ns maximum delay), the training counters and the
register read path. A cycle at ss holds about five gates, so the logic depth
itself must fall further. The row flow_setup_slow stays pending with the routed
figure of the clean-clone CI run.

Global placement without timing drive saved 4 minutes, but the clock tree's
repair then started 4 ns further behind, so placement stays timing-driven. The
incremental repair after global routing churned for over 8 minutes without gain
and is skipped, and the repair after the clock tree is bounded at 50 passes.

4. The structure of commit e8fde40 took the paths that the clock tree's timing
   named, one by one. The vote's sign was a compare of two 4-bit popcounts after
   the hold register, with one up and one down signal steering all 27 select
   bits, 2.5 ns over. The hold register now holds two half-cycle votes as
   thermometers, so the sign is one AND-OR level without a carry, and a second,
   inverted copy of the held votes steers half of the select (an equal copy is
   merged by synthesis). ABC had the 4 ns period as its delay target and mapped
   for area, with chains of or3 gates at 0.75 ns each at ss; it now has 2.5 ns.
   The edge's restart value was an add in the loop's restart path and the
   snapshot's edge code an adder output, 1.4 to 1.8 ns over; the start is
   registered from the synchronisers' first flops, and the snapshot copies the
   edge phase register. The sequencer decoded its state and compared the
   checker's counts with zero ahead of every counter enable, up to 1.2 ns over;
   it keeps a one-hot copy of its state, and the checker registers non-zero
   flags. The register read subtracted the slice base from the address ahead of
   the 92-bit selects; it decodes each slice's window. The register clock's reset
   reached the synchronisers' set pins through a 4 ns maximum delay, 1.4 to
   1.9 ns over, and that crossing is now not timed. The integral fraction's low
   byte adds in two nibbles with a registered carry between them. One adder for
   both integrator votes made synthesis 1.4 ns worse and was dropped, and leaving
   out or3, or4 and nor4 cells gave no clear gain. A build of the work tree that
   became commit e8fde40, outside CI, routed with no violation and ended at
   −1.371 ns of setup slack at ss (−1.32 ns after the clock tree, against −2.54
   for commit 9b464c8), with hold and the fast corner met. The paths still over
   are the integrator and its clamp flags, whose high byte needs a registered
   carry and with it a clamp that allows for the pending carry, the code and
   edge neighbour adds in the select's cycle, and the sampled votes into the
   held halves, which now sit behind the 1 ns input delay.

Detailed routing slow on met1
-----------------------------

The split loop's first detailed routing pass left 15,426 violations at 40%
utilisation and 14,219 at 30%, so density was not the cause. Global routing had
no overflow but put half of all wire on met1, with met3 and met4 at about 5%,
because the platform gives every layer the same 0.2 adjustment, and 85% of the
first pass's violations were on met1, mostly shorts. Fix: global routing keeps
half of met1 for the pins (``flow/fastroute.tcl``). The first pass then left
12,157 violations, 23% faster, and routing converged in seven passes. Pin access,
run once in global routing and again in detailed routing, still takes about
15 minutes of every build at 6,303 flops, 1,472 of them the two 92-bit copies of
each slice's counters (the slice's snapshot and the register block's shadow). The
one antenna repair left 2 nets over the ratios (``ki[0]`` and one internal net,
side area), where ki and kp run from the register block to all eight slices.

Interpolator sweeps that cannot dwell less on a code
----------------------------------------------------

The interpolator sweep (64 codes at 5 ns) costs 640 to 990 CPU seconds, twice
in every bench that fits the model. Shorter dwells were tried outside CI on the
schematic, each checked against a sweep at twice the dwell: a code every 2 ns, a
code every 3 ns and a code every 4 ns, each a whole number of periods plus one
code so that every change meets the register at the same phase. At ss none
held. At 4 ns, ck and ckb read up to 3.5 ps and the ckb complement 6.7 ps off
the 8 ns sweep, and at 3 ns up to 6.1 and 10.8 ps. The committed 5 ns sweep
itself reads up to 5.9 ps (ck and ckb) and 9.5 ps (complement) off an 8 ns
sweep at ss, partly because at ss its codes 53 to 64 are read on the first
output edge after the change. The cause is the interpolator's CML-to-CMOS stage.
It is AC coupled into self-biased inverters (250 kΩ on about 40 fF, about 11 ns
to settle), and while the codes walk, the bias holds an offset that grows with
the speed of the walk. The sweep stays at 5 ns a code until that stage is
redesigned. A TMAX of 40 ps widened the measured 20 to 80% edges by 7 to
10 ps, so the interpolator's benches keep 20 ps.

With the dc-coupled stage no bias settles, and the sweep's code pins now come
from a counter on the interpolator's own clock, which moves them half a period
away from the register's edge every fourth period (276 ns a sweep). The dwell is
then set by the interpolator's own settling from weights to output. At ss the
weights move 410 ps after a mixer crossing and the output takes two more edges
to settle, and on the steps 7 to 8 and 39 to 40 the first moved edge lands about
57 ps late. Two periods a code gave 3 reversals, 61 codes a period and 11.2° INL at
ss, and three periods left ckb up to 6.4 ps off. Four periods a code read within
0.71 ps (ck) and 1.27 ps (ckb) of a sweep at eight, with INL 6.62° against 6.54°
(ss, data load, schematic, outside CI). The readings are settled, but a sweep
still costs 626 to 1183 CPU seconds, about what the 5 ns sweep cost, so the
blocks bench's budget stays unmet.

Lane settling set by the reference clocks' staggered start
----------------------------------------------------------

The lane compared its bits after 16 ns of settling. Waveforms of a tt lane showed
that only the interpolators needed it. The receive clocks stood at 0 V until
1 ns and then started one after another, which kicked the AC-coupled CML-to-CMOS
inputs by up to 160 mV, and these re-centred through their 250 kΩ feedback in
about 3 ns at tt and 5 ns at ss. The bias, the transmitter and the comparator
were settled within about 2 ns. Fix: the receive clocks run from t = 0 with
their running phase, each at half the supply in the operating point. The main
lane compares after 12 ns, because at ss 8 ns left ck_e 4.7 ps off, and the
edge-order lanes after 8 ns.

Comparator bench held at 5 ps by its drive
------------------------------------------

A pwl drive with a point every 5 ps sets a breakpoint at each point, which held
the comparator bench's time step near 5 ps through every pulse whatever the cap.
Fix: a behavioural source on the same table. The largest sample of a
flat-topped pulse then moved by 5 to 7 ps with the time step, so a delay taken
from it failed the half-step check. Fix: the delay is timed from the pulse's
centre at half height, about 50 ps later than the peak sample. The link pulse
came from a constant table of bridge figures, with the tt entry taken at sf and
fs. Fix: the corner's own bridge bench in the same run, and a corner without a
process, supply or temperature fails.

Flow bench stopped at once under make check
-------------------------------------------

The first clean-clone CI run of the flow bench in its own run folder stopped in
its first second with no rule for ``2_1_floorplan.sdc``. ``make check`` runs the
tests and signoff under ``make -j2``, and the flow's own make inherited that job
server through MAKEFLAGS and ran its steps in parallel, which its Makefile does
not support. The build had run cleanly when ``flow/run.sh`` was started alone from a shell.
Fix: ``flow/run.sh`` clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before
it calls the flow.

Flow built three times in one check
-----------------------------------

Once the flow bench built in its own run folder, the clean-clone CI run of commit
413a411 started it at ss and ff as well as at tt, because the project row
``flow_antennas`` named no corner and so was held at every corner, while the
flow's locked rows are held at tt alone. Before, the bench read one finished build,
so the two extra runs had cost nothing. The two extra builds were stopped
in that run to let the rest of the check finish, so its verdict is a failure of
those two runs. Fix: ``flow_antennas`` is held at tt, as the flow's other rows
are, since one build serves both timing corners.

Lane operating point solved by gmin stepping
--------------------------------------------

At ff the lane's operating point took about 1,500 Newton iterations of dynamic
gmin stepping, 635 CPU s of a run that then simulated 0.2 ns, and each lane of
the ff lane bench pays it. Every device is evaluated in each of those
iterations, about 0.45 CPU s for the whole lane, against about 16 ms for a
transient iteration in which most devices are bypassed. Newton's direct solve
failed at tt as well, and at ff −40 °C it did not converge within 1,000
iterations even for the predriver alone, an inverter chain with no other
circuit. Part of the work was the transmit mux: ck_txb started low, so both
halves of the transmit clock were low in the operating point and every flop of
the mux saw both clocks in one state. The complement now starts high and falls
as ck_tx first rises, the same waveform from then on, in the lane and aggressor
benches, and ``.option noopiter`` starts gmin stepping at once. Measured on the
ff lane deck written by ``benches/lane.py`` (codes 56 and 8, 0.2 ns, outside
CI, one thread): 1,043 iterations and 521 CPU s, against about 1,510 and 635. At
tt ``noopiter`` alone took the operating point from 226 to 125 iterations (107
to 70 CPU s). A start from the supplies without an operating point (``uic``),
which would save the rest, was not tried on the present interpolator.


Interpolator sweep stepped at its clock sources' corners
---------------------------------------------------------

Each quadrature clock of the interpolator benches was a pulse source with 60 ps
ramps, and ngspice sets a breakpoint at every corner of a ramp: sixteen a
nanosecond from the four clocks, each followed by a cut step. A 40 ns stretch of
the tt data sweep took 4,292 time points and 106 CPU s whether the step was
capped at 20 ps or 60 ps (outside CI, one thread each, the sweep deck of the
clean-clone CI run of commit e8fde40), so the cap was not what set the step. Fix:
each clock is a limited sine, vdd/2 (1 + tanh(k sin 2πft)), with k = 7.285 so that
its 10–90% edge takes 48 ps as the ramp's did; it sets no breakpoint. The same
stretch then took 3,295 points and 71 CPU s. The whole ss data sweep took 282 CPU
s alone; its INL was 6.57° against 6.62°, its DNL 3.61° against 3.37°, 64 codes
a period and no reversal in both, and the code delays moved by −1.65 ps on
average, each within 2.24 ps of that shift (schematic, outside CI, read with the
bench's own functions from the two waveform files). The code-skew and idle
benches take the same sources; the code-skew bench at tt then gave 0 missing and
0 extra edges, a narrowest pulse of 445.9 ps against 446.9 and 128 code changes,
in 249 CPU s (``benches/pi_code_skew.py --corner tt``, schematic, outside CI,
alone; 564 CPU s beside the other benches in that CI run).

Logic cases queued behind one another
-------------------------------------

The logic bench ran its six cocotb cases of the eight slices in one Icarus run:
632 s of wall time in the clean-clone CI run of commit e8fde40, and 1,385 s in
the run of the planted interpolator fault, where every case runs to its time-out;
that fault's run was the last 42 minutes of the check. Fix: each case runs in a
simulator of its own from its own reset, four side by side, the longest first.
On the parameters fitted in that CI run the 13 cases gave the same details as
there (training words 203, 323, 203, 199, 196, 193, 197, 200) in 98 s of wall
time and 325 CPU s (outside CI, alone on the machine).

Lane operating point paid for its held latches
----------------------------------------------

The lane's operating point took about 1,040 iterations at ff and 104 at tt, and
each cost about 0.35 CPU s, where the devices' own load was 0.02 to 0.04 s. The
interpolators' 76 latch nodes were held by ``.ic`` lines, and for each such node
ngspice zeroes its matrix row on every iteration of the operating point by
looking up every node of the circuit (about 12,300 equations). Fix: each latch
node is held by a behavioural current source, 1,000 S towards its level while
the time is 0, which releases it at the first time step as ``.ic`` does. On the
ff main-lane deck (codes 56 and 8, 20 ps of transient, one thread, outside CI,
under load) the operating point took the same 1,040 iterations in 31.5 CPU s
against 324, and 11 against 45 at tt and 5.5 against 55 at ss. All 7,844 node
voltages at the start agreed within 3.8 µV at ff, 0.21 µV at tt and 0.03 µV at
ss. The whole ff edge-order lane, shifted early (codes 52 and 4, 29 ns), then
ran on the same time points as before within 2 fs, with every crossing of
ck_word and the sixteen outputs at the same time, the same words, and 522 CPU s
against 825 (outside CI, both at once under load). The iteration count itself
comes from the transmit slice: holding its 52
nodes took ff to 113 iterations, but only with levels read from an earlier
solution, which a bench may not use, and the starts that the bench could compute
itself (latches cleared, logic at the rails) left 696 to 1,298 iterations or,
with source stepping first, a different solution. The interpolator benches
still hold their latches with ``.ic``; their decks are about a third of the
lane's size.

Detailed routing still slow on met1 at half its capacity
--------------------------------------------------------

With met1 at half its global routing capacity, met1 still carried 429 of the
1,014 mm of wire and most of the 12,157 violations of the first detailed pass,
and each of the first three passes cost 24 to 31 CPU minutes on 8 threads.
Pin access, which runs in global and detailed routing and again after the
antenna repair, took 27 to 34 CPU minutes each time whatever the die size: at
50% utilisation, with 8,407 tap cells against 14,097, it took as long. Fix:
global routing keeps 80% of met1 for the pins. The first pass then left 8,222
violations and met1 290 mm of wire (met3 246 mm against 118), the first three
passes cost 20, 16 and 15 CPU minutes, and the fourth left 45 (builds of the work
tree of commit 2d4f572 outside CI, two at once beside interpolator and lane
runs, so their CPU seconds are larger than a build alone). That build ended with
no routing violation, setup slack −1.455 ns at ss_100C_1v60 against −1.371 in
the last build with met1 at half, hold +0.281 ns, fast setup +1.517 and hold +0.121 ns, and
2 nets over the antenna ratios (``addr[5]`` and one internal net). That build
also repaired antennas a second time after global routing, against a 30% margin,
and detailed routing then met 7 nets over the ratios. The clean-clone CI run of
commit 24bd4f2 built the same flow without that second repair: detailed routing
met 16 nets, its one repair left 5, and setup slack at ss was −1.491 ns, in
4,002 s of wall time and 12,474 CPU s beside the other benches (4,981 s and
12,861 CPU s on 4 threads in the run of commit e8fde40). The second repair is
kept (``flow/post_grt.tcl``), on this one build of each. A build at 50% utilisation cost more in
routing (9,829 against 8,011 CPU s).

Interpolator sweep on precomputed code pins at 20 ps steps
----------------------------------------------------------

The sweep's code pins came from an XSPICE counter on ck, which makes ngspice set
trtol to 1. On pwl sources behind the same 1 kΩ the sweep at tt took 14,236
accepted time points and 65,514 Newton iterations against 22,624 and 125,171,
but its ck and ckb edges moved by up to 3.81 and 4.33 ps against a run at half
the step (10 ps), where the limit for a cut is 2 ps. The pwl pins with trtol 1 at
20 ps matched the counter within 0.85 ps in the same iterations, so the error
came from the step that the default trtol allowed, not from the pins. Fix: the
sweep steps at 12.5 ps. It then took 22,483 time points and 91,558 iterations,
and against a run at 6.25 ps every edge lay within 1.34 ps, INL within 0.044°
(4.719° against 4.763°), with the same codes, reversals and missing edges.
Against the counter at 20 ps every edge lay within 1.10 ps and INL within
0.056°. Default trtol at 15 ps (2.27 ps against 7.5 ps) and trtol 2 or 3 at
20 ps (up to 3.6 ps) failed the same test. All runs were of the data
interpolator at tt on the schematic, outside CI, beside other runs, so their
CPU seconds are not compared.

The pins no longer follow ck, so they change at times placed from the
register clock inside the cell (``xpi.clk``), which rises 158 to 166 ps ahead of
ck at tt. The first placement, 100 ps past the middle of the register period,
left 200 ps before the next register edge at ff in a 40 ns sweep, since the
edge came about 190 ps earlier there and about 225 ps later at ss. The pins now
change 20 ps past the middle, which leaves about 280 ps at both corners.

A check of the pins that stopped the sweep whenever a pin crossed mid-supply
within 100 ps of a register edge, or held another code than scheduled, broke the
planted interpolator fault in a clean-clone CI run of commit 2daad00. With the
quadrant bit uncomplemented the phase falls as the code rises, so the register
edges drift away from the schedule, the sweep of the faulty interpolator stopped
with an error, and the logic bench could not run where it had to fail. Fix: the
sweep counts those register edges as ``pi_pin_conflicts`` and goes on, and the
project rows ``pi_data_pins_clear`` and ``pi_edge_pins_clear`` hold the count to
0 at every corner.

A check that oversubscribed its cores
-------------------------------------

signoff ran up to 8 bench runs at once, the blocks, lane and logic benches each
started their own pool of workers, the flow ran 8 threads, and the two
configurations and pytest ran side by side. The clean-clone CI run of commit
24bd4f2 kept a load of 15 to 22 on the 8 cores and took 6,795 s, and the flow,
whose rows follow those of the lanes, the comparator's 30 samples and the blocks
in signoff's order, started late. Fix: every simulation holds one of the
machine's core tokens (``thocs/cores.py``), queued by priority with the flow
first. signoff starts every bench run at once, a bench lends its token while its
own workers run, and the flow holds a token for each of its 4 threads. The
clean-clone CI run of commit 2daad00 kept every bench's mean load at 8.04 or less
and took 4,521 s, bound by the flow's build of 58.4 minutes.

Two things were found on the way. The waiters first polled the queue every
0.25 s, and some 45 of them then took a third of a core and pushed the load to
9.2 in a first run of the check, which was stopped; they now poll every 2 s. A
bench that queued for its token could not count on the minutes that signoff gave
it, so every bench of ``signoff/lane.toml`` now has 110.

Word-rate loop behind its vote compare
--------------------------------------

The first flow build of the logic running once a word (outside CI) missed setup
at ss_100C_1v60 by 1.6 ns after the clock tree, on 1,487 endpoints. The worst
path ran from a registered half count of the votes through the compare of the
two halves' sums, the select among the three narrow sums, the restart choice and
the Gray encoding into the code pins, about 19 cells, because synthesis had
merged the compare into the selects. Fix: the word's vote sign is computed in
the first word cycle from the word's marks and registered beside the half
counts, so that the update starts from a register. The next build missed by
0.535 ns after the clock tree, on the vote totals.

Word-rate enable folded into the counters' adds
-----------------------------------------------

In that build the paths that still missed started at the word_load flop and ran
through the 16-bit saturating add of the vote totals, since synthesis folds an
enable into the logic ahead of the flop, and the enable has one ck_word cycle
where the add has two. Fix: the counters add six bits a word and hand the carry
to the upper ten bits a word later, as the counters of the loop that updated
every ck_word did. The next build still missed by 0.387 ns after the clock tree:
one word_load flop drove some 300 flops a slice, through 1.2 ns of clock to Q
and three buffers. Fix: five copies of the pairing's toggle drive the enable, one
for each block, kept apart in synthesis. That build missed by 0.182 ns, on the
registered vote sign, whose popcount and compare took 7.4 ns of the first word
cycle, and on the code pins, where synthesis had again put the registered vote
ahead of the narrow adds (6.3 ns).

Fix, fifth build: the vote register holds each half word's early less late, the
sign of their sum is taken in the second word cycle, and the vote selects among
the next codes for both signs and a tie last, in a module that synthesis keeps
(``vote_select``). It missed by 0.174 ns after the clock tree, now on the narrow
add behind kp[7:5] plus the pending carry. A sixth build registered those steps
with the carry, which moved the add onto the wide fraction's path and missed by
0.274 ns, so it was reverted. The figures of this note are the flow's own after
its repair following the clock tree, from builds outside CI; the routed figure is
in the README.

Held vote recoded as a state machine
------------------------------------

The first build with the word-rate constraints stopped at floorplan: the held
vote of the integral path (values −1, 0 and 1) had been recoded by synthesis as
a state machine with word_load folded into its next state, so its flops carried
no enable in their names, and the constraints refuse a word-rate register
without one. Fix: the held vote and the registered vote sign are kept out of the
recoding (``fsm_encoding = "none"``).

Integrator read from two captures
---------------------------------

In the clean-clone CI run of commit 9495b5b the logic bench's register case read
one slice's integrator as 65,488: the case read the low field and the high field
(bit 16, sign-extended) each through a capture of its own, and the integrator
crossed zero between them. Fix: both fields are read from one capture. The case
then passed on that run's own fitted parameters, outside CI.

Comparator hysteresis lost at 1.71 V and −40 °C
-----------------------------------------------

On the extracted comparator of commit 844fd3a the static trip points were
±2.74 mV at tt, 1.71 V and −40 °C and ±0.25 mV at ss, 1.71 V and −40 °C, against
±7.85 mV at tt (the trip bench of ``signoff/front_end.toml``, first run, outside
CI). With signoff's 30 mismatch samples, PRBS7 through the front end made errors
at every sampling phase on 8 samples at tt_cold and on 13 at ss_cold, every wrong
bit of a sample at the same sent level, because the output fell back to one
state between pulses. No locked corner reaches that crossing, and the corners
document's comparator figures there came from the schematic before it was drawn.

Cause: the latch nmos at 0.15 µm has a higher threshold than the diode nmos at
0.3 µm, the starving devices ran in triode, and at 1.71 V and −40 °C the latch
current fell against the diode loads' while their gm/id rose. The latch's gain
over the node conductance fell from 1.23 at tt to 1.03 at ss_cold (operating
points of the schematic, outside CI).

Tried on the schematic, with DC sweeps at tt, tt_cold, ss_cold, ss, ff and
ff_hot_low (outside CI):

1. The latch on the rails, without starving devices, at 1.25 to 2.5 times the
   diode width. The hysteresis grew with the cold, but it rose from 1.3 to
   11.3 mV at tt between 1.3 and 1.45 times, and fell to 0 at ff_hot_low, so no
   width held at every corner.
2. The old latch behind an lvt nmos tail at 0.5 µm and a mirrored head. The
   tail stayed in triode, and the hysteresis was 6.6, 7.5 and 6.8 mV at tt,
   tt_cold and ss_cold but 3.7 mV at ss and 0.3 mV at ff_hot_low.

Fix (commit fd8dd60, layout 5d5a505): the latch nmos at 0.3 µm, both latch pairs
wide enough for weak inversion, the diode loads at 0.7 µm a finger, and a tail
source of lvt nmos at 0.5 µm with a pmos mirror of it as the head. Against the
input nmos that current rises by about half from 25 to −40 °C. The extracted
comparator's hysteresis is 7.6 mV at tt, 8.5 mV at tt_cold and 10.2 mV at
ss_cold, trip_width holds at both corners, and the PRBS7 row holds on all 30
samples at tt_cold (``signoff run signoff/front_end.toml`` on commit 96db4f0,
outside CI). With signoff's 30 samples at tt, one sample (12) misses the 98 mV
pulses, against four before, and no sample toggles more than once a transition
on the link pulse.

After that fix, 7 of 30 samples at ss_cold still lost lone bits, each of them
error-free at tt, 1.80 V and 25 °C in the same deck. The latch nodes are not
what is slow: they cross within about 100 ps of the pulse. The latch settles its
low node further from ct than its high node (on the nominal die at ss_cold the
held levels are 0.662 and 0.969 V about a ct of 0.852 V), and the buffer's first
stage trips near ct, so a node rising to its held level drives that stage only
tens of mV past its trip. The output rose 428 ps after the pulse and fell 285 ps
after it on the nominal die, and more than 500 ps on the slow side of a die whose
offset favours the other (the front-end prbs deck with the internal nodes saved,
on the extracted cell of commit 5d5a505, outside CI).

Tried on the extracted netlist of commit 5d5a505 with its widths edited, so that
every variant kept the same mismatch draws (the seven failing samples and the
nominal die at ss and ss_cold, outside CI):

3. The buffer's first-stage nmos at 4.5 µm with the tail unchanged fixed the
   seven, but turned the asymmetry round at ss (125 °C), to 236 ps rising and
   376 ps falling. Both buffer stages at 6 µm, the output stage halved, a weaker
   buffer pmos and a wider head each left samples failing or made more fail.

Fix (commit 676290c): the first-stage nmos at 4 µm against the pmos's 3 µm, and
the tail nmos at 0.6 µm with the head mirror's reference kept at 0.5 µm, in the
comparator and in rx_bias, so that the tail sinks less than the head gives and
the low node sits nearer ct. On the extracted cell (the same deck, outside CI) the output rises and falls
348 and 305 ps after the pulse at ss_cold, 240 and 341 ps at ss, 146 and 181 ps
at tt and 96 and 117 ps at ff, where the slower edge was 429, 341, 181 and 117 ps
before. The two nmos of each buffer are drawn on strips of their own and the cell
grows by 1 µm. 29 of the 30 samples are error-free at ss_cold and at tt_cold (the clean-clone
CI run of commit 676290c);
sample 30 errs at both and also at tt, 1.80 V and 25 °C, where its latch falls
back to one state about 3 ns into a run without a pulse (its offset exceeds its
hysteresis). The weaker tail narrows the hysteresis: 5.9 mV at tt against
7.6 mV, and 2.1 mV (tt) and 0.1 mV (ff) at 1.71 V and 125 °C against 3.7 and
1.3 mV (``benches/front_end.py trip`` at those points on commit 676290c, outside
CI), which stands on the pending list.

Interpolator clock stalls with mismatch at ss, 1.71 V and −40 °C
----------------------------------------------------------------

Both interpolators as rx_slice places them, at codes 21 and 37 from kit tie cells,
clocked through kit clock buffers and powered up by a 2 ns supply ramp from 0,
with the kit's mismatch on (``benches/clock_start.py`` at ss_cold, seeds 1 to 8,
a 32 ns run, on commit cc0978a, outside CI). On samples 1 and 4 an interpolator
had no output clock from 25 ns on, and its clock gate, which powers up shut,
never opened. On the samples that ran, the two outputs of one interpolator
started up to 10 ns apart, and on sample 6 the duty cycles were 42% and 71% with
ckb's rising edge 447 and 640 ps after ck's instead of 500.

Cause: the current copies of the symmetric amplifier are short-channel mirrors,
and their mismatch moves the two outputs' levels apart. On sample 1 at ss_cold
se_p swung 0.16 to 1.47 V and se_n 0.03 to 1.19 V, against 0.19 to 1.56 V on
both sides of the nominal die. se_n stayed above mid-supply for only about
200 ps a period, too short for its inverter to pull c2_n down against the weak
cross-coupled pair, which held c2_n high and c2_p at most 0.67 V. The counter
that opens the gate runs on that clock, so the gate stayed shut. The same decks
without mismatch run.

Tried on seeds 1 to 8 or on the failing ones among them, with the same bench
(outside CI). A device added or removed changes the mismatch draws of the devices
after it, so each variant was run on samples that had failed:

1. Input pair at 6.72 µm instead of 1.68, so that it steers its whole tail:
   4 of 8 samples still lost an output.
2. No cross-coupled pair: 3 of samples 1, 4, 5 and 6 lost an output.
3. nmos mirrors at 2.52/0.3 µm instead of 1.26/0.15, for half the mismatch:
   samples 1, 7 and 8 lost an output.
4. Each output ac coupled into a self-biased inverter, without the
   cross-coupled pair: sample 1 lost an output.

Fix: each amplifier output is ac coupled through a 26 fF MIM capacitor into its
inverter, which a 61 kΩ high-resistance poly resistor from its output biases at
its own trip point (a time constant of about 1.8 ns), and the weak cross-coupled
pair stays. The tail and bias devices written with m now give mult as well, so
that their mismatch is drawn for their whole area. On seeds 1 to 8 every output
ran, with duty cycles of 46.7 to 51.6% and ckb's rising edge 480 to 567 ps after
ck's (533 ps on the nominal die before). The interpolator's start state holds the
coupling capacitors empty, both plates at half the supply: held on c2_p alone,
a_p followed it to 0 through the resistor, and the sweeps at tt, ss and ss_cold
lost their first two cycles while it charged.

With signoff's 30 mismatch samples at ss_cold every output of both interpolators
runs at the input clock's period from 25 to 35 ns after the ramp, and both clock
gates open (``signoff run signoff/clocks.toml`` on commit 2930ee8, outside CI).
Without mismatch the data interpolator's sweep runs all 64 codes with no
reversal and no lost pulse at each corner of the corners document, with INL
4.3° at tt, 5.4° at ss, 6.5° at ff and 5.1° at ss_cold, and the idle rows hold
(``benches/blocks/pi.py``, schematic, on commit 2930ee8, outside CI). The
self-biased inverters draw current near their trip points, so an interpolator
draws 1.32 mA at tt against 1.10 mA before.

Comparator hysteresis at 125 °C
-------------------------------

Since the tail of commit 676290c the extracted comparator's static hysteresis is
2.15 mV at tt_hot_low, 0.10 mV at ff_hot_low and 0.94 mV at ff_hot against
5.86 mV at tt, and PRBS7 through the front end fails on 4, 10 and 8 of signoff's
30 mismatch samples there (``signoff run signoff/front_end.toml`` on commit
2930ee8, outside CI). The comparator bench misses 15 of 32 pulses of 98 mV and
toggles on 16 of 32 pulses of 22 mV at ff_hot_low and ff_hot.

Cause: the latch's loop gain over the node conductance at balance (the latch
pairs' gm over the diode loads' gm and gds and the input and latch devices' gds)
is 1.32 at tt and 1.55 at ss_cold but 1.13 at tt_hot_low and 1.02 at ff_hot_low
(operating points of the schematic with the latch nodes tied, outside CI). The
lvt tail's current falls against the input nmos's as the temperature rises, the
lvt input pmos's gds grows at ff and 125 °C, and the head gives 38% more than
the tail sinks there, against 24% at tt.

The trip bench's dc sweep gave no figure at ff and −40 °C, where the solver
landed on the other branch near the trip points. The bench now ramps the input
difference at 2 mV/µs from an operating point on the first point's branch; on
the extracted cell it agrees with the dc sweep within 0.07 mV wherever both
settle.

Tried with that ramp on schematic variants, in the comparator and rx_bias alike,
at tt and the twelve crossings of 1.71 and 1.89 V with −40 and 125 °C and tt, ss
and ff transistors (outside CI, on commit b507175's cells). The figures are each
crossing's hysteresis over that at tt. The cell as it stands gives 0.02 at ff,
1.71 V, 125 °C, 0.16 at ff, 1.89 V, 125 °C, 0.37 at tt, 1.71 V, 125 °C, 0.89 at
ff, 1.71 V, −40 °C, and 1.19 and 1.49 at tt_cold and ss_cold, whose row holds.

1. A standard-threshold tail beside the lvt one, 1 or 2 µm at 0.15 µm, or 2 to
   4 µm at 0.3 µm behind a local replica at the input stage's lengths, with or
   without a standard-threshold reference for the head; and a standard tail at
   0.3 µm alone. The best reached 0.66 at ff, 1.71 V, 125 °C, but in every
   variant tt_cold or ss_cold fell below their row (0.37 to 0.97), and the
   hysteresis at tt grew to 19 mV in the best. The standard tail alone fell to 0.65 at tt, 1.71 V at both
   temperatures.
2. More loop gain: diode loads at 0.42 to 0.6 µm, latch pairs at 8 and 4.5 or
   11 and 6 µm, the tail up to twice as wide or 1.2 to 2.7 times the head's
   reference. The best with both cold rows held, the tail at twice its width,
   reached 0.46 and 0.62 at ff and 125 °C and 0.69 at tt, 1.71 V, 125 °C, with
   16.9 mV at tt and 14.6 mV at ss, 1.71 V, 125 °C. Diodes at 0.5 µm reached
   0.33, 0.50 and 0.64 with 11.8 mV at tt, and at ss the comparator bench's
   amplitude search left a negative pulse of 110 mV uncaught and a 98 mV pulse
   took 397 ps against 247 ps (schematic). Diodes at 0.6 µm reached only 0.20
   at ff, 1.71 V, 125 °C, with the ss pulse threshold at 85 mV against 72.5 mV
   on the same schematic, where the drawn cell already gives 87.5 mV. The
   input pmos at 0.5, 0.7 or 1 µm (its gds is the larger part of the node's
   output conductance at ff and 125 °C), with the tail as it is or 1.5 times
   as wide as the head's reference, reached 0.22 to 0.35 at ff, 1.71 V,
   125 °C with the cold rows held, and 6.7 to 8.9 mV at ss, 1.71 V, 125 °C
   against 4.2 mV; with a narrower tail (2 µm against a 1.5 µm reference) it
   fell back to 0.02 (runs of the same kind after commit f205704).
3. The bias and the latch's form: the local replica nmos at 0.3 or 1 µm long or
   0.5 µm wide, a standard replica pmos, the tail back at 0.5 µm, tail and head
   reference at equal lengths, a tail and head copied from the input devices
   behind an input-geometry replica, and the pmos latch alone without the nmos
   pair and tail. None with both cold rows held passed 0.20 at ff, 1.71 V,
   125 °C; the copied tail and head left at most 0.3 mV at tt and the pmos
   latch alone at most 0.16 mV.

In every variant the hysteresis at 1.71 V is below that at 1.89 V for the same
transistors and temperature, and every gain at ff and 125 °C came with a larger
hysteresis at ss and 125 °C, which slows the ss pulse. Holding the row at all
twelve crossings needs a latch current whose share of the input current rises
in the cold, in the heat and as the supply falls, with the latch's loop gain
well above 1 at ff and 125 °C; no tail law tried gives that. The comparator is
unchanged, and its rows stand on the pending list with its own figures.

The trip bench now prints each die's static margin, the distance from zero input
to the nearer trip point. On signoff's 30 mismatch samples, extracted, 21, 26 and
25 dice hold one state alone at zero input at tt_hot_low, ff_hot_low and ff_hot,
against 1 at tt_cold and ss_cold and 4 at tt, 1.80 V and 25 °C
(``benches/front_end.py trip`` with each seed, on the layout of commit 8493053,
outside CI).


A check that outran CI's two hours with the front end and the clocks
--------------------------------------------------------------------

The landing CI run of commit c0cc8ba did not end within CI's 7,200 s, and the
clean-clone run of commit f205704, with the same benches, took 6,714 s. Its
bench runs took 47,600 CPU s, more than their cost alone: the blocks bench at tt
took 1,985 CPU s against 1,353 alone, a clock start run 171 to 283 against 134,
and the flow's first detailed routing pass 5:44 minutes against 3:52 on an
otherwise idle machine. The lanes, the fits and the front end's and the clocks'
runs queued on the same eight tokens, with every deck that holds an interpolator
(the sweeps, the lanes, the clock start) beside the flow's build for its 67.6
minutes. Such decks slow each other: one tt interpolator sweep took 436 CPU s
alone and 495 s beside the flow's routing, and four or eight at once took 605 to
633 s each, while eight front-end PRBS decks at once took 28 s each, as one did
alone (this machine, outside CI). Each transistor of the kit's continuous models
carries its own binned model cards, and these decks hold over a thousand
transistors.

Fix: the build holds two tokens while it synthesises, places and builds its
clock tree, which run on two threads at most, and four while it routes
(``flow/run.sh``). The clean-clone CI run of commit b1ef593, with that change and
the clock start runs queued behind the front end's, ended its lane check's spec
group after 4,435 s (5,172 s for commit f205704) and its faults 1,071 s later,
but its 31 clock start runs then ran last, and the whole run took 6,907 s against
6,714 s, with a blocks bench and two pytest runs of the work tree beside its last
35 minutes. The flow took 68.3 minutes against 67.6, so its routing, not its
tokens, sets its length. The clock start runs share the queue with the front
end's again.
Running the front end's decks beside the build, ahead of the lanes, was weighed
and not taken: signoff starts the lane's faults only when every bench of its
check has ended, so that check would end later.

The interpolator sweep now dwells three periods a code instead of four, at three
quarters of its cost (``benches/blocks/pi.py``). On the ac-coupled stage, with
the data load, it read every ck edge within 1.1 ps of the four-period sweep at tt
and 2.0 ps at ss, and every ckb edge within 1.5 ps at both, with INL 4.65°
against 4.28° at tt and 5.58° against 5.35° at ss; with both loads at tt, ss, ff
and ss_cold it had no reversal, missing edge or pin conflict (schematic, outside
CI). Three periods had left ckb
up to 6.4 ps off on the dc-coupled stage (Interpolator sweeps that cannot dwell
less on a code), whose settling differs.

Tried and not kept (this tree, outside CI):

- A clock start deck stepped at most 50 ps instead of 20 ps, at 85% of the cost,
  started every clock of samples 12 and 28 at ss_cold within 10 ps of the 20 ps
  runs, but those of sample 21 a whole period later, its last one 0.39 ns before
  the window opens at 25 ns, where 10 ps steps started them within 10 ps of the
  20 ps run; at 100 ps a clock of sample 12 started 2 ns later.
- A 25 ps step with trtol at 1 had spent more CPU on a sweep than the 12.5 ps
  step takes in all when it was stopped.
- Diodes against a 60% antenna margin after global routing (685 against 189 at
  30%) still left 8 nets over the ratios after detailed routing, and skipping the
  flow's own repair after global routing, so that every net was repaired against
  the 30% margin (282 diodes), left 14 against 9 in the clean-clone CI run of
  commit f205704. Global routing adds no diode to a net that already has one,
  and the nets that got diodes after detailed routing there were ten, among them
  the loop's gain inputs ``ki[3]``, ``ki[4]`` and ``kp[7]``, which fan out to the
  eight slices. The build still pays two repair rounds after routing, each with
  its pin access.

Comparator benches driven against the centre tap
------------------------------------------------

The comparator's block bench (``benches/rx_comparator.sp``) and the front-end trip
bench (``benches/front_end_trip.sp``) drove in_a and in_b from controlled sources
whose negative terminal was rx_bias's centre tap, behind 50 Ω. They forced no
level on ct, but an ideal element touched that node, and the block bench's trip
point copy had its tied inputs on an ideal source.

Fixed. One floating source between two bench nodes drives the pins through 50 Ω
on each side, so rx_bias alone sets the common mode, and the trip point copy
takes its level through 50 Ω. On the schematic the block bench's delays moved by
at most 0.015 ps at tt and ss and its thresholds by 0.0001 mV, and the trip
bench's points moved by at most 0.02 mV at ff_hot and ss_cold
(``benches/blocks/rx.py`` and ``benches/front_end.py trip``, outside CI).
