"""The ring's frequency response to vctrl through its own bias, fitted with one pole and one zero.

vctrl reaches the ring through vbn at once and through the replica loop's
answer on vbp later. A sine from 0.3 MHz would need microseconds of the
600 MHz ring, so the response comes from a 10 mV step: the record of the
ring's frequency after it, transformed, gives the response at every
frequency of the fit band. One sine at the loop's crossover, run after the
step has settled, checks the transform.
"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

from benches import measure, model, ring, spice
from model import fits, noise, response

STEPS_PER_CYCLE = 50
SETTLE = 100e-9               # the balanced start moves the ring by 0.05% until about 70 ns (tt)
STEP_V = 0.01                 # 1.7 MHz at tt; a 0.3% change of the lock level
BASELINE = 20e-9
RECORD = 300e-9               # after the step, for the make target
LOCK_RECORD = 160e-9          # after the step, inside the model and loop benches
EXTREME_BANDS = (0, 31)

# The fit's gain far above its band is held to the largest the record shows
# up to PEAK_TOP, because the pump's pulses reach the ring there.
PEAK_TOP = 100e6

# CHECK SINE
CHECK_V = 0.005
CHECK_ONSET = 100e-9          # the step's ringing has died by then at tt
CHECK_SHARE = 0.5             # of a period, fitted


# DECK
def response_deck(band, vctrl, vdd, frequency, stop, vectors, check=None):
    """The ring and its own bias at (band, vctrl); a step on vctrl, and a sine after it.

    check is (start, frequency) of the sine.
    """
    step = 1 / frequency / STEPS_PER_CYCLE
    bits = "\n".join(
        f"vb{k} b{k}_src 0 {vdd * ((band >> k) & 1)}\nrb{k} b{k}_src b{k} 1k" for k in range(5))
    stages = [f"s{k}{side}" for k in range(1, 5) for side in "pn"]
    balanced = vdd - 0.15
    ic = " ".join(f"v({node})={balanced:.4f}" for node in stages[2:])
    ic += f" v(s1p)={balanced + ring.KICK / 2:.4f} v(s1n)={balanced - ring.KICK / 2:.4f}"
    sine = "0"
    if check:
        sine = f"sin(0 {CHECK_V} {check[1]:.6e} {check[0]:.6e})"
    return f"""
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vstep vstep 0 pwl(0 {vctrl:.5f} {SETTLE:.4e} {vctrl:.5f} {SETTLE + 100e-12:.4e} {vctrl + STEP_V:.5f})
vsine vctrl vstep {sine}
{bits}
xvco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda 0 vco
xmcp ibcp ibcp vddc vddc sg13_lv_pmos w=16u l=4u ng=4
{ring.buffers()}
.ic {ic}
.option method=trap
.control
set num_threads=1
{spice.WRDATA_SETUP}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata response.txt {vectors}
.endc
.end
"""


STAGE_VECTORS = " ".join(f"v(s{k}{side})" for k in range(1, 5) for side in "pn")


def frequency_samples(waves):
    """The ring's frequency over each whole cycle of every stage edge, at the cycle's middle.

    Eight edges a cycle (four stages, both ways), each against its own kind,
    so that the stages' offsets drop out.
    """
    time = waves["time"]
    middles, freqs = [], []
    for k in range(1, 5):
        for edge in ("rise", "fall"):
            edges = measure.differential_crossings(time, waves[f"v(s{k}p)"], waves[f"v(s{k}n)"], edge)
            if edges.size < 3:
                raise measure.MeasureError(f"stage {k} gives {edges.size} {edge} edges; the ring stopped")
            middles.append((edges[1:] + edges[:-1]) / 2)
            freqs.append(1 / np.diff(edges))
    middles = np.concatenate(middles)
    order = np.argsort(middles, kind="stable")
    middles, freqs = middles[order], np.concatenate(freqs)[order]
    keep = np.concatenate([[True], np.diff(middles) > 0])
    return middles[keep], freqs[keep]


def run_step(folder, vdd, band, vctrl, frequency, record, check=None):
    """One run: the step's record, and the sine's complex gain when check is (frequency,)."""
    stop = SETTLE + record
    sine = None
    if check:
        period = 1 / check[0]
        sine = (stop, check[0])
        stop += CHECK_ONSET + CHECK_SHARE * period
    run = spice.run(response_deck(band, vctrl, vdd, frequency, stop, STAGE_VECTORS, sine),
                    folder, "response")
    waves = spice.load_table(folder / "response.txt")
    # the deck rounds the stop time to five digits
    if waves["time"][-1] < stop - 1 / frequency / STEPS_PER_CYCLE:
        raise spice.SimulationError(f"the run ended at {waves['time'][-1]:.4g} s, before {stop:.4g} s")
    times, freqs = frequency_samples(waves)
    inside = times < SETTLE + record
    delays, gains, base = response.step_gain(times[inside], freqs[inside], SETTLE, STEP_V, BASELINE)
    level, drift = response.dc_gain(delays, gains)
    early = (times > SETTLE - 2 * BASELINE) & (times < SETTLE - BASELINE)
    found = {"delays": delays, "gains": gains, "base": base, "level": level, "drift": drift,
             "creep": (base - float(np.mean(freqs[early]))) / (level * STEP_V),
             "cpu_s": run.cpu_s}
    if sine:
        window = (sine[0] + CHECK_ONSET, stop)
        found["check"] = response.sine_response(times, freqs, sine[0], sine[1], CHECK_V, window)
        found["check_hz"] = sine[1]
    return found


# FIT
def loop_weights(loop, freqs):
    """|T S| of the loop at freqs: how far an error in the ring's response there moves the closed loop."""
    gain = loop.open_loop(freqs)
    return np.abs(gain / (1 + gain) ** 2)


