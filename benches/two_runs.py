import argparse
import concurrent.futures
import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import loop, measure, model, ring, spice, spur
from model import fits, noise, step

FREF = loop.FREF
PERIOD = 1 / FREF
PHASE_STEP = loop.PHASE_STEP
LOCK_CYCLES = loop.LOCK_CYCLES
MODULUS = loop.N
MODULUS_VARIABLE = "LOOP_MODULUS"

# SETTLING RUN
SETTLE_CYCLES = 75            # 1.5 us; the linear loop takes 1.17 us to bring the step within 20 ps at tt

# LOCK POINT OF THE TRANSISTOR RING
LOCK_TOLERANCE = 2e-4         # 120 kHz at 600 MHz, 4 ps of drift a reference cycle
SECANT_TRIES = 6
WINDOW_EDGE = 0.2             # V from either rail

# TRANSISTOR LEG
HOLD_FIRST = 60e-9            # first look at the free ring
HOLD_STEP = PERIOD            # then once a reference period
HOLD_MOST = 400e-9            # longest hold; the bias took 270 to 330 ns from 0 V
RELEASE_LEAD = 5e-9           # PFD released this long before the placed reference edge
PLACE_PERIODS = 3             # fb periods read before the stop
PERIOD_SPREAD = 5e-4          # largest spread of those periods about the last
FREE_OFFSET = 0.01            # largest offset of the free ring from n times the reference
START_RANGE = (0.3e-9, 0.7e-9)  # the leg's first phase error; the model starts from it
SETTLED_SHARE = 1e-3          # fb periods within this of the last count as settled
SOURCE_MID = 25e-12           # the reference source's 50 ps edge reaches its midpoint

# START LEVELS
# The ring, its buffers and the pump start from an operating point of their
# own, with vctrl held and the PFD's outputs at their reset levels. The
# dividers, gates and PFD have no cheap one and start from 0 V.
START_CELLS = ("xvco", "xc2c1", "xc2c2", "xc2c3", "xc2c4", "xcp")
START_NETS = ("ibcp", "s1p", "s1n", "s2p", "s2n", "s3p", "s3n", "s4p", "s4n",
              "ck1", "ck2", "ck3", "ck4", "up", "upb", "dn", "dnb")
STAGE_KICK = 0.4              # V, stage 1 a full swing apart from the top of the swing
IC_PER_LINE = 8


class NotSteady(measure.MeasureError):
    pass


# MODULUS
def modulus(argv, environ):
    """The loop's modulus: --modulus N, else $LOOP_MODULUS, else 12."""
    parser = argparse.ArgumentParser(prog="benches.two_runs")
    parser.add_argument("--modulus", type=int, default=None)
    chosen = parser.parse_args(argv).modulus
    if chosen is None:
        text = environ.get(MODULUS_VARIABLE, "").strip()
        try:
            chosen = int(text) if text else MODULUS
        except ValueError:
            raise measure.MeasureError(f"{MODULUS_VARIABLE} is {text!r}, not a modulus") from None
    if chosen not in model.MODULI:
        raise measure.MeasureError(f"modulus {chosen} is not one of {model.MODULI}")
    return chosen


# LOCK POINT
def secant_lock(frequency, start, slope, target, tolerance=LOCK_TOLERANCE, tries=SECANT_TRIES,
                window=(WINDOW_EDGE, 1.2 - WINDOW_EDGE)):
    """Control voltage at which frequency(v) reads target, by secant steps from start.

    slope (Hz/V) sets the first step. Returns the voltage, its frequency and
    the number of points run.
    """
    measure._finite(start, slope, target)
    if slope <= 0 or target <= 0:
        raise measure.MeasureError("the slope and the target must be positive")
    volts, freqs = [start], [frequency(start)]
    while abs(freqs[-1] / target - 1) > tolerance:
        if len(freqs) >= tries:
            raise measure.MeasureError(
                f"the ring reads {freqs[-1] / 1e6:.3f} MHz after {tries} points, not {target / 1e6:.3f}")
        if len(freqs) > 1:
            slope = (freqs[-1] - freqs[-2]) / (volts[-1] - volts[-2])
            if not slope > 0:
                raise measure.MeasureError("the ring's frequency does not rise with vctrl")
        volts.append(volts[-1] + (target - freqs[-1]) / slope)
        if not window[0] <= volts[-1] <= window[1]:
            raise measure.MeasureError(f"the lock point left the window at {volts[-1]:.3f} V")
        freqs.append(frequency(volts[-1]))
    return volts[-1], freqs[-1], len(freqs)


