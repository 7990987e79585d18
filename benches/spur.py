import concurrent.futures
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from benches import loop, measure, model, ring, spice, supply

FREF = 50e6
N = 12
TARGET_HZ = N * FREF
PERIOD = 1 / FREF
ORDERS = (1, 2, 3, 4, 5)      # spurs at fout +- n fref

# RING FIT
# A quadratic through the window's ends and middle gives the gain at the lock
# point within 0.2% of a five-point fit at tt, ss and ff. The sweep starts in
# the band that the nominal ring locks in, and its middle point checks the band
# by the rule of loop.predict.
FIT_POINTS = 3
FIRST_BAND = {"tt": 9, "ss": 12, "ff": 7}

# RUN SETTINGS
# vctrl's harmonics are tens of microvolts on 0.6 V, so the tolerances are far
# below ngspice's defaults. The step is 20 ps, under a tenth of the PFD's reset
# pulse; 5 ps and 10 ps read the same harmonics within 0.004 uV at tt.
STEP = 20e-12
OPTIONS = "reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-17"
TIGHT_STEP = 1e-12
# abstol 1e-15 stops the tight run at the PFD's release (timestep too small)
TIGHT_OPTIONS = "reltol=1e-6 vntol=1e-10 abstol=1e-12 chgtol=1e-18"
RELEASE = 5e-9                # PFD held in reset until then
FIRST_EDGE = 10e-9            # first reference edge at the PFD
PROBE = 5                     # periods of the two runs that find the static phase offset
PROBE_LAGS = (0.0, 10e-12)    # fb behind the reference at the start of each
PROBE_SHARE = 0.8             # largest share of its start that a probe run may keep
# The repeat test counts vctrl's drift, so it passes well after the harmonics
# have settled. Replayed on the 13 runs of a clean-clone CI run, 5% of change
# stopped them after 8 to 14 periods instead of 16 to 22, with the spur within
# 0.06 dB of the one read at 1%.
FIRST_CHECK = 8               # periods before the first repeat test
CHUNK = 2                     # periods between repeat tests
MAX_PERIODS = 100             # a run that has not repeated by then fails
REPEATS = 3                   # consecutive periods that must repeat
REPEAT_SHARE = 0.05           # of the period's largest harmonic
REPEAT_FLOOR = 0.05e-6        # V, below which a change counts as repeated
ANALYSED = 4                  # last periods read for the spur
POINTS = 4000                 # samples a period for the repeat test

# FEEDBACK EDGE
# The stand-in divider drives fb through an inverter the size of div23's
# output stage, from a tanh edge whose width is fitted to the transistor
# divider's rise time into the same load.
WIDTHS = (0.002, 0.004, 0.008, 0.016, 0.032, 0.064)
RISE_MATCH = 0.1              # largest relative gap of the stand-in's rise time
DIVIDER_PERIODS = 2           # the divider is steady from its second edge after a cold start
EDGE_AT = 1e-9                # the stand-ins' edge

BENCH_CELLS = loop.BENCH_CELLS + """
.subckt fb_driver a y vdd vss
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends fb_driver
"""

# Steps next to a breakpoint can be under 1 fs, which nine digits of time do
# not tell apart, so the tables carry fifteen.
WRDATA = "set wr_singlescale\nset wr_vecnames\noption numdgt=15\n"

# Wire loads of the top level (cells/txpll.spice) on the nets of the bench.
WIRES = {"fb": "15f", "ref": "15f", "up": "8f", "upb": "8f", "dn": "8f", "dnb": "8f",
         "vctrl": "20f", "ibcp": "20f"}


# MEASUREMENT
def period_waves(time, value, start, count, period=PERIOD, points=POINTS):
    """value over count whole periods from start, each on its own grid of points."""
    time, value = measure._wave(time, value)
    measure._finite(start, period)
    if int(count) != count or count < 1 or period <= 0:
        raise measure.MeasureError("a whole number of one or more positive periods is needed")
    end = start + count * period
    if not time[0] <= start < end <= time[-1]:
        raise measure.MeasureError(f"{start:.4g} s to {end:.4g} s is not inside the run")
    phases = np.arange(points) / points
    grid = start + (np.arange(int(count))[:, None] + phases[None, :]) * period
    return np.interp(grid, time, value)