def fit(found, loop):
    """The ring's response from a step run, fitted with the loop's weights.

    loop is the flat-k loop at the lock point; its crossover is where the
    excess phase is read. Returns the fitted response and the figures.
    """
    freqs = response.fit_band()
    measured = response.step_to_response(found["delays"], found["gains"], found["level"], freqs)
    shape = measured / found["level"]
    wide = response.step_to_response(found["delays"], found["gains"], found["level"],
                                     np.geomspace(freqs[0], PEAK_TOP, 200)) / found["level"]
    peak = max(float(np.max(np.abs(wide))), 1.0)
    zero_tau, pole_tau = response.fit_pole_zero(freqs, shape, loop_weights(loop, freqs), peak)
    fitted = response.RingResponse(found["level"] / found["base"], zero_tau, pole_tau)
    with_response = dataclasses.replace(loop, ring_zero_tau=zero_tau, ring_pole_tau=pole_tau)
    crossing = with_response.crossover_hz()
    at_crossing = response.step_to_response(found["delays"], found["gains"], found["level"],
                                            [crossing])[0] / found["level"]
    misfit = fitted.shape(freqs) / shape
    figures = {
        "k_per_v": fitted.gain,
        "peak_gain": peak,
        "dc_mhz_per_v": found["level"] / 1e6,
        "zero_mhz": fitted.zero_hz / 1e6,
        "zero_rhp": float(fitted.right_half_plane),
        "pole_mhz": fitted.pole_hz / 1e6,
        "zero_tau_ns": zero_tau * 1e9,
        "pole_tau_ns": pole_tau * 1e9,
        "crossover_mhz": crossing / 1e6,
        "excess_deg": fitted.excess_phase_deg(crossing),
        "measured_excess_deg": float(np.degrees(np.angle(at_crossing))),
        "fit_gain_err_pct": float(100 * np.max(np.abs(np.abs(misfit) - 1))),
        "fit_phase_err_deg": float(np.max(np.abs(np.degrees(np.angle(misfit))))),
        "settle_drift_pct": 100 * found["drift"],
        "start_creep_pct": 100 * found["creep"],
    }
    for frequency in (0.3e6, 1e6, 3e6, 10e6):
        point = response.step_to_response(found["delays"], found["gains"], found["level"],
                                          [frequency])[0] / found["level"]
        label = f"{frequency / 1e6:g}".replace(".", "p")
        figures[f"gain_{label}mhz_pct"] = float(100 * (abs(point) - 1))
        figures[f"phase_{label}mhz_deg"] = float(np.degrees(np.angle(point)))
    if "check" in found:
        transform = response.step_to_response(found["delays"], found["gains"], found["level"],
                                              [found["check_hz"]])[0]
        figures["check_mhz"] = found["check_hz"] / 1e6
        figures["check_gain_pct"] = float(100 * (abs(found["check"]) / found["level"] - 1))
        figures["check_phase_deg"] = float(np.degrees(np.angle(found["check"])))
        figures["check_vs_step_pct"] = float(100 * (abs(found["check"]) / abs(transform) - 1))
        figures["check_vs_step_deg"] = float(np.degrees(np.angle(found["check"] / transform)))
        figures["check_vs_fit_deg"] = float(np.degrees(np.angle(
            found["check"] / found["level"] / fitted.shape(np.array([found["check_hz"]]))[0])))
    return fitted, figures


