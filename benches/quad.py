"""Start-up from a balanced ring and quadrature of the I and Q buffers under mismatch."""

import sys
from pathlib import Path

import numpy as np

from benches import measure, ring, spice, supply

STEPS_PER_CYCLE = 80
RUN_CYCLES = 50               # about 83 ns at 600 MHz
QUAD_CYCLES = 20              # the last cycles, over which the phase is averaged
START_LEVEL = 0.2             # stage 1 differential that counts as started
TOLERANCE = 0.03              # the quadrature hardly moves with a few percent of frequency


def balanced_start(vdd):
    """Every ring node at one level, so that only mismatch can start the ring."""
    level = vdd - 0.15
    return ".ic " + " ".join(f"v({node})={level:.4f}" for node in supply.STAGES)


def quad_deck(band, vctrl, corner, table):
    """The fixture of the operating-point search, so that a sample draws the same mismatch in both."""
    vdd = corner["vdd"]
    step = 1 / (supply.TARGET_HZ * STEPS_PER_CYCLE)
    stop = RUN_CYCLES / supply.TARGET_HZ
    vectors = "v(o1) v(o3) " + " ".join(f"v({node})" for node in supply.STAGES)
    run = f"save {vectors}\ntran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata {table} {vectors}"
    return supply.fixture(band, vctrl, vdd) + balanced_start(vdd) + "\n" + supply.control([run])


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


def start_time(time, plus, minus, level=START_LEVEL):
    """First time the differential reaches level either way, or None."""
    time, plus = measure._wave(time, plus)
    _, minus = measure._wave(time, minus)
    away = np.nonzero(np.abs(plus - minus) >= level)[0]
    return float(time[away[0]]) if away.size else None


# BENCH
def main():
    corner = spice.corner()
    folder = Path(corner["dir"])
    vdd = corner["vdd"]
    try:
        band, vctrl, _, cpu = supply.operating_point(corner, folder / "point", tolerance=TOLERANCE)
        run = spice.run(quad_deck(band, vctrl, corner, "quad.txt"), folder, "quad")
        cpu += run.cpu_s
        waves = spice.load_table(folder / "quad.txt")
        supply.require(waves, ("time", "v(o1)", "v(o3)", *(f"v({node})" for node in supply.STAGES)))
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
    try:
        start_ok = ring.full_swing(waves, ring.settled(waves))
    except measure.MeasureError as error:
        print(f"not started: {error}", file=sys.stderr)
        start_ok = False

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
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
        frequency = measure.frequency(i_edges[-(QUAD_CYCLES + 1):])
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
