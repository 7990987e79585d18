"""Tuning curves, start-up, gain and buffer duty of the ring oscillator."""

import concurrent.futures
import csv
import re
import sys
from pathlib import Path

import numpy as np

from benches import measure, spice

BANDS = range(32)
FULL_BANDS = (0, 16, 31)
START_BANDS = (0, 31)
TRACE_BAND = 11
B0 = 13
CENTRE_HZ = 550e6

KICK = 0.01                   # stage 1 starts 10 mV apart, every other stage balanced
STEPS_PER_CYCLE = 50
START_CYCLES = 4
START_TIME = 10e-9            # the replica and cascode bias recover from the start in about 10 ns
MEASURE_CYCLES = 3            # a noiseless run repeats its period to 0.01%; 3 read 0.05% above 6
SWING_MIN = 0.4               # differential peak to peak for a full swing
C2C_LOAD = 20e-15

# Band 11 at mid-window, per corner, for the step and the run length only.
F11_GUESS = {"tt": 600e6, "ss": 550e6, "ff": 650e6}
SPAN_EXPONENT = 0.85          # f roughly follows (B0 + band) ** 0.85
PAIR = re.compile(r"^xmin\d*$", re.I)
LATCH = re.compile(r"^xmlat\d*$", re.I)


def buffers():
    """A c2c on every stage, each loaded like the gate or divider behind it."""
    return "\n".join(f"xc{k} s{k}p s{k}n o{k} vddd 0 c2c\ncl{k} o{k} 0 {C2C_LOAD}"
                     for k in range(1, 5))


def window(vdd, points):
    return list(np.linspace(0.35, vdd - 0.35, points))


def frequency_guess(band, vctrl, corner):
    base = F11_GUESS.get(corner["name"], F11_GUESS["tt"])
    return (base * ((B0 + band) / (B0 + TRACE_BAND)) ** SPAN_EXPONENT
            * (1 + 0.3 * (vctrl - corner["vdd"] / 2)))


def transient(band, vctrl, corner):
    """Step and stop time: 50 steps a cycle, the start, then the measured cycles."""
    guess = frequency_guess(band, vctrl, corner)
    slow = 0.9 * guess
    start = max(START_CYCLES / slow, START_TIME)
    return 1 / guess / STEPS_PER_CYCLE, start + (MEASURE_CYCLES + 1) / slow


# DECK
def band_deck(band, vctrls, corner, tables, trace=False):
    """One band of the ring with a c2c on every stage, one transient per control voltage."""
    vdd = corner["vdd"]
    bits = "\n".join(
        f"vb{k} b{k}_src 0 {vdd * ((band >> k) & 1)}\nrb{k} b{k}_src b{k} 1k" for k in range(5))
    stages = [f"s{k}{side}" for k in range(1, 5) for side in "pn"]
    # Balanced near the running mean level, so the start barely disturbs vbp and vbc.
    balanced = vdd - 0.15
    ic = " ".join(f"v({node})={balanced:.4f}" for node in stages[2:])
    ic += f" v(s1p)={balanced + KICK / 2:.4f} v(s1n)={balanced - KICK / 2:.4f}"
    vectors = "v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n)"
    if trace:
        vectors += " v(o1) v(o2) v(o3) v(o4) i(vdda) i(vddc)"

    runs = []
    for vctrl, table in zip(vctrls, tables):
        step, stop = transient(band, vctrl, corner)
        runs.append(f"alter vctrl dc={vctrl:.4f}\ntran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
                    f"wrdata {table} {vectors}\ndestroy all")
    return f"""
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vctrl vctrl 0 {vctrls[0]:.4f}
{bits}

xvco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda 0 vco

* PUMP REFERENCE DIODE
xmcp ibcp ibcp vddc vddc sg13_lv_pmos w=16u l=4u ng=4

* BUFFERS
{buffers()}

.ic {ic}
.option method=trap
.control
set num_threads=1
{spice.WRDATA_SETUP}
{chr(10).join(runs)}
.endc
.end
"""


# MEASUREMENT
def settled(waves):
    """The part of a run after the start cycles, judged by the last edges of stage 1."""
    time = waves["time"]
    edges = measure.differential_crossings(time, waves["v(s1p)"], waves["v(s1n)"])
    if edges.size < MEASURE_CYCLES + 3:
        raise measure.MeasureError(f"{edges.size} cycles; the ring latched or died")
    return edges[-(MEASURE_CYCLES + 1):]


def full_swing(waves, edges):
    """Every stage swings at least SWING_MIN differentially in the first and last measured cycle."""
    time = waves["time"]
    for start, end in ((edges[0], edges[1]), (edges[-2], edges[-1])):
        span = (time >= start) & (time <= end)
        for k in range(1, 5):
            diff = waves[f"v(s{k}p)"][span] - waves[f"v(s{k}n)"][span]
            if diff.size < 10 or np.ptp(diff) < SWING_MIN:
                return False
    return True


