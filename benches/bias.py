"""Stability of the replica bias's loops with the ring: kicks, broken-loop margins and start-up."""

import argparse
import concurrent.futures
import re
import sys
from pathlib import Path

import numpy as np

from benches import measure, ring, spice

KICK_BAND = 11
AC_BANDS = (0, 31)

KICK_CURRENT = 5e-6
KICK_WIDTH = 3e-9
KICK_AT = 10e-9
# The three loops are kicked in one run, each at its own time, so that no
# ringing mode of one kick is cancelled by the next.
KICK_APART = 13e-9
HOLD = 1e-6
SETTLED = 500e-9              # the end of each kicked run that is judged
STEPS_PER_CYCLE = 32          # the bias moves at tens of MHz, far below the ring

# The ring's frequency is taken over runs of 10 cycles, because a crossing
# interpolated on the fixed time step beats with the period by about 0.03%.
RING_CYCLES = 10

RAMP = 100e-9                 # supplies from 0 V to full
POWER_UP = 400e-9
START_JUDGED = 50e-9          # the end of the power-up run that must sit at the operating point
START_TOLERANCE = 0.02
SWING_MIN = 0.4

# The state in which the first start-up stuck at ss, -40 C: the core's gate
# line at the rail and its resistor node low. The run starts there with the
# supplies up and must reach the operating point like the power-up.
STUCK_NC = 0.28
STUCK_RUN = 300e-9

# The cold run at every process corner. It sets its own temperature and
# supply, and its settled levels come from a short run from the operating
# point, which is within 0.1% of the kicked holds after 100 ns.
COLD_TEMP = -40
COLD_VDD = 1.14
REFERENCE_RUN = 150e-9
REFERENCE_JUDGED = 50e-9

# Loop filter as vctrl sees it. The source reaches C1 through 1 MOhm, so it
# sets only the DC level.
FILTER_R = 36e3
FILTER_C1 = 16.1e-12
FILTER_C2 = 0.30e-12

# Each loop: the node kicked, and the gate where the AC run breaks it.
LOOPS = {
    "core": {"kick": "nc", "device": "XMr2", "net": "nb", "channel": ("na", "nc")},
    "vi": {"kick": "nx", "device": "XMv2", "net": "nx", "channel": ("nge", "nvt")},
    "replica": {"kick": "nrep", "device": "XMo1", "net": "nrep", "channel": ("no1", "not")},
}
PORT_NODES = ("vbn", "vbc", "vbp")
# The replica cells sit in vco beside rbias, so their low level is a vco net.
VCO_NETS = PORT_NODES + ("nrep",)
INNER_NODES = ("nb", "nc", "nga", "nx")
NODES = PORT_NODES + INNER_NODES
AC_START = 1e3
AC_STOP = 10e9
AC_POINTS = 40                # a decade


# The extracted vco is flat, so its inner nets take other names (main sets this).
FLAT = False


def node_path(node):
    path = f"xvco.{node}" if node in VCO_NETS else f"xvco.xbias.{node}"
    return spice.inner_net(path, FLAT)


def flat_net(net):
    """A net as the extracted vco names it."""
    return net if net in VCO_NETS else f"xbias_{net}"


def probe_input(loop):
    return f"{LOOPS[loop]['net']}_{loop}_in"


# NETLIST WITH LOOP BREAKS
def probed_netlist(text):
    """The netlist with each loop's gate moved onto a net of its own inside rbias.

    The AC deck joins that net to the old one through a Tian probe. Every rbias
    definition must hold each broken device once, with the expected gate.
    """
    try:
        flat = spice.vco_is_flat(text)
    except spice.SimulationError:
        flat = False
    if flat:
        return probed_flat_netlist(text)
    lines = text.splitlines()
    out = []
    inside = False
    found = {}
    definitions = 0
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "rbias"
            if inside:
                definitions += 1
                found = {loop: 0 for loop in LOOPS}
        elif head.startswith(".ends") and inside:
            missing = [loop for loop, count in found.items() if count != 1]
            if missing:
                raise measure.MeasureError(f"rbias lacks the break of {', '.join(missing)}")
            inside = False
        elif inside:
            for loop, spec in LOOPS.items():
                if head == spec["device"].lower():
                    if len(words) < 5 or words[2] != spec["net"]:
                        raise measure.MeasureError(f"{words[0]} has no gate on {spec['net']}")
                    words[2] = probe_input(loop)
                    line = " ".join(words)
                    found[loop] += 1
        out.append(line)
    if inside:
        raise measure.MeasureError("rbias has no .ends")
    if definitions == 0:
        raise measure.MeasureError("no rbias subcircuit in the netlist")
    return "\n".join(out) + "\n"


