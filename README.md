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

The transmit bridge sets its current with kit poly resistors (17.0 mA at tt,
13.5 mA at ss) and reverses it in about 55 ps, its legs switched together with
a short overlap. The receive coil is damped by about 50 ohm of kit poly from
each end to the centre tap, for a loaded Q of about 0.45. The comparator puts an inverter on each
coil end, diode-connected inverters on their outputs and a starved CMOS latch
between them, so that its threshold holds over the corners. Its replica in
rx_bias sets the centre tap on the trip point. Each sampler takes both `out` and
`outb`. The logic drives each interpolator with a Gray code from flops that load
with the loop's next phase, so a code step moves one pin. The interpolator
registers the pins on its own clock, decodes them to its step and quadrant bits
and registers those again, so a step that meets the register edge is taken as
the old code or the new one, however the pins are skewed. A 3-bit counter on the
ungated clock lets an idle remove only whole multiples of eight cycles, so the
word boundary survives an idle.

## Results

All figures below come from the clean-clone CI run of commit d1ae1a4 (`.ci/run`,
empty HOME), in which signoff ran the benches of `signoff/lane.toml` at each
corner. That run ended SIGNOFF OPEN for `signoff/lane.toml`, with every failing
row on the pending list, and SIGNOFF PASS for `signoff/comparator.toml`, but it
took 7,483 s, over CI's two hours. The comparator and rx_bias are their extracted layouts (Magic,
capacitance only). Every other block is its schematic, with kit transistors,
junction areas and estimated wire loads, and the coils come from the coil model.
At each corner the block benches fit the link model, the RTL trains one slice on
that model in Icarus, and the transistor lane carries 168 bits of PRBS7 at
2 Gb/s through coils misaligned by 10 µm on the trained codes; the bits after
16 ns of settling are compared. No noise is simulated, so these bits prove no
error rate.

| figure | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| bit errors, lane | 0 | 0 of 128 | 0 of 136 | 0 of 136 |
| trained codes, data and edge (training words) | | 51, 3 (204) | 13, 29 (320) | 56, 8 (201) |
| pulse peak at the comparator input | ≥ 200 mV | 384 mV | 347 mV | 426 mV |
| opposite lobe within 1 UI after a pulse | ≤ 20 mV (project row) | 0.9 mV | 7.1 mV | 0.5 mV |
| eye width at the comparator output | ≥ 0.55 UI | 0.94 UI | 0.83 UI | 0.97 UI |
| sampling margin, lane and model | | 0.407, 0.403 UI | 0.307, 0.306 UI | 0.445, 0.451 UI |
| model against lane | ≤ 20% | 1.1% | 0.2% | 1.4% |
| largest transition-time difference, model and lane | | 2.1 ps | 4.8 ps | 6.0 ps |
| energy per bit | ≤ 25 pJ/b at tt | 19.8 pJ/b | 15.6 pJ/b | 25.5 pJ/b |
| edge-order votes, net, codes moved 4 early and 4 late | ≥ 1 (project rows) | 16, 15 | 8, 15 | 15, 15 |
| interpolator INL, data and edge | ≤ 15° | 5.4°, 5.3° | 7.8°, 8.0° | 6.6°, 6.5° |
| code-skew bench: missing and extra edges, narrowest pulse | 0, 0, ≥ 250 ps (project rows) | 0, 0, 462 ps | 0, 0, 443 ps | 0, 0, 444 ps |
| eye lost to the aggressor | ≤ 0.05 UI (stretch) | 0.0076 UI | 0.0046 UI | 0.0057 UI |

The energy at tt splits into 15.4 pJ/b in the bridge and predriver, 0.16 in the
mux, 1.38 in the bias and comparator, 2.04 in the two interpolators and 0.76 in
the samplers and demux. The model's sampling margin is taken with the reference jitter off,
on the same bits and codes as the lane. Its largest timing difference from the
lane is 6.0 ps, at ff.