def repeat_changes(waves):
    """Bound on the change of any harmonic from each period to the next, in volts.

    A drift of vctrl counts as a change. It means that the pump still leaves a
    net charge each period, whose jump on C2 and decay into C1 adds to every
    harmonic far more than the drift's own ramp.
    """
    waves = np.asarray(waves, dtype=float)
    if waves.ndim != 2 or waves.shape[0] < 2:
        raise measure.MeasureError("the repeat test needs two or more periods")
    return 2 * np.mean(np.abs(np.diff(waves, axis=0)), axis=1)


def wave_harmonics(wave, orders=ORDERS):
    """Amplitudes of the harmonics of one period sampled evenly."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size < 4 * max(orders) or not np.all(np.isfinite(wave)):
        raise measure.MeasureError("a period needs finite samples, four or more a harmonic")
    spectrum = np.fft.rfft(wave) / wave.size
    return np.array([2 * abs(spectrum[order]) for order in orders])


def repeated(waves, repeats=REPEATS, share=REPEAT_SHARE, floor=REPEAT_FLOOR, orders=ORDERS):
    """True when each of the last repeats periods changed from the one before by
    under share of its largest harmonic, or under floor."""
    waves = np.asarray(waves, dtype=float)
    if int(repeats) != repeats or repeats < 1:
        raise measure.MeasureError("repeats must be a whole number of one or more")
    if waves.ndim != 2 or waves.shape[0] < repeats + 1:
        return False
    changes = repeat_changes(waves[-(repeats + 1):])
    limits = [max(share * np.max(wave_harmonics(wave, orders)), floor)
              for wave in waves[-repeats:]]
    return bool(np.all(changes <= limits))


def drift_removed(time, value, start, count, period=PERIOD):
    """value less the straight line through its means over count whole periods from start."""
    time, value = measure._wave(time, value)
    if int(count) != count or count < 2:
        raise measure.MeasureError("drift needs two or more whole periods")
    edges = start + np.arange(int(count) + 1) * period
    if not (time[0] <= edges[0] and edges[-1] <= time[-1]):
        raise measure.MeasureError(f"{edges[0]:.4g} s to {edges[-1]:.4g} s is not inside the run")
    means = measure.cycle_means(time, value, edges, start)
    centres = (edges[:-1] + edges[1:]) / 2
    slope, level = np.polyfit(centres - centres.mean(), means, 1)
    return value - (level + slope * (time - centres.mean()))


def harmonics(time, value, start, count, orders=ORDERS, period=PERIOD):
    """Amplitudes of vctrl's components at n / period over count whole periods, drift removed."""
    level = drift_removed(time, value, start, count, period)
    return {order: abs(supply.fourier(time, level, order / period, start, order * count))
            for order in orders}


def spur_dbc(kvco, amplitude, order, fref=FREF):
    """Sideband at fout +- order fref of a ripple of amplitude volts on vctrl (narrowband FM)."""
    measure._finite(kvco, amplitude, order, fref)
    if kvco <= 0 or fref <= 0 or order < 1:
        raise measure.MeasureError("the gain, order and reference must be positive")
    if amplitude <= 0:
        raise measure.MeasureError(f"ripple amplitude {amplitude!r} V; no spur to read")
    return float(20 * np.log10(kvco * amplitude / (2 * order * fref)))


def worst_spur(amplitudes, kvco, fref=FREF):
    """(order, dBc) of the largest spur."""
    if not amplitudes:
        raise measure.MeasureError("no harmonics")
    spurs = {order: spur_dbc(kvco, amplitude, order, fref) for order, amplitude in amplitudes.items()}
    return max(spurs.items(), key=lambda item: item[1])


def rise_times(time, value, low, high, start):
    """Time from low to high of each whole rising edge that starts after start."""
    measure._finite(low, high)
    if not low < high:
        raise measure.MeasureError("the low level must be under the high level")
    lows = measure.crossings(time, value, low, "rise")
    highs = measure.crossings(time, value, high, "rise")
    times = []
    for begin in lows[lows > start]:
        after = highs[highs > begin]
        if after.size:
            times.append(after[0] - begin)
    if not times:
        raise measure.MeasureError(f"no whole rising edge after {start:.4g} s")
    return np.array(times)


def pulse_widths(time, value, level, start, end):
    """Width of each whole high pulse of value that rises in [start, end)."""
    measure._finite(start, end)
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises < end)]:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    if not widths:
        raise measure.MeasureError(f"no whole pulse from {start:.4g} s to {end:.4g} s")
    return np.array(widths)


