"""Supply-induced jitter of the ring with a 20 MHz injector on its cell supply."""

import sys
from pathlib import Path

import numpy as np

from benches import held, measure, ring, spice

TARGET_HZ = 600e6
FREQUENCY_TOLERANCE = 0.003
BAND_RUNS = 3                 # bands measured at mid-window, at most
VCTRL_RUNS = 3                # secant steps on vctrl, at most
GAIN_GUESS = 0.28             # d ln f / d vctrl at mid-window, per volt, for the first step
START_BAND = {"tt": 9, "ss": 12, "ff": 7}   # where the search settles on the extracted vco

RIPPLE_HZ = 20e6
RIPPLE_PP = 20.4e-3           # aimed just above the row's 20 mV
RIPPLE_TOLERANCE = 0.015
INJECTOR_RUNS = 4             # short runs that scale the injector, at most
FINAL_RUNS = 2
INJECTOR_SCALE = {"tt": 18.3, "ss": 40.6, "ff": 9.85}   # first guesses, about 20.4 mV
HARMONICS = range(2, 11)

WIRE_L = 0.1e-9
WIRE_R = 50e-3
INJECTOR_DELAY = 5e-9
CLOCK_EDGE = 5e-9
# The injector's capacitor starts near its running mean, so that one ripple
# period settles the 20 MHz component to about 1% for the search runs.
START_LEVEL = 0.4             # of vdd

# Ks by line: the load's VSG (vbp and its band copies against vdda), the tail
# line, the cascode lines, and the held ring's own gain.
GROUP_LINES = {"vsg": "vbp", "vbn": "vbn", "vbc": "vbc"}
KS_HZ = (20e6, 40e6, 60e6, 80e6, 100e6)
AC_GRID_HZ = 10e6             # ngspice's "ac lin 2" gives one point, so KS_HZ is read off a grid
OFF_LINE_TOLERANCE = 0.02     # V from its rail, for a switched-off band line

# The jitter here is deterministic and follows the ripple, so 80 steps a ring
# cycle resolve it; random jitter would need 200 and the noise analysis.
STEPS_PER_CYCLE = 80
SEARCH_STEPS_PER_CYCLE = 25   # enough for the ripple alone
SETTLE_PERIODS = 3            # ripple periods for the bias to settle after the injector starts
JUDGED_PERIODS = 4
SEARCH_SETTLE_PERIODS = 1
SEARCH_JUDGED_PERIODS = 1

STAGES = [f"s{k}{side}" for k in range(1, 5) for side in "pn"]


# FIXTURE
def fixture(band, vctrl, vdd, injector=None, ac=False):
    """vco with a c2c on every stage; with an injector scale, vdda comes through the bond wire.

    vctrl is a source to vss. In the loop C1 and C2 hold vctrl to vss, and the
    loop is ten times too slow to follow 20 MHz, so the filter node does not
    follow the ripple either.
    """
    bits = "\n".join(
        f"vb{k} b{k}_src 0 {vdd * ((band >> k) & 1)}\nrb{k} b{k}_src b{k} 1k" for k in range(5))
    buffers = ring.buffers()
    if injector is None:
        supply = f"vdda vdda 0 {vdd}" + (" ac 1" if ac else "")
    else:
        supply = f"""vsup vsup 0 {vdd}
rwire vsup nwire {WIRE_R}
lwire nwire vdda {WIRE_L}

{injector_lines(injector, vdd)}"""
    return f"""
{supply}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vctrl vctrl 0 {vctrl:.4f}
{bits}

xvco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda 0 vco

* PUMP REFERENCE DIODE
xmcp ibcp ibcp vddc vddc sg13_lv_pmos w=16u l=4u ng=4

* BUFFERS
{buffers}
"""


