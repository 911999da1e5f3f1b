import re
from pathlib import Path

import numpy as np

LOW = 0.3
HIGH = 0.7


def _header_key(name):
    """Header spelling of a vector: ngspice lowers case, and v(x) or i(x) may come back as x or x#branch."""
    key = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", key)
    if match and "," not in match.group(1):
        return match.group(1)
    match = re.fullmatch(r"i\((.+)\)", key)
    if match:
        return match.group(1) + "#branch"
    return key


def _diagnose_rows(path, body, width):
    number = 0
    for line in body:
        fields = line.split()
        if not fields:
            continue
        number += 1
        if len(fields) != width:
            raise ValueError(f"{path}: data row {number} has {len(fields)} columns, header has {width}")
        try:
            [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: data row {number} is not numeric: {line.strip()!r}") from None


def load_wrdata(path, names):
    """Read ngspice wrdata output written with wr_singlescale and wr_vecnames.

    Returns a dict of "time" and each requested name, as float arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file {path} not found")
    if isinstance(names, str):
        names = [names]
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[0].strip():
        lines.pop(0)
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header
    header = lines[0].split()
    if header[0].lower() != "time":
        raise ValueError(f"{path}: first header field is {header[0]!r}, not time (write with set wr_vecnames)")
    if any(field.lower() == "time" for field in header[1:]):
        raise ValueError(f"{path}: several time columns (write with set wr_singlescale)")
    keys = [_header_key(field) for field in header]
    if len(set(keys)) != len(keys):
        raise ValueError(f"{path}: repeated vector names in header")
    columns = {}
    for name in names:
        key = _header_key(name)
        if key not in keys:
            raise ValueError(f"{path}: vector {name!r} not in header {header}")
        columns[name] = keys.index(key)

    # rows
    body = lines[1:]
    if not any(line.strip() for line in body):
        raise ValueError(f"{path}: header but no data rows")
    try:
        data = np.loadtxt(body, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(header):
        _diagnose_rows(path, body, len(header))
        raise ValueError(f"{path}: malformed data rows")
    if not np.all(np.isfinite(data)):
        row = np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]
        raise ValueError(f"{path}: data row {row + 1} holds NaN or inf")
    time = data[:, 0]
    if time.size < 2:
        raise ValueError(f"{path}: only one time point")
    steps = np.diff(time)
    if np.any(steps < 0):
        row = np.nonzero(steps < 0)[0][0]
        raise ValueError(f"{path}: time goes back at data row {row + 2}")

    # ngspice writes a breakpoint twice; keep the later row of each repeated time
    keep = np.append(steps > 0, True)
    data = data[keep]
    time = data[:, 0]

    result = {"time": time}
    for name, index in columns.items():
        result[name] = data[:, index]
    return result


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase strictly")
    return t, v


def _crossing_indices(v, level):
    above = v > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    direction = np.where(above[index + 1], 1, -1)
    return index, direction


def _interpolate(t, v, index, level):
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def crossings(t, v, level, direction=0):
    """Times where v passes level, interpolated linearly (direction +1 rising, -1 falling, 0 both).

    A sample lying exactly on the level counts as below it.
    """
    t, v = _waveform(t, v)
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or 1, not {direction!r}")
    index, sense = _crossing_indices(v, level)
    if direction:
        index = index[sense == direction]
    return _interpolate(t, v, index, level)


def digital_edges(t, v, vdd):
    """Logic edges as (times, directions) with hysteresis between 0.3 and 0.7 of vdd.

    An edge is counted once the signal passes the far threshold. Its time is the last
    vdd/2 crossing in that direction before then. A waveform that starts inside the
    band gives no edge until it first settles.
    """
    t, v = _waveform(t, v)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd}")

    # committed logic states
    state = np.zeros(v.size, dtype=int)
    state[v >= HIGH * vdd] = 1
    state[v <= LOW * vdd] = -1
    settled = np.nonzero(state)[0]
    if settled.size < 2:
        return np.zeros(0), np.zeros(0, dtype=int)
    levels = state[settled]
    change = np.nonzero(levels[1:] != levels[:-1])[0]
    start = settled[change]
    commit = settled[change + 1]
    directions = levels[change + 1]

    # half-supply crossing inside each edge
    index, sense = _crossing_indices(v, 0.5 * vdd)
    chosen = np.empty(commit.size, dtype=int)
    for direction in (-1, 1):
        edges = directions == direction
        candidates = index[sense == direction]
        chosen[edges] = candidates[np.searchsorted(candidates, commit[edges]) - 1]
    if np.any(chosen < start):
        raise ValueError("edge without a half-supply crossing")
    return _interpolate(t, v, chosen, 0.5 * vdd), directions.astype(int)


def logic_levels(t, v, vdd, times):
    """Logic level (0 or 1) of v at each time, and a mask of samples between 0.3 and 0.7 of vdd."""
    t, v = _waveform(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0:
        raise ValueError("no sample times")
    outside = (times < t[0]) | (times > t[-1])
    if np.any(outside):
        raise ValueError(f"sample time {times[outside][0]:.6g} s outside waveform {t[0]:.6g} to {t[-1]:.6g} s")
    values = np.interp(times, t, v)
    unsettled = (values > LOW * vdd) & (values < HIGH * vdd)
    return (values >= 0.5 * vdd).astype(int), unsettled


def sample_bits(t, v, vdd, times):
    """Logic level (0 or 1) of v at each time. A sample between 0.3 and 0.7 of vdd is an error."""
    bits, unsettled = logic_levels(t, v, vdd, times)
    if np.any(unsettled):
        first = np.nonzero(unsettled)[0][0]
        times = np.atleast_1d(np.asarray(times, dtype=float))
        raise ValueError(
            f"{np.count_nonzero(unsettled)} samples not settled, first at {times[first]:.6g} s "
            f"({np.interp(times[first], t, v):.3f} V)"
        )
    return bits


def _bits(name, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} bits must be a non-empty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} bits hold values other than 0 and 1")
    return bits.astype(int)


def align_bits(sent, received, max_shift):
    """Align received bits to the sent sequence, which is taken as repeating.

    Shift s drops the first s received bits (latency), then compares received[s + k]
    with sent[k mod len(sent)]. The shift is chosen by the fewest errors over the bits
    that every shift shares, and its errors and compared count cover all received[s:].
    An inverted sequence counts as errors. Returns (shift, errors, compared).
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    max_shift = int(max_shift)
    if max_shift < 0 or max_shift >= received.size:
        raise ValueError(f"max_shift {max_shift} must lie in 0 to {received.size - 1}")

    common = received.size - max_shift
    expected = np.resize(sent, received.size)
    scores = [np.count_nonzero(received[shift:shift + common] != expected[:common]) for shift in range(max_shift + 1)]
    shift = int(np.argmin(scores))
    compared = received.size - shift
    errors = int(np.count_nonzero(received[shift:] != expected[:compared]))
    return shift, errors, compared


def align_periodic(pattern, received):
    """Compare every received bit with a repeating pattern at its best phase.

    received[k] is compared with pattern[(k + phase) mod len(pattern)], and the phase
    with the fewest errors is chosen, so no received bit is dropped. An inverted
    stream counts as errors. Returns (phase, errors, compared).
    """
    pattern = _bits("pattern", pattern)
    received = _bits("received", received)
    index = np.arange(received.size)
    scores = [np.count_nonzero(received != pattern[(index + phase) % pattern.size]) for phase in range(pattern.size)]
    phase = int(np.argmin(scores))
    return phase, int(scores[phase]), int(received.size)


def prbs7(count, seed=0x7F):
    """PRBS7 bits from x^7 + x^6 + 1, so b[n] = b[n-6] xor b[n-7]; period 127."""
    count = int(count)
    if count < 0:
        raise ValueError(f"count must not be negative, not {count}")
    if not 0 < seed < 128:
        raise ValueError(f"seed must lie in 1 to 127, not {seed}")
    state = int(seed)
    bits = np.empty(count, dtype=int)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def pulse_figures(t, v, times, ui):
    """Figures of the pulse expected at each time.

    peak: signed value of largest |v| within ui/2 of the time (V)
    fwhm: width at half the peak, from crossings inside that window (s)
    ring: largest excursion of opposite sign in the UI after the peak (V, positive)
    time: time of the peak (s)
    """
    t, v = _waveform(t, v)
    if ui <= 0:
        raise ValueError(f"ui must be positive, not {ui}")
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0:
        raise ValueError("no pulse times")
    figures = []
    for centre in times:
        if centre - ui / 2 < t[0] or centre + ui / 2 > t[-1]:
            raise ValueError(f"pulse window at {centre:.6g} s outside waveform")
        first = np.searchsorted(t, centre - ui / 2, side="left")
        last = np.searchsorted(t, centre + ui / 2, side="right")
        if last - first < 3:
            raise ValueError(f"fewer than three samples in pulse window at {centre:.6g} s")

        # peak
        peak_index = first + int(np.argmax(np.abs(v[first:last])))
        peak = float(v[peak_index])
        if peak == 0:
            raise ValueError(f"no pulse at {centre:.6g} s")
        sign = np.sign(peak)
        folded = sign * v
        half = abs(peak) / 2

        # half-height crossings
        left = np.nonzero(folded[first:peak_index] <= half)[0]
        right = np.nonzero(folded[peak_index + 1:last] <= half)[0]
        if left.size == 0 or right.size == 0:
            raise ValueError(f"pulse at {centre:.6g} s does not fall to half height on both sides within the window")
        below = first + left[-1]
        after = peak_index + 1 + right[0]
        rise = _interpolate(t, folded, np.array([below]), half)[0]
        fall = _interpolate(t, folded, np.array([after - 1]), half)[0]

        # ring after the peak
        t_peak = t[peak_index]
        if t_peak + ui > t[-1]:
            raise ValueError(f"waveform ends within a UI of the peak at {t_peak:.6g} s")
        stop = np.searchsorted(t, t_peak + ui, side="right")
        ring = max(0.0, float(np.max(-folded[peak_index:stop])))

        figures.append({"peak": peak, "fwhm": float(fall - rise), "ring": ring, "time": float(t_peak)})
    return figures


def widest_gap(times, ui, origin):
    """Start and length, in UI, of the widest gap between transition times folded about origin."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0:
        raise ValueError("no transitions")
    if not np.all(np.isfinite(times)):
        raise ValueError("transition times hold NaN or inf")
    if ui <= 0:
        raise ValueError(f"ui must be positive, not {ui}")
    phases = np.sort(np.mod((times - origin) / ui, 1.0))
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1.0]]))
    widest = int(np.argmax(gaps))
    return float(phases[widest]), float(gaps[widest])


def eye_width(times, ui, origin):
    """Horizontal eye opening in UI: 1 minus the smallest arc of the UI circle that holds
    every transition time folded about origin."""
    return widest_gap(times, ui, origin)[1]


def eye_centre(times, ui, origin):
    """Time within [origin, origin + ui) at the middle of the widest gap between folded transitions."""
    start, gap = widest_gap(times, ui, origin)
    return origin + ui * float(np.mod(start + gap / 2, 1.0))


def sampling_margin(clock_edges, transitions, ui):
    """Smallest distance in UI from any sampling clock edge to its nearest data transition."""
    clock_edges = np.atleast_1d(np.asarray(clock_edges, dtype=float))
    transitions = np.sort(np.atleast_1d(np.asarray(transitions, dtype=float)))
    if clock_edges.size == 0:
        raise ValueError("no clock edges")
    if transitions.size == 0:
        raise ValueError("no data transitions")
    if ui <= 0:
        raise ValueError(f"ui must be positive, not {ui}")
    after = np.clip(np.searchsorted(transitions, clock_edges), 0, transitions.size - 1)
    before = np.clip(after - 1, 0, transitions.size - 1)
    distance = np.minimum(np.abs(clock_edges - transitions[after]), np.abs(clock_edges - transitions[before]))
    return float(np.min(distance)) / ui


def transition_difference(reference_times, reference_directions, times, directions):
    """Largest distance (s) from each transition to the nearest reference transition of its direction."""
    worst = 0.0
    arrays = [np.atleast_1d(np.asarray(values, dtype=float))
              for values in (reference_times, reference_directions, times, directions)]
    reference_times, reference_directions, times, directions = arrays
    if reference_times.shape != reference_directions.shape or times.shape != directions.shape:
        raise ValueError("times and directions differ in length")
    if times.size == 0:
        raise ValueError("no transitions to compare")
    if not (np.all(np.isfinite(reference_times)) and np.all(np.isfinite(times))):
        raise ValueError("transition times hold NaN or inf")
    for direction in np.unique(directions):
        reference = np.sort(reference_times[reference_directions == direction])
        chosen = times[directions == direction]
        if reference.size == 0:
            raise ValueError(f"no reference transition of direction {direction:+.0f}")
        after = np.clip(np.searchsorted(reference, chosen), 0, reference.size - 1)
        before = np.clip(after - 1, 0, reference.size - 1)
        distance = np.minimum(np.abs(chosen - reference[after]), np.abs(chosen - reference[before]))
        worst = max(worst, float(np.max(distance)))
    return worst


def energy_per_bit(t, currents, vdd, t_start, t_stop, bits):
    """Supply energy per bit in pJ, as (total, dict name -> pJ per bit).

    Each current is the current drawn from the vdd supply (A), positive when the supply
    delivers charge. An ngspice source branch current is negative when it delivers, so
    pass -i(vsource).
    """
    t = np.asarray(t, dtype=float)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd}")
    if bits <= 0:
        raise ValueError(f"bits must be positive, not {bits}")
    if not currents:
        raise ValueError("no currents")
    if not t_start < t_stop:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is empty")
    if t.size < 2 or t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s outside data")
    inside = (t > t_start) & (t < t_stop)
    grid = np.concatenate([[t_start], t[inside], [t_stop]])
    result = {}
    for name, current in currents.items():
        t_checked, current = _waveform(t, current)
        values = np.interp(grid, t_checked, current)
        charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
        result[name] = charge * vdd / bits * 1e12
    return sum(result.values()), result


def toggles(t, v, vdd, t_start=None, t_stop=None):
    """Logic transitions of v, counted by digital_edges, with times in the window."""
    times, _ = digital_edges(t, v, vdd)
    if t_start is not None:
        times = times[times >= t_start]
    if t_stop is not None:
        times = times[times <= t_stop]
    return int(times.size)
