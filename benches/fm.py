"""A small sine on vbn of the held ring, its frequency modulation against the step sensitivity."""

import sys
from pathlib import Path

import numpy as np

from benches import held, measure, model, ring, spice

LINE = "vbn"
BAND = ring.TRACE_BAND
AMPLITUDE = 0.002             # V; the held ring's FM is then about 2%
MODULATION = 25e6             # the top of the jitter band
PERIODS = 3
SINE_POINTS = 64              # pwl corners a modulation period


class ModulationError(ValueError):
    pass


def modulation(series, frequency, start, periods):
    """In-phase and quadrature parts of ln f at frequency, against sin(2 pi frequency (t - start)).

    Each run of like edges gives one frequency a period, placed at the
    period's middle; all runs are fitted together over whole modulation periods.
    """
    stop = start + periods / frequency
    times, logs = [], []
    for edges in series:
        edges = np.asarray(edges, dtype=float)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size < 2 or np.any(np.diff(edges) <= 0):
            continue
        times.append((edges[1:] + edges[:-1]) / 2)
        logs.append(-np.log(np.diff(edges)))
    if not times:
        raise ModulationError("no run of edges inside the modulation")
    times = np.concatenate(times)
    logs = np.concatenate(logs)
    if times.size < 8 * periods:
        raise ModulationError(f"{times.size} periods are too few to fit {periods} modulation periods")
    phase = 2 * np.pi * frequency * (times - start)
    design = np.column_stack([np.ones_like(phase), np.sin(phase), np.cos(phase)])
    solution, *_ = np.linalg.lstsq(design, logs, rcond=None)
    return float(solution[1]), float(solution[2])


def gap_pct(measured, predicted):
    if predicted == 0:
        raise ModulationError("the predicted sensitivity is zero")
    return 100 * (measured / predicted - 1)


def line_levels(folder, vdd, band, vctrl):
    run = spice.run(model.bias_deck(vdd, band, vctrl), folder, "bias")
    return {node: model._echoed(run.log, f"bias_{node}") for node in held.BIAS_NODES}, run.cpu_s


def sine_points(level, start):
    """A pwl sine of PERIODS modulation periods from start, back at level at its end."""
    times = start + np.arange(PERIODS * SINE_POINTS + 1) / SINE_POINTS / MODULATION
    values = level + AMPLITUDE * np.sin(2 * np.pi * MODULATION * (times - start))
    return list(zip(times, values))


def main():
    sys.stdout.reconfigure(line_buffering=True)
    here = spice.corner()
    folder = Path(here["dir"])
    vdd = here["vdd"]
    vctrl = vdd / 2

    # The line's two steps come first, then the sine, in one run from one start.
    levels, cpu = line_levels(folder / "bias", vdd, BAND, vctrl)
    guess = ring.frequency_guess(BAND, vctrl, here)
    segments = held.schedule((LINE,), guess)
    start = segments[-1][1] + 2 / guess
    level = levels[LINE]
    wave = held.pwl(held.step_points(level, LINE, segments) + sine_points(level, start))
    stop = start + (PERIODS + 0.05) / MODULATION
    deck = held.ring_deck(here["netlist"], vdd, levels, {LINE: wave}, f"{vdd}", guess, stop,
                          "fm.txt")
    run = spice.run(deck, folder / "held", "fm")
    cpu += run.cpu_s
    series = held.stage_edges(spice.load_table(folder / "held" / "fm.txt"))
    slopes, frequency = held.sensitivities(series, segments, guess)
    predicted = slopes[LINE]
    in_phase, quadrature = modulation(series, MODULATION, start, PERIODS)

    print(f"fm_band = {BAND}")
    print(f"fm_vctrl_v = {vctrl:.4f}")
    print(f"fm_held_mhz = {frequency / 1e6:.3f}")
    print(f"fm_step_dlnf_per_v = {predicted:.4f}")
    print(f"fm_sine_dlnf_per_v = {in_phase / AMPLITUDE:.4f}")
    print(f"fm_quadrature_dlnf_per_v = {quadrature / AMPLITUDE:.4f}")
    print(f"fm_gap_pct = {gap_pct(in_phase / AMPLITUDE, predicted):.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, held.SensitivityError,
            ModulationError) as error:
        print(f"fm bench failed: {error}", file=sys.stderr)
        sys.exit(1)
