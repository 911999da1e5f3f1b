# thocs

thocs is one data bit of a 2 Gb/s inductive-coupling link in SKY130 (1.8 V ±5%,
−40 to 125 °C). It joins a stacked SRAM die to the logic die beneath it through
30 µm of thinned silicon and adhesive, between two coils of 120 µm outer
diameter, with no pad and no ESD. The transmitter reverses the current in its
coil at every data transition. The receive coil sees a short pulse whose
polarity is the new bit, and a hysteresis comparator turns the pulses back into
NRZ. Two phase interpolators place the half-rate data and edge clocks, a 1:8
demux hands 250 MHz words to the logic, and a bang-bang loop in the logic trains
and tracks the interpolator codes.

```
 tx die                                            rx die
 d_even ─┐                                    ┌───────────────┐   ┌ sampler d0 ┐
 d_odd ──┤ tx_mux2 ├─┤ tx_predriver ├─┤ tx_hbridge ├─ coil ≈≈ coil ─┤ rx_comparator ├─┼ sampler d1 ┼─┤ demux ├─ data[7:0] edge[7:0] ck_word
 ck_tx ──┘                                  centre tap │     └─ out, outb ───┘   └ sampler e0,e1 ┘
                                            rx_bias (replica, MIM bypass, damping)
 ck_i ck_q ─┬─ pi (data) ── ck_d ── d0 (rising), d1 (falling), demux
            └─ pi (edge) ── ck_e ── e0 (rising), e1 (falling)
 logic, each bit: 1:2 deserialiser, Alexander votes, second-order loop, codes, training, PRBS, registers
```

Every block is a hand-written SPICE subcircuit of kit devices in `cells/`, with
junction areas, estimated wire loads and the reason for each size beside the
device. The comparator and its bias are drawn (`layout/rx_comparator.py`,
`layout/rx_bias.py`), and their extracted netlists stand in for their schematics
in every bench, so those schematics carry no wire loads. The sizes come from gm/ID and delay tables that `design/tables.py` makes
from the kit's models. One static flip-flop (`cells/dff.spice`) is placed in the
transmit mux, the interpolators and the demux. `levels/` joins the leaves into the
transmit and receive slices. The coupled coils are modelled, not drawn, by
`model/coil.py`.

The transmit bridge sets its current with kit poly resistors and reverses it
with its legs switched together with a short overlap. In the CI run of the results
below its bridge bench gave 17.0 mA at tt and 13.5 mA at ss, reversed in 55 ps
and 53 ps (20 to 80%). The receive coil is damped by about 50 ohm of kit poly from
each end to the centre tap, for a loaded Q of about 0.45. The comparator puts an inverter on each
coil end, diode-connected inverters on their outputs and a starved CMOS latch
between them. The latch's tail is an lvt nmos source at 0.6 µm gated by a local
replica inverter, and its head a pmos mirror of a 0.5 µm reference, so the tail
sinks a little less than the head gives. Against the
input nmos that current rises by about half from 25 to −40 °C, which offsets the
inverters' rising gm/id, so the static hysteresis is wider at 1.71 V and −40 °C
than at the typical corner. Its replica in rx_bias sets the centre tap on the
trip point. Each buffer's first stage has a 4 µm nmos against a 3 µm pmos, so it
trips below the centre tap, between the latch's held levels. Each sampler takes both `out` and
`outb`. The logic drives each interpolator with a Gray code from flops that load
with the loop's next phase, so a code step moves one pin. The interpolator
registers the pins on its own clock, decodes them to its step and quadrant bits
and registers those again, so a step that meets the register edge is taken as
the old code or the new one, however the pins are skewed. A 3-bit counter on the
ungated clock lets an idle remove only whole multiples of eight cycles, so the
word boundary survives an idle.

Each interpolator mixes its quadrature inputs in a current-steered CML core,
rounds the mixed square waves with two poles and turns them to CMOS in a
symmetric amplifier dc coupled to the mixer. Its nmos pair feeds pmos diode
loads, and copies of one side's current pull each output up while a mirrored
copy of the other side's pulls it down, so the outputs swing nearly rail to rail.
Mismatch of those copies moves the two outputs' levels apart, so each output is
ac coupled through a 26 fF MIM capacitor into an inverter that a 61 kΩ feedback
resistor biases at its own trip point, and a weak cross-coupled pair averages
the two sides' edges. The coupling settles within a few nanoseconds of power-up
and the clock never pauses, so a code step settles in the mixer and the register
alone. The stage runs at ss, 1.71 V and −40 °C, where the mixer gives 0.43 V peak
to peak. An interpolator draws 1.32 mA at tt (its sweep on the schematic of
the work tree that became commit 2930ee8, outside CI).

## Results

All figures below come from the clean-clone CI run of commit 2d275a6 (`.ci/run`,
empty HOME), in which signoff ran the benches of `signoff/lane.toml` at each
corner, unless a paragraph names another run. `signoff/lane.toml` ended SIGNOFF
OPEN with 54 of 57 rows met, the three others being on the pending list, after a
spec group of 4,530 s. The comparator
and rx_bias are their extracted layouts (Magic, capacitance only). Every other
block is its schematic, with kit transistors, junction areas and estimated wire
loads, and the coils come from the coil model. At each corner the block benches
fit the link model, the RTL trains one slice on that model in Icarus, and the
transistor lane carries 156 bits of PRBS7 at 2 Gb/s through coils misaligned by
10 µm on the trained codes. The 128 bits read after 12 ns of settling are
compared with those sent. No noise is simulated, so these bits prove no error
rate.

