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
device. The comparator is drawn (`layout/rx_comparator.py`), and its extracted
netlist stands in for its schematic in every bench, so its schematic carries no
wire loads. The sizes come from gm/ID and delay tables that `design/tables.py` makes
from the kit's models. One static flip-flop (`cells/dff.spice`) is placed in the
transmit mux, the interpolators and the demux. `levels/` joins the leaves into the
transmit and receive slices. The coupled coils are modelled, not drawn, by
`model/coil.py`.

The transmit bridge sets its current with kit poly resistors (17.0 mA at tt,
13.5 mA at ss) and reverses it in about 50 ps, with a MIM speed-up capacitor
across each current-setting resistor. The comparator puts an inverter on each
coil end, diode-connected inverters on their outputs and a starved CMOS latch
between them, so that its threshold holds over the corners. Its replica in
rx_bias sets the centre tap on the trip point. Each sampler takes both `out` and
`outb`. The interpolators register their codes on their own clock, and a 3-bit
counter on the ungated clock lets an idle remove only whole multiples of eight
cycles, so the word boundary survives an idle.

## Results

All figures below come from the clean-clone CI run of commit 5ab6bcf (`.ci/run`,
empty HOME, SIGNOFF OPEN on both configurations, exit 0, 1950 s wall), in which
signoff ran `benches/lane.py` at each corner. The comparator is its extracted
layout (Magic, capacitance only). Every other block is its schematic, with kit
transistors, junction areas and estimated wire loads, and the coils come from the
coil model. At each corner the block benches fit the link model, the RTL trains
one slice on that model in Icarus, and the transistor lane carries 168 bits of
PRBS7 at 2 Gb/s through coils misaligned by 10 µm on the trained codes; the bits
after 16 ns of settling are compared. No noise is simulated, so these bits prove
no error rate.

| figure | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| bit errors, lane | 0 | 0 of 128 | 0 of 136 | 0 of 136 |
| trained codes, data and edge (training words) | | 50, 2 (204) | 14, 30 (203) | 56, 8 (200) |
| pulse peak at the comparator input | ≥ 200 mV | 519 mV | 464 mV | 574 mV |
| opposite lobe within 1 UI after a pulse | ≤ 20 mV (project row) | 42.1 mV (missed) | 57.2 mV (missed) | 12.2 mV |
| eye width at the comparator output | ≥ 0.55 UI | 0.94 UI | 0.82 UI | 0.96 UI |
| sampling margin, lane and model | | 0.371, 0.377 UI | 0.316, 0.353 UI | 0.438, 0.451 UI |
| model against lane | ≤ 20% | 1.8% | 11.7% | 2.9% |
| largest transition-time difference, model and lane | | 5.1 ps | 21.6 ps | 7.0 ps |
| energy per bit | ≤ 25 pJ/b at tt | 19.8 pJ/b | 15.6 pJ/b | 25.5 pJ/b |
| interpolator INL, data and edge | ≤ 15° | 5.1°, 5.1° | 7.6°, 7.6° | 6.6°, 6.7° |

The energy at tt splits into 15.6 pJ/b in the bridge and predriver, 0.16 in the
mux, 1.39 in the bias and comparator, 1.91 in the two interpolators and 0.74 in
the samplers and demux. The model's sampling margin is taken with the reference
jitter off, on the same bits and codes as the lane. At ss the extracted
comparator takes about 300 ps from the pulse peak to rise and 220 ps to fall in
the model's calibration run. The model's one-pole comparator follows it less
closely there, and its largest timing difference from the lane grew from 9.9 ps
on the schematic to 21.6 ps.

The model's estimates come from `benches/lane.py blocks` in the same CI run. Each
tracks 10^6 bits through a 200 ppm ramp and 0.3 UIpp of sinusoidal jitter at
2 MHz with 3 ps rms Gaussian reference jitter, and no bit error was found at any
corner. Training ends after 200 to 206 words (limit 4096), the slice is error-free
from the first word after an idle with 0.25 UI of drift (limit 64), and the worst
phase error while tracking is 0.14 to 0.17 UI. The margin at 10^-12, extrapolated
from the 3 ps Gaussian tail of the tracked bathtub, is 0.63 UI at tt, 0.52 at ss
and 0.63 at ff (stretch row, 0.3 UI).

The extracted comparator catches every 98 mV pulse and ignores every 22 mV pulse
at tt, ss and ff, and its amplitude search puts the pulse threshold at 57.5 mV at
tt, 85.0 at ss and 47.4 at ff. With signoff's 30 mismatch samples at tt (the same
CI run), samples 7, 9, 14 and 17 miss 15 or 16 of 32 pulses of 98 mV and toggle on
16 of 32 pulses of 22 mV, and the offset on the pulse scale is 13.1 mV sigma. Both
comparator rows with mismatch are therefore missed after three recorded attempts.
The crossed corners in `doc/corners.rst` were run on the comparator's schematic
before it was drawn. The logic bench (`make logic`) runs 13 cases with no failure,
no unknown output after reset and no inferred latch. Every row that is not met
stands in `signoff/pending` with its figure and reason, and `doc/failures.rst`
gives the causes.

