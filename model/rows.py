import argparse
import math
import time

import numpy as np
from scipy import special

from model import loop
from model.link import UI, Link, Params, wrap

TRACK_BITS = 1_000_000
TRACK_PPM = 200.0
TRACK_SJ_UIPP = 0.3
TRACK_SJ_MHZ = 2.0
TRACK_RJ_PS = 3.0
WAKE_DRIFT_UI = 0.25
WAKE_IDLE_CYCLES = 1000
WAKE_SETTLE_CYCLES = 512
WAKE_WORDS = 1024
TARGET_BER = 1e-12
BATHTUB_BIN = 0.1e-12
BATHTUB_STEP = 0.25e-12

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
    opening = bathtub_opening(before, after, TRACK_RJ_PS * 1e-12, params.sampler_window_ps * 1e-12)
    if distances is not None:
        distances.update(before=before, after=after, window=params.sampler_window_ps * 1e-12)
    return {
        "model_track_bit_errors": errors,
        "model_track_bits": 8 * cycles,
        "model_track_ppm": TRACK_PPM,
        "model_track_sj_uipp": TRACK_SJ_UIPP,
        "model_track_sj_mhz": TRACK_SJ_MHZ,
        "model_track_rj_ps": TRACK_RJ_PS,
        "model_track_worst_phase_error_ui": worst_phase / UI,
        "model_spacing_error_ui": spacing_error(params, pairs),
        "model_training_words": words,
        "model_track_left_track": int(left_track),
        "model_margin_1e12_ui": opening,
    }


def wake(params, seed, drift_ui, words=None):
    """First word after an idle with drift_ui of phase drift from which every word is error-free."""
    words = WAKE_WORDS if words is None else words
    link = Link(params, seed=seed, rj_ps=TRACK_RJ_PS)
    slice_ = loop.Slice()
    if train(link, slice_) is None:
        raise RuntimeError("training failed before the wake run")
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
    return last_bad + 1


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
    first_clean = max(wake(params, seed, drift) for drift in (WAKE_DRIFT_UI, -WAKE_DRIFT_UI))
    result["model_wake_first_clean_word"] = first_clean
    result["model_wake_drift_ui"] = WAKE_DRIFT_UI
    result["model_wake_rj_ps"] = TRACK_RJ_PS
    result["model_margin_rj_ps"] = TRACK_RJ_PS
    result["model_cpu_seconds"] = time.process_time() - started
    return result


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.rows")
    parser.add_argument("params", help="parameter file written by python3 -m model.link params")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    for name, value in figures(Params.load(arguments.params), arguments.seed).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
