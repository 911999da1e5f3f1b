# thocs

thocs is one data bit of a 2 Gb/s inductive-coupling link in SKY130 (1.8 V ±5%,
−40 to 125 °C). It joins a stacked SRAM die to the logic die beneath it through
30 µm of thinned silicon and adhesive, between two coils of 120 µm outer
diameter, with no pad and no ESD. The transmitter reverses the current in its
coil at every data transition. The receive coil sees a short pulse whose
polarity is the new bit, and a hysteresis comparator turns the pulses back into
NRZ. Two phase interpolators place the half-rate data and edge clocks, and a
1:8 demux hands 250 MHz words to the logic.

```
 tx die                                            rx die
 d_even ─┐                                    ┌───────────────┐   ┌ sampler d0 ┐
 d_odd ──┤ tx_mux2 ├─┤ tx_predriver ├─┤ tx_hbridge ├─ coil ≈≈ coil ─┤ rx_comparator ├─┼ sampler d1 ┼─┤ demux ├─ data[7:0] edge[7:0] ck_word
 ck_tx ──┘                                  centre tap │     └───────────────┘   └ sampler e0,e1 ┘
                                            rx_bias (replica, MIM bypass, damping)
 ck_i ck_q ─┬─ pi (data) ── ck_d ── d0 (rising), d1 (falling), demux
            └─ pi (edge) ── ck_e ── e0 (rising), e1 (falling)
```

Every block is a hand-written SPICE subcircuit of kit devices in `cells/`, with
junction areas, estimated wire loads and the reason for each size beside the
device. The sizes come from gm/ID and delay tables that `design/tables.py` makes
from the kit's models. `levels/` joins the leaves into the transmit and receive
slices. The coupled coils are modelled, not drawn, by `model/coil.py`.

## Results

All figures below are from schematic simulation: kit transistors with junction
areas and estimated wire loads, the coils from the coil model, no extracted
layout. They come from one whole `.ci/run` (`make check`, which runs
`signoff run signoff/lane.toml`) on a clean clone of commit 040d253. The lane
carries 184 bits of PRBS7 at 2 Gb/s through coils misaligned by 10 µm and compares
160 of them. Its interpolator codes are picked from the measured block delays,
because the logic that trains them is not built yet. No noise is simulated, so
160 bits prove no error rate.

| figure | limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| bit errors, lane | 0 | 0 of 160 | 0 of 160 | 0 of 160 |
| pulse peak at the comparator input | ≥ 200 mV | 261 mV | 199 mV (missed) | 372 mV |
| ring within 1 UI after a pulse | ≤ 20 mV (project row) | 3.8 mV | 6.8 mV | 0.3 mV |
| eye width at the comparator output | ≥ 0.55 UI | 0.91 UI | 0.45 UI (missed) | 0.96 UI |
| sampling margin at the chosen codes | | 0.37 UI | 0.063 UI | 0.37 UI |
| energy per bit | ≤ 25 pJ/b at tt | 16.3 pJ/b | 12.9 pJ/b | 21.0 pJ/b |
| interpolator INL, data and edge | ≤ 15° | 6.0°, 6.1° | 6.6°, 6.8° | 8.1°, 8.1° |
| interpolator codes a period, reversals | 64, 0 | 64, 0 | 64, 0 | 64, 0 |
| coil self-resonance, loaded | > 5 GHz | 9.8 GHz | 9.3 GHz | 10.2 GHz |
| comparator, 100 mV pulses missed | 0 | 0 | 32 of 32 (missed) | 0 |
| comparator, toggles on 20 mV pulses | 0 | 0 | 0 | 0 |

With 30 mismatch samples at tt, 7 samples miss 100 mV pulses and 6 toggle on
20 mV pulses, so both comparator rows with mismatch are missed. The energy at tt
splits into 13.4 pJ/b in the bridge and predriver, 0.16 in the mux, 0.34 in the
bias and comparator, 1.64 in the two interpolators and 0.73 in the samplers and
demux. Every row that is not met stands in `signoff/pending` with its figure and
reason, and `doc/failures.rst` gives the causes. The whole run took 2780 s on
8 cores.

`doc/plots/coil_impedance.png` shows the coil model's transfer impedance, aligned
and misaligned, from `python3 -m model.coil --plot`. `doc/plots/comparator_tt.png`
shows the comparator input and output in the tt lane, made by `make plots` from a
run of `make lane CORNER=tt` at commit ef40986 (schematic).

## Commands

| command | what it does |
| --- | --- |
| `make lane CORNER=tt` | runs every block bench, picks the interpolator codes from the measured block delays, and carries PRBS7 through the whole transistor lane at the corner |
| `make check` | the test command: pytest, then `signoff run` on each configuration in `signoff/` |
| `make blocks CORNER=tt` | the block benches alone |
| `make comparator CORNER=tt` | the comparator's pulse bench (32 pulses of 100 mV and 32 of 20 mV through the receive coil) |
| `make coils CORNER=tt` | writes the coil subcircuits into `build/coils/` and prints their figures |
| `make tables CORNER=tt` | writes the gm/ID and FO4 tables into `build/tables/` |

`make` installs the Python packages of `requirements.txt` first. CI runs
`.ci/run`, which installs what it uses and calls `make check`.

## Tools

The project needs ngspice (45 was used), Python 3.11 with the packages in
`requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command of this machine. `signoff run signoff/lane.toml` runs the
benches at the typical, slow and fast corners and holds each figure to the
specification. Only a last line of SIGNOFF PASS is signed off. Until then its
last line is SIGNOFF OPEN, and every row that is not met, and every part that is
not built, stands with its reason in `signoff/pending`, which CI prints.

## Repository

| folder | contents |
| --- | --- |
| `cells/` | one leaf subcircuit a file |
| `levels/` | tx_slice and rx_slice, which the lane deck includes |
| `benches/` | plain ngspice decks, one a block, and the bench scripts (`lane.py`, `comparator.py`) |
| `model/` | the coil model |
| `thocs/` | simulation set-up and the measurements that judge the benches |
| `design/` | gm/ID and delay tables |
| `signoff/` | the configuration, the locked limits copied from the specification, and the pending list |
| `doc/` | the design review table, design failures and plots |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