`doc/plots/coil_impedance.png` shows the coil model's transfer impedance, aligned
and misaligned, from `python3 -m model.coil --plot`. `doc/plots/comparator_tt.png`
shows the comparator input and output in the first tt lane, made by `make plots`
from a run at commit ef40986 (schematic, first comparator design).

Bench costs, in CPU seconds a corner, from the same CI run, where the benches of
all three corners shared the 8 cores: the blocks bench 879 at tt, 811 at ss and
982 at ff, of which the two interpolator sweeps take 276 to 349 each and the
model 16 to 19; the lane bench 1319 at tt, 1205 at ss and 1616 at ff; the logic
bench 60; the comparator bench about 39 a corner or sample. The blocks and lane
benches are over their budgets of 12 and 10 CPU minutes, and the whole run over
the 30 minute aim (pending `ci_time`).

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

`make layout` writes `build/layout/rx_comparator.gds` and runs `signoff run
signoff/comparator.toml`, whose DRC (Magic's full rules and the kit's KLayout
deck), LVS (Magic and netgen) and capacitance extraction are signoff's own, then
`signoff extract` for the flat netlist in `build/extracted/`. In the clean-clone
CI run of commit 5ab6bcf DRC found no violation, LVS matched 25 devices and 6
ports, and the extraction put 67.8 fF of wiring on the cell. Of that, 8.6 fF lies
on nl and 8.5 fF on nr (`signoff extract` on the same layout, outside CI). In
`signoff/lane.toml` rx_comparator has its layout, so the comparator, blocks and
lane benches simulate the extracted comparator. rx_bias is not drawn yet, so the
row drawn_pulses of `signoff/comparator.toml` stays open, although in that run
the drawn comparator, behind the rx_bias schematic, missed no pulse and toggled
on none at tt, ss and ff.

## Logic

`rtl/` holds the logic of eight slices and their register block, one
SystemVerilog module a file. Each slice runs on its own ck_word (250 MHz), pairs
two 8-bit demux words into 16-bit words, takes Alexander votes on every ck_word
cycle and closes a second-order bang-bang loop on the two interpolator codes. The
proportional step is 0.5 code and the integrator carries 16 fraction bits, clamped
at ±1000 ppm. The codes move two ck_word cycles after the samples that voted for
them. Training runs through SETTLE (64 words), ACQUIRE (left only after both early
and late votes, 1024-word time-out), CHECK (128 words with no checker error and at
least 25% transitions, 2048-word time-out) and TRACK, where 64 words without a
transition flag loss of signal. A self-synchronising PRBS7 checker counts errors.
Idle leaves the register block straight for both interpolators, because ck_word
stops during idle. The codes and the integrator hold by themselves, and the loop
resumes in TRACK.

The registers sit on a synchronous bus (`addr[7:0]`, `wdata[15:0]`, `we`,
`rdata[15:0]`) on the 125 MHz system clock. Slice registers lie at 0x10 + 8·s
for slice s.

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
check that passes without it. Every one was caught in the clean-clone CI run of
commit 5ab6bcf.

| fault | slip | caught by | figure in that run |
| --- | --- | --- | --- |
| logic_acquire_timeout | the ACQUIRE time-out of `rtl/training.sv` compared with the CHECK limit | the logic bench's dead channel (logic_unreachable_calibration) | no calibration failure reported |
| pi_quadrature_polarity | the interpolator's Q polarity inverters take the quadrant bit uncomplemented, so the phase falls as the code rises | training_words, through the model fitted on the faulty interpolator | 8192 words (training never ends) at tt, ss and ff |
| bias_replica_pmos | the replica's input pmos in rx_bias is the standard pfet_01v8, not the lvt device of the comparator's inverters | drawn_pulses of `signoff/comparator.toml` | 32 wrong toggles at tt, ss and ff |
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
| `make layout` | draws the comparator, runs `signoff run signoff/comparator.toml` (DRC, LVS, extraction, the drawn comparator's pulse bench and its two faults) and writes the extracted netlist |
| `make plots` | the comparator plot from the first tt lane and the comparator layout plot |
| `make check` | the test command: pytest, then `signoff run` on each configuration in `signoff/` |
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
its built-in `read_slang`, Python 3.11 with the packages in `requirements.txt`,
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
| `design/` | gm/ID and delay tables |
| `layout/` | the comparator's layout script |
| `signoff/` | the configurations, the locked limits copied from the specification, and the pending list |
| `doc/` | the design review table, design failures, crossed corners and plots |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