def analyse(table):
    """Frequency and a start flag for one run; an unmeasurable run gives f = None."""
    waves = spice.load_table(table)
    try:
        edges = settled(waves)
    except measure.MeasureError:
        return None, False
    return float(measure.frequency(edges)), full_swing(waves, edges)


def run_band(band, vctrls, corner, folder, trace=False):
    folder = Path(folder) / f"band{band:02d}"
    tables = [f"point{n}.txt" for n in range(len(vctrls))]
    body = band_deck(band, vctrls, corner, tables, trace)
    run = spice.run(body, folder, f"ring_b{band:02d}")
    return run, [folder / table for table in tables]


def run_all(jobs, corner, folder):
    """Runs (band, vctrls, trace) jobs, spice.workers() at a time; returns {band: (run, tables)}."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = {band: pool.submit(run_band, band, vctrls, corner, folder, trace)
                   for band, vctrls, trace in jobs}
        return {band: future.result() for band, future in futures.items()}


def measure_points(points, folder):
    """Frequencies in Hz of (band, vctrl) points at the current corner, in order."""
    corner = spice.corner()
    bands = {}
    for band, vctrl in points:
        bands.setdefault(band, []).append(vctrl)
    done = run_all([(band, vctrls, False) for band, vctrls in bands.items()], corner, folder)
    found = {}
    for band, vctrls in bands.items():
        for vctrl, table in zip(vctrls, done[band][1]):
            frequency, _ = analyse(table)
            if frequency is None:
                raise measure.MeasureError(f"band {band} at {vctrl:.3f} V does not oscillate")
            found[(band, vctrl)] = frequency
    return [found[point] for point in points]


# Each stage's inputs and outputs in vco, stage 1 taking stage 4 crossed.
STAGES = {1: (("s4n", "s4p"), ("s1p", "s1n")), 2: (("s1p", "s1n"), ("s2p", "s2n")),
          3: (("s2p", "s2n"), ("s3p", "s3n")), 4: (("s3p", "s3n"), ("s4p", "s4n"))}


def pair_to_latch(netlist):
    """Least total input-pair width over total latch width among the delay cells."""
    text = Path(netlist).read_text()
    try:
        flat = spice.vco_is_flat(text)
    except spice.SimulationError:
        flat = False
    if flat:
        return flat_pair_to_latch(text)
    ratios = []
    inside = False
    pair = latch = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "dcell"
            pair = latch = 0.0
        elif head.startswith(".ends") and inside:
            if pair <= 0 or latch <= 0:
                raise measure.MeasureError("dcell holds no XMin or no XMlat devices")
            ratios.append(pair / latch)
            inside = False
        elif inside and (PAIR.match(head) or LATCH.match(head)):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in params:
                raise measure.MeasureError(f"no width on {words[0]}")
            width = spice_number(params["w"]) * spice_number(params.get("m", "1"))
            if PAIR.match(head):
                pair += width
            else:
                latch += width
    if not ratios:
        raise measure.MeasureError(f"no dcell subcircuit in {netlist}")
    return min(ratios)


def flat_pair_to_latch(text):
    """The same ratio in the extracted vco, each stage's devices found by their nets.

    A pair device has its gate on the stage's input and its channel on the
    stage's tail; a latch device has its gate on the stage's own output.
    """
    widths = {stage: {"pair": 0.0, "latch": 0.0} for stage in STAGES}
    for line in spice.subcircuit(text, "vco"):
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x" or words[5] != "sg13_lv_nmos":
            continue
        drain, gate, source = words[1:4]
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        for stage, (inputs, outputs) in STAGES.items():
            if f"x{stage}_tail" not in (drain, source):
                continue
            kind = "pair" if gate in inputs else "latch" if gate in outputs else None
            if kind is None:
                continue
            if "w" not in params:
                raise measure.MeasureError(f"no width on {words[0]}")
            widths[stage][kind] += spice_number(params["w"]) * spice_number(params.get("m", "1"))
    ratios = []
    for stage, found in widths.items():
        if found["pair"] <= 0 or found["latch"] <= 0:
            raise measure.MeasureError(f"stage {stage} of the extracted vco has no pair or no latch")
        ratios.append(found["pair"] / found["latch"])
    return min(ratios)


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def gains(vctrls, freqs):
    """d ln f / d vctrl at each point, central where there are neighbours."""
    logf = np.log(freqs)
    return np.gradient(logf, vctrls)


def trace_figures(waves, vdd):
    """Buffer duty, supply power and pump reference current over the measured cycles."""
    edges = settled(waves)
    time = waves["time"]
    start, end = edges[0], edges[-1]
    figures = {}
    span = time >= start
    for k in range(1, 5):
        figures[f"duty_s{k}_pct"] = 100 * measure.duty(time[span], waves[f"v(o{k})"][span], vdd / 2)
    power = measure.average_power(time, [-waves["i(vdda)"]], [vdd], start, end)
    figures["ring_power_mw"] = power * 1e3
    window_mask = (time >= start) & (time <= end)
    figures["ibcp_ua"] = -np.trapezoid(waves["i(vddc)"][window_mask], time[window_mask]) / (end - start) * 1e6
    return figures


# BENCH
def sweep_jobs(vdd, mode):
    """(band, vctrls, trace) runs for the whole sweep, the window's ends alone, or the start check.

    The ends give each band's span, which is all that coverage and overlap
    read. The sweep adds the middle of the window in the bands whose gain it
    prints and in the traced band; the start check runs the lowest and
    highest bands at both ends.
    """
    five = window(vdd, 5)
    ends = [five[0], five[4]]
    if mode == "start":
        return [(band, ends, False) for band in START_BANDS]
    if mode == "edges":
        return [(band, ends, False) for band in BANDS]
    three = [five[0], five[2], five[4]]
    jobs = []
    for band in BANDS:
        if band in FULL_BANDS:
            jobs.append((band, five, False))
        elif band == TRACE_BAND:
            jobs.append((band, three, True))
        else:
            jobs.append((band, ends, False))
    return sorted(jobs, key=lambda job: -len(job[1]))    # the five-point bands first, for an even finish


def main(mode="sweep"):
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = corner["dir"]
    jobs = sweep_jobs(vdd, mode)

    # A ring that latches is a measured result: its rows fail on start_ok and on
    # the figures it could not give. Only a run that can't be read fails the bench.
    failures = []
    findings = []
    try:
        done = run_all(jobs, corner, folder)
    except spice.SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1

    cpu = sum(run.cpu_s for run, _ in done.values())
    curves = {}
    start_ok = True
    for band, vctrls, _ in jobs:
        run, tables = done[band]
        freqs = []
        for vctrl, table in zip(vctrls, tables):
            try:
                frequency, swing = analyse(table)
            except spice.SimulationError as error:
                print(f"simulation failed: {error}", file=sys.stderr)
                return 1
            if frequency is None or not swing:
                start_ok = False
                findings.append(f"band {band} at {vctrl:.3f} V latched, died or lacks full swing")
            freqs.append(frequency)
        curves[band] = (vctrls, freqs)

    print(f"start_ok = {int(start_ok)}")
    print(f"cpu_s = {cpu:.1f}")
    try:
        print(f"pair_to_latch_ratio = {pair_to_latch(corner['netlist']):.3f}")
    except (OSError, measure.MeasureError) as error:
        failures.append(f"pair to latch: {error}")

    if mode == "start":
        for failure in findings + failures:
            print(failure, file=sys.stderr)
        return 1 if failures else 0

    with open(folder / "ring_curves.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "vctrl", "f_mhz"])
        for band in BANDS:
            for vctrl, frequency in zip(*curves[band]):
                if frequency is not None:
                    writer.writerow([band, f"{vctrl:.4f}", f"{frequency / 1e6:.3f}"])

    for band in BANDS:
        vctrls, freqs = curves[band]
        named = {"lo": freqs[0], "mid": freqs[len(freqs) // 2], "hi": freqs[-1]}
        if len(freqs) < 3:
            del named["mid"]
        for name, frequency in named.items():
            if frequency is not None:
                print(f"f_b{band:02d}_{name}_mhz = {frequency / 1e6:.2f}")

    for band in FULL_BANDS if mode == "sweep" else ():
        vctrls, freqs = curves[band]
        if None in freqs:
            findings.append(f"k of band {band}: a point has no frequency")
            continue
        for n, gain in enumerate(gains(vctrls, freqs), start=1):
            print(f"k_b{band}_{n} = {gain:.4f}")

    if all(None not in curves[band][1] for band in BANDS):
        spans = measure.band_spans({band: curves[band][1] for band in BANDS})
        low, high = measure.coverage(spans, CENTRE_HZ)
        print(f"fcov_lo_mhz = {low / 1e6:.2f}")
        print(f"fcov_hi_mhz = {high / 1e6:.2f}")
        print(f"overlap_min_pct = {measure.overlap_min_pct(spans):.2f}")
    else:
        findings.append("coverage and overlap: a band has a point without a frequency")

    if mode != "sweep":
        for finding in findings:
            print(f"not measured: {finding}", file=sys.stderr)
        for failure in failures:
            print(failure, file=sys.stderr)
        return 1 if failures else 0

    try:
        trace = spice.load_table(done[TRACE_BAND][1][1])
        for name, value in trace_figures(trace, vdd).items():
            print(f"{name} = {value:.3f}")
    except measure.MeasureError as error:
        findings.append(f"band {TRACE_BAND} trace: {error}")
    except spice.SimulationError as error:
        failures.append(f"band {TRACE_BAND} trace: {error}")

    for finding in findings:
        print(f"not measured: {finding}", file=sys.stderr)
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    modes = {"--edges": "edges", "--start": "start"}
    chosen = [modes[word] for word in sys.argv[1:] if word in modes]
    sys.exit(main(chosen[0] if chosen else "sweep"))