def probed_flat_netlist(text):
    """The same breaks in the extracted vco, whose devices are found by their nets.

    A device may come as several fingers; every one of them is moved.
    """
    out = []
    inside = False
    found = {loop: 0 for loop in LOOPS}
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "vco"
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("x") and len(words) > 5:
            for loop, spec in LOOPS.items():
                channel = {flat_net(net) for net in spec["channel"]}
                if words[2] == flat_net(spec["net"]) and {words[1], words[3]} == channel:
                    words[2] = f"xbias_{probe_input(loop)}"
                    line = " ".join(words)
                    found[loop] += 1
        out.append(line)
    missing = [loop for loop, count in found.items() if count == 0]
    if missing:
        raise measure.MeasureError(f"the extracted vco lacks the break of {', '.join(missing)}")
    return "\n".join(out) + "\n"


# DECKS
def bench_lines(band, vctrl, vdd, ramp=False):
    """Supplies, band code, filter and buffers around the vco."""
    if ramp:
        supply = f"pwl(0 0 {RAMP:.3e} {vdd})"
    else:
        supply = f"{vdd}"
    bits = []
    for k in range(5):
        level = vdd * ((band >> k) & 1)
        source = f"pwl(0 0 {RAMP:.3e} {level})" if ramp else f"{level}"
        bits.append(f"vb{k} b{k}_src 0 {source}\nrb{k} b{k}_src b{k} 1k")
    buffers = ring.buffers()
    return f"""
vdda vdda 0 {supply}
vddd vddd 0 {supply}
vddc vddc 0 {supply}
{chr(10).join(bits)}

* FILTER
vset vset 0 {vctrl:.4f}
rset vset nf 1meg
cf1 nf 0 {FILTER_C1}
rf nf vctrl {FILTER_R}
cf2 vctrl 0 {FILTER_C2}

xvco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda 0 vco
xmcp ibcp ibcp vddc vddc sg13_lv_pmos w=16u l=4u ng=4

* BUFFERS
{buffers}
"""


def ring_start(vdd, kick=0.01):
    balanced = vdd - 0.15
    stages = [f"s{k}{side}" for k in range(2, 5) for side in "pn"]
    levels = " ".join(f"v({node})={balanced:.4f}" for node in stages)
    return f".ic {levels} v(s1p)={balanced + kick / 2:.4f} v(s1n)={balanced - kick / 2:.4f}"


def saved_vectors(extra=()):
    nodes = NODES + tuple(extra)
    return "v(s1p) v(s1n) v(vdda) " + " ".join(f"v({node_path(node)})" for node in nodes)


def transient(corner, stop, table, extra=(), uic=False):
    step = 1 / ring.frequency_guess(KICK_BAND, corner["vdd"] / 2, corner) / STEPS_PER_CYCLE
    return f""".option method=trap
.control
set num_threads=1
{spice.WRDATA_SETUP}
save {saved_vectors(extra)}
tran {step:.4e} {stop:.4e} 0 {step:.4e}{" uic" if uic else ""}
wrdata {table} {saved_vectors(extra)}
.endc
.end
"""


def kick_deck(loops, corner, table, hold=HOLD):
    """Each loop kicked in turn from the operating point, then held; no loop gives the reference run."""
    vdd = corner["vdd"]
    kicks = []
    for index, loop in enumerate(loops):
        at = KICK_AT + index * KICK_APART
        pulse = f"pulse(0 {KICK_CURRENT} {at:.3e} 100p 100p {KICK_WIDTH:.3e} 1)"
        kicks.append(f"ikick_{loop} 0 {node_path(LOOPS[loop]['kick'])} {pulse}")
    stop = KICK_AT + (len(loops) - 1) * KICK_APART + hold if loops else hold
    return f"""
{bench_lines(KICK_BAND, vdd / 2, vdd)}
* KICKS
{chr(10).join(kicks)}

{ring_start(vdd)}
{transient(corner, stop, table)}"""