| figure | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| bit errors, lane | 0 | 0 of 128 | 0 of 128 | 0 of 128 |
| trained codes, data and edge (training words) | | 13, 29 (219) | 7, 23 (199) | 53, 5 (213) |
| codes read back from the deck equal the RTL's | 1 | 1 | 1 | 1 |
| pulse peak at the comparator input | ≥ 200 mV | 382 mV | 347 mV | 426 mV |
| opposite lobe within 1 UI after a pulse | ≤ 20 mV (project row) | 0.9 mV | 7.1 mV | 0.5 mV |
| eye width at the comparator output | ≥ 0.55 UI | 0.95 UI | 0.72 UI | 0.98 UI |
| sampling margin, lane and model |  | 0.402, 0.397 UI | 0.302, 0.303 UI | 0.430, 0.430 UI |
| model against lane | ≤ 20% | 1.3% | 0.2% | 0.06% |
| largest transition-time difference, model and lane |  | 2.8 ps | 7.5 ps | 6.6 ps |
| energy per bit | ≤ 25 pJ/b at tt | 20.0 pJ/b | 15.8 pJ/b | 25.9 pJ/b |
| edge-order votes, net, codes moved 4 early and 4 late | ≥ 1 at tt (project rows) | 13, 13 | not run | not run |
| interpolator INL, data and edge | ≤ 15° | 4.6°, 4.7° | 5.6°, 5.6° | 6.5°, 6.5° |
| code-skew bench: missing and extra edges, narrowest pulse | 0, 0, ≥ 250 ps (project rows) | 0, 0, 459 ps | 0, 0, 450 ps | 0, 0, 459 ps |
| eye lost to the aggressor | ≤ 0.05 UI (stretch) | 0.0075 UI | 0.0137 UI | 0.0037 UI |

The energy at tt splits into 15.4 pJ/b in the bridge and predriver, 0.15 in the
mux, 1.41 in the bias and comparator, 2.28 in the two interpolators and 0.74 in
the samplers and demux. The model's sampling margin is taken with the reference jitter
off, on the same bits and codes as the lane.

The model's estimates come from the blocks bench at each corner. It tracked
10^6 bits with no bit error at tt, ss and ff, with the conditions measured on the
Link's own edges: 200 ppm, 0.3 UIpp of sinusoidal jitter at 2 MHz and 3.01 ps
rms of reference jitter. Training ended after 213, 193 and 322 words (limit
4096), the slice was error-free from the first word after an idle with 0.25 UI
of drift (limit 64), and the worst phase error while tracking was 0.18, 0.25 and
0.20 UI. The margin at 10^-12, extrapolated from the measured Gaussian tail of
the tracked bathtub, is 0.58, 0.23 and 0.57 UI; the stretch row of 0.3 UI, which
gates nothing, is missed at ss. The lane's
own RTL training keeps the same reference jitter on, because a noiseless model
once held the loop on its unstable point (`doc/failures.rst`).

The extracted comparator catches every 98 mV pulse and ignores every 22 mV pulse
at tt, ss and ff, and its amplitude search puts the pulse threshold at 55.0 mV at
tt, 87.5 at ss and 40.0 at ff. With signoff's 30 mismatch samples at tt, samples
6, 10 and 20 miss 16, 15 and 1 of 32 pulses of 98 mV and toggle on 16, 16 and 1
of 32 pulses of 22 mV, and no sample toggles more than once a transition on the
coil model's link pulse. The pulse
offset is 11.5 mV sigma over the 30 samples (the same bench on commit 676290c,
outside CI). The link
pulse is driven by the bridge current of the comparator bench's own transmit
run at each corner.

At tt and ss with 1.71 V and −40 °C the extracted comparator's static hysteresis
is ±7.03 mV and ±8.77 mV, 1.19 and 1.48 times the ±5.91 mV that the same runs
give at tt, 1.80 V and 25 °C (`signoff run signoff/front_end.toml` on commit
54f15df, outside CI). PRBS7 through the front end is error-free over 128 bits at
its best sampling phase on 29 of the 30 samples at both points. Sample 30 errs
at both, as it does at tt, 1.80 V and 25 °C. At 125 °C the hysteresis narrows to
±2.22 mV at tt and 1.71 V, ±0.15 mV at ff and 1.71 V and ±0.97 mV at ff and
1.89 V, and 4, 10 and 8 of the 30 samples make errors there. At the other seven
crossings of 1.71 and 1.89 V with −40 and 125 °C it is 0.59 (tt, 1.89 V,
125 °C) to 1.74 (ss, 1.89 V, −40 °C) times that at tt, below 1 at four of them,
and the nominal die is error-free at each. These rows stand on the pending
list. On the 30 samples, samples 6, 10, 15 and 20 hold one state
alone at zero input at tt, 1.80 V and 25 °C, with static margins of −3.94,
−0.54, −0.59 and −0.95 mV, and sample 6 does so at tt, 1.71 V and −40 °C
(−3.28 mV), where the other 29 hold both states (`signoff sim
signoff/front_end.toml trip --corner tt_cold` on commit 2294c9a, outside CI).