# PLACING THE REFERENCE
def place_reference(fb, ref_clk, ring_edges, stop, release, lead, modulus, period=PERIOD):
    """Delay of the reference source that puts its next edge lead ahead of fb, and the release.

    fb, ref_clk and ring_edges are the rising edges of the free run up to stop,
    with the reference source's delay at 0. The last PLACE_PERIODS fb periods
    must agree within PERIOD_SPREAD, or NotSteady is raised, and each must hold
    modulus ring cycles. The fb edge aimed at is predicted from the last
    period, because the ring may still be speeding up. The PFD is released
    RELEASE_LEAD before the placed reference edge and no earlier than release,
    so that no fb edge reaches it first.
    """
    fb = np.asarray(fb, dtype=float)
    fb = fb[fb < stop]
    if fb.size < PLACE_PERIODS + 1:
        raise NotSteady(f"{fb.size} fb edges before {stop:.4g} s")
    last = fb[-(PLACE_PERIODS + 1):]
    periods = np.diff(last)
    fb_period = float(periods[-1])
    if np.max(np.abs(periods / fb_period - 1)) > PERIOD_SPREAD:
        raise NotSteady(f"fb periods {periods * 1e9} ns before release are not steady")
    if abs(fb_period / period - 1) > FREE_OFFSET:
        raise NotSteady(f"fb runs at {1e-6 / fb_period:.3f} MHz before release")
    ring_edges = np.asarray(ring_edges, dtype=float)
    shift = 0.5 * fb_period / modulus
    for start, end in zip(last[:-1], last[1:]):
        cycles = measure.edges_between(ring_edges, start - shift, end - shift)
        if cycles != modulus:
            raise measure.MeasureError(f"{cycles} ring cycles in an fb period, not {modulus}")

    ahead = max(np.ceil((release + RELEASE_LEAD + lead - last[-1]) / fb_period), 1)
    target = last[-1] + ahead * fb_period
    if target - fb_period > target - lead - RELEASE_LEAD:
        raise measure.MeasureError(f"an fb period of {fb_period * 1e9:.2f} ns leaves no room to release")
    ref_clk = np.asarray(ref_clk, dtype=float)
    ref_clk = ref_clk[ref_clk < stop]
    if ref_clk.size == 0:
        raise measure.MeasureError("no reference edge before the stop")
    inverter = float((ref_clk[-1] - SOURCE_MID) % period)
    return {"delay": target - lead - inverter - SOURCE_MID, "target": float(target),
            "release": float(target - lead - RELEASE_LEAD),
            "fb_period": fb_period, "free_hz": modulus / fb_period, "inverter": inverter}


def settled_since(edges, share=SETTLED_SHARE):
    """Earliest edge from which every period lies within share of the last."""
    periods = np.diff(measure._edges(edges))
    if periods.size < 2:
        raise measure.MeasureError("settling needs three edges or more")
    off = np.nonzero(np.abs(periods / periods[-1] - 1) > share)[0]
    return float(edges[off[-1] + 1] if off.size else edges[0])


# START LEVELS
def start_deck(band, vctrl, vdd, n):
    """Ring, buffers and pump as in txpll, vctrl held, the PFD's outputs at reset, and an op."""
    return f"""
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
{loop.code_sources(band, n, vdd)}
vvc vctrl 0 {vctrl:.5f}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xvco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda 0 vco
xc2c1 s1p s1n ck1 vddd 0 c2c
xc2c2 s2p s2n ck2 vddd 0 c2c
xc2c3 s3p s3n ck3 vddd 0 c2c
xc2c4 s4p s4n ck4 vddd 0 c2c
xcp up upb dn dnb cp_en ibcp vctrl vddc 0 cp
.control
set num_threads=1
set filetype=ascii
op
write start.raw
.endc
.end
"""


