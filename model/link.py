import dataclasses
import functools
import json
import math
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from thocs import measure

UI = 500e-12
PERIOD = 2 * UI
CODES = 64
GRID = 0.5e-12
PATTERNS = ("prbs7", "zeros", "ones", "inverted", "dead")

# lane stimulus timing, as benches/lane.py writes it
TX_START = 1.0e-9
RX_START = 1.0e-9
CLOCK_EDGE = 60e-12

# each measured reversal is kept over this window
REVERSAL_BEFORE = 1.2e-9
REVERSAL_AFTER = 1.8e-9

# the comparator bench's pulses at the pins: 50 ps edges around a 250 ps top
BENCH_PULSE = (50e-12, 250e-12, 50e-12)

# received pulse kept from this long before the current's zero crossing to this long after
PULSE_BEFORE = 0.3e-9
PULSE_AFTER = 2.2e-9


class ParameterError(ValueError):
    pass


@dataclasses.dataclass
class Params:
    corner: str
    tx_delay_rise_ps: float
    tx_delay_fall_ps: float
    tx_clock_node_ps: float
    pulse_step_ps: float
    pulse_start_ps: float
    pulse_rise_mv: list
    pulse_fall_mv: list
    threshold_pos_mv: float
    threshold_neg_mv: float
    comparator_tau_rise_ps: float
    comparator_tau_fall_ps: float
    comparator_lag_rise_ps: float
    comparator_lag_fall_ps: float
    comparator_fit_ps: float
    comparator_table_error_ps: float
    pi_clock_node_ps: float
    pi_data_ps: list
    pi_edge_ps: list
    pi_data_b_ps: list
    pi_edge_b_ps: list
    sampler_instant_rise_ps: float
    sampler_instant_fall_ps: float
    sampler_window_ps: float
    tx_quick_rise_ps: float
    tx_quick_fall_ps: float
    comparator_recovery_rise_ps: float
    comparator_recovery_fall_ps: float
    comparator_settle_ps: float
    sources: dict

    def __post_init__(self):
        self.check()

    def check(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is float or field.type == "float":
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ParameterError(f"{field.name} must be a finite number, not {value!r}")
        for name in ("pi_data_ps", "pi_edge_ps", "pi_data_b_ps", "pi_edge_b_ps"):
            table = np.asarray(getattr(self, name), dtype=float)
            if table.shape != (CODES,) or not np.all(np.isfinite(table)):
                raise ParameterError(f"{name} must hold {CODES} finite delays")
        for name in ("pulse_rise_mv", "pulse_fall_mv"):
            pulse = np.asarray(getattr(self, name), dtype=float)
            if pulse.ndim != 1 or pulse.size < 16 or not np.all(np.isfinite(pulse)):
                raise ParameterError(f"{name} must be a finite pulse of at least 16 samples")
        if self.pulse_step_ps <= 0:
            raise ParameterError("pulse_step_ps must be positive")
        if not self.threshold_neg_mv < self.threshold_pos_mv:
            raise ParameterError("the falling threshold must lie below the rising one")
        for name in ("comparator_tau_rise_ps", "comparator_tau_fall_ps", "comparator_settle_ps"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive")
        if self.sampler_window_ps < 0:
            raise ParameterError("sampler_window_ps must not be negative")
        if not isinstance(self.sources, dict) or not all(isinstance(text, str) for text in self.sources.values()):
            raise ParameterError("sources must map each part of the model to where it came from")

    # derived arrays, seconds and volts
    def pulse(self, direction):
        values = self.pulse_rise_mv if direction > 0 else self.pulse_fall_mv
        return np.asarray(values, dtype=float) * 1e-3

    def pulse_time(self):
        count = len(self.pulse_rise_mv)
        return (self.pulse_start_ps + self.pulse_step_ps * np.arange(count)) * 1e-12

    def pi_table(self, load):
        return np.asarray(self.pi_data_ps if load == "data" else self.pi_edge_ps, dtype=float) * 1e-12

    def pi_complement(self, load):
        """Delay from ck's rising edge to ckb's at each code (s), near half a period."""
        table = self.pi_data_b_ps if load == "data" else self.pi_edge_b_ps
        return np.asarray(table, dtype=float) * 1e-12 - self.pi_table(load)

    def instant(self, direction):
        return (self.sampler_instant_rise_ps if direction > 0 else self.sampler_instant_fall_ps) * 1e-12

    # files
    def save(self, path, generated_by=None):
        content = dataclasses.asdict(self)
        if generated_by:
            content = {"generated_by": generated_by, **content}
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(json.dumps(content, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            content = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from error
        if not isinstance(content, dict):
            raise ParameterError(f"{path}: expected a JSON object")
        content.pop("generated_by", None)
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(names - set(content))
        unknown = sorted(set(content) - names)
        if missing or unknown:
            raise ParameterError(f"{path}: missing {missing}, unknown {unknown}")
        return cls(**content)

    @classmethod
    def nominal(cls, corner="tt"):
        """Figures from the budgets of the plan, for use before the block benches have run."""
        from model import coil

        figures = coil.link_figures(coil.named_corner(corner))
        time_axis = np.arange(-REVERSAL_BEFORE, REVERSAL_AFTER, GRID)
        pulses = {}
        for direction in (+1, -1):
            current = direction * coil.reversal(time_axis, 17e-3, 60e-12, 0.0)
            pulses[direction] = received_pulse(time_axis, current, figures, coil.Loads())
        # delay against overdrive, assumed until the comparator bench is run
        table = [{"overdrive_mv": 100, "peak_rise_mv": 100, "delay_rise_ps": 150,
                  "peak_fall_mv": 100, "delay_fall_ps": 150},
                 {"overdrive_mv": 200, "peak_rise_mv": 200, "delay_rise_ps": 110,
                  "peak_fall_mv": 200, "delay_fall_ps": 110},
                 {"overdrive_mv": 300, "peak_rise_mv": 300, "delay_rise_ps": 95,
                  "peak_fall_mv": 300, "delay_fall_ps": 95}]
        comparator = fit_comparator(table, 25.0, -25.0)
        codes = np.arange(CODES)
        insertion = 200.0
        step = PERIOD * 1e12 / CODES
        inl = 10.0
        data = insertion + step * codes + inl * np.sin(2 * np.pi * codes / CODES)
        edge = insertion + step * codes + inl * np.sin(2 * np.pi * codes / CODES + 1.0)
        return cls(
            corner=f"{corner} nominal",
            tx_delay_rise_ps=250.0,
            tx_delay_fall_ps=250.0,
            tx_clock_node_ps=CLOCK_EDGE / 2 * 1e12,
            pulse_step_ps=GRID * 1e12,
            pulse_start_ps=-PULSE_BEFORE * 1e12,
            pulse_rise_mv=pulses[+1],
            pulse_fall_mv=pulses[-1],
            threshold_pos_mv=25.0,
            threshold_neg_mv=-25.0,
            pi_clock_node_ps=CLOCK_EDGE / 2 * 1e12,
            pi_data_ps=[float(value) for value in data],
            pi_edge_ps=[float(value) for value in edge],
            pi_data_b_ps=[float(value) + UI * 1e12 for value in data],
            pi_edge_b_ps=[float(value) + UI * 1e12 for value in edge],
            sampler_instant_rise_ps=5.0,
            sampler_instant_fall_ps=5.0,
            sampler_window_ps=20.0,
            tx_quick_rise_ps=0.0,
            tx_quick_fall_ps=0.0,
            comparator_recovery_rise_ps=0.0,
            comparator_recovery_fall_ps=0.0,
            comparator_settle_ps=UI * 1e12,
            comparator_table_error_ps=comparator["comparator_fit_ps"],
            sources={"all": "nominal figures from the plan's budgets, no block bench"},
            **comparator,
        )


# transmitter and coils

def fit_tx_delays(directions, runs, delays):
    """Tx delay of each direction after runs of two bits or more, and how much sooner it is after one bit.

    After a single bit the bridge current has not reached its level when it reverses again, so it
    crosses zero sooner. Longer runs settle it.
    """
    directions, runs, delays = (np.asarray(values) for values in (directions, runs, delays))
    if not directions.shape == runs.shape == delays.shape or not np.all(np.isfinite(delays)):
        raise ParameterError("tx delays, runs and directions must be finite and of one length")
    result = {}
    for label, sign in (("rise", 1), ("fall", -1)):
        settled = delays[(directions == sign) & (runs >= 2)]
        quick = delays[(directions == sign) & (runs == 1)]
        if settled.size == 0 or quick.size == 0:
            raise ParameterError(f"the tx bench has no {label} transition after one bit and after a longer run")
        result[f"tx_delay_{label}_ps"] = float(np.mean(settled)) * 1e12
        result[f"tx_quick_{label}_ps"] = float(np.mean(settled) - np.mean(quick)) * 1e12
    return result


def received_pulse(time_axis, current, figures, loads):
    """V(rx_a - rx_b) in mV on PULSE_BEFORE to PULSE_AFTER around the zero crossing, from model/coil.py.

    The measured bridge current drives the winding, not the terminals, because an ideal current source
    on the terminals leaves the transmit coil's own resonance undamped and overstates the pulse.
    """
    from model import coil

    voltage = coil.pulse(time_axis - time_axis[0], current, figures, "misaligned", loads, "winding")
    kept = np.arange(-PULSE_BEFORE, PULSE_AFTER, GRID)
    return [round(float(value) * 1e3, 4) for value in np.interp(kept, time_axis, voltage)]


# comparator: the pins through one pole, a threshold on its output, then a fixed lag

def bench_pulse(amplitude, step=GRID):
    rise, top, fall = BENCH_PULSE
    time_axis = np.arange(-100e-12, rise + top + fall + 600e-12, step)
    shape = np.interp(time_axis, [0.0, rise, rise + top, rise + top + fall], [0.0, 1.0, 1.0, 0.0])
    return time_axis, amplitude * shape


def one_pole(values, tau, step=GRID):
    decay = math.exp(-step / tau)
    return signal.lfilter([1 - decay], [1, -decay], values)


def pole_crossing(tau, amplitude, threshold):
    """Time from the bench pulse's half height to the filtered pulse's crossing of threshold (s)."""
    time_axis, values = bench_pulse(amplitude)
    filtered = one_pole(values, tau)
    found = measure.crossings(time_axis, filtered, threshold, +1)
    if found.size == 0:
        return math.inf
    return float(found[0]) - BENCH_PULSE[0] / 2


def fit_comparator(table, threshold_pos_mv, threshold_neg_mv):
    """Pole and lag of each direction that reproduce the bench's delay against overdrive."""
    result = {}
    residuals = []
    for label, threshold in (("rise", threshold_pos_mv), ("fall", -threshold_neg_mv)):
        peaks = np.array([row[f"peak_{label}_mv"] for row in table]) * 1e-3
        delays = np.array([row[f"delay_{label}_ps"] for row in table]) * 1e-12
        if threshold <= 0 or np.any(peaks <= threshold * 1e-3):
            raise ParameterError(f"comparator {label}: a bench pulse lies under the static threshold")

        def lag_and_error(log_tau):
            crossing = np.array([pole_crossing(math.exp(log_tau), peak, threshold * 1e-3) for peak in peaks])
            if not np.all(np.isfinite(crossing)):
                return 0.0, np.full(peaks.size, 1.0)
            lag = float(np.mean(delays - crossing))
            return lag, delays - crossing - lag

        log_tau = minimise_log(lambda value: float(np.sum(lag_and_error(value)[1] ** 2)))
        lag, error = lag_and_error(log_tau)
        result[f"comparator_tau_{label}_ps"] = math.exp(log_tau) * 1e12
        result[f"comparator_lag_{label}_ps"] = lag * 1e12
        residuals.append(float(np.max(np.abs(error))))
    result["comparator_fit_ps"] = max(residuals) * 1e12
    return result


def table_error(params, table):
    """Largest difference (ps) between the model's and the bench's delay against overdrive."""
    worst = 0.0
    for label, direction in (("rise", +1), ("fall", -1)):
        tau = getattr(params, f"comparator_tau_{label}_ps") * 1e-12
        lag = getattr(params, f"comparator_lag_{label}_ps")
        threshold = abs(params.threshold_pos_mv if direction > 0 else params.threshold_neg_mv) * 1e-3
        for row in table:
            crossing = pole_crossing(tau, row[f"peak_{label}_mv"] * 1e-3, threshold)
            worst = max(worst, abs(crossing * 1e12 + lag - row[f"delay_{label}_ps"]))
    return worst


def minimise_log(cost, low=2e-12, high=3e-9):
    """Minimum of cost over the log of a time constant: a coarse scan, then a bounded search."""
    values = np.log(np.geomspace(low, high, 41))
    costs = [cost(value) for value in values]
    best = int(np.argmin(costs))
    found = optimize.minimize_scalar(cost, bounds=(values[max(best - 1, 0)], values[min(best + 1, values.size - 1)]),
                                     method="bounded", options={"xatol": 1e-3})
    return float(found.x) if found.fun <= costs[best] else float(values[best])


def latch_crossings(time_axis, pins, tau_rise, tau_fall, threshold_pos, threshold_neg, initial):
    """Instants at which the comparator's latch flips, with their directions, before the output lag.

    The pins charge one pole towards the threshold of the opposite state. The pole is cleared at
    each flip and held at zero against drive in the present state's own direction, because the
    latch holds the inverter outputs at the rail and stores no credit from a pulse it has obeyed.
    """
    step = time_axis[1] - time_axis[0]
    keep_rise, keep_fall = math.exp(-step / tau_rise), math.exp(-step / tau_fall)
    times, directions = [], []
    level = initial
    charge = 0.0
    start = float(time_axis[0])
    for index, value in enumerate(np.asarray(pins, dtype=float).tolist()):
        previous = charge
        if level == 0:
            charge = max(0.0, keep_rise * charge + (1 - keep_rise) * value)
            if charge >= threshold_pos:
                fraction = (threshold_pos - previous) / (charge - previous)
                times.append(start + (index - 1 + fraction) * step)
                directions.append(+1)
                level, charge = 1, 0.0
        else:
            charge = min(0.0, keep_fall * charge + (1 - keep_fall) * value)
            if charge <= threshold_neg:
                fraction = (threshold_neg - previous) / (charge - previous)
                times.append(start + (index - 1 + fraction) * step)
                directions.append(-1)
                level, charge = 0, 0.0
    return np.array(times), np.array(directions, dtype=int)


def unsettled_part(flips, settle):
    """Part of the full swing that the latch nodes still lack of their rail at each flip.

    The nodes approach the rail of the present state with the time constant settle, and each flip
    turns them towards the other rail from where they stand. A flip a time gap after the one before
    finds unsettled = (1 - unsettled of the flip before) * e^(-gap/settle). The first finds them settled.
    """
    gaps = np.diff(np.asarray(flips, dtype=float), prepend=-np.inf)
    unsettled = np.zeros(gaps.size)
    before = 0.0
    for index, gap in enumerate(gaps):
        before = unsettled[index] = (1.0 - before) * math.exp(-gap / settle)
    return unsettled


def output_lag(flips, directions, lag_rise, lag_fall, recovery_rise, recovery_fall, settle):
    """Lag from each latch flip to its output edge (s).

    A flip that comes before the latch and buffer nodes have settled from the flip before takes
    lag = lag_dir - recovery_dir * unsettled. The recovery is positive where nodes short of their rail
    start nearer the buffer's trip point and reach the output sooner, and the fit also takes a negative
    one, where a recent flip slows the next.
    """
    lag = np.where(directions > 0, lag_rise, lag_fall)
    recovery = np.where(directions > 0, recovery_rise, recovery_fall)
    return lag - recovery * unsettled_part(flips, settle)


def comparator_output(time_axis, pins, params, initial):
    """Output transition times and directions of the comparator for the pin voltage on a uniform grid."""
    flips, directions = latch_crossings(time_axis, pins, params.comparator_tau_rise_ps * 1e-12,
                                        params.comparator_tau_fall_ps * 1e-12, params.threshold_pos_mv * 1e-3,
                                        params.threshold_neg_mv * 1e-3, initial)
    lag = output_lag(flips, directions, params.comparator_lag_rise_ps * 1e-12, params.comparator_lag_fall_ps * 1e-12,
                     params.comparator_recovery_rise_ps * 1e-12, params.comparator_recovery_fall_ps * 1e-12,
                     params.comparator_settle_ps * 1e-12)
    return flips + lag, directions


def recovery_fit(delays, unsettled):
    """Lag and recovery of one direction by least squares on delay = lag - recovery * unsettled."""
    design = np.stack([np.ones(delays.size), -unsettled], axis=1)
    (lag, recovery), *_ = np.linalg.lstsq(design, delays, rcond=None)
    return float(lag), float(recovery), delays - design @ np.array([lag, recovery])


def fit_comparator_waves(time_axis, pins, out_times, out_directions, threshold_pos_mv, threshold_neg_mv,
                         initial, skip=2):
    """Pole, lag and recovery of each direction, and the settling time, that place the model's output
    edges on the transistors' ones.

    The first skip output edges are left out, because the bench's start-up sets them: the latch starts
    unsettled, so the first edge comes early and the first of the other direction late.
    """
    out_times = np.asarray(out_times, dtype=float)
    out_directions = np.asarray(out_directions, dtype=int)
    if out_times.size < skip + 6:
        raise ParameterError("too few comparator output edges to fit")
    trial = {"rise": 100e-12, "fall": 100e-12, "settle": UI}
    thresholds = (threshold_pos_mv * 1e-3, threshold_neg_mv * 1e-3)

    # the settling time leaves the latch flips alone, so its search reuses one pass over the waves
    @functools.lru_cache(maxsize=None)
    def crossings(rise, fall):
        return latch_crossings(time_axis, pins, rise, fall, *thresholds, initial)

    def solve(values):
        flips, directions = crossings(values["rise"], values["fall"])
        if flips.size != out_times.size or np.any(directions != out_directions):
            return None
        delays = (out_times - flips)[skip:]
        unsettled = unsettled_part(flips, values["settle"])[skip:]
        directions = directions[skip:]
        fitted = {}
        for label, sign in (("rise", 1), ("fall", -1)):
            chosen = directions == sign
            if np.count_nonzero(chosen) < 3:
                return None
            fitted[label] = recovery_fit(delays[chosen], unsettled[chosen])
        return fitted

    def cost(label, log_value):
        values = dict(trial)
        values[label] = math.exp(log_value)
        fitted = solve(values)
        if fitted is None:
            return 1.0
        return float(sum(np.sum(residual ** 2) for _, _, residual in fitted.values()))

    # a pole longer than a UI would let the model carry a pulse's charge into the next bit, and where
    # the pulses dwarf the threshold the timing hardly tells such poles apart
    bounds = {"rise": (2e-12, UI), "fall": (2e-12, UI), "settle": (UI / 4, 8 * UI)}
    for _ in range(3):
        for label, (low, high) in bounds.items():
            trial[label] = math.exp(minimise_log(lambda value: cost(label, value), low, high))
    fitted = solve(trial)
    if fitted is None:
        raise ParameterError("no pole places the model's output edges one for one on the transistors'")
    result = {"comparator_settle_ps": trial["settle"] * 1e12}
    residual = 0.0
    for label in ("rise", "fall"):
        lag, recovery, error = fitted[label]
        result[f"comparator_tau_{label}_ps"] = trial[label] * 1e12
        result[f"comparator_lag_{label}_ps"] = lag * 1e12
        result[f"comparator_recovery_{label}_ps"] = recovery * 1e12
        residual = max(residual, float(np.max(np.abs(error))))
    result["comparator_fit_ps"] = residual * 1e12
    return result


# the bit stream through bridge, coils and comparator

def pin_voltage(params, zero_times, directions, start, stop):
    """Pin voltage on the model's grid from each current zero crossing's received pulse."""
    time_axis = np.arange(start, stop, GRID)
    pins = np.zeros(time_axis.size)
    pulse_time = params.pulse_time()
    for direction in (+1, -1):
        shape = params.pulse(direction)
        for zero in zero_times[directions == direction]:
            first = int(np.searchsorted(time_axis, zero + pulse_time[0]))
            last = int(np.searchsorted(time_axis, zero + pulse_time[-1]))
            if last <= first:
                continue
            pins[first:last] += np.interp(time_axis[first:last] - zero, pulse_time, shape)
    return time_axis, pins


def transitions_of(bits):
    bits = np.asarray(bits, dtype=int)
    index = np.nonzero(bits[1:] != bits[:-1])[0] + 1
    return index, np.where(bits[index] == 1, 1, -1)


def zero_crossings(params, bits, tx_origin, unit=UI):
    """Bridge current zero crossing of each transition: launch on the mux clock, then the tx delay,
    shorter after a one-bit run."""
    index, directions = transitions_of(bits)
    delay = np.where(directions > 0, params.tx_delay_rise_ps, params.tx_delay_fall_ps)
    quick = np.where(directions > 0, params.tx_quick_rise_ps, params.tx_quick_fall_ps)
    after_one = np.diff(index, prepend=-1) == 1
    return index, directions, tx_origin + index * unit + (delay - quick * after_one) * 1e-12


def comparator_transitions(params, bits, tx_origin):
    """Comparator output transition of each bit transition: (bit index, direction, time)."""
    index, directions, zeros = zero_crossings(params, bits, tx_origin)
    if index.size == 0:
        return index, directions, np.array([])
    start = zeros[0] - 1e-9
    stop = zeros[-1] + 2e-9
    time_axis, pins = pin_voltage(params, zeros, directions, start, stop)
    initial = int(np.asarray(bits)[0])
    times, out_directions = comparator_output(time_axis, pins, params, initial)
    if times.size != index.size or np.any(out_directions != directions):
        raise ValueError(f"the comparator made {times.size} transitions for {index.size} bit transitions")
    return index, directions, times


# the lane comparison

def data_clock_edges(params, data_code, rx_origin, start, stop):
    """Rising edges of ck_d and ck_db at the samplers' clock pins in [start, stop)."""
    first = rx_origin + params.pi_table("data")[data_code]
    count = int(math.ceil((stop - first) / PERIOD)) + 2
    rising = first + PERIOD * np.arange(-2, count)
    edges = np.sort(np.concatenate([rising, rising + params.pi_complement("data")[data_code]]))
    return edges[(edges >= start) & (edges < stop)]


def lane_margin(params, bits, data_code, edge_code, start_time=TX_START, rx_start=RX_START, window=None):
    """Comparator transitions and sampling margin of the model for the bits that the transistor lane sends.

    bits[n] is launched on the mux clock crossing n UI after start_time, as write_stimulus places it, and
    the reference jitter is off. Over the rising edges of ck_d and ck_db inside window (default: the
    whole run), margin_ui is the smallest distance from a clock edge plus the sampler's decision instant
    for the data's direction to the nearest transition of that direction, and margin_clock_ui the
    smallest distance from a clock edge itself to the nearest transition, both in UI.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size < 3 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a sequence of at least three 0 and 1")
    if not (0 <= data_code < CODES and 0 <= edge_code < CODES):
        raise ValueError(f"codes must lie in 0 to {CODES - 1}")
    tx_origin = start_time + params.tx_clock_node_ps * 1e-12
    rx_origin = rx_start + params.pi_clock_node_ps * 1e-12
    index, directions, times = comparator_transitions(params, bits, tx_origin)
    if times.size == 0:
        raise ValueError("the bits hold no transition")
    if window is None:
        window = (times[0], times[-1])
    inside = (times >= window[0]) & (times <= window[1])
    clock = data_clock_edges(params, data_code, rx_origin, window[0], window[1])
    if clock.size == 0 or not np.any(inside):
        raise ValueError("no clock edge or transition inside the window")

    decided = plain = math.inf
    for direction in (+1, -1):
        chosen = times[inside & (directions == direction)]
        if chosen.size == 0:
            continue
        decision = clock + params.instant(direction)
        decided = min(decided, float(np.min(np.abs(decision[:, None] - chosen[None, :]))))
        plain = min(plain, float(np.min(np.abs(clock[:, None] - chosen[None, :]))))
    return {
        "transition_times": times,
        "transition_bits": index,
        "transition_directions": directions,
        "clock_edges": clock,
        "margin_ui": decided / UI,
        "margin_clock_ui": plain / UI,
    }


# the bit-by-bit link

def pattern_bits(pattern, count=127):
    if pattern not in PATTERNS:
        raise ValueError(f"pattern must be one of {', '.join(PATTERNS)}, not {pattern!r}")
    prbs = measure.prbs7(count)
    if pattern == "prbs7":
        return prbs
    if pattern == "inverted":
        return 1 - prbs
    if pattern == "ones":
        return np.ones(count, dtype=int)
    return np.zeros(count, dtype=int)


def wrap(value, span=PERIOD):
    return (value + span / 2) % span - span / 2


class RunningMoments:
    """Count, mean and rms about the mean of values added a block at a time, none of them kept."""

    def __init__(self, scale=1.0):
        self.scale = scale
        self.count = 0
        self.total = 0.0
        self.squares = 0.0

    def add(self, values):
        values = np.asarray(values, dtype=float).ravel() / self.scale
        if not np.all(np.isfinite(values)):
            raise ValueError("a value to be added is not finite")
        self.count += values.size
        self.total += float(values.sum())
        self.squares += float(values @ values)

    def rms(self, minimum=100):
        """Rms about the mean, in the units of the values added."""
        if self.count < minimum:
            raise ValueError(f"{self.count} values are too few for an rms, at least {minimum} are needed")
        mean = self.total / self.count
        return math.sqrt(max(self.squares / self.count - mean * mean, 0.0)) * self.scale


class EdgeRecord:
    """Transmit times of the bit boundaries whose bit number is a multiple of every, the first bit recorded
    after each idle, and the moments of each sampler clock edge's distance from its jitter-free time."""

    def __init__(self, first_bit, every=16):
        if every < 1:
            raise ValueError("every must be at least 1")
        self.every = int(every)
        self.next_bit = -(-int(first_bit) // self.every) * self.every
        self.bits = []
        self.times = []
        self.resumed = []
        self.resume = False
        self.jitter = RunningMoments(scale=1e-12)

    def add(self, link, meant):
        meant = np.asarray(meant)
        if self.resume:
            # the bits sent while ck_word was stopped were not seen, and the drift is already in boundary()
            self.next_bit = max(self.next_bit, -(-int(meant.min()) // self.every) * self.every)
            self.resumed.append(self.next_bit)
            self.resume = False
        last = int(meant.max())
        if last < self.next_bit:
            return
        bits = np.arange(self.next_bit, last + 1, self.every)
        self.bits.extend(bits.tolist())
        self.times.extend(np.asarray(link.boundary(bits), dtype=float).tolist())
        self.next_bit = int(bits[-1]) + self.every

    def edges(self):
        return np.array(self.bits, dtype=float), np.array(self.times, dtype=float)


class Link:
    """Transmitter, coils, comparator, interpolators and samplers, one ck_word cycle a call.

    The transmitter and the receiver start their clocks together, as in the lane. Bit n leaves on the
    n-th mux clock crossing, stretched by ppm, moved by sinusoidal jitter and skew, and reaches the
    samplers after the path that the repeating pattern gives it through bridge, coils and comparator,
    intersymbol interference included. Each sampler clock edge carries its own Gaussian reference
    jitter (rj_ps rms, seeded), and a data edge within half the sampler's decision window of the
    sampler's decision instant is decided at random.
    """

    def __init__(self, params, seed=1, ppm=0.0, sj_uipp=0.0, sj_mhz=2.0, rj_ps=0.0, skew_ps=0.0,
                 pattern="prbs7"):
        if not isinstance(params, Params):
            raise TypeError("params must be a Params")
        self.params = params
        self.pattern = pattern
        self.random = np.random.default_rng(seed)
        self.unit = UI / (1 + ppm * 1e-6)
        self.sj_amplitude = sj_uipp / 2 * UI
        self.sj_omega = 2 * math.pi * sj_mhz * 1e6
        self.sj_phase = 0.0
        self.rj = rj_ps * 1e-12
        self.tx_origin = TX_START + params.tx_clock_node_ps * 1e-12 + skew_ps * 1e-12
        self.rx_origin = RX_START + params.pi_clock_node_ps * 1e-12
        self.drift = 0.0
        self.period_bits = pattern_bits(pattern)
        self.sent_bits = self.period_bits
        self.dead_level = int(self.random.integers(0, 2)) if pattern == "dead" else None
        self.path = self._path_delays()
        self.has_edge = np.isfinite(self.path)
        self.mean_path = float(self.path[self.has_edge].mean()) if self.has_edge.any() else 0.0
        self.steps = np.arange(-2, 3)
        self.eight = np.arange(8)
        self.no_jitter = np.zeros(16)
        self.data_table = params.pi_table("data")
        self.edge_table = params.pi_table("edge")
        self.data_complement = params.pi_complement("data") - UI
        self.edge_complement = params.pi_complement("edge") - UI
        self.odd = np.arange(8) % 2 == 1
        # indexed by the new bit: falling data decides at instants[0], rising at instants[1]
        self.instants = np.array([params.instant(-1), params.instant(+1)])
        self.mean_instant = float(self.instants.mean())
        self.half_window = params.sampler_window_ps * 1e-12 / 2
        self.data_code = None
        self.edge_code = None
        self.data_phase = 0.0
        self.edge_phase = 0.0
        self.cycles = 0
        self.edges = 0
        self.received_index = None
        self.meant = None
        self.phase_errors = None
        self.distances = None
        self.sent_count = 0
        self.record = None

    def _path_delays(self):
        """Launch to comparator transition for each bit of the repeating pattern, ISI included."""
        bits = self.period_bits
        size = bits.size
        path = np.full(size, math.nan)
        if self.pattern == "dead" or bits.min() == bits.max():
            return path
        repeated = np.tile(bits, 3)
        index, directions, times = comparator_transitions(self.params, repeated, 0.0)
        middle = (index >= size) & (index < 2 * size)
        path[index[middle] - size] = times[middle] - index[middle] * UI
        return path

    @property
    def sent(self):
        count = self.sent_count
        if self.sent_bits.size < count:
            self.sent_bits = np.tile(self.period_bits, 2 * count // self.period_bits.size + 1)
        return self.sent_bits[:count]

    def bit(self, index):
        return self.period_bits[np.asarray(index) % self.period_bits.size]

    def boundary(self, index):
        """Nominal transmit time of each bit's start, before the comparator path."""
        launch = self.tx_origin + index * self.unit + self.drift
        return launch + self.sj_amplitude * np.sin(self.sj_omega * launch + self.sj_phase)

    def start_record(self, every=16):
        """Records the transmitted bit boundaries and reference jitter from the next cycle on."""
        self.record = EdgeRecord(self.sent_count, every)
        return self.record

    def _sample(self, clock, jitter, measured=8):
        """Decided bit at each clock edge, and for the first measured edges the index of the bit meant,
        the phase error and the distances from the decision instant, jitter left out, to the nearest
        transition before it (negative) and after it, in seconds.
        """
        count = clock.size
        if self.pattern == "dead":
            empty = np.full(measured, np.nan)
            return np.full(count, self.dead_level), np.zeros(measured, dtype=int), empty, (empty, empty)
        mean_path = self.mean_path
        guess = np.floor((clock - self.tx_origin - self.drift - mean_path) / self.unit).astype(int)
        candidates = guess[:, None] + self.steps
        folded = candidates % self.period_bits.size
        path = self.path[folded]
        has_edge = self.has_edge[folded]
        boundary = self.boundary(candidates)
        values = self.period_bits[folded]
        offset = boundary + np.where(has_edge, path, mean_path) - clock[:, None] - self.instants[values]
        taken = offset < 0
        if self.half_window:
            uncertain = has_edge & (np.abs(offset) < self.half_window)
            if uncertain.any():
                taken = np.where(uncertain, self.random.random(taken.shape) < 0.5, taken)

        # the latest boundary taken sets the bit; the candidates are in time order
        if not taken[:, 0].all():
            raise RuntimeError("a decision instant lies before every candidate bit")
        chosen = self.steps.size - 1 - np.argmax(taken[:, ::-1], axis=1)
        rows = np.arange(count)
        decided = values[rows, chosen]

        # the bit meant is the one whose nominal interval holds the decision instant
        rows = rows[:measured]
        decision = clock[:measured] - jitter[:measured] + self.mean_instant
        nominal = boundary[:measured] + mean_path - decision[:, None]
        last = np.maximum((nominal < 0).sum(axis=1) - 1, 0)
        meant = candidates[rows, last]
        error = -(nominal[rows, last] + self.unit / 2)
        steady = np.where(has_edge[:measured], offset[:measured] + jitter[:measured, None], np.nan)
        before = np.where(steady < 0, steady, -np.inf).max(axis=1)
        after = np.where(steady >= 0, steady, np.inf).min(axis=1)
        return decided, meant, error, (before, after)

    def _set_codes(self, data_code, edge_code):
        for code in (data_code, edge_code):
            if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
                raise ValueError(f"code must be an integer 0 to {CODES - 1}, not {code!r}")
        if self.data_code is None:
            self.data_phase = self.data_table[data_code]
            spacing = wrap(self.edge_table[edge_code] - self.data_table[data_code] - UI / 2)
            self.edge_phase = self.data_phase + UI / 2 + spacing
        else:
            self.data_phase += wrap(self.data_table[data_code] - self.data_table[self.data_code])
            self.edge_phase += wrap(self.edge_table[edge_code] - self.edge_table[self.edge_code])
        self.data_code, self.edge_code = int(data_code), int(edge_code)

    def clock_edges(self):
        """Data and edge sampler clock edges of the coming cycle, jitter left out."""
        start = self.rx_origin + (self.edges + self.eight) * UI
        data = start + self.data_phase + np.where(self.odd, self.data_complement[self.data_code], 0.0)
        edge = start + self.edge_phase + np.where(self.odd, self.edge_complement[self.edge_code], 0.0)
        return data, edge

    def cycle(self, data_code, edge_code):
        self._set_codes(data_code, edge_code)
        data_clock, edge_clock = self.clock_edges()
        jitter = self.random.normal(0.0, self.rj, 16) if self.rj else self.no_jitter
        clean = np.concatenate([data_clock, edge_clock])
        clock = clean + jitter
        decided, meant, error, distances = self._sample(clock, jitter)
        if self.record is not None:
            self.record.jitter.add(clock - clean)
            self.record.add(self, meant)
        data, edge = decided[:8], decided[8:]
        self.received_index = int(meant[0])
        self.meant = meant
        self.phase_errors = error
        self.distances = distances
        self.sent_count = max(self.sent_count, int(meant.max()) + 1)
        self.edges += 8
        self.cycles += 1
        return [int(value) for value in data], [int(value) for value in edge]

    def idle(self, cycles, drift_ui):
        """ck_word stopped for cycles (rounded up to whole 16-bit words) while the transmitter drifts."""
        cycles = int(cycles)
        if cycles < 0:
            raise ValueError("idle cycles must not be negative")
        cycles += cycles % 2
        self.edges += 8 * cycles
        self.drift += drift_ui * UI
        if self.record is not None:
            self.record.resume = True
        return cycles

    def errors(self, data):
        """Bits of the last cycle that differ from the bits meant."""
        if self.received_index is None:
            raise RuntimeError("no cycle has run")
        return int(np.count_nonzero(np.asarray(data) != self.bit(self.meant)))


def eye_centre_code(params, pattern="prbs7"):
    """The data code whose clock lies nearest the centre of the model's eye, jitter off."""
    link = Link(params, pattern=pattern)
    path = link.path[np.isfinite(link.path)]
    centre = link.tx_origin + np.mean(path) + UI / 2 - link.instants.mean() - link.rx_origin
    distance = np.abs(wrap(params.pi_table("data") - centre, UI))
    return int(np.argmin(distance))