def injector_lines(scale, vdd):
    """A large inverter on vdda charging a capacitor through a resistor, all scaled together.

    Its clock has 5 ns edges and its RC is half a ripple period, so the
    current comes in broad pulses; a fixed filter (0.5 Ohm into 16 nF) takes it
    from vdda with its pole at the ripple frequency. With 0.5 ns edges and an
    RC of 5 ns the ripple was 14 times its 20 MHz component peak to peak.
    """
    if not scale > 0:
        raise measure.MeasureError(f"injector scale {scale!r} is not positive")
    period = 1 / RIPPLE_HZ
    high = period / 2 - CLOCK_EDGE
    pmos = 2000e-6 * scale
    nmos = 1000e-6 * scale
    return f"""* INJECTOR
vclk clk_src 0 pulse(0 {vdd} {INJECTOR_DELAY:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {high:.4e} {period:.4e})
rclk clk_src clk {50 / scale:.4g}
* 0.5 Ohm, ten times the wire at 20 MHz, into 15.8 nF: its pole sits at 20 MHz
xrf vdda vinj 0 rsil w=100u l=6u
xcf vinj 0 cap_cmim w=3250u l=3250u
xmip inj clk vinj vinj sg13_lv_pmos w={pmos:.4e} l=0.13u ng={max(1, round(pmos / 10e-6))}
xmin inj clk 0 0 sg13_lv_nmos w={nmos:.4e} l=0.13u ng={max(1, round(nmos / 10e-6))}
* 16.6 Ohm into 1.5 nF a unit of scale, RC = 25 ns
xrinj inj injc 0 rsil w={9e-6 * scale:.4e} l=20u
xcinj injc 0 cap_cmim w={1000e-6 * scale:.4e} l=1000u
.ic v(injc)={START_LEVEL * vdd:.4f}"""


def kicked_start(vdd, kick=ring.KICK):
    """Stage 1 apart by kick, the other stages balanced near the running level."""
    balanced = vdd - 0.15
    levels = " ".join(f"v({node})={balanced:.4f}" for node in STAGES[2:])
    return f".ic {levels} v(s1p)={balanced + kick / 2:.4f} v(s1n)={balanced - kick / 2:.4f}"


def control(runs):
    return f""".option method=trap
.control
set num_threads=1
{spice.WRDATA_SETUP}
{chr(10).join(runs)}
.endc
.end
"""


# OPERATING POINT
def frequency_runs(band, vctrls, corner, folder, name):
    """Ring frequency at each control voltage of one band, from one ngspice run."""
    vdd = corner["vdd"]
    vectors = " ".join(f"v({node})" for node in STAGES)
    tables = [f"{name}_{n}.txt" for n in range(len(vctrls))]
    runs = []
    for vctrl, table in zip(vctrls, tables):
        step, stop = ring.transient(band, vctrl, corner)
        runs.append(f"alter vctrl dc={vctrl:.4f}\ntran {step:.4e} {stop:.4e} 0 {step:.4e}\n"
                    f"wrdata {table} {vectors}\ndestroy all")
    body = fixture(band, vctrls[0], vdd) + kicked_start(vdd) + "\n" + control(runs)
    run = spice.run(body, folder, name)
    freqs = []
    for vctrl, table in zip(vctrls, tables):
        frequency, swing = ring.analyse(Path(folder) / table)
        if frequency is None or not swing:
            raise measure.MeasureError(f"band {band} at {vctrl:.3f} V does not run at full swing")
        freqs.append(frequency)
    return run, freqs


def next_band(mids, target):
    """The band whose mid-window frequency should be nearest target.

    mids maps each measured band to its mid-window frequency. The frequency
    goes as (B0 + band) ** exponent, fitted where two bands are measured.
    """
    if not mids:
        raise measure.MeasureError("no band measured")
    codes = np.array(sorted(mids), dtype=float)
    freqs = np.array([mids[code] for code in sorted(mids)], dtype=float)
    if np.any(freqs <= 0) or not target > 0:
        raise measure.MeasureError("frequencies must be positive")
    exponent = ring.SPAN_EXPONENT
    if codes.size >= 2:
        exponent = np.polyfit(np.log(ring.B0 + codes), np.log(freqs), 1)[0]
        if not exponent > 0:
            raise measure.MeasureError("the bands' frequencies do not rise with the code")
    nearest = int(np.argmin(np.abs(np.log(freqs / target))))
    scale = (target / freqs[nearest]) ** (1 / exponent)
    return int(np.clip(round((ring.B0 + codes[nearest]) * scale - ring.B0), 0, 31))


