"""The ring with its bias lines held, and its frequency's sensitivity to each line."""

from pathlib import Path

import numpy as np

from benches import measure, ring, spice

BIAS_NODES = ("vbn", "vbc", "vbc0", "vbc1", "vbc2", "vbc3", "vbc4",
              "vbp", "vbp0", "vbp1", "vbp2", "vbp3", "vbp4")
SUPPLY = "vdda"

# Nets that only rbias reaches, besides its own (xbias_*) nets.
BIAS_ONLY = ("vctrl", "b0", "b1", "b2", "b3", "b4", "ibcp")

STEP_V = 0.003                # vbn's slope differs by 25% between +5 mV and -5 mV
START = 12e-9                 # from a balanced start, the swing has grown by then
SETTLE_CYCLES = 1.25          # the period settles within the cycle of the step
MEASURE_CYCLES = 2.5
STEPS_PER_CYCLE = 50
EDGE_TIME = 20e-12


class SensitivityError(ValueError):
    pass


# HELD RING
def held_vco(netlist, levels, waves=None):
    """The vco subcircuit with rbias taken out and its outputs held at levels.

    waves maps a line to a source value (a pwl) that replaces its DC level.
    The kicks and steps upset rbias's own loops, so rbias is left out and its
    noise is counted apart through the lines it sets.
    """
    waves = waves or {}
    text = Path(netlist).read_text()
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", "vco"]), None)
    if start is None:
        raise spice.SimulationError(f"no vco subcircuit in {netlist}")
    held = [f"vhold_{node} {node} vss {waves.get(node, f'{levels[node]:.6f}')}"
            for node in BIAS_NODES]
    head = ".subckt vco_held s1p s1n s2p s2n s3p s3n s4p s4n vdda vss"
    if spice.vco_is_flat(text):
        body = flat_ring(spice.subcircuit(text, "vco"))
        return "\n".join([head, *held, *body, ".ends vco_held"])
    body = []
    skipping = found = False
    for line in lines[start + 1:]:
        words = line.lower().split()
        if words and words[0].startswith(".ends"):
            break
        if words and words[0] == "xbias":
            skipping = found = True
            continue
        if skipping and words and words[0] == "+":
            continue
        skipping = False
        body.append(line)
    else:
        raise spice.SimulationError("the vco subcircuit has no .ends")
    if not found:
        raise spice.SimulationError("the vco subcircuit has no xbias to take out")
    return "\n".join([head, *held, *body, ".ends vco_held"])


def flat_ring(body):
    """The extracted vco's lines without rbias.

    An element goes with rbias when it touches one of rbias's own nets or
    inputs, or lies wholly on the bias lines and rails (the decaps). A wiring
    capacitor from a ring net to an rbias net stays, tied to vss instead.
    """
    held = set(BIAS_NODES) | {"vdda", "vss"}
    kept = []
    found = False
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "c":
            nets = words[1:3]
        elif kind == "x":
            nets = [word for word in words[1:] if "=" not in word][:-1]
        elif kind == "r":
            nets = words[1:3]
        else:
            raise spice.SimulationError(f"unexpected line in the extracted vco: {line}")
        bias = [net.startswith("xbias_") or net in BIAS_ONLY for net in nets]
        found = found or any(bias)
        if kind == "c" and any(bias) and not all(bias):
            ring_net = nets[bias.index(False)]
            kept.append(f"{words[0]} {ring_net} vss {words[3]}")
        elif not any(bias) and not all(net in held for net in nets):
            kept.append(line)
    if not found:
        raise spice.SimulationError("the extracted vco has no rbias nets to take out")
    return kept


# STEPS
def schedule(lines, frequency, step=STEP_V):
    """Segments of the stepped run: (start, end, line, offset), the first one unstepped."""
    length = (SETTLE_CYCLES + MEASURE_CYCLES) / frequency
    plan = [(None, 0.0)] + [(line, sign * step) for line in lines for sign in (1, -1)]
    return [(START + index * length, START + (index + 1) * length, line, offset)
            for index, (line, offset) in enumerate(plan)]


def step_points(level, line, segments):
    """(time, value) corners of a wave that holds level and adds line's offsets in its segments."""
    points = [(0.0, level)]
    value = level
    for start, _, name, offset in segments:
        wanted = level + offset if name == line else level
        if wanted != value:
            points += [(start, value), (start + EDGE_TIME, wanted)]
            value = wanted
    if value != level:
        end = segments[-1][1]
        points += [(end, value), (end + EDGE_TIME, level)]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def step_wave(level, line, segments):
    return pwl(step_points(level, line, segments))


def ring_deck(netlist, vdd, levels, waves, supply, frequency, stop, table):
    """The held ring from a balanced start with its c2c loads, run to stop."""
    balanced = vdd - 0.15
    stages = [f"s{k}{side}" for k in range(2, 5) for side in "pn"]
    ic = " ".join(f"v({node})={balanced:.4f}" for node in stages)
    ic += f" v(s1p)={balanced + 0.005:.4f} v(s1n)={balanced - 0.005:.4f}"
    time_step = 1 / frequency / STEPS_PER_CYCLE
    return f"""
{held_vco(netlist, levels, waves)}
vdda vdda 0 {supply}
vddd vddd 0 {vdd}
xring s1p s1n s2p s2n s3p s3n s4p s4n vdda 0 vco_held
{ring.buffers()}
.ic {ic}
.option method=trap
.control
set num_threads=1
{spice.WRDATA_SETUP}
tran {time_step:.4e} {stop:.4e} 0 {time_step:.4e}
wrdata {table} {' '.join(f'v(s{k}{side})' for k in range(1, 5) for side in 'pn')} i(vdda)
.endc
.end
"""


