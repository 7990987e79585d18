"""Start-up from a balanced ring and quadrature of the I and Q buffers under mismatch."""

import os
import sys
from pathlib import Path

import numpy as np

from benches import measure, ring, spice, supply

STEPS_PER_CYCLE = 80
RUN_CYCLES = 20               # about 33 ns at 600 MHz
QUAD_CYCLES = 10              # the last cycles, over which the phase is averaged
START_LEVEL = 0.2             # stage 1 differential that counts as started

# OPERATING POINT
# Each quad run measures its own frequency, so the search is made of quad runs
# in one session. The quadrature moves by up to 0.6 degrees over 4% of
# frequency below 600 MHz, so the tolerance stays at 3%.
TOLERANCE = 0.03
FIRST_BAND = {"tt": 9, "ss": 12, "ff": 7}   # nearest 600 MHz on the nominal ring
BAND_RUNS = 3
VCTRL_RUNS = 2
CHECK_TIME = 20e-9            # each run pauses here to judge its frequency
CHECK_FROM = 8e-9             # the bias has settled within 0.2% of frequency by then
CHECK_EDGES = 4


def balanced_start(vdd):
    """Every ring node at one level, so that only mismatch can start the ring."""
    level = vdd - 0.15
    return ".ic " + " ".join(f"v({node})={level:.4f}" for node in supply.STAGES)


def quad_deck(band, vctrl, corner):
    """The ring fixture of the supply bench, with every stage balanced at the start."""
    vdd = corner["vdd"]
    return supply.fixture(band, vctrl, vdd) + balanced_start(vdd) + "\n.option method=trap\n"


def point_commands(band, vctrl, vdd):
    """Band bits and vctrl of a later run in the same session."""
    bits = [f"alter vb{k} dc={vdd * ((band >> k) & 1)}" for k in range(5)]
    return [*bits, f"alter vctrl dc={vctrl:.4f}"]


# MEASUREMENT
def quadrature_error(i_edges, q_edges, cycles):
    """Mean lag of Q behind I in degrees, less 90, over the last cycles of I.

    Each of those I cycles must hold exactly one rising edge of Q, and the lag
    is taken as a share of that I cycle, so Q leading I by 90 degrees reads 180.
    """
    i_edges = measure._edges(i_edges, "I edges")
    q_edges = measure._edges(q_edges, "Q edges")
    if int(cycles) != cycles or cycles < 1:
        raise measure.MeasureError("cycles must be a whole number of one or more")
    cycles = int(cycles)
    if i_edges.size < cycles + 1:
        raise measure.MeasureError(f"{i_edges.size} I edges for {cycles} cycles")
    last = i_edges[-(cycles + 1):]
    errors = []
    for start, end in zip(last[:-1], last[1:]):
        lagging = q_edges[(q_edges > start) & (q_edges <= end)]
        if lagging.size != 1:
            raise measure.MeasureError(f"{lagging.size} Q edges in the I cycle from {start:.4g} s")
        errors.append(360 * (lagging[0] - start) / (end - start) - 90)
    return float(np.mean(errors))


def early_frequency(time, wave, vdd, start=CHECK_FROM, count=CHECK_EDGES):
    """Frequency of the rising edges after start, or None when there are fewer than count."""
    edges = measure.crossings(time, wave, vdd / 2, "rise")
    edges = edges[edges > start]
    return float(measure.frequency(edges)) if edges.size >= count else None


def start_time(time, plus, minus, level=START_LEVEL):
    """First time the differential reaches level either way, or None."""
    time, plus = measure._wave(time, plus)
    _, minus = measure._wave(time, minus)
    away = np.nonzero(np.abs(plus - minus) >= level)[0]
    return float(time[away[0]]) if away.size else None


