Design review
=============

The plan was reviewed against concrete cases before design work began, and each
fault below is stated with the case that shows it. A second reading of the plan
added five cases. The first transistor lane was then reviewed with its measured
figures, which added nine, and the landed slice was reviewed with figures
measured on it, which added ten more. A review of the check's use of the cores
added four cases, a review of the logic running once a word seven, runs of
the front end at 1.71 V and −40 °C one, and runs of the interpolators there with
mismatch one. Each
case has its severity, its fix and the test or run that covers it. Where no
test exists yet, the table says so and the item stands on the pending list
(``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 30 14 30 26

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The receive coil's differential mode is undamped (Q of 7 to 17 near
       6 GHz). Each pulse is followed by an opposite lobe larger than the
       comparator threshold, so the output toggles back.
     - Blocks the PRBS rows and eye width
     - Kit poly damping resistors from each coil end to the centre tap in
       rx_bias, now about 50 ohm for a loaded Q of about 0.45, and no
       speed-up capacitor in the bridge
     - The lane prints ``ring_peak_mv`` at every corner, held to 20 mV by the
       project row ``ring``. The comparator bench sends the coil model's link
       pulse and counts extra toggles (row ``comparator_link_pulse``).
   * - A loaded Q of 1 still leaves an opposite lobe of 16% of the peak, about
       55 mV at tt, which a comparator with 3 sigma offset can toggle on.
     - Blocks the PRBS rows under mismatch
     - Damping budgeted for Q at most 0.7 (lobe about 4%), with the bridge
       current restoring the slow-corner peak
     - Same ``ring`` row. The comparator bench sends the link pulse to each of
       its 30 mismatch samples (row ``comparator_link_pulse_mismatch``).
   * - The link budget used a mutual inductance that belongs to no coil in the
       table, and the first-order peak overstates a real reversal by about 1.5.
     - Blocks ``pulse_peak``
     - 6-turn coil (w 5 um, s 2 um) and a pulse taken from the coil model driven
       by the measured bridge current
     - model/coil.py prints L, M, the loaded self-resonance and the damped peak.
       The lane prints ``pulse_peak_mv`` at every corner.
   * - Four words of loop latency give a bang-bang limit cycle of up to
       ±0.24 UI, larger than the eye allows.
     - Blocks ``track_errors``
     - The loop updates once a 16-bit word with a 0.5-code step, and a word's
       votes first move the codes for the word three words later
     - The logic bench runs rtl/loop against model/loop.py cycle by cycle on
       a seeded vote stream and measures the latency from the vote register
       (one update). The blocks bench tracks 10^6 bits on the model and
       prints the worst phase error against the ±0.1 UI budget (pending, with
       the figure at each corner), with no bit error.
   * - The data-to-edge spacing carries both interpolators' INL, up to
       ±0.167 UI at the 15 degree limit.
     - Degrades margin
     - Each interpolator designed for 7.5 degrees INL. The spacing is budgeted
       from both measured tables at every code.
     - The blocks bench sweeps both interpolators through all 64 codes, and the
       model's tracking run uses both tables and prints
       ``model_spacing_error_ui``.
   * - The model leaves out absolute delays (mux, predriver, interpolator
       insertion), so trained codes land off-centre on transistors.
     - Blocks ``prbs_misaligned`` and ``model_agreement``
     - Delays measured on transistors at the corner (ck_tx to the bridge current
       zero crossing, ck_i to the sampler clock at every code). The lane uses the
       mean code over the last 64 cycles of tracking.
     - The model takes these delays from the block benches at the corner. The
       lane prints ``margin_error_pct`` (row ``model_agreement``) and
       ``model_transition_error_ps`` at every corner.
   * - A dead channel resting low passes training, because a self-synchronising
       PRBS7 checker accepts an all-zero stream.
     - Blocks ``logic_unreachable_calibration``
     - ACQUIRE needs early and late votes, CHECK needs 25% transitions, TRACK
       flags loss of signal
     - Logic bench cases dead_channel, stuck_at_zero, stuck_at_one,
       inverted_data and loss_of_signal, the row
       ``logic_unreachable_calibration`` and the planted fault
       ``logic_acquire_timeout``.
   * - Idle crossing into the slice through a synchroniser on ck_word can never
       be cleared, because ck_word stops.
     - Blocks wake
     - Idle goes straight to both interpolators and is synchronised on their own
       output clock ahead of a synchronous gate
     - The interpolator bench sets and clears idle and counts runt pulses. The
       logic bench stops ck_word while idle is set (idle_and_wake,
       reset_during_idle).
   * - The CPU estimate left out most transistor runs.
     - Misses the 30-minute aim
     - Every bench costed, corners and samples run in parallel
     - Each bench prints ``cpu_seconds`` and ``wall_seconds``, and CI prints its
       whole time. CI still takes longer than its 30-minute aim (pending).
   * - Skew between binary code bits can show the interpolator a code 180
       degrees away for a moment (31 to 32 seen as 0), putting a false edge on
       the sampling clock and slipping the divider.
     - Shifts every later word by two bits
     - The logic drives the six code pins with a Gray code from flops, so a
       single step moves one pin. The interpolator registers the pins on its
       own clock, decodes them and registers the decoded bits again.
     - ``benches/pi_code_skew.py`` takes all 128 single-step changes with the
       bits skewed by up to 200 ps and the arrival walking across the register
       edge (rows ``pi_skew_missing_edges``, ``pi_skew_extra_edges``,
       ``pi_skew_narrowest_pulse`` and ``pi_skew_code_changes``). The sweeps
       count lost clock pulses (rows ``pi_data_pulses`` and
       ``pi_edge_pulses``).
   * - The word boundary need not survive an idle: if ck_d misses a number of
       cycles that is not a multiple of four, the words shift, and the
       self-synchronising checker cannot see it.
     - Wrong words after wake
     - A 3-bit counter on the ungated interpolator clock lets the gate open
       only after a whole multiple of 8 cycles has been missed
     - The idle bench sets and clears idle at each of the 8 phases of the
       counter (row ``pi_idle_word``). The logic bench compares whole 16-bit
       words with those sent after a wake.
   * - The order of edge and data samples was not defined, so the demux and the
       phase detector could pair an edge with the wrong data bits.
     - The loop cannot lock
     - ck_e lags ck_d by 16 codes (0.5 UI), and edge[i] lies between data[i]
       and data[i+1]. The demux is built to this order.
     - The demux bench checks the order. The lane bench moves both codes 4
       codes early and 4 codes late on the transistor lane, and the votes of
       ``rtl/bbpd.sv`` on its words must point back (rows
       ``edge_order_early`` and ``edge_order_late``). At ss the early shift
       drew split votes until the link model took the transmitter's and the
       comparator's dependence on the run before each transition.
   * - The comparator layout was not planned, so the extracted rows could pass
       on the schematic.
     - Binding rows judged on the wrong netlist
     - A configuration of kind analog for the drawn comparator, with its
       extracted netlist used in the comparator and lane benches
     - ``signoff/comparator.toml`` (DRC, LVS, extraction and row
       ``drawn_pulses``) on the drawn comparator and rx_bias, whose extracted
       netlists every lane bench simulates
   * - The three corners never reach the skewed sf and fs, where the
       comparator's ratio of latch PMOS to inverter NMOS is most extreme.
     - Noted
     - Crossed corners defined for standalone runs (``CROSSED`` in
       ``thocs/spice.py``), and ``make skew`` for the comparator bench and the
       lane at sf and fs
     - Each block's shortest bench was run once at the crossed corners
       (``doc/corners.rst``). ``make skew`` runs the comparator bench and the
       lane at sf and fs.
   * - The comparator's offset on the pulse scale is about five times its
       window: 7 of 30 samples miss 98 mV and 6 toggle on 22 mV at tt, and at
       ss the threshold passes 98 mV.
     - Blocks the comparator rows
     - Pulse threshold budgeted at 45 to 75 mV and offset at 6.7 mV sigma. Diode
       loads set the inverter outputs' conductance, and a starved CMOS latch
       shifts the threshold, so the corners hold. The offset is still
       about 12 mV sigma on the drawn comparator (pending).
     - The comparator bench prints ``ignore_mv`` and ``catch_mv`` at every
       corner and sample. The crossed corners are in ``doc/corners.rst``.
   * - The bridge stalls halfway through each reversal, and its ss current was
       budgeted from the wrong tt current.
     - Blocks ``pulse_peak`` at ss
     - Legs switched together with a short overlap, speed-up capacitors across
       the current-setting resistors, 17 mA at tt
     - The bridge bench prints the reversal, the peaks in each received pulse
       and the pulse at the pins. The lane's ``pulse_peak`` row at every corner.
   * - The sampler builds its own data complement while the comparator's outb
       drives nothing.
     - Degrades margin at ss
     - Each sampler takes out and outb
     - The sampler bench prints both decision instants.
   * - The sampler's push-out aperture is no error window, and the model must
       not take it as one.
     - Blocks the model rows
     - The model takes the decision window and the two instants
     - The sampler bench prints ``sampler_window_ps``, and the model's
       parameter file records which figures it used.
   * - At ss the model must agree within about 6 ps.
     - Blocks ``model_agreement``
     - The comparison runs with the reference jitter off, on the lane's own bits
       and codes. The comparator model is fitted on a transistor run through
       the coil model.
     - ``margin_error_pct`` and ``model_transition_error_ps`` at every corner
   * - The quiet aggressor coil floats, and every lane operating point fails to
       a transient start.
     - Hides start-up faults
     - A quiet aggressor bridge holds the coil's ends low. A run whose operating
       point needs a transient start or fails source stepping is an error.
     - ``tests/test_spice.py`` and every bench run
   * - The CI budget is about three times low.
     - Misses the 30-minute aim
     - Demux bench shortened and minutes set on each bench. The lane runs for
       the length set in ``benches/lane.py`` (``LANE_BITS``, 156 bits with
       128 compared after 12 ns of settling).
     - Each bench prints ``cpu_seconds``. CI is still over its aim (pending).
   * - A code picked from block delays lands far off the eye centre at ss.
     - Degrades the ss margin
     - The lane runs on the codes that the RTL trained on the model at the
       corner
     - Row ``logic_codes`` at every corner
   * - A wall-clock limit inside a bench makes CI's verdict depend on the
       machine's load.
     - A good submission can fail to land
     - No time limit inside a bench. signoff's minutes guard against a hang.
     - The clean-clone CI run
   * - The comparator holds its state by too little hysteresis. Slow-ramp trip
       points of the extracted comparator over signoff's 30 mismatch samples at
       tt give a static offset of 5.2 mV sigma against a static hysteresis of
       ±7.8 mV (±5.8 mV at ss). Three samples have more offset than hysteresis
       and fall back to one state after every pulse, which is their bench
       failure. Three more keep 1.1 mV of margin or less, so a 22 mV pulse can
       flip them, and two of those pass only because their late flips fall
       outside the counting window. The pulse threshold is about seven times
       the static hysteresis, and the delay at 200 mV is longer than the pulse.
     - Blocks ``comparator_catches``, ``comparator_ignores`` and
       ``comparator_link_pulse_mismatch``, which no budget on the offset on the
       pulse scale can close
     - The pulse window is budgeted with 3 sigma of static offset,
       T·(1 ± 3σ/H) within 30 to 90 mV at tt for pulse threshold T, static
       hysteresis H and static offset σ. The offset is to be roughly halved,
       the hysteresis raised to about ±20 mV and the comparator made two to
       three times faster.
     - The comparator bench's static trip points and a project row on the
       static margin of all 30 samples (pending until the comparator is
       redesigned)
   * - The loop's single-cycle update of the 22-bit phase does not close at the
       slow corner. The routed logic misses setup at ss_100C_1v60 by 5.66 ns,
       from the held vote count (``late_held``) through the vote compare, the
       step select, a carry-save layer and the carry chain into the Gray code
       flops. At synthesis level the best exact restructuring reaches −2.5 ns
       after sizing, and a bare registered 22-bit add alone misses by 0.74 ns.
       The vote popcount, mapped as a ripple of full adders, misses by 3.7 ns
       on its own, and synthesis maps against the typical library.
     - Blocks ``flow_setup_slow``, and keeps repair_timing busy for most of the
       flow's 73-minute build
     - The loop's arithmetic is split by speed. A narrow proportional phase
       takes ±K in one cycle from candidates computed beside the vote compare,
       the integral path is pipelined and hands its carry on a cycle later, the
       popcount is built as 3:2 adder trees cut at the hold register, and
       synthesis maps against the slow library.
     - ``flow_setup_slow`` and the hold rows at both corners. The logic bench's
       cycle-by-cycle case of ``rtl/loop`` against ``model/loop.py``. The model
       rows at every corner.
   * - Benches share results, and some rows cannot fail. The blocks and lane
       benches of one sign-off run share their fitted block runs and the fit
       through a folder in the run, and the flow bench prints the figures of a
       build that ``make check`` started before sign-off. The logic bench
       closes its loops around a committed parameter file and fills its missing
       fields with defaults without a warning. ``codes_from_logic`` prints a
       literal 1, the tracking run's ppm, jitter, frequency and drift rows print
       the values that the run was given, and the comparator bench's link pulse
       takes its bridge figures from a constant table, with the tt entry at sf
       and fs.
     - Rows judged on figures that their run did not make, and ``logic_codes``
       and five model rows cannot fail
     - Every bench makes its own figures in its own run. The logic bench fits
       its tt model in its run and fails on a missing parameter,
       ``codes_from_logic`` compares the codes tied in the deck with those that
       the RTL printed, the model's conditions are measured from the link's own
       edges, and the link pulse takes the corner's bridge bench and fails at an
       unknown corner.
     - Each repaired figure has a test with a known answer and a missing or
       garbled input. No bench reads another bench's results.
   * - The damping resistors in both netlists are not the drawn ones. Each is
       one square of kit poly (50 ohm at tt), and its heads add about 16 ohm,
       estimated from the kit's contact resistance, that neither the
       schematic nor the extraction carries. Every lane therefore simulates
       50 ohm against about 66 ohm drawn, close to an earlier 63 ohm attempt
       whose ring at ss was 12.4 mV against 7.1 mV.
     - Ring, pulse and eye rows judged on a receiver that is not the drawn one
     - The drawn resistance, heads included, equals the simulated one within
       5%, either by a resistor whose heads are a small share of it or by heads
       that the netlists carry
     - The ring, pulse and eye rows rerun after the damping is drawn as
       simulated (pending)
   * - At ss, 1.71 V and −40 °C, a point inside the specified supply and
       temperature range, the interpolator's sweep stops with ck high after a
       code change. Its cross-coupled pair sits behind self-biased inverters
       whose swing there is too small to flip it.
     - The slice fails on a slow die when cold, at a point that no locked
       corner runs
     - A CML-to-CMOS stage that works at every point of the range
     - The sweeps bench of ``signoff/clocks.toml`` at ss, 1.71 V and −40 °C,
       with rows on lost pulses, reversals and INL
   * - A check takes nearly all of CI's two hours. The clean-clone CI run of
       commit d1ae1a4 took 7,483 s and the landing CI run of commit b51e8f8
       6,504 s. The main lane costs about 7 CPU seconds a bit, set by Newton
       iterations on a 12,231-equation matrix of which the interpolators hold
       62%, and the two edge-order lanes cost as much again. Each interpolator
       sweep costs 805 to 994 CPU seconds, the comparator bench steps at 1 ps,
       and the flow's build takes 73 minutes while repair_timing works on a
       5 ns miss.
     - Every submission risks CI's limit, and the rows above cannot be repaired
       in one try
     - A CPU budget for each bench, with no shared results. A clean-clone CI
       run must end within 60 minutes on 8 cores and aims at 30.
     - Each bench prints its CPU seconds, and the README's bench-cost table
       comes from a clean-clone CI run.
   * - ``make lane CORNER=tt`` on a fresh clone reads
       ``cells/rx_comparator.spice``, which carries no wire loads now that the
       comparator is drawn. It therefore simulates neither the extracted nor a
       loaded comparator, and its eye and margin differ from those of the
       sign-off.
     - The README's first command reports a receiver that is not the
       signed-off one
     - ``make lane`` builds the layouts and their extraction first and runs the
       extracted netlists, as ``make corners`` does
     - ``make lane`` builds and extracts the layouts first and prints which
       netlists it ran.
   * - Hysteresis of four sigma of static offset does not keep 30 samples
       inside the pulse window. A sample's pulse thresholds are about
       T(H ± V)/H for its static offset V. With H at 4 sigma and T at 60 mV, a
       sample beyond 2.67 sigma fails, which happens in one draw of 30 samples
       in five. At T of 75 mV every draw misses 100 mV pulses, and at 45 mV
       half the draws toggle on 20 mV pulses.
     - Blocks ``comparator_catches`` and ``comparator_ignores``
     - The pulse window budget with 3 sigma of static offset, as for the
       comparator's hysteresis above
     - The comparator bench's static trip points and a project row on the
       static margin of all 30 samples (pending until the comparator is
       redesigned)
   * - A figure-8 coil in the same 120 um footprint (two 59 um loops) couples
       0.33 to 0.60 nH misaligned along the loops, against 1.10 nH for the
       square coil, so the ss pulse falls to 69 to 126 mV, and raising the
       current to reach 200 mV would cost 31 to 52 pJ/b. The bank's deck holds
       about 9,800 equations, so six decks a corner would cost 9,500 to 15,500
       CPU seconds of a check.
     - Blocks ``pulse_peak`` and energy for figure-8 channels, and the CI limit
     - The coil model sets the figure-8 footprint and current, the figure-8
       channels are held to the pulse, crosstalk and eye rows there, and the
       bank is a make target with one short run at tt in a check
     - The bank bench (not built yet, pending)
   * - With the whole loop moved to 125 MHz, the worst phase error over 10^6
       bits with 200 ppm, 0.3 UIpp at 2 MHz and 3 ps rms of jitter is about
       0.16 UI. Half the 0.55 UI eye at ss, less the spacing error, the sampler
       window and the jitter, is smaller than that.
     - Blocks ``track_errors`` and wake, if the whole loop moved
     - Superseded by the next case but one: the whole loop moved to the word
       rate, because a loop updating every 4 ns did not close at ss, and the
       0.55 UI eye of this case is 0.83 UI as measured.
     - The model rows at every corner, the margin at 10^-12 among them.
   * - A loop that updates every 4 ns does not close at the slow corner,
       however its arithmetic is split: after five restructurings the routed
       logic missed setup at ss_100C_1v60 with 5% derate by 1.455 ns, with
       clock to Q of 0.8 ns and a clock latency of about 1.5 ns.
     - Blocks ``flow_setup_slow``
     - Everything after the 1:2 pairing loads on the edges that load the word
       register and runs once a 16-bit word, with the integral step four
       times larger per update. The paths among those registers have two
       ck_word cycles (``flow/thocs_logic.sdc``).
     - ``flow_setup_slow`` and the hold rows at both corners, the logic
       bench's cycle-by-cycle case of rtl/loop against model/loop.py, and the
       model rows at every corner.
   * - Each slice's counters were held twice, in the slice's 92-bit snapshot
       and the register block's shadow, 1,472 of the logic's 6,303 flops.
     - Area and flow time
     - One copy in the slice, taken only on a capture
     - The flow bench prints ``flop_count``. The logic bench's
       ``counter_capture`` case.
   * - A word-rate loop with one full-width phase add is marginal at ss, and
       an edge code added behind the data code misses.
     - Would give back the margin that the word rate buys
     - The phase update stays split: the narrow phase takes the step and the
       integral carry in one short add, the wide fraction hands its carry on
       a word later, and the edge code has its own narrow accumulator.
     - ``flow_setup_slow``, and the model's tracking figures at every corner
   * - The word-rate loop's tracking figure was taken with the code one word
       too early: the RTL's chain (word register, vote register, code) moves
       the code for the word three words after the one counted.
     - Budget only
     - The model follows the RTL's chain (L = 3 in model/loop.py's
       convention).
     - The model rows at every corner on the RTL's own chain, and the logic
       bench's cycle-by-cycle comparison of every slice with its model twin
   * - Training compared its counters a cycle ahead and judged a CHECK window
       in a cycle that carried no word. With a word in every cycle its window
       count drifts, and CHECK never reaches its 2048-word time-out, so an
       inverted stream stays in CHECK.
     - Calibration that cannot succeed would never fail
     - Each window is judged on its last word, and CHECK times out after its
       16th window.
     - The logic bench's ``inverted_data`` case, which reaches FAIL with the
       errors cause at the time-out
   * - With the register block's shadow gone, rdata would sample a slice's
       copy on every register edge, and with the register clock and ck_word
       from different sources a field could read half old and half new.
     - Wrong or metastable counter reads
     - The copy is taken only when software writes its CAPTURE bit, held
       until the next capture, and its synchronised acknowledge is a status
       bit that software reads first.
     - The logic bench's ``counter_capture`` case reads every field while the
       counters run and finds the held values, and fails on a copy that
       follows the counters.
   * - Two-cycle paths on either clocking option: a divided clock with a
       multicycle path on top would be timed at 16 ns, and flops on a
       word_valid that rises a cycle after the word register loads would see
       4 ns paths declared as 8.
     - A silent setup failure at ss
     - ck_word with an enable: every word-rate register loads on the same
       edge as the word register (``word_load``), and setup 2 and hold 1
       apply only among them. The constraints pick them by name and stop the
       flow on a register there whose name shows no enable, or on a slice
       where they find none.
     - ``flow_setup_slow``, with the constraints read against the RTL's
       enables in every build
   * - The check kept a load of 15 to 22 on 8 cores. signoff ran up to 8 bench
       runs at once, the blocks, lane and logic benches each started their own
       pool of workers, the flow ran 8 threads, and both configurations and
       pytest ran side by side. One demux deck took 31.0 CPU s alone and 46.1
       with 16 copies at once.
     - About half of the check's CPU was contention, and its time neared CI's
       limit
     - Every simulation holds one of the machine's core tokens
       (``thocs/cores.py``), queued by priority with the flow first. signoff
       starts every bench run at once, a bench lends its token while its
       workers run, and the flow holds a token for each of its 4 threads.
     - Every bench prints ``cpu_seconds`` and ``load_average``; the README's
       cost table comes from the clean-clone CI run of commit 2daad00.
   * - signoff runs the faults after the spec group, and both faults of
       ``signoff/lane.toml`` rerun the logic bench, whose two workers left six
       cores idle.
     - A long fault phase after the spec group
     - A bench's pool is as wide as its work and takes the tokens that are
       free, so the two fault runs share the whole machine. The interpolator
       sweep takes 27% fewer Newton iterations on precomputed code pins.
     - The README's cost table gives the spec group's and the fault phase's
       wall time from the clean-clone CI run of commit 2daad00.
   * - 18,500 CPU seconds on 2 cores take about 150 minutes, beyond CI's 120.
     - Nothing would land on a 2-core machine
     - None within the check. The project runs on 8 cores and cuts CPU where
       it can, the interpolator sweep first.
     - The whole check's CPU seconds, summed from every bench that the clean-clone CI run of commit 2daad00
       printed, in the README's cost table.
   * - Per-corner budgets set at tt miss at tt and ff: the lane at tt repeats
       both sweeps, the main lane and the edge-order lanes, and ff costs 1.22
       to 1.27 times tt.
     - ``budget_bench_cpu`` misses by design
     - Each budget is set at its worst corner, and the edge-order lanes run at
       tt alone, since the vote's polarity is set by wiring, not by the corner
       (their rows hold ``corners = ["tt"]``).
     - Every bench prints its CPU seconds and load. ``budget_bench_cpu`` in
       ``signoff/pending`` gives each bench's worst corner from the clean-clone CI run of commit 2daad00.
   * - At 1.71 V and −40 °C the latch's hysteresis collapsed (±0.25 mV at ss);
       13 of 30 dice failed PRBS7.
     - Blocks PRBS when cold
     - Latch at 0.3 µm, starved by a cold-rising lvt source; buffer trips between held levels
     - ``signoff/front_end.toml``
   * - Since that repair the hysteresis narrows at 125 °C (0.15 mV at ff,
       1.71 V); 10 of 30 dice fail PRBS7.
     - Blocks PRBS when hot
     - Open: three recorded families of tail, loop-gain and bias changes fell short
     - ``signoff/front_end.toml``, pending rows
   * - At ss, 1.71 V and −40 °C, mismatch moved the interpolator's amplifier
       levels apart; 2 of 8 dice lost their clock.
     - Blocks the slice on some dice
     - Outputs ac coupled into self-biased inverters
     - ``signoff/clocks.toml``