def width_for_rise(widths, rises, target):
    """Edge width that gives the target rise time, interpolated on log scales."""
    widths = np.asarray(widths, dtype=float)
    rises = np.asarray(rises, dtype=float)
    measure._finite(target, *widths, *rises)
    if widths.size < 2 or widths.shape != rises.shape or np.any(widths <= 0) or np.any(rises <= 0):
        raise measure.MeasureError("two or more positive widths, each with its rise time")
    if np.any(np.diff(rises) <= 0):
        raise measure.MeasureError("the rise time does not grow with the edge width")
    if not rises[0] <= target <= rises[-1]:
        raise measure.MeasureError(
            f"rise time {target * 1e12:.1f} ps is outside {rises[0] * 1e12:.1f} to {rises[-1] * 1e12:.1f} ps")
    return float(np.exp(np.interp(np.log(target), np.log(rises), np.log(widths))))


def nominal_header(text):
    """The model header with every mismatch section of the kit swapped for its nominal one."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and len(words) == 3:
            line = f"{words[0]} {words[1]} {re.sub(r'_mismatch$', '', words[2], flags=re.I)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_table(path, names):
    """Columns of a wrdata table, which must hold time and every one of names."""
    waves = spice.load_table(path)
    missing = [name for name in ("time", *names) if name not in waves]
    if missing:
        raise spice.SimulationError(f"{path}: no column {', '.join(missing)}")
    return waves


# NOMINAL RING
@contextmanager
def models(header):
    """Simulations inside use header, so the ring's fit keeps no mismatch sample."""
    before = os.environ.get("SIGNOFF_HEADER")
    os.environ["SIGNOFF_HEADER"] = str(header)
    try:
        yield
    finally:
        if before is None:
            del os.environ["SIGNOFF_HEADER"]
        else:
            os.environ["SIGNOFF_HEADER"] = before