def power_up_deck(corner, table):
    """Every supply ramps from 0 V with the filter preset; a stage starts 50 mV apart."""
    vdd = corner["vdd"]
    vctrl = vdd / 2
    return f"""
{bench_lines(KICK_BAND, vctrl, vdd, ramp=True)}
.ic v(nf)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(s1p)=0.05
{transient(corner, POWER_UP, table, extra=("nsu",), uic=True)}"""


def stuck_deck(corner, table):
    """Supplies up, the core held at the stuck levels for the operating point, then let go."""
    vdd = corner["vdd"]
    held = f"v({node_path('nb')})={vdd:.4f} v({node_path('nc')})={STUCK_NC:.4f}"
    return f"""
{bench_lines(KICK_BAND, vdd / 2, vdd)}
.ic {held}
{ring_start(vdd)}
{transient(corner, STUCK_RUN, table)}"""


def ac_deck(band, corner, prefix):
    """Tian's two runs at every break, from the operating point with the ring balanced."""
    vdd = corner["vdd"]
    probes = []
    runs = []
    for loop, spec in LOOPS.items():
        inner = node_path(probe_input(loop))
        outer = node_path(spec["net"])
        probes.append(f"vp_{loop} {inner} {outer} dc 0 ac 0\nip_{loop} 0 {inner} dc 0 ac 0")
        sweep = f"ac dec {AC_POINTS} {AC_START:.3e} {AC_STOP:.3e}"
        runs.append(f"""alter @vp_{loop}[acmag]=1
{sweep}
let v_re = real(v({inner}))
let v_im = imag(v({inner}))
wrdata {prefix}_{loop}_v.txt v_re v_im
alter @vp_{loop}[acmag]=0
alter @ip_{loop}[acmag]=1
{sweep}
let i_re = real(i(vp_{loop}))
let i_im = imag(i(vp_{loop}))
wrdata {prefix}_{loop}_i.txt i_re i_im
alter @ip_{loop}[acmag]=0""")
    balanced = vdd - 0.15
    levels = " ".join(f"v(s{k}{side})={balanced:.4f}" for k in range(1, 5) for side in "pn")
    return f"""
{bench_lines(band, vdd / 2, vdd)}
* PROBES
{chr(10).join(probes)}

.nodeset {levels}
.control
set num_threads=1
{spice.WRDATA_SETUP}
op
{chr(10).join(runs)}
.endc
.end
"""


# MEASUREMENT
def ring_edges(waves):
    edges = measure.differential_crossings(waves["time"], waves["v(s1p)"], waves["v(s1n)"])
    if edges.size < 10:
        raise measure.MeasureError(f"{edges.size} ring cycles; the ring latched or died")
    return edges


def kick_figures(waves):
    """Settled spread of each bias node in mV and of the ring frequency in %."""
    time = waves["time"]
    start = time[-1] - SETTLED
    edges = ring_edges(waves)
    figures = {}
    for node in NODES:
        means = measure.cycle_means(time, waves[f"v({node_path(node)})"], edges, start)
        figures[node] = 1e3 * float(np.ptp(means))
    figures["ring"] = measure.frequency_spread_pct(edges, start, RING_CYCLES)
    return figures


def levels(waves, start):
    """Mean of every bias node over whole ring cycles after start, and the ring frequency."""
    time = waves["time"]
    edges = ring_edges(waves)
    found = {node: float(np.mean(measure.cycle_means(
        time, waves[f"v({node_path(node)})"], edges, start))) for node in NODES}
    found["ring"] = float(measure.frequency(edges[edges >= start]))
    return found


def start_time(power_up, settled):
    """End of the last ring cycle in which a bias node or the frequency is off by more than the tolerance."""
    time = power_up["time"]
    edges = ring_edges(power_up)
    errors = np.zeros(edges.size - 1)
    for node in NODES:
        means = measure.cycle_means(time, power_up[f"v({node_path(node)})"], edges, edges[0])
        errors = np.maximum(errors, np.abs(means / settled[node] - 1))
    errors = np.maximum(errors, np.abs(1 / np.diff(edges) / settled["ring"] - 1))
    outside = np.nonzero(errors > START_TOLERANCE)[0]
    return float(edges[outside[-1] + 1]) if outside.size else float(edges[0])


