Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They
were given the requirements and the plan only, worked concrete cases by hand, and
reported faults that they could show. A second reading of the plan added the last
five cases. Each case below has its severity, the fix taken into the design, and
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
       rx_bias, for a loaded Q of at most 0.7
     - The lane prints ``ring_peak_mv`` at every corner, held to 20 mV by the
       project row ``ring``. The comparator bench sends the coil model's link
       pulse and counts extra toggles (row ``comparator_link_pulse``).
   * - A loaded Q of 1 still leaves an opposite lobe of 16% of the peak, about
       55 mV at tt, which a comparator with 3 sigma offset can toggle on.
     - Blocks the PRBS rows under mismatch
     - Damping budgeted for Q at most 0.7 (lobe about 4%), with the bridge
       current restoring the slow-corner peak
     - Same ``ring`` row. A mismatch run of the whole lane is not built yet.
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
     - None yet. The loop model and the logic bench are not built.
   * - The data-to-edge spacing carries both interpolators' INL, up to
       ±0.167 UI at the 15 degree limit.
     - Degrades margin
     - Each interpolator designed for 7.5 degrees INL. The spacing is budgeted
       from both measured tables at every code.
     - The blocks bench sweeps both interpolators through all 64 codes. The
       tracking run that uses both tables is not built yet.
   * - The model leaves out absolute delays (mux, predriver, interpolator
       insertion), so trained codes land off-centre on transistors.
     - Blocks ``prbs_misaligned`` and ``model_agreement``
     - Delays measured on transistors at the corner (ck_tx to the bridge current
       zero crossing, ck_i to the sampler clock at every code). The lane uses the
       mean code over the last 64 cycles of tracking.
     - The lane picks its codes from these block delays now. The model
       comparison is not built yet.
   * - A dead channel resting low passes training, because a self-synchronising
       PRBS7 checker accepts an all-zero stream.
     - Blocks ``logic_unreachable_calibration``
     - ACQUIRE needs early and late votes, CHECK needs 25% transitions, TRACK
       flags loss of signal
     - None yet. The logic is not built.
   * - Idle crossing into the slice through a synchroniser on ck_word can never
       be cleared, because ck_word stops.
     - Blocks wake
     - Idle goes straight to both interpolators and is synchronised on their own
       output clock ahead of a synchronous gate
     - The interpolator bench sets and clears idle and counts runt pulses. The
       logic cases are not built yet.
   * - The CPU estimate left out most transistor runs.
     - Misses the 30-minute aim
     - Every bench costed, corners and samples run in parallel
     - Each bench prints ``cpu_seconds`` and ``wall_seconds``, and CI prints its
       whole time.
   * - Skew between binary code bits can show the interpolator a code 180
       degrees away for a moment (31 to 32 seen as 0), putting a false edge on
       the sampling clock and slipping the divider.
     - Shifts every later word by two bits
     - The six code bits are registered inside the interpolator on its own
       clock, so the decoder sees one clean change
     - A bench that steps through all 64 code changes with skewed inputs is not
       built yet (pending).
   * - The word boundary need not survive an idle: if ck_d misses a number of
       cycles that is not a multiple of four, the words shift, and the
       self-synchronising checker cannot see it.
     - Wrong words after wake
     - None yet. A modulo counter on the ungated clock that releases ck_d only
       after a whole word is the intended fix.
     - None yet (pending). The wake test must compare whole words.
   * - The order of edge and data samples was not defined, so the demux and the
       phase detector could pair an edge with the wrong data bits.
     - The loop cannot lock
     - ck_e lags ck_d by 16 codes (0.5 UI), and edge[i] lies between data[i]
       and data[i+1]. The demux is built to this order.
     - The demux bench checks the order. A lane run that shifts ck_e and checks
       the votes from transistor outputs is not built yet (pending).
   * - The comparator layout was not planned, so the extracted rows could pass
       on the schematic.
     - Binding rows judged on the wrong netlist
     - A configuration of kind analog for the drawn comparator, with its
       extracted netlist used in the comparator and lane benches
     - None yet. The comparator layout is pending.
   * - The three corners never reach the skewed sf and fs, where the
       comparator's ratio of latch PMOS to inverter NMOS is most extreme.
     - Noted
     - ``make skew`` is to run the comparator and the lane at sf and fs
     - Not built yet.