At ss, 1.71 V and −40 °C both interpolators' sweeps run all 64 codes with no
reversal, lost pulse or pin conflict, with INL 5.49° (data) and 5.41° (edge)
(`signoff sim signoff/clocks.toml sweeps --corner ss_cold` on commit 2294c9a,
schematic, outside CI).

The logic bench ran its 13 cases on the model fitted at tt with none failed, the
reset test with no unknown output, and no latch in synthesis. The flow bench's
routed figures are in the Logic flow section. Every row that is not met stands
in `signoff/pending` with its figure and reason, and `doc/failures.rst` gives the
causes.

`make datasheet` writes `doc/datasheet.rst` from the tables of the latest signoff
run: every row by corner with the netlists that made it, and the plots of
`doc/plots/` (the coil model's transfer impedance from `python3 -m model.coil
--plot`, the eye at the comparator output at ss, a bathtub from the model, a
training trace from the logic bench and the drawn cells, from `make plots`).
The committed `doc/datasheet.rst` and the eye, bathtub and training plots were
made from the same CI run.

### Bench costs

The check paces itself on the machine's eight cores. Every simulation, Icarus
run and build step runs under one of the machine's core tokens
(`thocs/cores.py`), an flock lock on a file in `/tmp/thocs-cores` that the
kernel frees when its holder exits, so the benches of a check never run more
simulators than there are cores. signoff starts every bench run of
`signoff/lane.toml` at once (`-j 64` in `make check`), and each run waits for its
token in a queue served by priority and then by arrival: the flow (0), the lanes
(1), the blocks, logic, code-skew, aggressor and comparator benches and the
interpolator sweeps of `signoff/clocks.toml` (2), and
pytest with the runs of `signoff/front_end.toml` and `signoff/clocks.toml` (3),
which fill the cores once the lane's check has its tokens; their minutes reach
to 118, since they wait behind it. Decks that hold an interpolator slow each
other and the build's routing, while eight decks without one run at their cost
alone. A bench holds its token while it runs and lends it while it waits for
its own workers, each of which takes a token of its own, so a bench's pool is as
wide as its work and the two logic benches of the fault phase share the whole
machine. The flow builds on four threads and holds two tokens while it
synthesises, places and builds the clock tree, which use two threads at most, and
four while it routes, and `signoff/comparator.toml` runs beside it under two. Every bench
prints `cpu_seconds`, `wall_seconds`, and the mean and the largest one-minute load
average sampled every 10 s while it ran (`load_average`, `load_peak`). A bench's
wall time counts from its first token, and lent tokens are waited for again.

The table comes from the clean-clone CI run of commit 2d275a6. The budgets are
those of each bench at its worst corner, about 18,500 CPU seconds for a whole
check of the lane.

| bench, each corner | CPU s (tt, ss, ff) | wall s | load, mean (largest) | budget, CPU s |
| --- | --- | --- | --- | --- |
| lane (its fitted block benches, RTL training, the main lane, and at tt the two edge-order lanes beside it) | 3168, 2158, 2726 | 1920, 1660, 2124 | 8.2 to 8.3 (10.23) | 2600 at tt, 2200 at ss and ff |
| blocks (its fitted block benches, the interpolator's idle, demux, coil, model rows) | 1194, 1170, 1407 | 1952, 2019, 2882 | 8.3 to 8.5 (9.87) | 950 |
| comparator (33 runs, 30 of them mismatch samples at tt) | 17 to 28 a run, 692 in all | 16 to 26 a run | 8.1 to 9.0 (9.16) | 25 a run |
| code skew (its two halves side by side) | 406, 358, 489 | 2996, 2997, 2999 | 8.3 (9.87) | 300 |
| aggressor | 193, 142, 233 | 196, 142, 239 | 7.3 to 8.5 (9.12) | 300 |
| logic (one corner, with its own tt fitted benches) | 1134 | 2870 | 8.3 (9.72) | 900 |
| flow (one corner, 4 threads) | 12,631 | 4384 | 8.2 (10.16) | 3600, 15 min wall |
| front end, prbs (162 runs at the twelve crossings, 150 of them mismatch samples) | 33 to 56 a run, 6,950 in all | 32 to 56 a run | 7.5 to 8.7 (8.85) | |
| front end, trip (42 runs, the twelve crossings and 30 mismatch samples at tt_cold, each with its typical ramps) | 16 to 24 a run, 824 in all | 10 to 16 a run | 8.3 to 8.8 (8.85) | |
| clock start (30 mismatch samples at ss_cold) | 140 to 216 a run, 5,301 in all | 143 to 214 a run | 4.4 to 8.5 (8.92) | |
| interpolator sweeps (ss_cold, both loads side by side) | 905 | 3000 | 8.3 (9.72) | |

The spec group of `signoff/lane.toml` took 4,530 s and its fault phase 720 s, and
the whole `.ci/run` took 6,107 s of wall time, with 42,100 CPU s in its benches.
The front-end configuration's spec group took 6,101 s and the clock
configuration's 5,073 s beside it, their runs queued for core tokens behind the
lane's. The flow's build was the longest chain and took 73.1 minutes. On that
run the aggressor bench and the lane at ss met their CPU budgets; the lane at tt
and ff, the blocks, comparator, code-skew and logic benches and the flow missed
theirs, and the check missed the
45 minutes that CI must keep and the 30-minute aim (pending `budget_bench_cpu`
and `ci_time`). The largest one-minute load reached 10.23 during the lanes. The
CI run of commit b11d01c had taken 2,098 s, with the lane at 1,032 CPU s at tt
and the flow at 5,320 CPU s.

The interpolator sweep takes its code pins from pwl sources behind 1 kΩ, placed
half a period from the register edge at every code, in place of an XSPICE
counter on ck that made ngspice hold trtol at 1. It steps at 12.5 ps. Runs of
the data interpolator's sweep at tt on the schematic, outside CI, read these time
points and Newton iterations from ngspice's `rusage`, on the work tree of commit
87177a3:

| sweep | accepted time points | iterations | INL | largest ck, ckb edge move |
| --- | --- | --- | --- | --- |
| XSPICE counter, 20 ps | 22,624 of 32,234 | 125,171 | 4.775° | |
| pwl, 20 ps | 14,236 of 14,303 | 65,514 | 4.853° | 3.81, 4.33 ps against pwl at 10 ps |
| pwl, 12.5 ps (kept) | 22,483 | 91,558 | 4.719° | 0.98, 1.10 ps against the counter |
| pwl, 6.25 ps | 45,326 | 153,821 | 4.763° | 1.31, 1.34 ps against pwl at 12.5 ps |

At 12.5 ps the codes per period, reversals and missing edges were those of the
half-step run, so the cut is kept. The sweeps at ss and ff on the work tree of
commit 88909f5 (outside CI) gave INL 6.29° and 6.26° with no reversal and no pin
within 100 ps of a register edge.

Four cuts were checked by a rerun outside CI, on the work tree that became the
commit named. The comparator bench steps at 15 ps in its pulse decks and 5 ps in
its link and bridge decks, behind a behavioural drive (commit 0c5e71c). At half
those steps every count was the same at tt, ss, ff and sample 21, peaks agreed
within 0.1 mV or 1% and widths and times within 2 ps. Only the link's ring at ss
moved by 0.15 mV (6.26 against 6.11 mV), which no row judges. The code-skew bench
changes its code every 1 ns and 9/16 of a code (commit 14b31d2). At twice that
spacing it gave the same counts at tt, ss and ff, and its narrowest pulse moved
by 1.8, 4.6 and 2.8 ps (465.2 against 463.4 ps at tt). The lane starts its receive
clocks at t = 0 and compares after 12 ns (commit 2c15d3d). At tt, 8 ns of
settling against the old start with 16 ns moved the compared transition times by
at most 0.32 ps, the clock edges by 1.22 ps and the margin by 0.09%. At ss, 12 ns
against 16 ns moved them by 0.07 and 1.24 ps and the margin by 0.04%, and 8 ns
left a clock edge 4.7 ps off, which is why the main lane takes 12 ns. The
aggressor bench settles for 8 ns (commit 0c5e71c), and at ss a rerun with 16 ns
gave the same eye widths and an eye loss of 0.004634 against 0.004635 UI. The
interpolator sweep dwells three periods on each code. On the ac-coupled stage a
sweep at four read every ck and ckb edge within 1.1 and 1.5 ps at tt and 2.0 and
1.5 ps at ss (data load, schematic, outside CI, on the work tree of commit
c0cc8ba with the dwell changed), with INL 4.65° against 4.28° at tt and 5.58° against 5.35° at ss.
The sweep is 208 ns long against 276 at four periods.

## Aggressor

`benches/aggressor.py` measures the eye that a neighbouring coil takes from the
victim. One deck holds two copies of the victim on the same PRBS7 and the same
clocks, each with its own tx_slice, misaligned coils, rx_bias, comparator, four
samplers and supplies. In one copy the aggressor coil at the bank pitch of
250 µm is driven by its own tx_slice from its own supply, with PRBS7 64 bits
further on and its clock 75 ps (0.15 UI) ahead of the victims'. Among the leads
tried at tt, this one lost the most eye. In the other copy the aggressor bridge
rests with both low sides on. The samplers are clocked from bench sources through
50 Ω at a fixed phase, and the interpolators and demux are left out, because the
eye at the comparator output does not depend on the codes. Both eyes are measured
as in the lane, after 8 ns of settling and over 128 bit periods, and each
comparator output is compared with the PRBS7. Both copies are solved on one time
grid, which follows every edge in the deck, so the quiet eye alone moves a little
when only the aggressor's phase changes. The figures are in the results table
above.

## Skewed corners

`make skew` runs the comparator bench and the lane at sf and fs side by side, on
the extracted comparator and rx_bias behind the other blocks' schematics, and
writes `build/skew.md`. It is a make target because it would outgrow a check.
No run of it on a commit of the present history is recorded, so no sf or fs
figure is given here, and `doc/corners.rst` keeps the crossed-corner runs of the
single blocks.

## Logic flow

`flow/run.sh` (`make flow`, and the bench flow of `signoff/lane.toml`) takes
thocs_logic from `rtl/` through the stock OpenROAD flow on sky130hd, reading the
SystemVerilog with yosys's `read_slang`. Every run builds afresh in its own
folder (the signoff run's folder, or `build/flow` for `make flow`) and reads
nothing that an earlier run left. Synthesis maps against the ss_100C_1v60
Liberty, so that it sees the slow corner's depth, with ABC only in the Liberty
mapping, a delay target of 2.5 ns (what a 4 ns cycle leaves after clock to Q,
setup and uncertainty at ss, since synthesis folds the word-rate enable into the
logic ahead of each flop, where it has one ck_word cycle) and no majority or
four-way mux cells, which cost 0.7 and 1.1 ns there. The SDC gives each slice's
ck_word at 4 ns, two ck_word cycles (setup 2, hold 1) among each slice's word
register and the registers under `at_word`, which all load on word_load, the
register clock at 8 ns, port delays against each clock's mean arrival, and the
crossings bounded to 4 ns with hold cut, except the paths from a slice's counter
copy to rdata, which change only on a capture and are bounded to 8 ns. The register clock's reset reaches each slice's
reset synchroniser only on its set pins, and that crossing is not timed. The
flow repairs at both corners, ss_100C_1v60 and ff_n40C_1v95, with a hold margin
of 0.1 ns, after the clock tree for at most 50 passes and not again after global
routing. Global routing keeps 80% of met1's capacity for the cells' pins
(`flow/fastroute.tcl`), since with the platform's even adjustment it put half of
all wire on met1 and met1 took most of the first detailed pass's violations.
The routed design is then timed with one corner loaded at a time, on the flow's
own parasitics, with a 5% derate on cells and nets. The clock tree builder names
its buffers with raw brackets, which the SPEF reader does not find, so
`flow/timing.tcl` escapes those names before it reads the parasitics. The flow
runs on 4 threads, and its bench holds one of the check's core tokens for each.
It repairs antennas twice after global routing, the second
time against a 30% margin (`flow/post_grt.tcl`), and after detailed routing as
often as the flow does by default. The SDC picks the word-rate registers by
name and stops the flow on one whose name shows no enable, or on a slice where
it finds none, so that no register is timed at 8 ns that changes every 4 ns. The
bench prints the synthesised flop count (`flop_count`). The nets
still over the antenna ratios are printed as `antenna_violations` and held by
the project row `flow_antennas`. `doc/plots/logic_routed.png` (made by
`klayout -zz -r flow/plot.py` from a `make flow` build) shows the routed layout.
The flow's `make lvs` fails as installed and is not run.

| figure | limit | clean-clone CI run of commit 9495b5b |
| --- | --- | --- |
| setup slack, ss_100C_1v60, 5% derate | ≥ 0 | −0.268 ns |
| hold slack, ss_100C_1v60 | ≥ 0 | +0.340 ns |
| setup slack, ff_n40C_1v95 | ≥ 0 | +1.934 ns |
| hold slack, ff_n40C_1v95 | ≥ 0 | +0.104 ns |
| routing violations | 0 | 0 |
| nets over the antenna ratios | 0 (project row) | 0 |
| flops | | 4,815 |
| wall, CPU | 15 min (budget) | 61.7 min, 10,774 CPU s on 4 threads |

With the loop updating every ck_word the routed logic missed setup at ss by
1.455 ns with 6,303 flops (clean-clone CI run of commit 2daad00). The ss paths
still over run through the narrow add behind kp[7:5] and the pending carry into
the code pins (pending `flow_setup_slow`). The build's time is mostly detailed
routing and the antenna repairs that follow it, each of which repeats pin access.

## Release reading

`signoff run --release` holds every item of `signoff/pending` as open and fails
it, so neither configuration is released while the list holds rows. No release
reading has been made on a commit of the present history.

## Comparator layout

`layout/rx_comparator.py` draws rx_comparator with gdstk, layer by layer, since
the kit's KLayout cells can't be loaded on this machine. Each matched pair (input,
diode and latch devices, n and p) is one row of four fingers in ABBA order, with
the nl and nr drains carried up the finger columns in li and two met2 verticals
of equal length. The tail source and its mirror reference share one vss column
under an lvtn box below the latch nmos row, and the head and its mirror diode
share one vdd column above the latch pmos row. The buffers are mirror images on
both sides, each with its output nmos and its first stage's nmos on strips of
their own, and the 8 × 8 µm MIM bypass of the local bias lies over the nmos rows.
The bias and pbias nets run in met2 along the cell's two edges. Substrate taps
(vss) and well taps (vdd) run along the rows, and every port and the probe nets
nl and nr are labelled in the top cell. The cell is 10.40 × 34.86 µm
(362.54 µm²). `doc/plots/rx_comparator_layout.png` shows it, made by `make plots`.

Each device is drawn in the fingers that its schematic line names (`w` a finger,
`m` the count), because the kit's models are binned by finger width. A first
layout with narrow fingers lost the comparator's hysteresis (see
`doc/failures.rst`). The trip bench of `signoff/front_end.toml`, run on the
extracted netlists of commit 54f15df (`benches/front_end.py trip --corner
<corner>` and `signoff run signoff/front_end.toml`, outside CI), puts the static
trip points at ±5.9 mV at tt, ±4.3 mV at ss and ±6.9 mV at ff, at ±7.0 mV and
±8.8 mV at tt and ss with 1.71 V and −40 °C, and at ±2.2 mV (tt, 1.71 V),
±0.1 mV (ff, 1.71 V) and ±1.0 mV (ff, 1.89 V) at 125 °C.

`layout/rx_bias.py` draws rx_bias with the helpers of the comparator script, each
device in the fingers of its schematic line. The nmos strips lie above the
substrate tap rail and the lvt pmos strips below the well tap rail, each pmos in
its own lvtn box, and the two lvt nmos of the tail and its mirror reference
share one lvtn box. The nmos gate bar ties every nmos gate and ct drain to the ct
rail. The pmos gate bar is split into a ct part and a pbias part for the head
and its mirror diode, and pbias crosses the ct rail in met2. Met1 straps join the
tail and head nodes. The damping resistors
are one strip of kit poly 2 µm wide, with a marked body of 2.0 µm on each side of
a shared ct head and the in_a and in_b heads at its ends. The 34 × 34 µm MIM
bypass covers the whole cell, its bottom plate tied to vss along the lower edge
and its top plate reaching the ct rail through a via stack. The cell is
36.20 × 35.02 µm (1267.5 µm²), shown in `doc/plots/rx_bias_layout.png`. Magic
extracts the marked poly body alone, so each damping resistor comes out as in the
schematic (about 50 Ω at tt). The heads are in neither netlist: an estimate
from the kit's contact resistance puts each near 16 Ω at tt, so the drawn
damping is about a third above the simulated value.

`make layout` writes both GDS files and runs `signoff run signoff/comparator.toml`,
whose DRC (Magic's full rules and the kit's KLayout deck), LVS (Magic and netgen)
and capacitance extraction are signoff's own, then `signoff extract` for the flat
netlists in `build/extracted/`. In the clean-clone CI run of commit e8fde40,
`signoff/comparator.toml` ended SIGNOFF PASS: DRC found no violation in either
cell, LVS matched 25 devices and 6 ports of rx_comparator and 11 devices and 5
ports of rx_bias, the extraction put 67.8 fF of wiring on the comparator and
162.3 fF on rx_bias, drawn_pulses missed no pulse and toggled on none at tt, ss
and ff, and both faults were caught. In `signoff/lane.toml` both cells
have their layouts, so the comparator, blocks, lane, aggressor and skewed-corner
runs simulate the extracted comparator and rx_bias.

## Logic

`rtl/` holds the logic of eight slices and their register block, one
SystemVerilog module a file. Each slice runs on its own ck_word (250 MHz) and
pairs two 8-bit demux words into a 16-bit word register, which loads on every
other ck_word edge. Everything after the pairing sits in `word_logic` and loads
only on those edges (`word_load`), so it runs once a word at 125 MHz: the
Alexander votes, the loop, training, the PRBS7 checker, the counters and the
two Gray code pin registers. Only the pairing, the synchronisers, the counter
copy and the PRBS7 generator, which hands the transmitter 8 bits every ck_word,
run on every ck_word cycle.

The votes are taken over the 16 bits of a word and its boundary with the word
before, and each half word's early and late counts and its early less late are
registered on the next word_load. The loop then moves on the sign of the two
halves' sum. A narrow phase (the 6 code bits and the three fraction bits that
kp[7:5] reaches) takes the proportional step and the pending integral carry in
one short add. The next codes for
both signs and a tie are formed beside one another, each with its Gray code, and
the vote selects last, in a module that synthesis keeps. The edge code has its
own narrow accumulator with the same step. kp[4:0] and the integrator add into a
13-bit fraction below the narrow phase, whose carry enters the narrow phase a
word later. The integrator is 17 bits of 2^-16 code a word, clamped at ±33,554
(±1000 ppm at 16 bits a word), and takes each vote a word after the phase. The
code pins load from the update's next value. A word's votes therefore first move
the codes for the word three words later (L = 3 in the convention of
`model/loop.py`, which follows the RTL cycle for cycle). The proportional step is
0.5 code and the integral step per update four times that of a loop updating
every ck_word, so its gain per unit time is the same. word_load reaches some 300
flops a slice within one ck_word cycle, so five copies of the pairing's toggle
drive it, one for each block.

Training runs through SETTLE (64 words), ACQUIRE (left only after both early
and late votes, 1024-word time-out), CHECK (128-word windows with no checker
error and at least 25% transitions, judged on each window's last word, and a
time-out after 16 windows) and TRACK, where 64 words without a transition flag
loss of signal. The checker registers a word's error and transition marks, then
their counts, so training sees a word's counts two words after the word
register. Idle leaves the register block straight for both interpolators,
because ck_word stops during idle. ck_word stops for whole 16-bit words, so the
pairing keeps its word boundary, the codes and the integrator hold by
themselves, and the loop resumes in TRACK.

The registers sit on a synchronous bus (`addr[7:0]`, `wdata[15:0]`, `we`,
`rdata[15:0]`) on the 125 MHz system clock. Slice registers lie at 0x10 + 8·s
for slice s. GAINS, OFFSET and INITIAL must be written while the slices are held
in reset (CONTROL bit 0), because each bit crosses into the slice alone and the
edge phase loads from the offset's first synchroniser stage. The
interpolator pins carry Gray codes, and CODES reads them back in binary.

A slice's counter fields (+1 to +7) read one copy of its counters, which the
slice takes on its own ck_word when its CAPTURE bit is written and holds until
the next capture. The register clock and ck_word come from different sources,
so software writes the bit, polls CAPTURE until the slice's done bit is set,
and only then reads. A capture bit written while that slice's capture is
pending is ignored, and a slice reset clears the copy and the pending capture.
During idle ck_word is stopped, so a capture is answered only after wake.
STATUS crosses by its own synchronisers and needs no capture.

| address | register | contents | reset |
| --- | --- | --- | --- |
| 0x00 | CONTROL | [0] slice reset, [1] train (a rising edge restarts training), [2] idle | 0 |
| 0x01 | GAINS | [7:0] proportional step, [15:8] integral step | 0x4080 |
| 0x02 | OFFSET | [5:0] signed edge-code offset | 0 |
| 0x03 | INITIAL | [5:0] data code at the start of training | 0 |
| 0x04 | CAPTURE | write: [7:0] capture of slice s at bit s; read: [7:0] last capture of slice s done | 0x00FF |
| +0 | STATUS | [2:0] state, [6:4] cause | |
| +1 | CODES | [5:0] data code, [13:8] edge code | |
| +2 | INTEGRATOR | [15:0] of the signed integrator, 2^-16 code a word | |
| +3 | ERRORS | checker errors while tracking | |
| +4 | WORDS | words of the last training | |
| +5, +6 | EARLY, LATE | vote totals | |
| +7 | INTEGRATOR_HIGH | integrator bit 16, sign-extended | |

| state | value | cause | value |
| --- | --- | --- | --- |
| SETTLE | 0 | no votes | 1 |
| ACQUIRE | 1 | one-sided votes | 2 |
| CHECK | 2 | checker errors | 3 |
| TRACK | 3 | too few transitions | 4 |
| FAIL | 4 | loss of signal | 5 |

## Link model

`model/link.py` is the bit-by-bit link. Its functions take plain parameters,
and `model/` imports nothing from the benches: `benches/blocks/fit.py` turns the
block benches' figures and waveform files into the parameter set and runs the
comparator's calibration deck. Every parameter comes from the block benches at
the corner being run: the transmit delay from ck_tx to the bridge
current's zero crossing, the received pulse computed by the coil model from the
measured bridge current, the receive loads from an ac run of rx_bias with the
comparator, a comparator of one pole per direction and a lag fitted on a
transistor run through the coil model, the sampler's decision window and
decision instants, and both interpolator tables with the edges of both clock
phases. `model/loop.py` is the loop's and the training's integer arithmetic,
held equal to `rtl/` cycle for cycle by the logic bench. `model/rows.py` runs the
tracking, wake, training and bathtub estimates. Each estimate assumes Gaussian
jitter on the reference, drawn at 3.01 ps rms, and nothing else random. The
sinusoidal jitter and the frequency offset move the transmitted edges. The
conditions that the tracking and wake rows print are measured on the Link's own
edges in the run that is judged. A least-squares fit of a line and a sinusoid to
the transmitted edge times gives the frequency offset, the jitter's amplitude and
its frequency. The rms of every sampler clock edge's distance from its
jitter-free time gives the reference jitter, which is drawn at 3.01 ps so that
the rms of 2·10^6 edges stays above 3 ps. A line with a step at the idle, fitted
to the transmitted bit boundaries, gives the drift across the idle. A condition
that cannot be measured is not printed, so its row fails. A slice that has not reached
TRACK after 8192 words, twice the limit, gets that bound as its training figure
and no tracking or wake figure, so those rows fail; a slice that leaves TRACK
while tracking goes on as the logic would, and its errors count.

## Planted faults

signoff plants four faults, each a patch in `tests/faults/` whose first lines say
that it is a deliberate test bug, in a copy of the project, and each must fail a
check that passes without it. In the clean-clone CI run of commit b11d01c all
four were caught, the two of `signoff/lane.toml` in a fault phase of 254 s.

| fault | slip | caught by | figure in that run |
| --- | --- | --- | --- |
| logic_acquire_timeout | the ACQUIRE time-out of `rtl/training.sv` compared with the CHECK limit | the logic bench's dead channel (logic_unreachable_calibration) | logic_unreachable_calibration 0 (at least 1) |
| pi_quadrature_polarity | the interpolator's Q polarity inverters take the quadrant bit uncomplemented, so the phase falls as the code rises | the logic bench (logic_bench), whose slices train on the model that it fits to the faulty interpolator at tt | logic_bench 5 failed cases |
| bias_replica_pmos | the replica's input pmos in rx_bias is the standard pfet_01v8, not the lvt device of the comparator's inverters, in the schematic and in the layout (no lvtn box), so LVS still matches | drawn_pulses of `signoff/comparator.toml`, on the extracted rx_bias | 32 wrong toggles at tt, ss and ff |
| comparator_open_contact | the poly contact that ties two latch nmos gates to nr is left out of the layout | LVS of the drawn comparator | 15 nets in the layout, 14 in the schematic |

The interpolator fault was aimed at the blocks bench's training row before. The
logic bench fits its own model on the interpolator sweeps at tt, so the same slip
is caught by one run where the blocks bench took three.

## Commands

| command | what it does |
| --- | --- |
| `make lane CORNER=tt` | draws and extracts the comparator and rx_bias, then runs the block benches that the model needs on those extracted netlists, fits the link model, trains the RTL on it in Icarus, carries PRBS7 through the whole transistor lane on the trained codes and compares the lane's sampling margin with the model's; its table in `build/lane_tt.md` names the netlist of each drawn cell |
| `make corners` | the lane at tt, ss and ff side by side, with a table in `build/corners.md` |
| `make blocks CORNER=tt` | every block bench, then the model's tracking, wake, training and bathtub estimates |
| `make logic` | the tt block benches that the model is fitted on, then the cocotb bench of eight slices on that model, the Icarus reset test and the latch check |
| `make comparator CORNER=tt` | the comparator's pulse bench (32 pulses of 98 mV and 32 of 22 mV through the receive coil, and an amplitude search) |
| `make layout` | draws the comparator and rx_bias, runs `signoff run signoff/comparator.toml` (DRC, LVS, extraction, the drawn cells' pulse bench and their two faults) and writes the extracted netlists |
| `make skew` | the comparator bench and the lane at sf and fs side by side, on the extracted comparator and rx_bias, with a table in `build/skew.md` |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd, timed routed at the slow and fast corners with 5% derate (`flow/run.sh`) |
| `make plots` | the eye, bathtub and training plots from the latest signoff run of `signoff/lane.toml` (run first if absent), and the layout plots |
| `make datasheet` | `make plots`, then `doc/datasheet.rst` from signoff's tables (`RUN="..."` names the run) |
| `make check` | the test command: pytest beside `signoff run` on the configurations in `signoff/`, which run side by side and pace themselves on the machine's core tokens |
| `make coils CORNER=tt` | writes the coil subcircuits into `build/coils/` and prints their figures |
| `make tables CORNER=tt` | writes the gm/ID and FO4 tables into `build/tables/` |

A crossed corner (`tt_cold`, `ss_cold`, `tt_hot_low`, `ff_hot_low`, `ff_hot`,
`ff_rc_high`, `ss_rc_low`, `sf`, `fs`, defined in `thocs/spice.py`) is run by setting `CORNER`. `make` installs the
Python packages of `requirements.txt` first. CI runs `.ci/run`, which installs
what it uses and calls `make check`.

## Tools

The project needs ngspice (45 was used), Icarus Verilog (13 was used), yosys with
its built-in `read_slang`, OpenROAD with the OpenROAD-flow-scripts in `$FLOW_HOME`
and KLayout for the routed plot, Python 3.11 with the packages in `requirements.txt`,
the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this
machine, with the Magic, netgen and KLayout that it runs on the drawn comparator.
`signoff run signoff/lane.toml` runs the benches at the typical, slow and fast
corners, runs the planted faults, and holds each figure to the specification.
`signoff run signoff/comparator.toml` checks the drawn comparator.
`signoff run signoff/front_end.toml` runs the front end at the twelve crossings
of 1.71 and 1.89 V with −40 and 125 °C and tt, ss and ff transistors, outside the
locked corners. At each it runs the comparator's static trip points against
those at the typical corner, and PRBS7 through the transmit slice, the
misaligned coils, the front end and its samplers; on signoff's 30 mismatch
samples at tt and ss with 1.71 V and −40 °C, where the comparator's hysteresis
was found to collapse, and at tt with 1.71 V and ff with 1.71 and 1.89 V at
125 °C, where it was found to narrow, and on the nominal die at the other
seven. On the 30 samples at tt_cold it also holds each die's static margin, the
distance from zero input to the nearer trip point, above zero there and at tt,
1.80 V and 25 °C, where each run measures the same die beside it.
`signoff run signoff/clocks.toml` powers both interpolators up from a supply
ramped from 0 at ss, 1.71 V and −40 °C, outside the locked corners, where their
clock was found to stop on dice with mismatch, and holds every output of both to
the input clock's period on signoff's 30 mismatch samples, with both clock gates
open. There it also sweeps both interpolators through their 64 codes on the
nominal die, with the data and edge loads, and holds each sweep to the
interpolator rows of the specification and to no lost pulse and no code pin
between levels. A bench run outside signoff reads `benches/ngspice/.spiceinit`,
the ngspice start-up settings that signoff gives its own runs, so both meet the
same operating points. Only a last line of SIGNOFF PASS is signed off. Until then its
last line is SIGNOFF OPEN, and every row that is not met, and every part that is
not built, stands with its reason in `signoff/pending`, which CI prints.

## Repository

| folder | contents |
| --- | --- |
| `cells/` | one leaf subcircuit a file, the shared flip-flop among them |
| `levels/` | tx_slice and rx_slice, which the lane deck includes |
| `rtl/` | the logic, one SystemVerilog module a file |
| `benches/` | plain ngspice decks, one a block, the bench scripts (`lane.py`, `comparator.py`, `corners.py`), the block benches and the model fit (`blocks/`) and the logic bench (`logic/`) |
| `model/` | the coil model, the bit-by-bit link model, the loop's arithmetic and the model's estimates |
| `thocs/` | simulation set-up, the machine's core tokens and the measurements that judge the benches |
| `design/` | gm/ID and delay tables, the plots and the datasheet generator |
| `layout/` | the layout scripts of the comparator and rx_bias |
| `flow/` | the logic's OpenROAD flow script, its constraints, timing and figures |
| `signoff/` | the configurations, the locked limits copied from the specification, and the pending list |
| `doc/` | the design review table, design failures, crossed corners and plots |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
