from pathlib import Path

import numpy as np

from thocs import spice
from thocs.measure import crossings, load_wrdata

BENCHES = Path(__file__).resolve().parent.parent
CODES = 64
SETTLE = 16e-9
STEP = 4e-9
IDLE_SET = 12.3e-9
IDLE_CLEAR = 24.7e-9

# demux clock pins and wire (estimate until the demux cell exists), or wire alone for the edge clock
LOADS = {"data": {"c_ck": "20f", "c_ckb": "20f"}, "edge": {"c_ck": "5f", "c_ckb": "5f"}}


def _period(t, v, vdd):
    rising = crossings(t, v, vdd / 2, 1)
    if rising.size < 4:
        raise ValueError("ck_i has too few rising edges")
    return float(np.mean(np.diff(rising))), rising


def code_phases(t, ck_i, ck, vdd, settle=SETTLE, step=STEP, steps=CODES + 1):
    """Phase of ck against ck_i (0 to one period) and ck duty cycle at the end of each code step."""
    period, reference = _period(t, ck_i, vdd)
    rising = crossings(t, ck, vdd / 2, 1)
    falling = crossings(t, ck, vdd / 2, -1)
    phases, duties = [], []
    for k in range(steps):
        start, stop = settle + k * step, settle + (k + 1) * step
        # the next code reaches the pins at stop and the register later, so every edge before stop has this code
        edges = rising[(rising > start + step / 8) & (rising < stop)]
        if edges.size < 3:
            raise ValueError(f"step {k}: {edges.size} rising edges of ck, expected at least 3")
        last = edges[-1]
        phases.append((last - reference[reference <= last][-1]) % period)
        high = falling[(falling > edges[-2]) & (falling < edges[-1])]
        if high.size != 1:
            raise ValueError(f"step {k}: {high.size} falling edges of ck in one period")
        duties.append((high[0] - edges[-2]) / (edges[-1] - edges[-2]))
    return period, np.array(phases), np.array(duties)


def code_figures(period, phases):
    """Delay table and linearity figures from the phase at each code, the code 0 after the wrap last."""
    if phases.size != CODES + 1:
        raise ValueError(f"{phases.size} phases, expected {CODES + 1}")
    steps = np.diff(phases)
    steps = (steps + period / 2) % period - period / 2
    steps[steps == -period / 2] = period / 2
    reversals = int(np.sum((steps <= 0) | (steps > period / 2)))
    turns = int(round(float(np.sum(steps)) / period))
    delays = phases[0] + np.concatenate(([0.0], np.cumsum(steps[:-1])))
    lsb = period / CODES
    error = delays - lsb * np.arange(CODES)
    error -= error.mean()
    degrees = 360.0 / period
    return delays, {
        "pi_codes_per_period": (CODES - reversals) / turns if turns > 0 else 0.0,
        "pi_reversals": reversals,
        "pi_inl_deg": float(np.max(np.abs(error)) * degrees),
        "pi_dnl_deg": float(np.max(np.abs(steps - lsb)) * degrees),
        "pi_step_min_ps": float(steps.min() * 1e12),
        "pi_step_max_ps": float(steps.max() * 1e12),
    }


def worst_duty_pct(duties):
    """The duty cycle furthest from half, in percent."""
    return float(duties[np.argmax(np.abs(duties - 0.5))] * 100)


def idle_figures(t, ck, ckb, vdd, period, set_time=IDLE_SET, clear_time=IDLE_CLEAR, start=6e-9):
    """Runt count over both outputs, and whether ck stops low (ckb high) during idle and resumes after it."""
    runts = 0
    for wave in (ck, ckb):
        edges = crossings(t, wave, vdd / 2)
        edges = edges[edges > start]
        runts += int(np.sum(np.diff(edges) < 0.4 * period))
    latency = 4 * period
    quiet = (t > set_time + latency) & (t < clear_time)
    rising = crossings(t, ck, vdd / 2, 1)
    running_before = np.sum((rising > set_time - 4 * period) & (rising < set_time)) >= 3
    stopped = (np.sum((rising > set_time + latency) & (rising < clear_time)) == 0
               and ck[quiet].max() < 0.1 * vdd and ckb[quiet].min() > 0.9 * vdd)
    resumed = np.sum(rising > clear_time + latency) >= 5
    return {"pi_idle_runts": runts, "pi_idle_ok": int(bool(running_before and stopped and resumed))}


def measure(corner, workdir, load="data"):
    if load not in LOADS:
        raise ValueError(f"load is data or edge, not {load!r}")
    workdir = Path(workdir)
    vdd = corner["vdd"]
    cells = ["pi", "sampler"]

    spice.run_bench(BENCHES / "pi.sp", cells, corner, workdir / "sweep", params=LOADS[load])
    wave = load_wrdata(workdir / "sweep" / "pi_sweep.txt", ["v(ck_i)", "v(ck)", "v(ckb)", "i(vpi)"])
    t = wave["time"]
    period, phases, duties = code_phases(t, wave["v(ck_i)"], wave["v(ck)"], vdd)
    delays, figures = code_figures(period, phases)
    window = (t >= SETTLE) & (t <= SETTLE + (CODES + 1) * STEP)
    figures["pi_supply_ma"] = float(-np.trapezoid(wave["i(vpi)"][window], t[window])
                                    / (t[window][-1] - t[window][0]) * 1e3)
    figures["pi_duty_pct"] = worst_duty_pct(duties)
    table = ["# code delay_ps"] + [f"{code} {delay * 1e12:.2f}" for code, delay in enumerate(delays)]
    (workdir / "pi_delay.txt").write_text("\n".join(table) + "\n")

    spice.run_bench(BENCHES / "pi_idle.sp", cells, corner, workdir / "idle", params=LOADS[load])
    wave = load_wrdata(workdir / "idle" / "pi_idle.txt", ["v(ck_i)", "v(ck)", "v(ckb)"])
    period, _ = _period(wave["time"], wave["v(ck_i)"], vdd)
    figures.update(idle_figures(wave["time"], wave["v(ck)"], wave["v(ckb)"], vdd, period))
    return figures


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("workdir")
    parser.add_argument("--load", default="data", choices=sorted(LOADS))
    args = parser.parse_args()
    for name, value in measure(spice.corner_from_env(args.corner), args.workdir, args.load).items():
        print(f"{name} = {value:.6g}")