def ring_fit(folder, process, target=TARGET_HZ, points=FIT_POINTS):
    """Band, control voltage and oscillator curve at target, as loop.predict gives them.

    A second sweep is run only when the first band's middle point calls for
    another band.
    """
    band = FIRST_BAND.get(process, FIRST_BAND["tt"])
    window, freqs = loop.sweep_band(band, Path(folder) / "sweep", points)
    chosen = loop.band_for(target, band, freqs[points // 2])
    if chosen != band:
        band = chosen
        window, freqs = loop.sweep_band(band, Path(folder) / "again", points)
    vctrl, _, curve = loop.band_curve(band, window, freqs, target)
    return band, vctrl, curve


def lock_point(band, vctrl, curve, target=TARGET_HZ):
    """Control voltage where the fitted ring reads target, and its gain there."""
    f0, f1, f2 = curve
    roots = np.roots([f2, f1, f0 - target]) if f2 else np.array([(target - f0) / f1])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise measure.MeasureError(f"band {band}'s curve never reaches {target / 1e6:.0f} MHz")
    offset = float(roots[np.argmin(np.abs(roots))])
    kvco = f1 + 2 * f2 * offset
    if kvco <= 0:
        raise measure.MeasureError(f"band {band}'s gain is {kvco:.4g} Hz/V at the lock point")
    return vctrl + offset, kvco


def vco_deck(band, vctrl, vdd):
    """The ring's bias at the lock point: the pump's reference current and vctrl's input."""
    bits = "\n".join(f"vb{k} b{k}_src 0 {vdd * ((band >> k) & 1)}\nrb{k} b{k}_src b{k} 1k"
                     for k in range(5))
    return f"""
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
{bits}
vvc vctrl 0 dc {vctrl:.5f} ac 1
xvco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda 0 vco
vsense ibcp ibd 0
xmcp ibd ibd vddc vddc sg13_lv_pmos w=16u l=4u ng=4
{ring.buffers()}
.control
set num_threads=1
op
let ibias = -i(vsense)
let leak = -i(vvc)
echo ibcp_a = $&ibias
echo leak_a = $&leak
ac lin 1 {FREF:.4e} {FREF:.4e}
let cin = imag(-i(vvc)) / (2 * pi * {FREF:.4e})
echo cin_f = $&cin
.endc
.end
"""


def vco_input(band, vctrl, vdd, folder, header):
    run = spice.run(vco_deck(band, vctrl, vdd), folder, "vco", header=header)
    found = {name: model._echoed(run.log, name) for name in ("ibcp_a", "leak_a", "cin_f")}
    if not 5e-6 < found["ibcp_a"] < 50e-6:
        raise measure.MeasureError(f"rbias sinks {found['ibcp_a']:.4g} A from the pump")
    if not 0 <= found["cin_f"] < 5e-12:
        raise measure.MeasureError(f"vctrl's input reads {found['cin_f']:.4g} F")
    return found, run.cpu_s


# FEEDBACK EDGE
def phase_clock(name, node, width, duty, delay, vdd, n=N):
    """A B-source edge on node from the stand-in divider's phase.

    node falls when the phase passes a whole division and rises a share duty
    of the period later, so the fb_driver behind it gives fb's rising edge at
    the whole division. The phase is the ideal clock's from delay, plus the
    phase node where there is one.
    """
    phase = f"({n * FREF:.6e}*(time-{delay:.6e})+v(phase))/{n}"
    level = f"cos(2*pi*({phase}-{duty / 2:.6f}))-{np.cos(np.pi * duty):.6f}"
    return f"{name} {node} 0 v={vdd / 2:.6f}*(1-tanh(({level})/{width * np.sin(np.pi * duty):.6e}))"


def divider_deck(vdd, table, n=N):
    """The transistor divider at n times the reference into fb's wire and the PFD's fb input."""
    tin = 1 / (n * FREF)
    bits = n - 8
    levels = [vdd * ((bits >> bit) & 1) for bit in range(3)]
    return f"""
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}
vp0 p0 0 {levels[0]}
vp1 p1 0 {levels[1]}
vp2 p2 0 {levels[2]}

* The clock comes through an inverter the size of the c2c output stage.
vclk clk_src 0 pulse(0 {vdd} 0 20p 20p {tin / 2 - 20e-12:.6e} {tin:.6e})
xclkn ck2 clk_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xclkp ck2 clk_src vbench vbench sg13_lv_pmos w=3u l=0.13u ng=2
cw_ck2 ck2 0 6f
xdiv ck2 p0 p1 p2 fb vddd 0 div
cw_fb fb 0 {WIRES['fb']}
xload vddd fb 0 q qb qearly vddd 0 tspc_dffr

.option method=trap
.control
set num_threads=1
{WRDATA}
tran {STEP:.3e} {DIVIDER_PERIODS * PERIOD + 2e-9:.6e} 0 {STEP:.3e} uic
wrdata {table} fb
.endc
.end
"""


def stand_in_deck(vdd, table):
    """The reference and each stand-in width, on the bench's inverters, into the PFD's inputs."""
    stand_ins = []
    for index, width in enumerate(WIDTHS):
        stand_ins.append(f"""{phase_clock(f"bq{index}", f"q{index}", width, 0.5, EDGE_AT, vdd)}
xdrv{index} q{index} fb{index} vddd 0 fb_driver
cw_fb{index} fb{index} 0 {WIRES['fb']}
xload{index} vddd fb{index} 0 q{index}_ qb{index} qearly{index} vddd 0 tspc_dffr""")
    vectors = "ref " + " ".join(f"fb{index}" for index in range(len(WIDTHS)))
    return f"""
{BENCH_CELLS}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}
vphase phase 0 0
vref ref_src 0 pulse({vdd} 0 {EDGE_AT:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})
xrefinv ref_src ref vbench 0 bench_inv
cw_ref ref 0 {WIRES['ref']}
xrefload vddd ref 0 rq rqb rqearly vddd 0 tspc_dffr
{chr(10).join(stand_ins)}

.option method=trap
.control
set num_threads=1
{WRDATA}
tran 1p {2 * EDGE_AT:.6e} 0 1p
wrdata {table} {vectors}
.endc
.end
"""


def fit_edge(vdd, folder, header, n=N):
    """Rise time and duty of the divider's fb; the stand-in width and both delays that match it."""
    folder = Path(folder)
    low, high, half = 0.2 * vdd, 0.8 * vdd, vdd / 2
    run = spice.run(divider_deck(vdd, "divider.txt", n), folder, "divider", header=header)
    waves = read_table(folder / "divider.txt", ["fb"])
    time = waves["time"]
    fb = measure.crossings(time, waves["fb"], half, "rise")
    if fb.size < 3 or abs(fb[-1] - fb[-2] - PERIOD) > 0.01 * PERIOD:
        raise measure.MeasureError(
            f"the divider does not give {FREF / 1e6:.0f} MHz from {n * FREF / 1e6:.0f} MHz")
    found = {
        "div_rise": float(rise_times(time, waves["fb"], low, high, fb[-2] - PERIOD / 4)[-1]),
        "div_duty": measure.duty(time, waves["fb"], half, skip=fb.size - 2),
    }

    more = spice.run(stand_in_deck(vdd, "stand_in.txt"), folder, "stand_in", header=header)
    waves = read_table(folder / "stand_in.txt", ["ref", *(f"fb{index}" for index in range(len(WIDTHS)))])
    time = waves["time"]
    rises, delays = [], []
    for index in range(len(WIDTHS)):
        wave = waves[f"fb{index}"]
        rises.append(float(rise_times(time, wave, low, high, EDGE_AT / 2)[0]))
        delays.append(measure.crossings(time, wave, half, "rise")[0] - EDGE_AT)
    found["width"] = width_for_rise(WIDTHS, rises, found["div_rise"])
    found["fb_delay"] = float(np.interp(np.log(found["width"]), np.log(WIDTHS), delays))
    ref = measure.crossings(time, waves["ref"], half, "rise")
    if ref.size == 0:
        raise measure.MeasureError("no reference edge in the stand-in run")
    found["ref_delay"] = float(ref[0] - EDGE_AT)
    return found, run.cpu_s + more.cpu_s


# LOOP
def loop_deck(point, edge, bias, vdd, options, lag=0.0, n=N):
    """PFD, pump and filter on transistors, closed through the stand-in ring and divider.

    fb's first edge reaches the PFD lag after the reference's.
    """
    vlock, kvco, bend = point["vctrl"], point["kvco"], point["f2"]
    align = FIRST_EDGE + edge["ref_delay"] - edge["fb_delay"] + lag
    wires = "\n".join(f"cw_{net} {net} 0 {value}" for net, value in WIRES.items())
    return f"""
{BENCH_CELLS}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE AND PFD RESET THROUGH BENCH INVERTERS
vref ref_src 0 pulse({vdd} 0 {FIRST_EDGE:.6e} 50p 50p {PERIOD / 2 - 50e-12:.6e} {PERIOD:.6e})
xrefinv ref_src ref vbench 0 bench_inv
vrst rst_src 0 pulse(0 {vdd} {RELEASE:.6e} 50p 50p 1 2)
xrstinv rst_src rstpfd vbench 0 bench_inv

* STATIC INPUTS
ven cp_en_src 0 {vdd}
ren cp_en_src cp_en 1k
vpre vc_preset_src 0 0
rpre vc_preset_src vc_preset 1k

* RING AND DIVIDER
* The phase node integrates the fitted ring's frequency error, in ring cycles.
* cvco_in and ivco_leak stand for the ring's control input, ibias for the
* pump reference that rbias sinks.
cphase phase 0 1n
bphase 0 phase i=1n*({kvco:.6e}*(v(vctrl)-{vlock:.6f})+{bend:.6e}*(v(vctrl)-{vlock:.6f})*(v(vctrl)-{vlock:.6f}))
{phase_clock("bq", "q", edge["width"], edge["div_duty"], align, vdd, n)}
xdrv q fb vddd 0 fb_driver
cvco_in vctrl 0 {bias['cin_f']:.4e}
ivco_leak vctrl 0 {bias['leak_a']:.4e}
ibias ibcp 0 {bias['ibcp_a']:.6e}

* PFD, PUMP AND FILTER
xpfd ref fb rstpfd up upb dn dnb vddd 0 pfd
xcp up upb dn dnb cp_en ibcp vctrl vddc 0 cp
xlf vctrl vc_preset vddc 0 lf

* WIRE LOADS OF THE TOP LEVEL
{wires}

.ic v(vctrl)={vlock:.6f} v(xlf.vz)={vlock:.6f} v(phase)=0
.option method=trap {options}
.save vctrl ref fb up dn
"""


def analysis_start():
    """Periods are counted from a quarter period before the first reference edge."""
    return FIRST_EDGE - PERIOD / 4


def probe_errors(point, edge, bias, vdd, folder, options, step, lag):
    """Phase errors at the first and the last reference edge of a run of PROBE periods."""
    until = analysis_start() + PROBE * PERIOD
    control = f"""
.control
set num_threads=1
{WRDATA}
tran {step:.3e} {until:.6e} 0 {step:.3e}
wrdata probe.txt ref fb
.endc
"""
    run = spice.run(loop_deck(point, edge, bias, vdd, options, lag) + control + ".end\n",
                    folder, "probe")
    waves = read_table(Path(folder) / "probe.txt", ["ref", "fb"])
    half = vdd / 2
    ref = measure.crossings(waves["time"], waves["ref"], half, "rise")
    if ref.size < PROBE:
        raise measure.MeasureError(f"{ref.size} reference edges in the probe run")
    errors = measure.phase_errors(ref, measure.crossings(waves["time"], waves["fb"], half, "rise"))
    return float(errors[0]), float(errors[-1]), run.cpu_s


def static_offset(firsts, lasts):
    """Static phase offset and the share of a start's distance from it that is left.

    Near lock the loop is linear, so a run whose first phase error is first
    ends PROBE periods later at offset + share * (first - offset); two runs
    give both.
    """
    (first_a, first_b), (last_a, last_b) = firsts, lasts
    measure._finite(first_a, first_b, last_a, last_b)
    if first_a == first_b:
        raise measure.MeasureError("the probe runs need two different starts")
    share = (last_b - last_a) / (first_b - first_a)
    if not -PROBE_SHARE < share < PROBE_SHARE:
        raise measure.MeasureError(f"the probe runs keep {share:.2f} of their start; the loop has not settled")
    return (last_a - share * first_a) / (1 - share), share


def run_loop(point, edge, bias, vdd, folder, lag, options, step):
    """Runs the loop until vctrl's ripple repeats; returns the table and the periods run."""
    start = analysis_start()
    session = spice.Session(loop_deck(point, edge, bias, vdd, options, lag), folder, "spur",
                            init=WRDATA.split("\n")[:-1])
    periods = 0
    try:
        while True:
            periods = min(max(periods + CHUNK, FIRST_CHECK), MAX_PERIODS)
            until = start + periods * PERIOD + 0.1e-9
            if periods == min(FIRST_CHECK, MAX_PERIODS):
                cap = start + MAX_PERIODS * PERIOD + 0.2e-9
                session.command(f"stop when time > {until:.6e}",
                                f"tran {step:.3e} {cap:.6e} 0 {step:.3e}")
            else:
                session.command("delete all", f"stop when time > {until:.6e}", "resume")
            session.command("wrdata ripple.txt vctrl")
            waves = read_table(Path(folder) / "ripple.txt", ["vctrl"])
            if waves["time"][-1] < until - 0.1e-9:
                raise spice.SimulationError(
                    f"the loop stopped at {waves['time'][-1]:.4g} s, before {until:.4g} s")
            shapes = period_waves(waves["time"], waves["vctrl"], start, periods)
            if repeated(shapes):
                break
            if periods >= MAX_PERIODS:
                raise measure.MeasureError(f"vctrl's ripple has not repeated in {MAX_PERIODS} periods")
        session.command("wrdata loop.txt vctrl ref fb up dn")
    finally:
        cpu = session.stop()
    waves = read_table(Path(folder) / "loop.txt", ["vctrl", "ref", "fb", "up", "dn"])
    return waves, shapes, periods, cpu


# BENCH
def children_cpu():
    """CPU seconds of every finished ngspice run of this process so far."""
    times = os.times()
    return times.children_user + times.children_system


def main():
    sys.stdout.reconfigure(line_buffering=True)
    tight = "--tight" in sys.argv[1:]
    corner = spice.corner()
    folder = Path(corner["dir"])
    vdd = corner["vdd"]
    folder.mkdir(parents=True, exist_ok=True)

    # NOMINAL FITS
    # Only the pump, PFD and filter take a mismatch sample; the ring, its bias
    # and the divider's edge come from nominal models.
    if not corner["header"] or not Path(corner["header"]).is_file():
        raise spice.SimulationError(f"no model header: {corner['header']!r}")
    header = folder / "nominal_header.spice"
    header.write_text(nominal_header(Path(corner["header"]).read_text()))
    cpu = {}
    before = children_cpu()
    with models(header):
        band, vctrl, curve = ring_fit(folder / "fit", os.environ.get("SIGNOFF_PROCESS", corner["name"]))
    cpu["fit"] = children_cpu() - before
    vlock, kvco = lock_point(band, vctrl, curve)
    point = {"band": band, "vctrl": vlock, "kvco": kvco, "f2": curve[2]}
    bias, cpu["vco"] = vco_input(band, vlock, vdd, folder / "vco", header)
    edge, cpu["edge"] = fit_edge(vdd, folder / "edge", header)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"k_per_v = {kvco / TARGET_HZ:.4f}")
    print(f"ibcp_ua = {bias['ibcp_a'] * 1e6:.3f}")
    print(f"vco_input_ff = {bias['cin_f'] * 1e15:.2f}")
    print(f"vco_leak_pa = {bias['leak_a'] * 1e12:.3f}")
    print(f"div_fb_rise_ps = {edge['div_rise'] * 1e12:.2f}")
    print(f"div_fb_duty_pct = {edge['div_duty'] * 100:.2f}")

    # LOOP
    options, step = (TIGHT_OPTIONS, TIGHT_STEP) if tight else (OPTIONS, STEP)
    # The run proper starts with fb's first edge on the static offset, so that
    # the loop's slow mode (about 20 periods) is hardly excited. The first edge
    # lands off the asked lag by the mismatch of the bench's inverters.
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(spice.workers(), len(PROBE_LAGS))) as pool:
        probes = [pool.submit(probe_errors, point, edge, bias, vdd, folder / f"probe{index}",
                              options, step, lag)
                  for index, lag in enumerate(PROBE_LAGS)]
        probes = [probe.result() for probe in probes]
    firsts = [first for first, _, _ in probes]
    static, share = static_offset(firsts, [last for _, last, _ in probes])
    lag = PROBE_LAGS[0] + static - firsts[0]
    cpu["probe"] = sum(seconds for _, _, seconds in probes)
    waves, shapes, periods, cpu["loop"] = run_loop(
        point, edge, bias, vdd, folder / "loop", lag, options, step)
    time, vctrl = waves["time"], waves["vctrl"]
    start = analysis_start() + (periods - ANALYSED) * PERIOD
    amplitudes = harmonics(time, vctrl, start, ANALYSED)
    order, worst = worst_spur(amplitudes, kvco)
    changes = repeat_changes(shapes[-(REPEATS + 1):])

    half = vdd / 2
    fb_rise = float(np.mean(rise_times(time, waves["fb"], 0.2 * vdd, 0.8 * vdd, start)))
    ref = measure.crossings(time, waves["ref"], half, "rise")
    ref = ref[(ref > start) & (ref < start + ANALYSED * PERIOD)]
    errors = measure.phase_errors(ref, measure.crossings(time, waves["fb"], half, "rise"))
    end = start + ANALYSED * PERIOD
    inside = (time >= start) & (time <= end)
    pulses = {name: float(np.mean(pulse_widths(time, waves[name], half, start, end)))
              for name in ("up", "dn")}
    if abs(fb_rise / edge["div_rise"] - 1) > RISE_MATCH:
        raise measure.MeasureError(
            f"fb rises in {fb_rise * 1e12:.1f} ps against the divider's {edge['div_rise'] * 1e12:.1f} ps")

    print(f"fb_rise_ps = {fb_rise * 1e12:.2f}")
    print(f"up_pulse_ps = {pulses['up'] * 1e12:.1f}")
    print(f"dn_pulse_ps = {pulses['dn'] * 1e12:.1f}")
    print(f"step_ps = {step * 1e12:.1f}")
    print(f"probe_offset_ps = {static * 1e12:.2f}")
    print(f"probe_share = {share:.3f}")
    print(f"periods = {periods}")
    print(f"repeat_uv = {changes.max() * 1e6:.4f}")
    print(f"phase_offset_ps = {np.mean(errors) * 1e12:.2f}")
    print(f"vctrl_mean_v = {np.mean(vctrl[inside]):.5f}")
    print(f"ripple_pp_uv = {np.ptp(vctrl[inside]) * 1e6:.2f}")
    for n, amplitude in amplitudes.items():
        print(f"ripple_a{n}_uv = {amplitude * 1e6:.4f}")
        print(f"spur_n{n}_dbc = {spur_dbc(kvco, amplitude, n):.2f}")
    print(f"ref_spur_n = {order}")
    print(f"ref_spur_dbc = {worst:.2f}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
