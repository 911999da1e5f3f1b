import argparse
import math
import sys
import time

import numpy as np
from scipy import optimize, special

from model import loop
from model.link import UI, Link, Params, wrap

TRACK_BITS = 1_000_000
TRACK_PPM = 200.0
TRACK_SJ_UIPP = 0.3
TRACK_SJ_MHZ = 2.0
# drawn 0.3% above the specified 3 ps, because the rms measured on the 2e6 clock edges of a run scatters by
# 0.05% about the drawn value and must not fall under the specification
TRACK_RJ_PS = 3.01
WAKE_DRIFT_UI = 0.25
WAKE_IDLE_CYCLES = 1000
WAKE_SETTLE_CYCLES = 512
WAKE_WORDS = 1024
TARGET_BER = 1e-12
BATHTUB_BIN = 0.1e-12
BATHTUB_STEP = 0.25e-12

# measured conditions
RECORD_EVERY = 16
EDGES_MINIMUM = 64
SJ_PERIODS_MINIMUM = 3
SJ_PADDING = 8
IDLE_SIDE_MINIMUM = 16
JITTER_EDGES_MINIMUM = 1000

# training ends within 4096 words; the run is bounded at twice that
TRAINING_CYCLES = 2 * 2 * 4096
# words printed for a training that never reached TRACK: the whole bounded run, a lower bound
TRAINING_NOT_ENDED_WORDS = TRAINING_CYCLES // 2


def train(link, slice_):
    """Steps the slice from reset until TRACK or FAIL; returns the words from reset to TRACK, or None."""
    for _ in range(TRAINING_CYCLES):
        data, edge = link.cycle(slice_.data_code, slice_.edge_code)
        slice_.step(data, edge)
        if slice_.state == loop.TRACK:
            return slice_.track_words
        if slice_.state == loop.FAIL:
            return None
    return None


def spacing_error(params, pairs):
    """Worst data-to-edge clock spacing error over the code pairs visited, in UI, from both pi tables."""
    if not pairs:
        raise ValueError("no codes visited")
    data = params.pi_table("data")
    edge = params.pi_table("edge")
    worst = 0.0
    for data_code, edge_code in pairs:
        spacing = wrap(edge[edge_code] - data[data_code] - UI / 2) + UI / 2
        worst = max(worst, abs(spacing - UI / 2))
    return worst / UI


def bathtub(before, after, sigma, window):
    """Bit error ratio against the offset of the sampling point from where it was, in seconds.

    before and after are each decision instant's distances to the nearest transition on either side
    (before negative), jitter left out. Each distance is shortened by half the sampler's decision
    window, and Gaussian reference jitter of sigma rms is added; only that Gaussian tail is
    extrapolated, while the deterministic spread is kept as observed.
    """
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.size == 0 or before.size != after.size:
        raise ValueError("before and after must be equal, non-empty arrays")
    if sigma <= 0:
        raise ValueError("sigma must be positive")
    left = -before[np.isfinite(before)] - window / 2
    right = after[np.isfinite(after)] - window / 2
    if left.size == 0 or right.size == 0:
        raise ValueError("no transition on one side of the decision instants")
    count = before.size
    reach = 12 * sigma
    offsets = np.arange(-UI, UI, BATHTUB_STEP)

    def tail(distances):
        edges = np.arange(distances.min(), distances.min() + UI + BATHTUB_BIN, BATHTUB_BIN)
        histogram, _ = np.histogram(distances, edges)
        centres = 0.5 * (edges[1:] + edges[:-1])
        keep = histogram > 0
        return centres[keep], histogram[keep]

    left_at, left_count = tail(left)
    right_at, right_count = tail(right)
    ratio = np.zeros(offsets.size)
    for index, offset in enumerate(offsets):
        # a later sampling point moves away from the transition before it and towards the one after
        near_left = left_at + offset < reach
        near_right = right_at - offset < reach
        ratio[index] = (np.sum(left_count[near_left] * 0.5 * special.erfc((left_at[near_left] + offset)
                                                                           / (sigma * math.sqrt(2))))
                        + np.sum(right_count[near_right] * 0.5 * special.erfc((right_at[near_right] - offset)
                                                                               / (sigma * math.sqrt(2)))))
    return offsets, ratio / count