def next_control(points, target, gain=GAIN_GUESS):
    """vctrl for target from (vctrl, f) points: a secant on log f through the two nearest, or the gain from one."""
    if not points:
        raise measure.MeasureError("no point to start from")
    vctrls = np.array([vctrl for vctrl, _ in points], dtype=float)
    freqs = np.array([frequency for _, frequency in points], dtype=float)
    if np.any(freqs <= 0) or not target > 0:
        raise measure.MeasureError("frequencies must be positive")
    order = np.argsort(np.abs(np.log(freqs / target)), kind="stable")
    v0, f0 = vctrls[order[0]], freqs[order[0]]
    if len(points) == 1:
        return float(v0 + np.log(target / f0) / gain)
    v1, f1 = vctrls[order[1]], freqs[order[1]]
    if f1 == f0 or v1 == v0:
        raise measure.MeasureError("two points alike give no slope")
    slope = np.log(f1 / f0) / (v1 - v0)
    if slope <= 0:
        raise measure.MeasureError("the ring's frequency does not rise with vctrl")
    return float(v0 + np.log(target / f0) / slope)


def operating_point(corner, folder, target=TARGET_HZ, tolerance=FREQUENCY_TOLERANCE):
    """Band and vctrl at which the ring runs within tolerance of target: (band, vctrl, f, cpu_s).

    Bands are measured at mid-window, from the corner's START_BAND (or band
    11) to the one that the span law points to, at most BAND_RUNS of them;
    vctrl follows by secant steps.
    """
    vdd = corner["vdd"]
    low, high = 0.35, vdd - 0.35
    middle = vdd / 2
    cpu = 0.0
    band = START_BAND.get(corner["name"][:2], ring.TRACE_BAND)
    mids = {}
    for _ in range(BAND_RUNS):
        run, (mids[band],) = frequency_runs(band, [middle], corner, folder, f"band{band:02d}")
        cpu += run.cpu_s
        if abs(mids[band] / target - 1) <= tolerance:
            break
        chosen = next_band(mids, target)
        if chosen in mids:
            break
        band = chosen
    band = min(mids, key=lambda code: abs(np.log(mids[code] / target)))
    points = [(middle, mids[band])]
    if abs(mids[band] / target - 1) <= tolerance:
        return band, middle, mids[band], cpu

    for step in range(VCTRL_RUNS):
        vctrl = float(np.clip(next_control(points, target), low, high))
        run, (frequency,) = frequency_runs(band, [vctrl], corner, folder, f"vctrl{step}")
        cpu += run.cpu_s
        if abs(frequency / target - 1) <= tolerance:
            return band, vctrl, frequency, cpu
        points.append((vctrl, frequency))
    raise measure.MeasureError(f"no vctrl within {100 * tolerance:.1f}% of "
                               f"{target / 1e6:.0f} MHz in band {band} after {VCTRL_RUNS} steps")


# MEASUREMENT
def fourier(time, value, frequency, start, periods):
    """Complex amplitude c of the component Re(c exp(j w t)) of value, over whole periods from start."""
    time, value = measure._wave(time, value)
    measure._finite(frequency, start, periods)
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise measure.MeasureError("a Fourier component needs a positive frequency and whole periods")
    end = start + periods / frequency
    if not time[0] <= start < end <= time[-1]:
        raise measure.MeasureError(f"{start:.4g} s to {end:.4g} s is not inside the run")
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    if grid.size < 16 * periods:
        raise measure.MeasureError("too few samples a period for a Fourier component")
    level = np.interp(grid, time, value)
    turn = np.exp(-2j * np.pi * frequency * grid)
    return complex(2 * np.trapezoid(level * turn, grid) / (end - start))


def frequency_component(edges, frequency, start, periods):
    """Complex amplitude of the clock's instantaneous frequency at frequency.

    Each whole cycle between like edges inside the window gives one frequency
    at its middle, and a + Re(c exp(j w t)) is fitted to them.
    """
    edges = measure._edges(edges)
    measure._finite(frequency, start, periods)
    if frequency <= 0 or periods < 1:
        raise measure.MeasureError("a frequency component needs a positive frequency and a whole period")
    end = start + periods / frequency
    edges = edges[(edges >= start) & (edges <= end)]
    if edges.size < 8 * periods:
        raise measure.MeasureError(f"{edges.size} edges in {periods} periods of {frequency / 1e6:.1f} MHz")
    middles = (edges[:-1] + edges[1:]) / 2
    angle = 2 * np.pi * frequency * middles
    basis = np.column_stack([np.ones_like(angle), np.cos(angle), np.sin(angle)])
    (_, real, imaginary), *_ = np.linalg.lstsq(basis, 1 / np.diff(edges), rcond=None)
    return complex(real, -imaginary)