def starts(power_up, settled):
    """1 when the power-up run ends at the settled levels within tolerance with the ring swinging."""
    time = power_up["time"]
    start = time[-1] - START_JUDGED
    try:
        reached = levels(power_up, start)
    except measure.MeasureError:
        return 0, {}
    errors = {name: abs(reached[name] / settled[name] - 1) for name in settled}
    swing = np.ptp((power_up["v(s1p)"] - power_up["v(s1n)"])[time >= start])
    ok = all(error <= START_TOLERANCE for error in errors.values()) and swing >= SWING_MIN
    return int(ok), errors


def release_pct(power_up, settled, vdd):
    """nc, in % of its settled level, when the start-up lets go for the last time.

    The start-up is on while nsu is above half the supply.
    """
    time = power_up["time"]
    nsu = power_up[f"v({node_path('nsu')})"]
    falls = measure.crossings(time, nsu, vdd / 2, "fall")
    if falls.size == 0:
        raise measure.MeasureError("the start-up never let go (nsu never fell through vdd/2)")
    if nsu[-1] > vdd / 2:
        raise measure.MeasureError("the start-up is still on at the end of the power-up")
    nc = np.interp(falls[-1], time, power_up[f"v({node_path('nc')})"])
    return 100 * float(nc / settled["nc"])


def analysis_temperature(log):
    """The one temperature at which ngspice ran, from its log."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if len(found) != 1:
        raise measure.MeasureError(f"the log names {len(found)} analysis temperatures")
    return found.pop()


def supply_level(waves):
    """vdda at the end of a run."""
    return float(waves["v(vdda)"][-1])


def read_complex(path, name):
    table = spice.load_table(path)
    if "frequency" not in table or f"{name}_re" not in table or f"{name}_im" not in table:
        raise spice.SimulationError(f"{path}: no frequency, {name}_re or {name}_im column")
    return table["frequency"], table[f"{name}_re"] + 1j * table[f"{name}_im"]


def margin(prefix, loop):
    """Crossover in Hz and phase margin in degrees of one loop from its two AC tables."""
    frequency, voltage = read_complex(f"{prefix}_{loop}_v.txt", "v")
    other, current = read_complex(f"{prefix}_{loop}_i.txt", "i")
    if frequency.shape != other.shape or not np.allclose(frequency, other):
        raise spice.SimulationError(f"{prefix}_{loop}: the two runs differ in frequency")
    gain = measure.tian_loop_gain(voltage, current)
    return measure.phase_margin(frequency, gain)


# RUNS
def run_kick(loops, corner, folder, name="kick", hold=HOLD):
    folder = Path(folder) / name
    table = f"{name}.txt"
    run = spice.run(kick_deck(loops, corner, table, hold), folder, f"bias_{name}",
                    header=corner["header"])
    return run, spice.load_table(folder / table)


def run_power_up(corner, folder):
    folder = Path(folder) / "power_up"
    table = "power_up.txt"
    run = spice.run(power_up_deck(corner, table), folder, "bias_power_up", header=corner["header"])
    return run, spice.load_table(folder / table)


def run_stuck(corner, folder):
    folder = Path(folder) / "stuck"
    table = "stuck.txt"
    run = spice.run(stuck_deck(corner, table), folder, "bias_stuck", header=corner["header"])
    return run, spice.load_table(folder / table)


def run_ac(corner, folder):
    """Both bands' AC runs; returns (runs, {(loop, band): (crossover, margin)})."""
    folder = Path(folder) / "ac"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells_probed.spice"
    netlist.write_text(probed_netlist(Path(corner["netlist"]).read_text()))
    runs = []
    margins = {}
    for band in AC_BANDS:
        prefix = f"band{band:02d}"
        runs.append(spice.run(ac_deck(band, corner, prefix), folder, f"bias_ac_{prefix}",
                              header=corner["header"], netlist=str(netlist)))
        for loop in LOOPS:
            margins[(loop, band)] = margin(str(folder / prefix), loop)
    return runs, margins


def cold_header(header, folder):
    """The corner's model header with the cold run's temperature and supply in place of its own."""
    lines = Path(header).read_text().splitlines()
    temps = [k for k, line in enumerate(lines) if line.lower().startswith(".temp")]
    supplies = [k for k, line in enumerate(lines) if re.match(r"\.param\s+vdd\s*=", line, re.I)]
    if len(temps) != 1 or len(supplies) != 1:
        raise spice.SimulationError(f"{header}: no single .temp and .param vdd to replace")
    lines[temps[0]] = f".temp {COLD_TEMP}"
    lines[supplies[0]] = f".param vdd={COLD_VDD}"
    path = Path(folder) / "header_cold.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# BENCH