def bathtub_opening(before, after, sigma, window, ber=TARGET_BER):
    """Width in UI of the sampling offsets at which the bathtub's bit error ratio stays under ber."""
    offsets, ratio = bathtub(before, after, sigma, window)
    good = ratio < ber
    if not good.any():
        return 0.0
    centre = int(np.argmin(ratio))
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < offsets.size - 1 and good[high + 1]:
        high += 1
    if not good[centre]:
        return 0.0
    return float((offsets[high] - offsets[low] + BATHTUB_STEP) / UI)


# conditions measured on the link's own edges

def checked_edges(bits, times, minimum=EDGES_MINIMUM):
    """Bit numbers and transmit times as float arrays, checked for length, order and finite values."""
    bits = np.asarray(bits, dtype=float)
    times = np.asarray(times, dtype=float)
    if bits.ndim != 1 or bits.shape != times.shape:
        raise ValueError("bit numbers and edge times must be one-dimensional arrays of one length")
    if bits.size < minimum:
        raise ValueError(f"{bits.size} edges are too few, at least {minimum} are needed")
    if not (np.all(np.isfinite(bits)) and np.all(np.isfinite(times))):
        raise ValueError("edge bit numbers and times must be finite")
    if np.any(np.diff(bits) <= 0) or np.any(np.diff(times) <= 0):
        raise ValueError("edges must rise in bit number and in time")
    return bits, times


def ramp_and_sinusoid(bits, times, unit=UI):
    """Frequency offset (ppm), sinusoid's peak-to-peak amplitude (UI) and its frequency (Hz) of evenly spaced
    transmitted bit boundaries.

    A straight line removes the ramp, the largest peak of the residual's windowed spectrum gives a first
    frequency, and one least-squares fit of line and sinusoid together refines it. The offset comes from
    that fit's slope and is positive when the bits are shorter than unit.
    """
    bits, times = checked_edges(bits, times)
    steps = np.diff(bits)
    if np.any(steps != steps[0]):
        raise ValueError("the edges must be evenly spaced in bits")
    count = bits.size
    position = np.arange(count) - (count - 1) / 2
    shifted = times - times.mean()

    def fit(omega):
        columns = [np.ones(count), position]
        if omega is not None:
            columns += [np.sin(omega * position), np.cos(omega * position)]
        design = np.stack(columns, axis=1)
        coefficients = np.linalg.lstsq(design, shifted, rcond=None)[0]
        return coefficients, shifted - design @ coefficients

    _, residual = fit(None)
    size = 1 << int(math.ceil(math.log2(SJ_PADDING * count)))
    spectrum = np.abs(np.fft.rfft(residual * np.hanning(count), size))
    # fewer than SJ_PERIODS_MINIMUM periods across the record would not tell a sinusoid from the ramp
    lowest = int(math.ceil(SJ_PERIODS_MINIMUM * size / count))
    peak = lowest + int(np.argmax(spectrum[lowest:]))
    bin_width = 2 * math.pi / size
    found = optimize.minimize_scalar(lambda omega: float(np.sum(fit(omega)[1] ** 2)),
                                     bounds=((peak - 1.5) * bin_width, (peak + 1.5) * bin_width),
                                     method="bounded", options={"xatol": 1e-12})
    omega = float(found.x)
    coefficients, left = fit(omega)
    amplitude = math.hypot(coefficients[2], coefficients[3])
    if omega * count / (2 * math.pi) < SJ_PERIODS_MINIMUM:
        raise ValueError("the record holds fewer than three periods of the sinusoid")
    if not amplitude > 3 * math.sqrt(np.mean(left ** 2)):
        raise ValueError("the edges hold no sinusoid above what the fit leaves")
    seconds_per_sample = float(coefficients[1])
    bit_time = seconds_per_sample / steps[0]
    return {"ppm": float(unit / bit_time - 1) * 1e6, "uipp": 2 * amplitude / unit,
            "hz": omega / (2 * math.pi * seconds_per_sample)}


