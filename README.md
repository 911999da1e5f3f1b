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

RESULTS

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