The model's estimates come from `benches/lane.py blocks` in the same CI run. Each
tracks 10^6 bits through a 200 ppm ramp and 0.3 UIpp of sinusoidal jitter at
2 MHz with 3 ps rms Gaussian reference jitter, and no bit error was found at any
corner. Training ends after 202 to 207 words (limit 4096), the slice is error-free
from the first word after an idle with 0.25 UI of drift (limit 64), and the worst
phase error while tracking is 0.14 to 0.16 UI. The margin at 10^-12, extrapolated
from the 3 ps Gaussian tail of the tracked bathtub, is 0.62 UI at tt, 0.50 at ss
and 0.63 at ff (stretch row, 0.3 UI). The lane's own RTL training keeps the same
reference jitter on, because a noiseless model once held the loop on its unstable
point (`doc/failures.rst`).

The extracted comparator catches every 98 mV pulse and ignores every 22 mV pulse
at tt, ss and ff, and its amplitude search puts the pulse threshold at 57.5 mV at
tt, 85.0 at ss and 47.5 at ff. With signoff's 30 mismatch samples at tt, samples
18, 19, 21 and 24 miss 15 or 16 of 32 pulses of 98 mV and toggle on 16 of 32
pulses of 22 mV, and sample 18 also toggles 5 extra times on the coil model's
link pulse. The offset on the pulse scale is 12.2 mV sigma, so the comparator
rows with mismatch stay missed after three recorded attempts. The logic bench (`make logic`) runs 13 cases with no failure, no
unknown output after reset and no inferred latch. Every row that is not met
stands in `signoff/pending` with its figure and reason, and `doc/failures.rst`
gives the causes.