def idle_drift_ui(bits, times, resume_bit, unit=UI):
    """Step in the transmitted bit boundaries at resume_bit, the first bit recorded after an idle, in UI.

    One line with a step is fitted to the boundaries on both sides, so the step is the phase that the
    transmitter moved by during the idle, positive when its bits come later.
    """
    bits, times = checked_edges(bits, times, 2 * IDLE_SIDE_MINIMUM)
    after = bits >= resume_bit
    if min(np.count_nonzero(after), np.count_nonzero(~after)) < IDLE_SIDE_MINIMUM:
        raise ValueError(f"fewer than {IDLE_SIDE_MINIMUM} edges on one side of the idle")
    design = np.stack([np.ones(bits.size), bits - bits.mean(), after.astype(float)], axis=1)
    coefficients = np.linalg.lstsq(design, times - times.mean(), rcond=None)[0]
    return float(coefficients[2]) / unit


def measured(figures, name, estimate):
    """Adds estimate() under name; a condition that can't be measured stays unprinted, so its row fails."""
    try:
        figures[name] = estimate()
    except ValueError as error:
        print(f"{name} not measured: {error}", file=sys.stderr)


def track_conditions(record):
    """Frequency offset, sinusoidal and reference jitter of the tracking run, from its recorded edges."""
    result = {}
    try:
        found = ramp_and_sinusoid(*record.edges())
    except ValueError as error:
        print(f"frequency offset and sinusoidal jitter not measured: {error}", file=sys.stderr)
    else:
        result.update(model_track_ppm=found["ppm"], model_track_sj_uipp=found["uipp"],
                      model_track_sj_mhz=found["hz"] * 1e-6)
    measured(result, "model_track_rj_ps", lambda: record.jitter.rms(JITTER_EDGES_MINIMUM) * 1e12)
    return result