def time_interval_error(edges):
    """Each edge less the ideal clock fitted to all of them by least squares."""
    edges = measure._edges(edges)
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} edges; a time-interval error needs three or more")
    count = np.arange(edges.size)
    slope, offset = np.polyfit(count, edges, 1)
    return edges - (offset + slope * count)


def tie_pp(edges, start, end):
    """Peak-to-peak time-interval error of the edges in [start, end]."""
    edges = measure._edges(edges)
    measure._finite(start, end)
    if end <= start:
        raise measure.MeasureError("the window ends before it starts")
    return float(np.ptp(time_interval_error(edges[(edges >= start) & (edges <= end)])))


# SUPPLY RUNS
def supply_deck(band, vctrl, scale, corner, table, periods, steps):
    vdd = corner["vdd"]
    step = 1 / (TARGET_HZ * steps)
    stop = INJECTOR_DELAY + periods / RIPPLE_HZ + 2 / TARGET_HZ
    vectors = "v(vdda) v(o1) " + " ".join(f"v({node})" for node in STAGES)
    run = f"save {vectors}\ntran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata {table} {vectors}"
    return fixture(band, vctrl, vdd, scale) + kicked_start(vdd) + "\n" + control([run])


def require(waves, names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise measure.MeasureError(f"the run lacks {', '.join(missing)}")


def supply_figures(waves, vdd, settle, judged):
    """Figures of one supply run over judged ripple periods after settle."""
    require(waves, ("time", "v(vdda)", "v(o1)"))
    time = waves["time"]
    vdda = waves["v(vdda)"]
    start = INJECTOR_DELAY + settle / RIPPLE_HZ
    end = start + judged / RIPPLE_HZ
    ripple = fourier(time, vdda, RIPPLE_HZ, start, judged)
    if abs(ripple) < 1e-6:
        raise measure.MeasureError("no 20 MHz ripple on vdda")
    inside = (time >= start) & (time <= end)
    edges = measure.crossings(time, waves["v(o1)"], vdd / 2, "rise")
    deviation = frequency_component(edges, RIPPLE_HZ, start, judged)
    judged_edges = edges[(edges >= start) & (edges <= end)]
    ripple_pp = float(np.ptp(vdda[inside]))
    figures = {
        "ripple_mv": 2e3 * abs(ripple),
        "ripple_pp_mv": 1e3 * ripple_pp,
        "ripple_ratio": ripple_pp / (2 * abs(ripple)),
        "vdda_mean_v": float(np.mean(vdda[inside])),
        "f_mhz": measure.frequency(judged_edges) / 1e6,
        "ks_mhz_per_v": abs(deviation) / abs(ripple) / 1e6,
        "sij_pp_ps": 1e12 * tie_pp(edges, start, end),
    }
    for order in HARMONICS:
        harmonic = fourier(time, vdda, order * RIPPLE_HZ, start, order * judged)
        figures[f"ripple_h{order}_mv"] = 2e3 * abs(harmonic)
    return figures


def supply_run(band, vctrl, scale, corner, folder, name, settle, judged, steps):
    table = f"{name}.txt"
    body = supply_deck(band, vctrl, scale, corner, table, settle + judged, steps)
    run = spice.run(body, folder, name)
    waves = spice.load_table(Path(folder) / table)
    return run, supply_figures(waves, corner["vdd"], settle, judged)


def within(ripple_mv):
    return abs(ripple_mv / (1e3 * RIPPLE_PP) - 1) <= RIPPLE_TOLERANCE


def next_scale(points, target):
    """Injector scale for target ripple from (scale, ripple) points.

    The ripple grows more slowly than the scale, because the injector's
    filter resistor drops more of its supply, so two points give a secant on
    log ripple against log scale; one point gives a proportional step.
    """
    if not points:
        raise measure.MeasureError("no point to start from")
    scales = np.array([scale for scale, _ in points], dtype=float)
    ripples = np.array([ripple for _, ripple in points], dtype=float)
    if np.any(scales <= 0) or np.any(ripples <= 0) or not target > 0:
        raise measure.MeasureError("scales and ripples must be positive")
    order = np.argsort(np.abs(np.log(ripples / target)), kind="stable")
    s0, r0 = scales[order[0]], ripples[order[0]]
    if len(points) == 1:
        return float(s0 * target / r0)
    s1, r1 = scales[order[1]], ripples[order[1]]
    if s1 == s0 or r1 == r0:
        raise measure.MeasureError("two points alike give no slope")
    exponent = np.log(r1 / r0) / np.log(s1 / s0)
    if exponent <= 0:
        raise measure.MeasureError("the ripple does not grow with the injector")
    return float(s0 * (target / r0) ** (1 / exponent))


def scale_injector(band, vctrl, corner, folder):
    """Injector scale for RIPPLE_PP of 20 MHz ripple, from short coarse runs: (scale, cpu_s)."""
    scale = INJECTOR_SCALE.get(corner["name"][:2], INJECTOR_SCALE["tt"])
    points = []
    cpu = 0.0
    for step in range(INJECTOR_RUNS):
        run, figures = supply_run(band, vctrl, scale, corner, folder, f"scale{step}",
                                  SEARCH_SETTLE_PERIODS, SEARCH_JUDGED_PERIODS, SEARCH_STEPS_PER_CYCLE)
        cpu += run.cpu_s
        points.append((scale, figures["ripple_mv"]))
        if within(figures["ripple_mv"]):
            return scale, cpu
        scale = next_scale(points, 1e3 * RIPPLE_PP)
    raise measure.MeasureError(f"ripple {figures['ripple_mv']:.2f} mV after {INJECTOR_RUNS} runs")


# KS BY LINE
def band_weights(band):
    """Each line's share of its group's fingers in band: {group: {line: share}}.

    vbp and vbc drive B0 unit fingers, and each switched-in copy k drives 2**k
    more of the same cell, so a group's slope splits by fingers.
    """
    on = [k for k in range(5) if (band >> k) & 1]
    total = ring.B0 + sum(2 ** k for k in on)
    weights = {"vbn": {"vbn": 1.0}}
    for group, main in (("vsg", "vbp"), ("vbc", "vbc")):
        weights[group] = {main: ring.B0 / total, **{f"{main}{k}": 2 ** k / total for k in on}}
    return weights


def transfer_deck(band, vctrl, vdd, table):
    """The vco at the lock point with 1 V of AC on vdda: line levels, and each line at KS_HZ."""
    echo = "\n".join(f"let level = v(xvco.{node})\necho line_{node} = $&level"
                     for node in held.BIAS_NODES)
    parts = "\n".join(f"let re_{node} = real(v(xvco.{node}))\nlet im_{node} = imag(v(xvco.{node}))"
                      for node in held.BIAS_NODES)
    vectors = " ".join(f"re_{node} im_{node}" for node in held.BIAS_NODES)
    balanced = vdd - 0.15
    levels = " ".join(f"v({node})={balanced:.4f}" for node in STAGES)
    return fixture(band, vctrl, vdd, ac=True) + f""".nodeset {levels}
.control
set num_threads=1
{spice.WRDATA_SETUP}
op
{echo}
ac lin {round((KS_HZ[-1] - KS_HZ[0]) / AC_GRID_HZ) + 1} {KS_HZ[0]:.4e} {KS_HZ[-1]:.4e}
{parts}
wrdata {table} {vectors}
.endc
.end
"""


def echoed(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise measure.MeasureError(f"the log has no {name}")


def read_transfers(waves, frequencies=KS_HZ):
    """Each line's complex transfer from vdda at each of frequencies, from an AC table."""
    require(waves, ["frequency"] + [f"{part}_{node}" for node in held.BIAS_NODES for part in ("re", "im")])
    measured = waves["frequency"]
    rows = []
    for frequency in frequencies:
        found = np.flatnonzero(np.abs(measured - frequency) <= 1e-6 * frequency)
        if found.size != 1:
            raise measure.MeasureError(f"the AC run has no single point at {frequency / 1e6:.1f} MHz")
        rows.append(found[0])
    return {node: waves[f"re_{node}"][rows] + 1j * waves[f"im_{node}"][rows] for node in held.BIAS_NODES}


def check_off_lines(band, levels, vdd):
    """Every switched-off band line must sit on its rail: vbp copies at vdda, vbc copies at vss."""
    for k in range(5):
        if (band >> k) & 1:
            continue
        load, cascode = levels[f"vbp{k}"], levels[f"vbc{k}"]
        if abs(load - vdd) > OFF_LINE_TOLERANCE or abs(cascode) > OFF_LINE_TOLERANCE:
            raise measure.MeasureError(f"band line {k} is off but sits at {load:.3f} V (vbp{k}) "
                                       f"and {cascode:.3f} V (vbc{k})")


def ks_by_line(slopes, transfers, frequency, band):
    """Ks parts in Hz/V at each AC frequency: {vsg, vbn, vbc, ring, total}, complex.

    slopes holds the held ring's d ln f / dV for vbp, vbn and vbc, each moved
    with its switched-in copies, and for vdda with every line held to vss;
    transfers holds each line's ripple per volt of vdda. The load lines'
    part counts them against vdda, so the ring's own part is its gain with vbp
    and its copies following vdda.
    """
    missing = [line for line in (*GROUP_LINES.values(), held.SUPPLY) if line not in slopes]
    weights = band_weights(band)
    missing += [line for shares in weights.values() for line in shares if line not in transfers]
    if missing:
        raise measure.MeasureError(f"no slope or transfer for {', '.join(missing)}")
    if not frequency > 0:
        raise measure.MeasureError("the ring's frequency must be positive")
    parts = {}
    for group, shares in weights.items():
        ripple = sum(share * np.asarray(transfers[line], dtype=complex) for line, share in shares.items())
        if group == "vsg":
            ripple = ripple - 1
        parts[group] = slopes[GROUP_LINES[group]] * ripple
    parts["ring"] = np.full(parts["vbn"].shape, slopes[held.SUPPLY] + slopes["vbp"], dtype=complex)
    parts["total"] = parts["vsg"] + parts["vbn"] + parts["vbc"] + parts["ring"]
    return {name: frequency * value for name, value in parts.items()}


def grouped_deck(netlist, vdd, levels, band, frequency):
    """The held ring stepped on vbp, vbn, vbc and vdda in turn, each line with its switched-in copies."""
    weights = band_weights(band)
    segments = held.schedule((*GROUP_LINES.values(), held.SUPPLY), frequency)
    waves = {line: held.step_wave(levels[line], GROUP_LINES[group], segments)
             for group, shares in weights.items() for line in shares}
    supply = held.step_wave(vdd, held.SUPPLY, segments)
    deck = held.ring_deck(netlist, vdd, levels, waves, supply, frequency, segments[-1][1], "steps.txt")
    return deck, segments


def line_gains(band, vctrl, corner, folder):
    """Ks parts at KS_HZ at the lock point: (parts, cpu_s)."""
    vdd = corner["vdd"]
    table = "transfers.txt"
    run = spice.run(transfer_deck(band, vctrl, vdd, table), folder, "transfers")
    levels = {node: echoed(run.log, f"line_{node}") for node in held.BIAS_NODES}
    transfers = read_transfers(spice.load_table(Path(folder) / table))
    check_off_lines(band, levels, vdd)
    deck, segments = grouped_deck(corner["netlist"], vdd, levels, band, TARGET_HZ)
    steps = spice.run(deck, folder, "held_steps")
    series = held.stage_edges(spice.load_table(Path(folder) / "steps.txt"))
    try:
        slopes, frequency = held.sensitivities(series, segments, TARGET_HZ)
    except held.SensitivityError as error:
        raise measure.MeasureError(str(error)) from None
    return ks_by_line(slopes, transfers, frequency, band), run.cpu_s + steps.cpu_s


# BENCH
def main():
    corner = spice.corner()
    folder = corner["dir"]
    try:
        band, vctrl, frequency, cpu = operating_point(corner, folder / "point")
        scale, more = scale_injector(band, vctrl, corner, folder / "scale")
        cpu += more
        for attempt in range(FINAL_RUNS):
            if attempt:
                scale *= 1e3 * RIPPLE_PP / figures["ripple_mv"]
            run, figures = supply_run(band, vctrl, scale, corner, folder, f"supply{attempt}",
                                      SETTLE_PERIODS, JUDGED_PERIODS, STEPS_PER_CYCLE)
            cpu += run.cpu_s
            if within(figures["ripple_mv"]):
                break
        parts, more = line_gains(band, vctrl, corner, folder / "lines")
        cpu += more
    except spice.SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    except measure.MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"f_search_mhz = {frequency / 1e6:.2f}")
    print(f"injector_scale = {scale:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, values in parts.items():
        for frequency, value in zip(KS_HZ, values):
            print(f"ks_{name}_{frequency / 1e6:.0f}_mhz_per_v = {abs(value) / 1e6:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