`make datasheet` writes `doc/datasheet.rst` from the tables of the latest signoff
run: every row by corner with the netlists that made it, and the plots of
`doc/plots/` (the coil model's transfer impedance from `python3 -m model.coil
--plot`, the eye at the comparator output at ss, a bathtub from the model, a
training trace from the logic bench and the drawn cells, from `make plots`). The
committed `doc/datasheet.rst` was made from the clean-clone CI run of commit
d1ae1a4, and the eye at ss, the bathtub, the training trace and the routed logic
in `doc/plots/` come from that run (`design/plots.py` and `flow/plot.py` in its
clone).

Bench costs, in CPU seconds a corner, from the clean-clone CI run of commit
d1ae1a4 (the runs of a check share the 8 cores with each other and with the flow's
build): the lane bench 4885 at tt, 4407 at ss and 8314 at ff, the fitted block
benches that it shares with the blocks bench included (the interpolator sweeps
take 805 to 994 each); the blocks bench 525 to 599 of its own; the code-skew
bench 1280 to 1553 in its two runs; the aggressor bench 279 to 353; the
comparator bench 5158 for its 33 runs; the logic bench 201. The flow's build took
12,395 CPU seconds and 4384 s wall on 4 threads. The lane bench took 60 and 68
minutes at ss and tt and 102 minutes at ff, whose main lane alone ran for
over an hour; the spec group took 6,141 s and the faults 1,332 s. The whole run
is far over the 30 minute aim and over CI's two hours (pending `ci_time`).
After that run the benches' priorities were changed so that the lanes and the
flow's build go first (`signoff/lane.toml`, `flow/run.sh`), and no whole check
has finished with them.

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
as in the lane, after 16 ns of settling, and each comparator output is compared
with the PRBS7 over 140 bits. Both copies are solved on one time grid, which
follows every edge in the deck, so the quiet eye alone moved by up to 0.0016 UI
when only the aggressor's phase changed. The figures are in the results table
above. The coupled pulse at the victim's comparator input is 4.6 mV at tt and
4.3 mV at ss (a `signoff sim` run of the bench outside CI), and neither copy made a
bit error at any corner.

## Skewed corners

`make skew` runs the comparator bench and the lane at sf and fs side by side, on
the extracted comparator and rx_bias behind the other blocks' schematics, and
writes `build/skew.md`. On a clean clone of commit dee6586, which has the present
cells and layouts, both corners carried PRBS7 with no bit error (0 of 128 at sf,
0 of 136 at fs), the ring was 7.0 and 0.3 mV, the eye 0.919 and 0.960 UI, the
model's margin within 1.5% of the lane's, and the edge-order lanes drew net votes
of 18 and 15 at sf and 16 and 15 at fs. The comparator missed no 98 mV pulse and
toggled on no 22 mV pulse (pulse thresholds 60.0 mV at sf and 52.5 at fs). The
later logic and model changes came after that run. `doc/corners.rst` has the
tables.

## Logic flow

`flow/run.sh` (`make flow`, and the bench flow of `signoff/lane.toml`) takes
thocs_logic from `rtl/` through the stock OpenROAD flow on sky130hd, reading the
SystemVerilog with yosys's `read_slang`. The SDC gives each slice's ck_word at 4
ns and the register clock at 8 ns, port delays against each clock's mean
arrival, and the crossings bounded to 4 ns with hold cut. The flow repairs at
both corners, ss_100C_1v60 and ff_n40C_1v95, with a hold margin of 0.1 ns. The
routed design is then timed with one corner loaded at a time, on the flow's own
parasitics, with a 5% derate on cells and nets. A run of `flow/run.sh` outside
CI on commit 411910d (the present RTL, beside a lane bench) routed the design
with no violation, met hold at both corners (0.174 ns at ss_100C_1v60, 0.124 ns
at ff_n40C_1v95) and setup at the fast corner (0.545 ns), and missed setup at
the slow corner by 5.66 ns, on the loop's three-operand phase add. It took 3,627
s wall and 10,801 CPU seconds on 4 threads. Before the checker's counts, the
vote flags and the totals took registers, an earlier run gave −10.02 and −0.59
ns. Pipelining the loop to meet the slow corner costs six cycles of latency,
which the model shows halving the margin, so the slow corner stays open
(`doc/failures.rst`, pending). The clock tree builder names its buffers with raw
brackets, which the SPEF reader does not find, so `flow/timing.tcl` escapes
those names before it reads the parasitics. `doc/plots/logic_routed.png` (made
by `klayout -zz -r flow/plot.py`) shows the routed layout. The flow's `make lvs`
fails as installed and is not run.

The build is the longest job of a check, so `make check` starts it first, in the
background under a lock and at the lanes' priority, and the flow bench
of `signoff/lane.toml` waits for it and prints its figures only if the build was
made from the same RTL, SDC, flow settings and scripts (a hash in
`build/flow/status`); otherwise the bench builds again. The flow runs on 4
threads and repairs antennas once after detailed routing, where the stock flow
does so up to five times, each time repeating pin access and routing. The nets
still over the antenna ratios are printed as `antenna_violations` and held by the
project row `flow_antennas`: 7 nets in the run above, 29 before the repair
(pending).

## Release reading

`signoff run signoff/comparator.toml --release` on a clean clone of commit
9a01d49 ended SIGNOFF PASS: DRC, LVS, extraction, the drawn cells' pulse bench at
tt, ss and ff and both faults passed, with nothing open. The comparator and
rx_bias layouts of later commits are the same polygon for polygon. The release
reading of `signoff/lane.toml` has no verdict. On clean clones of commits 9a01d49
and b3bb49d it was stopped unfinished, the first when the machine ran out of
memory beside a CI run and the second to leave the machine to CI. On a clean
clone of commit 34fb215 it ran beside a `make skew` run and then beside a CI run:
its lane bench (60-minute limit) and blocks bench (30-minute limit) did not
finish at any corner on the shared machine, and its flow bench had not finished
either, so its spec group ended FAIL with 15 of 54 items passed. It was stopped
during its fault runs, so that the CI run beside it could finish, and printed no
last line. Under the release bars every item of `signoff/pending` is an open item
and fails, so that configuration is not released while the list holds rows.

## Comparator layout

`layout/rx_comparator.py` draws rx_comparator with gdstk, layer by layer, since
the kit's KLayout cells can't be loaded on this machine. Each matched pair (input,
diode and latch devices, n and p) is one row of four fingers in ABBA order, with
the nl and nr drains carried up the finger columns in li and two met2 verticals
of equal length. The starving devices sit under the latch rows, the buffers are
mirror images on both sides, and the 8 × 8 µm MIM bypass of the local bias lies
over the nmos rows. Substrate taps (vss) and well taps (vdd) run along the rows,
and every port and the probe nets nl and nr are labelled in the top cell. The
cell is 10.40 × 32.71 µm (340.18 µm²). `doc/plots/rx_comparator_layout.png` shows
it, made by `make plots`.

Each device is drawn in the fingers that its schematic line names (`w` a finger,
`m` the count), because the kit's models are binned by finger width. A first
layout with narrow fingers lost the comparator's hysteresis (see
`doc/failures.rst`). Fingers of 1 µm or more keep it at 8.2, 5.7 and 12.8 mV at
tt, ss and ff, on the schematic and the extracted netlist alike (a DC sweep of
the input difference, run outside CI).

`layout/rx_bias.py` draws rx_bias with the helpers of the comparator script, each
device in the fingers of its schematic line. The nmos strips lie above the
substrate tap rail and the lvt pmos strips below the well tap rail, each pmos in
its own lvtn box. A gate bar on each side of the ct rail ties every gate and ct
drain to it, and met1 straps join the tail and head nodes. The damping resistors
are one strip of kit poly 2 µm wide, with a marked body of 2.0 µm on each side of
a shared ct head and the in_a and in_b heads at its ends. The 34 × 34 µm MIM
bypass covers the whole cell, its bottom plate tied to vss along the lower edge
and its top plate reaching the ct rail through a via stack. The cell is
36.20 × 35.02 µm (1267.5 µm²), shown in `doc/plots/rx_bias_layout.png`. Magic
extracts the marked poly body alone, so each damping resistor comes out as in the
schematic (about 50 Ω at tt). The heads are in neither netlist: a hand estimate
from the kit's contact resistance puts each near 16 Ω at tt, so the drawn
damping is about a third above the simulated value.

`make layout` writes both GDS files and runs `signoff run signoff/comparator.toml`,
whose DRC (Magic's full rules and the kit's KLayout deck), LVS (Magic and netgen)
and capacitance extraction are signoff's own, then `signoff extract` for the flat
netlists in `build/extracted/`. In the clean-clone CI run of commit 35f020b, `signoff/comparator.toml` ended SIGNOFF PASS: DRC found no violation in either cell, LVS matched 25 devices and 6 ports of rx_comparator and 11 devices and 5 ports of rx_bias, the extraction put 67.8 fF of wiring on the comparator and 162.3 fF on rx_bias (121.8 fF of it on ct, from `signoff extract` outside CI), drawn_pulses missed no pulse and toggled on none at tt, ss and ff, and both faults were caught. In `signoff/lane.toml` both cells
have their layouts, so the comparator, blocks, lane, aggressor and skewed-corner
runs simulate the extracted comparator and rx_bias.

## Logic

`rtl/` holds the logic of eight slices and their register block, one
SystemVerilog module a file. Each slice runs on its own ck_word (250 MHz), pairs
two 8-bit demux words into 16-bit words, takes Alexander votes on every ck_word
cycle and closes a second-order bang-bang loop on the two interpolator codes. The
proportional step is 0.5 code and the integrator carries 16 fraction bits, clamped
at ±1000 ppm. The codes move two ck_word cycles after the samples that voted for
them. The sequencer takes the vote flags a cycle later than the loop, and each
word's checker counts four cycles after the word, through a register for each
stage of the count. Training runs through SETTLE (64 words), ACQUIRE (left only after both early
and late votes, 1024-word time-out), CHECK (128 words with no checker error and at
least 25% transitions, 2048-word time-out) and TRACK, where 64 words without a
transition flag loss of signal. A CHECK window is judged in the cycle after its
last word. A self-synchronising PRBS7 checker counts errors.
Idle leaves the register block straight for both interpolators, because ck_word
stops during idle. The codes and the integrator hold by themselves, and the loop
resumes in TRACK.

The registers sit on a synchronous bus (`addr[7:0]`, `wdata[15:0]`, `we`,
`rdata[15:0]`) on the 125 MHz system clock. Slice registers lie at 0x10 + 8·s
for slice s. GAINS, OFFSET and INITIAL must be written while the slices are held
in reset (CONTROL bit 0), because each bit crosses into the slice alone and the
edge phase loads from the offset's first synchroniser stage. The
interpolator pins carry Gray codes, and CODES reads them back in binary.

| address | register | contents | reset |
| --- | --- | --- | --- |
| 0x00 | CONTROL | [0] slice reset, [1] train (a rising edge restarts training), [2] idle | 0 |
| 0x01 | GAINS | [7:0] proportional step, [15:8] integral step | 0x1080 |
| 0x02 | OFFSET | [5:0] signed edge-code offset | 0 |
| 0x03 | INITIAL | [5:0] data code at the start of training | 0 |
| +0 | STATUS | [2:0] state, [6:4] cause | |
| +1 | CODES | [5:0] data code, [13:8] edge code | |
| +2 | INTEGRATOR | signed, 2^-16 code a cycle | |
| +3 | ERRORS | checker errors while tracking | |
| +4 | WORDS | words of the last training | |
| +5, +6 | EARLY, LATE | vote totals | |

| state | value | cause | value |
| --- | --- | --- | --- |
| SETTLE | 0 | no votes | 1 |
| ACQUIRE | 1 | one-sided votes | 2 |
| CHECK | 2 | checker errors | 3 |
| TRACK | 3 | too few transitions | 4 |
| FAIL | 4 | loss of signal | 5 |

## Link model

`model/link.py` is the bit-by-bit link. Every parameter comes from the block
benches at the corner being run: the transmit delay from ck_tx to the bridge
current's zero crossing, the received pulse computed by the coil model from the
measured bridge current, the receive loads from an ac run of rx_bias with the
comparator, a comparator of one pole per direction and a lag fitted on a
transistor run through the coil model, the sampler's decision window and
decision instants, and both interpolator tables with the edges of both clock
phases. `model/loop.py` is the loop's and the training's integer arithmetic,
held equal to `rtl/` cycle for cycle by the logic bench. `model/rows.py` runs the
tracking, wake, training and bathtub estimates. Each estimate assumes 3 ps rms
Gaussian jitter on the reference and nothing else random. The sinusoidal jitter
and the frequency offset move the transmitted edges. A slice that has not reached
TRACK after 8192 words, twice the limit, gets that bound as its training figure
and no tracking or wake figure, so those rows fail; a slice that leaves TRACK
while tracking goes on as the logic would, and its errors count.

## Planted faults

signoff plants four faults, each a patch in `tests/faults/` whose first lines say
that it is a deliberate test bug, in a copy of the project, and each must fail a
check that passes without it. The two faults of `signoff/comparator.toml` were
caught in the clean-clone CI run of commit 35f020b. The two of `signoff/lane.toml`
were last seen caught in the clean-clone CI run of commit 8ec1996; in the run of
35f020b they had not yet run when this was written.

| fault | slip | caught by | figure in that run |
| --- | --- | --- | --- |
| logic_acquire_timeout | the ACQUIRE time-out of `rtl/training.sv` compared with the CHECK limit | the logic bench's dead channel (logic_unreachable_calibration) | no calibration failure reported |
| pi_quadrature_polarity | the interpolator's Q polarity inverters take the quadrant bit uncomplemented, so the phase falls as the code rises | training_words, through the model fitted on the faulty interpolator | 8192 words (training never ends) at tt, ss and ff |
| bias_replica_pmos | the replica's input pmos in rx_bias is the standard pfet_01v8, not the lvt device of the comparator's inverters, in the schematic and in the layout (no lvtn box), so LVS still matches | drawn_pulses of `signoff/comparator.toml`, on the extracted rx_bias | 32 wrong toggles at tt, ss and ff |
| comparator_open_contact | the poly contact that ties two latch nmos gates to nr is left out of the layout | LVS of the drawn comparator | 14 nets in the layout, 13 in the schematic |

The blocks bench at tt on the cells, benches and model of commit 9377132 with
pi_quadrature_polarity (a run outside CI, schematic) gave 64 interpolator
reversals and a model training that ends in FAIL (checker errors) at word 2124.

## Commands

| command | what it does |
| --- | --- |
| `make lane CORNER=tt` | runs the block benches that the model needs, fits the link model, trains the RTL on it in Icarus, and carries PRBS7 through the whole transistor lane on the trained codes, then compares the lane's sampling margin with the model's |
| `make corners` | the lane at tt, ss and ff side by side, with a table in `build/corners.md` |
| `make blocks CORNER=tt` | every block bench, then the model's tracking, wake, training and bathtub estimates |
| `make logic` | the cocotb bench of eight slices on the model, the Icarus reset test and the latch check |
| `make comparator CORNER=tt` | the comparator's pulse bench (32 pulses of 98 mV and 32 of 22 mV through the receive coil, and an amplitude search) |
| `make layout` | draws the comparator and rx_bias, runs `signoff run signoff/comparator.toml` (DRC, LVS, extraction, the drawn cells' pulse bench and their two faults) and writes the extracted netlists |
| `make skew` | the comparator bench and the lane at sf and fs side by side, on the extracted comparator and rx_bias, with a table in `build/skew.md` |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd, timed routed at the slow and fast corners with 5% derate (`flow/run.sh`) |
| `make plots` | the eye, bathtub and training plots from the latest signoff run of `signoff/lane.toml` (run first if absent), and the layout plots |
| `make datasheet` | `make plots`, then `doc/datasheet.rst` from signoff's tables (`RUN="..."` names the run) |
| `make check` | the test command: the flow's build in the background, pytest, then `signoff run` on the configurations in `signoff/`, side by side |
| `make coils CORNER=tt` | writes the coil subcircuits into `build/coils/` and prints their figures |
| `make tables CORNER=tt` | writes the gm/ID and FO4 tables into `build/tables/` |

A crossed corner (`ss_cold`, `ff_hot_low`, `ff_rc_high`, `ss_rc_low`, `sf`,
`fs`, defined in `thocs/spice.py`) is run by setting `CORNER`. `make` installs the
Python packages of `requirements.txt` first. CI runs `.ci/run`, which installs
what it uses and calls `make check`. `python3 -m model.link params --corner tt
--out benches/logic/params_tt.json` regenerates the model parameters that the
logic bench uses.

## Tools

The project needs ngspice (45 was used), Icarus Verilog (13 was used), yosys with
its built-in `read_slang`, OpenROAD with the OpenROAD-flow-scripts in `$FLOW_HOME`
and KLayout for the routed plot, Python 3.11 with the packages in `requirements.txt`,
the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this
machine, with the Magic, netgen and KLayout that it runs on the drawn comparator.
`signoff run signoff/lane.toml` runs the benches at the typical, slow and fast
corners, runs the planted faults, and holds each figure to the specification.
`signoff run signoff/comparator.toml` checks the drawn comparator. A bench run outside signoff reads `benches/ngspice/.spiceinit`,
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
| `benches/` | plain ngspice decks, one a block, the bench scripts (`lane.py`, `comparator.py`, `corners.py`) and the logic bench (`logic/`) |
| `model/` | the coil model, the bit-by-bit link model, the loop's arithmetic and the model's estimates |
| `thocs/` | simulation set-up and the measurements that judge the benches |
| `design/` | gm/ID and delay tables, the plots and the datasheet generator |
| `layout/` | the layout scripts of the comparator and rx_bias |
| `flow/` | the logic's OpenROAD flow script, its constraints, timing and figures |
| `signoff/` | the configurations, the locked limits copied from the specification, and the pending list |
| `doc/` | the design review table, design failures, crossed corners and plots |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