def tracking(params, seed, bits=None, distances=None):
    """Training from reset, then bits of tracking with the ramp and jitter of the specification.

    A dict given as distances receives the decision instants' distances to the transitions.
    """
    bits = TRACK_BITS if bits is None else bits
    link = Link(params, seed=seed, ppm=TRACK_PPM, sj_uipp=TRACK_SJ_UIPP, sj_mhz=TRACK_SJ_MHZ, rj_ps=TRACK_RJ_PS)
    slice_ = loop.Slice()
    words = train(link, slice_)
    if words is None:
        # a slice that never tracks has no tracking figures; the training row fails with the bound
        return {
            "model_training_words": TRAINING_NOT_ENDED_WORDS,
            "model_training_failed": 1,
            "model_training_state": slice_.state,
            "model_training_cause": slice_.cause,
            "model_training_stop_word": slice_.words,
        }
    cycles = -(-bits // 8)
    record = link.start_record(RECORD_EVERY)
    errors = 0
    worst_phase = 0.0
    left_track = 0
    pairs = set()
    before = np.empty(8 * cycles)
    after = np.empty(8 * cycles)
    for index in range(cycles):
        pairs.add((slice_.data_code, slice_.edge_code))
        data, edge = link.cycle(slice_.data_code, slice_.edge_code)
        errors += link.errors(data)
        worst_phase = max(worst_phase, float(np.max(np.abs(link.phase_errors))))
        before[8 * index:8 * index + 8], after[8 * index:8 * index + 8] = link.distances
        slice_.step(data, edge)
        # a slice that leaves TRACK goes on as the logic would, and its errors count
        left_track |= slice_.state != loop.TRACK
    result = {
        "model_track_bit_errors": errors,
        "model_track_bits": 8 * cycles,
        **track_conditions(record),
        "model_track_worst_phase_error_ui": worst_phase / UI,
        "model_spacing_error_ui": spacing_error(params, pairs),
        "model_training_words": words,
        "model_track_left_track": int(left_track),
    }

    # the bathtub extrapolates the reference jitter that the run measured
    if "model_track_rj_ps" in result:
        sigma = result["model_track_rj_ps"] * 1e-12
        window = params.sampler_window_ps * 1e-12
        measured(result, "model_margin_1e12_ui", lambda: bathtub_opening(before, after, sigma, window))
        if "model_margin_1e12_ui" in result:
            result["model_margin_rj_ps"] = result["model_track_rj_ps"]
            if distances is not None:
                distances.update(before=before, after=after, window=window, sigma=sigma)
    return result


def wake(params, seed, drift_ui, words=None):
    """First word after an idle with drift_ui of phase drift from which every word is error-free, and the
    drift measured across the idle on the transmitted edges (absent where it can't be measured)."""
    words = WAKE_WORDS if words is None else words
    link = Link(params, seed=seed, rj_ps=TRACK_RJ_PS)
    slice_ = loop.Slice()
    if train(link, slice_) is None:
        raise RuntimeError("training failed before the wake run")
    record = link.start_record(RECORD_EVERY)
    for _ in range(WAKE_SETTLE_CYCLES):
        data, edge = link.cycle(slice_.data_code, slice_.edge_code)
        slice_.step(data, edge)

    # the codes, integrator and training state hold while ck_word is stopped
    link.idle(WAKE_IDLE_CYCLES, drift_ui)
    last_bad = -1
    for word in range(words):
        errors = 0
        for _ in range(2):
            data, edge = link.cycle(slice_.data_code, slice_.edge_code)
            errors += link.errors(data)
            slice_.step(data, edge)
        # a word read while the slice is out of TRACK is not clean
        if errors or slice_.state != loop.TRACK:
            last_bad = word
    result = {"first_clean_word": last_bad + 1}

    def drift():
        if len(record.resumed) != 1:
            raise ValueError(f"the record holds {len(record.resumed)} idles, not one")
        return idle_drift_ui(*record.edges(), record.resumed[0])

    measured(result, "drift_ui", drift)
    measured(result, "rj_ps", lambda: record.jitter.rms(JITTER_EDGES_MINIMUM) * 1e12)
    return result


def figures(params, seed=1):
    """The model's rows for the blocks bench at the corner of params."""
    if not isinstance(params, Params):
        raise TypeError("params must be a Params")
    started = time.process_time()
    result = tracking(params, seed)
    if result.get("model_training_failed"):
        # no wake run without a trained slice; the tracking and wake rows stay unprinted, so they fail too
        result["model_cpu_seconds"] = time.process_time() - started
        return result
    result["model_training_failed"] = 0
    later, earlier = (wake(params, seed, drift) for drift in (WAKE_DRIFT_UI, -WAKE_DRIFT_UI))
    result["model_wake_first_clean_word"] = max(later["first_clean_word"], earlier["first_clean_word"])

    # each run's drift counts in the direction that it was given, so a drift of the wrong sign fails
    if "drift_ui" in later and "drift_ui" in earlier:
        result["model_wake_drift_ui"] = min(later["drift_ui"], -earlier["drift_ui"])
    if "rj_ps" in later and "rj_ps" in earlier:
        result["model_wake_rj_ps"] = min(later["rj_ps"], earlier["rj_ps"])
    result["model_cpu_seconds"] = time.process_time() - started
    return result


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.rows")
    parser.add_argument("params", help="parameter file, the params.json of a benches/lane.py run folder")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    for name, value in figures(Params.load(arguments.params), arguments.seed).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