# BENCH
def quad_run(session, band, vctrl, corner, folder, target, tolerance, first):
    """One run from the balanced start: (waves, started, frequency).

    The run pauses at CHECK_TIME. A ring that already runs off target by more
    than tolerance ends there, with waves None and its early frequency, so
    that the next band does not wait for it.
    """
    vdd = corner["vdd"]
    step = 1 / (target * STEPS_PER_CYCLE)
    stop = float(f"{RUN_CYCLES / target:.4e}")
    # A later run goes without reset, which would read the deck and models
    # again for 4 s; ngspice then warns that the stop lies in the past of the
    # run left paused, and still stops the new run there.
    setup = [] if first else [*point_commands(band, vctrl, vdd), "destroy all", "delete all"]
    session.command(*setup, f"stop when time > {CHECK_TIME:.4e}",
                    f"tran {step:.4e} {stop:.4e} 0 {step:.4e}")
    session.command("wrdata check.txt v(o1)")
    early = spice.load_table(folder / "check.txt")
    supply.require(early, ("time", "v(o1)"))
    frequency = early_frequency(early["time"], early["v(o1)"], vdd)
    if frequency is not None and abs(frequency / target - 1) > tolerance:
        return None, True, frequency

    session.command("delete all", "resume")
    table = f"quad_b{band:02d}.txt" if vctrl == vdd / 2 else f"quad_b{band:02d}_{round(vctrl * 1e4):04d}.txt"
    vectors = "v(o1) v(o3) " + " ".join(f"v({node})" for node in supply.STAGES)
    session.command(f"wrdata {table} {vectors}")
    waves = spice.load_table(folder / table)
    supply.require(waves, ("time", "v(o1)", "v(o3)", *(f"v({node})" for node in supply.STAGES)))
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"the run stopped at {waves['time'][-1]:.4g} s, before {stop:.4g} s")
    try:
        started = ring.full_swing(waves, ring.settled(waves))
    except measure.MeasureError as error:
        print(f"not started in band {band} at {vctrl:.4f} V: {error}", file=sys.stderr)
        started = False
    frequency = None
    if started:
        i_edges = measure.crossings(waves["time"], waves["v(o1)"], vdd / 2, "rise")
        frequency = measure.frequency(i_edges[-(QUAD_CYCLES + 1):])
    return waves, started, frequency


def search(corner, folder, target=supply.TARGET_HZ, tolerance=TOLERANCE):
    """Quad runs from the first band's mid-window until one is within tolerance of target.

    Returns (band, vctrl, waves, started, frequency, runs, cpu_s). A run whose
    ring does not start ends the search, since that is the result. Every run
    is made in one ngspice session, which keeps the sample's mismatch.
    """
    process = os.environ.get("SIGNOFF_PROCESS", corner["name"])
    band = FIRST_BAND.get(process, FIRST_BAND["tt"])
    middle = corner["vdd"] / 2
    folder = Path(folder)
    session = spice.Session(quad_deck(band, middle, corner), folder, "quad",
                            init=["set num_threads=1", *spice.WRDATA_SETUP.split("\n")[:-1]])
    runs = 0
    try:
        def attempt(band, vctrl):
            nonlocal runs
            runs += 1
            return quad_run(session, band, vctrl, corner, folder, target, tolerance, runs == 1)

        mids = {}
        for _ in range(BAND_RUNS):
            waves, started, frequency = attempt(band, middle)
            if not started:
                return band, middle, waves, False, None, runs, session.stop()
            mids[band] = frequency
            if waves is not None and abs(frequency / target - 1) <= tolerance:
                return band, middle, waves, True, frequency, runs, session.stop()
            chosen = supply.next_band(mids, target)
            if chosen in mids:
                break
            band = chosen

        band = min(mids, key=lambda code: abs(np.log(mids[code] / target)))
        points = [(middle, mids[band])]
        for _ in range(VCTRL_RUNS):
            vctrl = float(np.clip(supply.next_control(points, target), 0.35, corner["vdd"] - 0.35))
            waves, started, frequency = attempt(band, vctrl)
            if not started:
                return band, vctrl, waves, False, None, runs, session.stop()
            if waves is not None and abs(frequency / target - 1) <= tolerance:
                return band, vctrl, waves, True, frequency, runs, session.stop()
            points.append((vctrl, frequency))
    finally:
        session.stop()
    raise measure.MeasureError(f"no quad run within {100 * tolerance:.0f}% of {target / 1e6:.0f} MHz "
                               f"in {runs} runs")


def main():
    corner = spice.corner()
    folder = Path(corner["dir"])
    vdd = corner["vdd"]
    try:
        band, vctrl, waves, start_ok, frequency, runs, cpu = search(corner, folder)
    except spice.SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    except measure.MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1

    # A ring that stays balanced or latches is a measured result: start_ok = 0,
    # and the quadrature row fails on the figure it could not give.
    time = waves["time"]
    started = start_time(time, waves["v(s1p)"], waves["v(s1n)"])
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"runs = {runs}")
    print(f"start_ok = {int(start_ok)}")
    if started is not None:
        print(f"start_ns = {started * 1e9:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    if not start_ok:
        return 0

    try:
        i_edges = measure.crossings(time, waves["v(o1)"], vdd / 2, "rise")
        q_edges = measure.crossings(time, waves["v(o3)"], vdd / 2, "rise")
        error = quadrature_error(i_edges, q_edges, QUAD_CYCLES)
        stage_error = quadrature_error(
            measure.differential_crossings(time, waves["v(s1p)"], waves["v(s1n)"]),
            measure.differential_crossings(time, waves["v(s3p)"], waves["v(s3n)"]), QUAD_CYCLES)
    except measure.MeasureError as problem:
        print(f"measure failed: {problem}", file=sys.stderr)
        return 1
    print(f"f_mhz = {frequency / 1e6:.2f}")
    print(f"quad_err_deg = {error:.4f}")
    print(f"ring_quad_err_deg = {stage_error:.4f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