def read_raw(path):
    """Names and values of an ASCII raw file, one row of values a point."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path} is not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[first:first + count] if len(line.split()) == 3]
    numbers = " ".join(lines[values:]).split()
    if len(names) != count or points < 1 or len(numbers) != points * (count + 1):
        raise measure.MeasureError(f"{path} does not hold {points} points of {count} variables")
    try:
        rows = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise measure.MeasureError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(rows)):
        raise measure.MeasureError(f"{path} holds NaN or infinity")
    return names, rows


def operating_point(path):
    """Node voltages of a raw file of one op, by net."""
    names, rows = read_raw(path)
    if rows.shape[0] != 1:
        raise measure.MeasureError(f"{path} holds {rows.shape[0]} points, not one op")
    return {name[2:-1]: float(level) for name, level in zip(names, rows[0])
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def circuit_nets(path):
    """Every net of a raw file, devices' own inner nodes left out."""
    names, _ = read_raw(path)
    return [name[2:-1] for name in names
            if name.startswith("v(") and name.endswith(")") and "#" not in name]


def start_levels(levels, nets, vdd, path="xdut"):
    """.ic lines for every net of the PLL but the filter, which filter_start sets.

    Nets of the ring, its buffers and the pump take the op's levels, with
    stage 1 kicked a swing apart; every other net starts at 0 V.
    """
    found = {}
    for net, level in levels.items():
        if net.split(".")[0] in START_CELLS and "." in net or net in START_NETS:
            found[f"{path}.{net}"] = level
    missing = [net for net in START_NETS if f"{path}.{net}" not in found]
    missing += [cell for cell in START_CELLS if not any(net.startswith(f"{path}.{cell}.") for net in found)]
    if missing:
        raise measure.MeasureError(f"the operating point has no {', '.join(missing)}")
    unknown = sorted(set(found) - set(nets))
    if unknown:
        raise measure.MeasureError(f"the loop has no net {unknown[0]}")
    found[f"{path}.s1p"] = vdd
    found[f"{path}.s1n"] = vdd - STAGE_KICK
    for net in nets:
        if net.startswith(f"{path}.") and not net.startswith(f"{path}.xlf.") and net not in found:
            found[net] = 0.0
    names = sorted(found)
    return "\n".join(".ic " + " ".join(f"v({net})={found[net]:.5f}" for net in names[start:start + IC_PER_LINE])
                     for start in range(0, len(names), IC_PER_LINE))


def operating_start(band, vctrl, vdd, n, folder, cpu):
    """.ic lines for the leg, from the op of the ring and pump and the loop's own nets."""
    run = spice.run(start_deck(band, vctrl, vdd, n), folder, "start")
    levels = operating_point(Path(folder) / "start.raw")
    body = loop.transistor_circuit(band, vctrl, 0.0, vdd, 1.0, n) + """
.control
set num_threads=1
set filetype=ascii
tran 1p 2p uic
write nets.raw
.endc
.end
"""
    listed = spice.run(body, folder, "nets")
    cpu["leg_start"] = run.cpu_s + listed.cpu_s
    return start_levels(levels, circuit_nets(Path(folder) / "nets.raw"), vdd)


# READING A LEG
def check_start(first, allowed=START_RANGE):
    """The leg's first phase error is a measured start for the model, within a sane range."""
    measure._finite(first)
    if not allowed[0] <= first <= allowed[1]:
        raise measure.MeasureError(
            f"the leg starts {first * 1e12:.1f} ps behind, outside "
            f"{allowed[0] * 1e12:.0f} to {allowed[1] * 1e12:.0f} ps")


def leg_edges(ref, release, cycles=LOCK_CYCLES):
    """The first cycles + 1 reference edges after release."""
    ref = np.asarray(ref, dtype=float)
    ref = ref[ref > release][:cycles + 1]
    if ref.size < cycles + 1:
        raise measure.MeasureError(f"{ref.size} reference edges after release, not {cycles + 1}")
    return ref


def correction(errors, ref, free_hz, target_hz):
    """Change of the phase error over the leg, less the free ring's own drift over it.

    A free ring fast by a share x brings fb earlier by x of the time passed.
    """
    measure._finite(free_hz, target_hz)
    drift = -(ref[len(errors) - 1] - ref[0]) * (free_hz / target_hz - 1)
    return float(errors[-1] - errors[0] - drift), float(drift)