def stage_edges(waves):
    """Rising and falling differential crossings of every stage, eight series."""
    time = waves["time"]
    return [measure.differential_crossings(time, waves[f"v(s{k}p)"], waves[f"v(s{k}n)"], edge)
            for k in range(1, 5) for edge in ("rise", "fall")]


def sensitivity_deck(netlist, vdd, levels, lines, frequency, step=STEP_V, follow=()):
    segments = schedule(lines, frequency, step)
    waves = {line: step_wave(levels[line], line, segments) for line in lines if line != SUPPLY}
    for line in follow:
        if line in waves:
            raise SensitivityError(f"{line} can't both follow vdda and be stepped")
        waves[line] = step_wave(levels[line], SUPPLY, segments)
    supply = step_wave(vdd, SUPPLY, segments) if SUPPLY in lines else f"{vdd}"
    deck = ring_deck(netlist, vdd, levels, waves, supply, frequency, segments[-1][1], "steps.txt")
    return deck, segments


def segment_frequency(series, start, end):
    """Frequency from several series of like edges inside one segment, one period for all."""
    inside = [edges[(edges > start) & (edges < end)] for edges in series]
    if not inside or any(edges.size < 2 for edges in inside):
        raise SensitivityError(f"under two edges of a series from {start * 1e9:.2f} ns")
    times = np.concatenate(inside)
    design = np.zeros((times.size, 1 + len(inside)))
    row = 0
    for column, edges in enumerate(inside, 1):
        design[row:row + edges.size, 0] = np.arange(edges.size)
        design[row:row + edges.size, column] = 1
        row += edges.size
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    if solution[0] <= 0:
        raise SensitivityError("edges that do not rise in time")
    return 1 / solution[0]


def sensitivities(series, segments, frequency):
    """d ln f / dV of every stepped line and the unstepped frequency.

    series holds the runs of like edges (each stage's rising and falling
    crossings). Each line's slope is the central difference of ln f over its
    two steps; the first SETTLE_CYCLES of each segment are left out.
    """
    settle = SETTLE_CYCLES / frequency
    found = {}
    nominal = None
    for start, end, line, offset in segments:
        measured = segment_frequency(series, start + settle, end)
        if line is None:
            nominal = measured
        else:
            found.setdefault(line, {})[offset] = measured
    if nominal is None:
        raise SensitivityError("no unstepped segment")
    slopes = {}
    for line, pair in found.items():
        offsets = sorted(pair)
        if len(offsets) != 2 or offsets[0] >= 0 or offsets[1] <= 0:
            raise SensitivityError(f"{line} lacks a step of each sign")
        low, high = offsets
        slopes[line] = float((np.log(pair[high]) - np.log(pair[low])) / (high - low))
    return slopes, float(nominal)


def ring_power(time, current, vdd, edges):
    """Mean power drawn from vdda over the whole periods between the first and last edge."""
    if edges.size < 2:
        raise SensitivityError("under two edges for the ring's power")
    inside = (time >= edges[0]) & (time <= edges[-1])
    if np.count_nonzero(inside) < 10:
        raise SensitivityError("too few time points for the ring's power")
    power = -vdd * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    if power <= 0:
        raise SensitivityError("the ring draws no power from vdda")
    return float(power)


def run_held(folder, vdd, levels, frequency, lines=BIAS_NODES + (SUPPLY,),
             step=STEP_V, follow=(), netlist=None):
    """The held ring's d ln f / dV to each line, its frequency and power, and the CPU time.

    levels holds every bias line's level at the operating point; each line in
    lines (any bias line, and vdda for the ring's own supply gain) is stepped
    by +step and -step in turn with every other line held to vss, in one
    transient. Lines in follow move with vdda's steps instead, so that the
    supply's slope is then the ring's own with those lines held to vdda.
    frequency is a guess of the ring's own, which sets the run's segments.
    The power is the cells' own from vdda in the unstepped segment.
    """
    lines = tuple(lines)
    unknown = [line for line in lines + tuple(follow)
               if line not in BIAS_NODES and line != SUPPLY]
    if unknown or not lines:
        raise SensitivityError(f"lines that the held ring does not expose: {unknown or 'none'}")
    if follow and SUPPLY not in lines:
        raise SensitivityError("lines can follow vdda only when vdda is stepped")
    netlist = netlist or spice.corner()["netlist"]
    deck, segments = sensitivity_deck(netlist, vdd, levels, lines, frequency, step, follow)
    run = spice.run(deck, folder, "held_steps")
    waves = spice.load_table(Path(folder) / "steps.txt")
    time = waves["time"]
    series = stage_edges(waves)
    slopes, nominal = sensitivities(series, segments, frequency)
    start, end = segments[0][:2]
    rises = series[0][(series[0] > start + SETTLE_CYCLES / frequency) & (series[0] < end)]
    power = ring_power(time, waves["i(vdda)"], vdd, rises)
    return {"slopes": slopes, "frequency": nominal, "power": power, "cpu_s": run.cpu_s}


def run_sensitivities(folder, vdd, levels, frequency, lines=BIAS_NODES + (SUPPLY,),
                      step=STEP_V, follow=(), netlist=None):
    """run_held's slopes, frequency and CPU time."""
    found = run_held(folder, vdd, levels, frequency, lines, step, follow, netlist)
    return found["slopes"], found["frequency"], found["cpu_s"]