def main(argv=None):
    global FLAT
    parser = argparse.ArgumentParser()
    parser.add_argument("--cold", action="store_true",
                        help=f"start-up and margins only, at {COLD_TEMP} C and {COLD_VDD} V")
    args = parser.parse_args(argv)
    corner = spice.corner()
    folder = Path(corner["dir"])
    try:
        if args.cold:
            corner = {**corner, "temp": COLD_TEMP, "vdd": COLD_VDD,
                      "header": cold_header(corner["header"], folder)}
        FLAT = spice.vco_is_flat(Path(corner["netlist"]).read_text())
    except (OSError, spice.SimulationError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1

    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        if args.cold:
            held = pool.submit(run_kick, (), corner, folder, "reference", REFERENCE_RUN)
        else:
            held = pool.submit(run_kick, tuple(LOOPS), corner, folder)
        power = pool.submit(run_power_up, corner, folder)
        stuck = pool.submit(run_stuck, corner, folder)
        ac = pool.submit(run_ac, corner, folder)
        try:
            held_run, held_waves = held.result()
            power_run, power_waves = power.result()
            stuck_run, stuck_waves = stuck.result()
            ac_runs, margins = ac.result()
        except (spice.SimulationError, measure.MeasureError) as error:
            print(f"simulation failed: {error}", file=sys.stderr)
            return 1

    failures = []
    runs = [held_run, power_run, stuck_run] + ac_runs
    cpu = sum(run.cpu_s for run in runs)

    # CONDITIONS
    # Every run must name the corner's temperature in its log and end at its supply.
    try:
        temps = {analysis_temperature(run.log) for run in runs}
        supplies = [supply_level(waves) for waves in (held_waves, power_waves, stuck_waves)]
    except measure.MeasureError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1
    if temps != {float(corner["temp"])}:
        failures.append(f"runs at {sorted(temps)} C, not {corner['temp']} C")
    if max(abs(level - corner["vdd"]) for level in supplies) > 1e-3:
        failures.append(f"supplies end at {supplies}, not {corner['vdd']} V")
    print(f"temp_c = {min(temps):.1f}")
    print(f"vdd_v = {min(supplies):.4f}")

    # KICKS
    if not args.cold:
        try:
            figures = kick_figures(held_waves)
            for name, value in figures.items():
                unit = "pct" if name == "ring" else "mv"
                print(f"spread_{name}_{unit} = {value:.4f}")
            print(f"spread_max_mv = {max(figures[node] for node in NODES):.4f}")
            print(f"ring_spread_max_pct = {figures['ring']:.4f}")
        except measure.MeasureError as error:
            failures.append(f"kicks: {error}")

    # MARGINS
    for (loop, band), (crossover, phase) in sorted(margins.items()):
        print(f"pm_{loop}_b{band:02d}_deg = {phase:.2f}")
        print(f"fc_{loop}_b{band:02d}_mhz = {crossover / 1e6:.3f}")
    print(f"pm_min_deg = {min(phase for _, phase in margins.values()):.2f}")

    # START-UP
    # The power-up from 0 V and the run from the stuck levels must both end
    # at the held run's levels.
    try:
        judged = REFERENCE_JUDGED if args.cold else SETTLED
        settled = levels(held_waves, held_waves["time"][-1] - judged)
        powered, errors = starts(power_waves, settled)
        left, stuck_errors = starts(stuck_waves, settled)
        print(f"starts = {int(powered and left)}")
        print(f"power_up_starts = {powered}")
        print(f"stuck_leaves = {left}")
        if errors:
            print(f"start_error_max_pct = {100 * max(errors.values()):.3f}")
        if stuck_errors:
            print(f"stuck_error_max_pct = {100 * max(stuck_errors.values()):.3f}")
        if powered:
            print(f"start_ns = {1e9 * start_time(power_waves, settled):.1f}")
        print(f"release_nc_pct = {release_pct(power_waves, settled, corner['vdd']):.1f}")
    except measure.MeasureError as error:
        failures.append(f"start-up: {error}")

    print(f"cpu_s = {cpu:.1f}")
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