def print_figures(prefix, figures):
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{prefix}{name} = {value:.4f}")
        else:
            print(f"note: {prefix}{name} is at infinity (no {name.split('_')[0]} in the fit)",
                  file=sys.stderr)


def lock_response(folder, vdd, point, loop, frequency):
    """The response at a loop's lock point from the short step run, its figures and CPU time."""
    found = run_step(folder, vdd, point["band"], point["vctrl"], frequency, LOCK_RECORD)
    fitted, figures = fit(found, loop)
    return fitted, figures, found["cpu_s"]


# BENCH
def band_frequency(fitted_ring, band, point, target):
    """The ring's frequency in band at the lock point's vctrl, from the fitted band ratio."""
    _, exponent = fitted_ring["scale"]
    return target * ((fits.B0 + band) / (fits.B0 + point["band"])) ** exponent


def main():
    sys.stdout.reconfigure(line_buffering=True)
    here = spice.corner()
    folder = Path(here["dir"])
    vdd = here["vdd"]
    n = model.LOOP_N
    target = n * model.FREF

    # LOCK POINT
    # As the model bench finds it: the model's search on the fitted ring.
    found, cpu = model.first_blocks(folder, vdd)
    curves = folder / "model_curves.csv"
    model.write_curves(found["ring"], curves)
    points = model.lock_points(found["ring"])
    times = model.lock_times(curves, found["filter"], found["pump"], points, vdd)
    if times[n] is None:
        raise measure.MeasureError(f"the model's search does not lock at N = {n}")
    points = model.lock_points(found["ring"], {m: time[1] for m, time in times.items() if time})
    point = points[n]
    loop = model.loops(found["filter"], found["pump"], {n: point})[n]
    print(f"lock_band = {point['band']}")
    print(f"lock_vctrl_v = {point['vctrl']:.4f}")
    print(f"curve_k_per_v = {point['k']:.4f}")
    print(f"flat_crossover_mhz = {loop.crossover_hz() / 1e6:.4f}")

    # BANDS
    # The lock band carries the check sine at the flat-k loop's crossover.
    for band in dict.fromkeys((point["band"], *EXTREME_BANDS)):
        frequency = band_frequency(found["ring"], band, point, target)
        check = (loop.crossover_hz(),) if band == point["band"] else None
        run = run_step(folder / f"band{band:02d}", vdd, band, point["vctrl"], frequency, RECORD, check)
        cpu[f"band{band:02d}"] = run["cpu_s"]
        fitted, figures = fit(run, loop)
        prefix = "lock_" if band == point["band"] else f"b{band:02d}_"
        print(f"{prefix}base_mhz = {run['base'] / 1e6:.3f}")
        print_figures(prefix, figures)

    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, fits.FitError, noise.NoiseError,
            response.ResponseError, ValueError) as error:
        print(f"vctrl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
