Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
were given the requirements and the plan only, worked concrete cases by hand, and
reported faults that they could show. A second reading of the plan added five
cases, and a review of the first transistor lane, made with its measured figures,
added the last nine. Each case below has its severity, the fix taken into the design, and
the test or run that covers it. Where no test exists yet, the table says so and
the item stands on the pending list (``signoff/pending``).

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
     - The loop updates every ck_word cycle with a 0.5-code step and two cycles
       of latency
     - The logic bench runs rtl/loop against model/loop.py cycle by cycle on
       a seeded vote stream and measures the latency (2 cycles). The blocks
       bench tracks 10^6 bits on the model and prints the worst phase error,
       which is 0.14 UI at tt against the ±0.1 UI budget (pending), with no
       bit error.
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
     - The crossed corners were run once on each block's shortest bench, and
       ``make skew`` runs the comparator bench and the lane at sf and fs
       (``doc/corners.rst``).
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
     - Demux bench shortened, lane cut to 164 bits, minutes set on each bench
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