def start_offset(free_hz, target_hz, k):
    """vctrl's offset from the lock point that gives the free ring's frequency, for the model."""
    measure._finite(free_hz, target_hz, k)
    if k <= 0:
        raise measure.MeasureError(f"the ring's gain is {k!r} /V")
    return (free_hz / target_hz - 1) / k


def stand_in_edges(time, phase, align, modulus):
    """Rising edges of the stand-in ring: its cycle count n fref (t - align) + phase passes a whole number."""
    time, phase = measure._wave(time, phase)
    cycles = modulus * FREF * (time - align) + phase
    if np.any(np.diff(cycles) <= 0):
        raise measure.MeasureError("the stand-in ring's phase runs backwards")
    whole = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


# BLOCK FITS
def fit_blocks(folder, vdd, n, cpu):
    """Ring curves, filter and pump, and the band that the model's search settles on."""
    fitted, cpu["ring"] = model.fit_ring(folder / "ring", vdd, n)
    nearest = model.lock_points(fitted)
    window = ring.window(vdd, model.WINDOW_POINTS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        fitted_filter = pool.submit(model.run_filter, folder / "filter", vdd)
        pump = pool.submit(model.run_pump, folder / "pump", vdd, nearest[n]["band"],
                           nearest[n]["vctrl"], window, False)
        found = {"ring": fitted}
        found["filter"], cpu["filter"] = fitted_filter.result()
        found["pump"], cpu["pump"] = pump.result()

    curves = folder / "model_curves.csv"
    model.write_curves(fitted, curves)
    times = model.lock_times(curves, found["filter"], found["pump"], nearest, vdd)
    if times[n] is None:
        print(f"note: the model's search does not lock at N = {n}; the nearest band is run",
              file=sys.stderr)
        point = nearest[n]
    else:
        bands = {m: point["band"] for m, point in nearest.items()}
        bands[n] = times[n][1]
        point = model.lock_points(fitted, bands)[n]
    return found, point


def stand_in_point(fitted, point, n):
    """The stand-in ring's lock voltage, gain and bend, from the fitted curve of the loop's band."""
    _, exponent = fitted["scale"]
    ratio = ((fits.B0 + point["band"]) / (fits.B0 + fitted["band"])) ** exponent
    curve = fitted["curve"]
    volts = np.asarray(curve.vctrls, dtype=float)
    f2, f1, f0 = np.polyfit(volts - point["vctrl"], np.asarray(curve.freqs) * ratio, 2)
    vlock, kvco = spur.lock_point(point["band"], point["vctrl"], (f0, f1, f2), n * FREF)
    return {"band": point["band"], "vctrl": vlock, "kvco": kvco, "f2": f2}


# SETTLING RUN
def settling_run(point, vdd, n, folder, cpu):
    """PFD, pump and filter on transistors around the fitted stand-in ring, from the 0.5 ns step."""
    header = spice.corner()["header"]
    bias, cpu["settle_vco"] = spur.vco_input(point["band"], point["vctrl"], vdd, folder / "vco", header)
    edge, cpu["settle_edge"] = spur.fit_edge(vdd, folder / "edge", header, n)
    until = spur.FIRST_EDGE + (SETTLE_CYCLES + LOCK_CYCLES + 0.5) * PERIOD
    deck = spur.loop_deck(point, edge, bias, vdd, "", PHASE_STEP, n) + f"""
.save phase
.control
set num_threads=1
{spice.WRDATA_SETUP}
tran {loop.STEP:.3e} {until:.6e} 0 {loop.STEP:.3e}
wrdata settle.txt vctrl ref fb phase
.endc
.end
"""
    run = spice.run(deck, folder, "settle")
    cpu["settle"] = run.cpu_s
    waves = spur.read_table(folder / "settle.txt", ["vctrl", "ref", "fb", "phase"])
    align = spur.FIRST_EDGE + edge["ref_delay"] - edge["fb_delay"] + PHASE_STEP
    ring_edges = stand_in_edges(waves["time"], waves["phase"], align, n)
    half = vdd / 2
    ref = measure.crossings(waves["time"], waves["ref"], half, "rise")
    ref = ref[ref > spur.RELEASE]
    fb = measure.crossings(waves["time"], waves["fb"], half, "rise")
    figures = {"bias": bias, "edge": edge}
    try:
        figures["errors"] = measure.phase_errors(ref[:-1], fb)
        figures["slipped"] = 0
    except measure.MeasureError:
        figures["errors"] = measure.phase_errors(ref[-LOCK_CYCLES - 1:-1], fb)
        figures["slipped"] = 1
    figures["count"] = loop.count_ring_cycles(ring_edges, ref)
    figures["locked"] = loop.is_locked(figures["errors"], figures["count"], n)
    figures["vctrl_end"] = loop.mean_level(waves["time"], waves["vctrl"], ref[-LOCK_CYCLES - 1], ref[-1])
    return figures


def block_chain(found, point, vdd, n, folder, cpu):
    """PFD, divider and the ring's response to vctrl for the model, then the settling run."""
    found["pfd"], cpu["pfd"] = model.run_pfd(folder / "pfd", vdd, point["vctrl"])
    found["div"], cpu["div"] = model.run_div(folder / "div", vdd, n)
    found["vctrl"], cpu["vctrl"] = model.run_vctrl(folder / "vctrl", found, point, n)
    stand_in = stand_in_point(found["ring"], point, n)
    return stand_in, settling_run(stand_in, vdd, n, folder / "settle", cpu)


# TRANSISTOR LEG
def ring_lock(point, n, folder, cpu):
    """vctrl at which the free transistor ring of the loop's band reads n times the reference."""
    target = n * FREF
    runs = []

    def frequency(vctrl):
        freqs, seconds = model.ring_points([(point["band"], vctrl)], folder / f"point{len(runs)}")
        runs.append(seconds)
        return freqs[0]

    vdd = spice.corner()["vdd"]
    found = secant_lock(frequency, point["vctrl"], point["k"] * target, target,
                        window=(WINDOW_EDGE, vdd - WINDOW_EDGE))
    cpu["ring_lock"] = sum(runs)
    return found


def transistor_leg(point, vlock, n, folder, cpu):
    """The whole transistor loop from vlock, released once the free ring is steady.

    The reference is placed in the same run on fb's own edges: the run stops
    every HOLD_STEP until the last fb periods agree, then the reference
    source's delay and the PFD's release are altered and the run resumes.
    """
    vdd = spice.corner()["vdd"]
    vectors = loop.TRANSISTOR_VECTORS
    start = operating_start(point["band"], vlock, vdd, n, folder / "start", cpu)
    # the PFD stays in reset until the placing sets its release
    body = loop.transistor_circuit(point["band"], vlock, 0.0, vdd, 1.0, n, start)
    most = HOLD_MOST + RELEASE_LEAD + (LOCK_CYCLES + 3) * PERIOD
    session = spice.Session(body, folder, "leg", init=spur.WRDATA.split("\n")[:-1])
    stop = HOLD_FIRST
    # No uic: under it the PSP devices start from their charges at 0 V and the
    # nets leave their .ic levels in the first step. Held at them, the op is quick.
    try:
        session.command(f"save {vectors}", f"stop when time > {stop:.6e}",
                        f"tran {loop.STEP:.3e} {most:.6e} 0 {loop.STEP:.3e}")
        while True:
            session.command(f"wrdata place.txt {vectors}")
            waves = spur.read_table(folder / "place.txt", ["ref_clk", "fb", "xdut.s1p", "xdut.s1n"])
            if waves["time"][-1] < stop:
                raise spice.SimulationError(
                    f"the leg stopped at {waves['time'][-1]:.4g} s, before {stop:.4g} s")
            half = vdd / 2
            fb = measure.crossings(waves["time"], waves["fb"], half, "rise")
            ring_edges = measure.differential_crossings(waves["time"], waves["xdut.s1p"], waves["xdut.s1n"])
            ref_clk = measure.crossings(waves["time"], waves["ref_clk"], half, "rise")
            try:
                placed = place_reference(fb, ref_clk, ring_edges, stop, waves["time"][-1], PHASE_STEP, n)
                break
            except NotSteady as unsteady:
                if stop + HOLD_STEP > HOLD_MOST:
                    raise measure.MeasureError(f"the free ring at {stop * 1e9:.0f} ns: {unsteady}") from None
            stop += HOLD_STEP
            session.command("delete all", f"stop when time > {stop:.6e}", "resume")
        placed["steady"] = stop
        placed["settled"] = settled_since(fb)
        end = placed["target"] - PHASE_STEP + LOCK_CYCLES * PERIOD + 2e-9
        pulse = f"[ {vdd} 0 {placed['delay']:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e} ]"
        session.command(f"alter @vref[pulse] = {pulse}",
                        f"alter @vrst[pulse] = [ 0 {vdd} {placed['release']:.6e} 50p 50p 1 2 ]",
                        "delete all",
                        f"stop when time > {end:.6e}", "resume")
        session.command(f"wrdata leg.txt {vectors}")
    finally:
        cpu["leg"] = session.stop()
    waves = spur.read_table(folder / "leg.txt", vectors.split())
    if waves["time"][-1] < end:
        raise spice.SimulationError(f"the leg ended at {waves['time'][-1]:.4g} s, before {end:.4g} s")
    return waves, placed


def read_leg(waves, placed, vdd, n):
    """Lock figures of the leg; a slip leaves errors as None."""
    time = waves["time"]
    half = vdd / 2
    ref = measure.crossings(time, waves["ref_clk"], half, "rise")
    fb = measure.crossings(time, waves["fb"], half, "rise")
    ring_edges = measure.differential_crossings(time, waves["xdut.s1p"], waves["xdut.s1n"])
    ref = leg_edges(ref, placed["release"])
    try:
        errors = measure.phase_errors(ref[:-1], fb)
    except measure.MeasureError as slip:
        print(f"transistor leg slipped: {slip}", file=sys.stderr)
        errors = None
    found = {"errors": errors}
    found["count"] = loop.count_ring_cycles(ring_edges, ref)
    found["power_mw"] = loop.supply_power(waves, vdd, ref[0], ref[-1]) * 1e3
    found["vctrl_release"] = float(np.interp(ref[0], time, waves["vctrl"]))
    if errors is not None:
        check_start(errors[0])
        found["correction"], found["drift"] = correction(errors, ref, placed["free_hz"], n * FREF)
    return found


def leg_chain(point, n, folder, cpu):
    vlock, f_lock, tries = ring_lock(point, n, folder / "ring_lock", cpu)
    waves, placed = transistor_leg(point, vlock, n, folder / "leg", cpu)
    return {"vlock": vlock, "f_lock": f_lock, "tries": tries, "placed": placed, "waves": waves}


# REPORT
def print_settle(settled):
    name = "settle_last10_perr" if settled["slipped"] else "settle_perr"
    for cycle, error in enumerate(settled["errors"], 1):
        print(f"{name}_{cycle:03d}_ps = {error * 1e12:.2f}")
    print(f"settle_ring_cycles_last10 = {settled['count']}")
    print(f"settle_vctrl_end_v = {settled['vctrl_end']:.4f}")
    print(f"settle_ibcp_ua = {settled['bias']['ibcp_a'] * 1e6:.3f}")
    print(f"settle_fb_rise_ps = {settled['edge']['div_rise'] * 1e12:.1f}")
    print(f"settle_slipped = {settled['slipped']}")
    print(f"settle_locked = {settled['locked']}")


def print_leg(leg, n):
    placed, found = leg["placed"], leg["read"]
    print(f"tr_ring_lock_v = {leg['vlock']:.5f}")
    print(f"tr_ring_lock_mhz = {leg['f_lock'] / 1e6:.4f}")
    print(f"tr_ring_lock_points = {leg['tries']}")
    print(f"tr_free_mhz = {placed['free_hz'] / 1e6:.4f}")
    print(f"tr_free_ppm = {(placed['free_hz'] / (n * FREF) - 1) * 1e6:.0f}")
    print(f"tr_free_settled_ns = {placed['settled'] * 1e9:.1f}")
    print(f"tr_steady_ns = {placed['steady'] * 1e9:.0f}")
    print(f"tr_release_ns = {placed['release'] * 1e9:.2f}")
    print(f"tr_vctrl_release_v = {found['vctrl_release']:.5f}")
    print(f"tr_ring_cycles = {found['count']}")
    print(f"power_mw = {found['power_mw']:.3f}")
    if found["errors"] is None:
        print("tr_slipped = 1")
        return 0
    for cycle, error in enumerate(found["errors"], 1):
        print(f"tr_perr_{cycle:03d}_ps = {error * 1e12:.2f}")
    count_ok = int(found["count"] == LOCK_CYCLES * n)
    correction_ok = int(found["correction"] < 0)
    print(f"tr_start_ps = {found['errors'][0] * 1e12:.2f}")
    print(f"tr_drift_ps = {found['drift'] * 1e12:.2f}")
    print(f"tr_correction_ps = {found['correction'] * 1e12:.2f}")
    print("tr_slipped = 0")
    print(f"tr_count_ok = {count_ok}")
    print(f"tr_correction_ok = {correction_ok}")
    return int(count_ok and correction_ok)


def compare(found, point, leg, n):
    """The model's step response from the leg's own start, and its largest gap to the leg."""
    fitted = model.step_loop(found["filter"], found["pump"], found["pfd"], found["div"]["delay"],
                             point, n, found["vctrl"])
    errors = leg["read"]["errors"]
    offset = start_offset(leg["placed"]["free_hz"], n * FREF, point["k"])
    first = errors[0] - fitted.static_error
    predicted = step.simulate(fitted, errors.size, step=first, start_offset=offset)
    print(f"model_k_per_v = {point['k']:.4f}")
    print(f"model_ring_zero_tau_ns = {fitted.ring_zero_tau * 1e9:.3f}")
    print(f"model_ring_pole_tau_ns = {fitted.ring_pole_tau * 1e9:.3f}")
    print(f"model_static_ps = {fitted.static_error * 1e12:.2f}")
    print(f"model_start_offset_mv = {offset * 1e3:.3f}")
    for cycle, error in enumerate(predicted, 1):
        print(f"model_perr_{cycle:03d}_ps = {error * 1e12:.2f}")
    print(f"step_err_pct = {step.step_gap_pct(predicted, errors, step=PHASE_STEP):.2f}")
    flat = dataclasses.replace(fitted, ring_zero_tau=0.0, ring_pole_tau=0.0)
    flat_predicted = step.simulate(flat, errors.size, step=first, start_offset=offset)
    print(f"flat_step_err_pct = {step.step_gap_pct(flat_predicted, errors, step=PHASE_STEP):.2f}")


def main(argv):
    sys.stdout.reconfigure(line_buffering=True)
    began = time.monotonic()
    here = spice.corner()
    folder = Path(here["dir"])
    vdd = here["vdd"]
    n = modulus(argv, os.environ)
    cpu = {}

    found, point = fit_blocks(folder, vdd, n, cpu)
    print(f"n = {n}")
    print(f"band = {point['band']}")
    print(f"vctrl_model_v = {point['vctrl']:.4f}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        leg = pool.submit(leg_chain, point, n, folder / "transistor", cpu)
        blocks = pool.submit(block_chain, found, point, vdd, n, folder, cpu)
        stand_in, settled = blocks.result()
        leg = leg.result()

    # SETTLING RUN
    print(f"settle_vctrl_lock_v = {stand_in['vctrl']:.4f}")
    print(f"settle_kvco_mhz_per_v = {stand_in['kvco'] / 1e6:.2f}")
    print_settle(settled)

    # TRANSISTOR LEG
    leg["read"] = read_leg(leg.pop("waves"), leg["placed"], vdd, n)
    leg_ok = print_leg(leg, n)
    print(f"locked = {int(settled['locked'] and leg_ok)}")

    # MODEL AGAINST THE LEG
    if leg["read"]["errors"] is None:
        print("not measured: step_err_pct, the transistor leg slipped a cycle", file=sys.stderr)
    else:
        compare(found, point, leg, n)

    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    print(f"wall_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, measure.MeasureError, fits.FitError, noise.NoiseError,
            ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
