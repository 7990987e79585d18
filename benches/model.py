"""Block simulations at one corner, the loop model fitted to them, and its figures.

Bandwidth, phase margin, lock time and the step response are model figures.
Phase noise and random jitter are model estimates from device noise (.noise)
and the ring's impulse sensitivity; ngspice devices are silent in transient.
"""

import concurrent.futures
import csv
import sys
from pathlib import Path

import numpy as np

from benches import held, lines, measure, ring, spice
from model import fits, noise, step
from model.loop import Loop

FREF = 50e6
MODULI = (10, 11, 12)
LOOP_N = 12                   # the loop bench's modulus
BW_LIMITS = (1.5e6, 3e6)
SCALE_BANDS = (0, 8, 16, 24, 31)
WINDOW_POINTS = 5
ICP_NOMINAL = 16e-6
BIAS_NODES = held.BIAS_NODES

BENCH_CELLS = """
.subckt bench_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends bench_inv
"""


def band_sources(band, vdd):
    return "\n".join(f"vb{bit} b{bit}_src 0 {vdd * ((band >> bit) & 1)}\nrb{bit} b{bit}_src b{bit} 1k"
                     for bit in range(5))


# FILTER
def filter_deck(vdd):
    """Impedance of lf with its preset off, then the preset's pull from 0 V."""
    return f"""
{BENCH_CELLS}
vsup vddc 0 {vdd}
vdrv vddd 0 {vdd}
vpre pre 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1n 2n)
xpre pre vc_preset vddd 0 bench_inv
iac 0 vctrl dc 0 ac 1

* The inductor holds vctrl at vdd/2 for the operating point and is open across
* the sweep. At ff, 105 C the preset's off leakage (nA) pulled vctrl to 1.09 V
* through a 1 TOhm hold, and the sweep read the leakage's slope there.
lhold vctrl feed 1e9
rhold feed hold 1
vhold hold 0 {vdd / 2}
xdut vctrl vc_preset vddc 0 lf
.ic v(vctrl)=0 v(xdut.vz)=0
.option method=trap
.control
set num_threads=1
{spice.WRDATA_SETUP}
ac dec 20 1k 1g
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata filter_ac.txt zr zi
destroy all

* Preset on, hold off. vpre's pulse matches its DC level in both states,
* because ngspice falls back to a transient for an operating point it can't
* solve (at ss, -40 C) and that reads the pulse.
alter @vpre[dc] = 0
alter @vpre[pulse] = [ 0 0 0 1n 1n 1n 2n ]
alter rhold = 1e12
op
let vp = v(vctrl)
echo preset_level = $&vp
alter @vpre[pulse] = [ {vdd} 0 10n 50p 50p 1 2 ]
tran 5n 12u 0 20n uic
wrdata filter_preset.txt v(xdut.vz)
.endc
.end
"""


def run_filter(folder, vdd):
    run = spice.run(filter_deck(vdd), folder, "filter")
    table = spice.load_table(folder / "filter_ac.txt")
    freqs = table["frequency"]
    impedance = table["zr"] + 1j * table["zi"]
    r, c1, c2 = fits.fit_filter(freqs, impedance)
    level = _echoed(run.log, "preset_level")
    preset = spice.load_table(folder / "filter_preset.txt")
    start = 10e-9
    reach = measure.crossings(preset["time"], preset["v(xdut.vz)"], level - 0.01, "rise")
    reach = reach[reach > start]
    if reach.size == 0:
        raise measure.MeasureError("C1 did not reach the preset level")
    tau = fits.preset_tau(reach[0] - start, level)
    return {"r": r, "c1": c1, "c2": c2, "preset_v": level, "preset_tau": tau}, run.cpu_s


def edge_rate(time, value, at):
    """Slope of a waveform at one of its crossings, in V/s."""
    slope = np.gradient(value, time)
    return float(abs(np.interp(at, time, slope)))


def _echoed(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise measure.MeasureError(f"the log has no {name}")


# PFD RESET
def pfd_deck(vdd, vctrl):
    """ref and fb on the same edge; the pump's switches load the PFD."""
    period = 1 / FREF
    return f"""
{BENCH_CELLS}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vbench vbench 0 {vdd}
vref ref_src 0 pulse({vdd} 0 5n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})
xrefinv ref_src ref vbench 0 bench_inv
vfb fb_src 0 pulse({vdd} 0 5n 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})
xfbinv fb_src fb vbench 0 bench_inv
vrst rstpfd 0 0
ven cp_en 0 {vdd}
ibcp ibcp 0 {ICP_NOMINAL}
vvc vctrl 0 {vctrl:.4f}
xdut ref fb rstpfd up upb dn dnb vddd 0 pfd
xcp up upb dn dnb cp_en ibcp vctrl vddc 0 cp
.option method=trap
.control
set num_threads=1
{spice.WRDATA_SETUP}
tran 2p {2 * period + 5e-9:.4e} 0 5p
wrdata pfd.txt v(ref) v(up) v(dn) i(vvc)
.endc
.end
"""


def run_pfd(folder, vdd, vctrl):
    run = spice.run(pfd_deck(vdd, vctrl), folder, "pfd")
    waves = spice.load_table(folder / "pfd.txt")
    time = waves["time"]
    start = 5e-9 + 1 / FREF - 1e-9
    widths = {}
    for name in ("up", "dn"):
        rises = measure.crossings(time, waves[f"v({name})"], vdd / 2, "rise")
        falls = measure.crossings(time, waves[f"v({name})"], vdd / 2, "fall")
        rises = rises[rises > start]
        if rises.size == 0:
            raise measure.MeasureError(f"no {name} pulse in the second cycle")
        falls = falls[falls > rises[0]]
        if falls.size == 0:
            raise measure.MeasureError(f"{name} does not fall")
        widths[name] = falls[0] - rises[0]
        widths[f"{name}_rate"] = edge_rate(time, waves[f"v({name})"], rises[0])
    return widths, run.cpu_s


# DIVIDER DELAY
def div_deck(vdd, n):
    fin = n * FREF
    tin = 1 / fin
    bits = n - 8
    levels = [vdd * ((bits >> bit) & 1) for bit in range(3)]
    stop = 6 * n * tin
    return f"""
vdrv vdrv 0 {vdd}
vdiv vddd 0 {vdd}
vp0 p0 0 {levels[0]}
vp1 p1 0 {levels[1]}
vp2 p2 0 {levels[2]}
vclk clkin 0 pulse(0 {vdd} 0 20p 20p {tin / 2 - 20e-12:.6e} {tin:.6e})
xdrvn clk clkin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrvp clk clkin vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1
xdut clk p0 p1 p2 fb vddd 0 div
xload fb 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xloadp 0 fb vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
.option method=trap
.control
set num_threads=1
{spice.WRDATA_SETUP}
tran {tin / 50:.4e} {stop:.4e} 0 {tin / 50:.4e} uic
wrdata div.txt v(clk) v(fb)
.endc
.end
"""


def run_div(folder, vdd, n=LOOP_N):
    """Delay from the ring edge that ends a division to the fb edge, and the modulus."""
    run = spice.run(div_deck(vdd, n), folder, "div")
    waves = spice.load_table(folder / "div.txt")
    time = waves["time"]
    clk = measure.crossings(time, waves["v(clk)"], vdd / 2, "rise")
    fb = measure.crossings(time, waves["v(fb)"], vdd / 2, "rise")
    if fb.size < 4:
        raise measure.MeasureError(f"{fb.size} fb edges from the divider")
    tin = 1 / (n * FREF)
    counted = np.diff(fb[-3:]) / tin
    if np.any(np.abs(counted - n) > 0.25):
        raise measure.MeasureError(f"the divider gave {counted} periods, not {n}")
    before = clk[clk < fb[-1]]
    return {"delay": float(fb[-1] - before[-1]),
            "rate": edge_rate(time, waves["v(fb)"], fb[-1])}, run.cpu_s


# PUMP
def pump_deck(vdd, band, vctrl, window, noise=True):
    """Pump fed by the ring's own bias, its output on vctrl.

    vvc holds vctrl for both the pump and the V-I converter, so its current
    is the pump output. The noise runs come first, because after the DC
    sweeps their operating point does not converge.
    """
    low, high = window[0], window[-1]
    step_v = (high - low) / (len(window) - 1)
    noise_runs = f"""noise v(nsense) vdda dec 10 1k 1g
setplot previous
wrdata pump_noise_up.txt onoise_spectrum
destroy all
alter vua dc={vdd}
alter vda dc=0
noise v(nsense) vdda dec 10 1k 1g
setplot previous
wrdata pump_noise_dn.txt onoise_spectrum
destroy all
""" if noise else ""
    return f"""
{BENCH_CELLS}
vdda vdda 0 {vdd} ac 1
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
{band_sources(band, vdd)}
vvc vctrl 0 {vctrl:.4f}
hsense nsense 0 vvc 1
vua ua 0 0
vda da 0 {vdd}
ven en 0 0
xua ua up vddd 0 bench_inv
xub up upb vddd 0 bench_inv
xda da dn vddd 0 bench_inv
xdb dn dnb vddd 0 bench_inv
xen en cp_en vddd 0 bench_inv
xvco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda 0 vco
xcp up upb dn dnb cp_en ibcp vctrl vddc 0 cp
xc1 s1p s1n o1 vddd 0 c2c
xc2 s2p s2n o2 vddd 0 c2c
xc3 s3p s3n o3 vddd 0 c2c
xc4 s4p s4n o4 vddd 0 c2c
.control
set num_threads=1
{spice.WRDATA_SETUP}
{noise_runs}alter vua dc=0
alter vda dc={vdd}
dc vvc {low:.4f} {high + step_v / 100:.4f} {step_v:.4f}
wrdata pump_up.txt i(vvc)
alter vua dc={vdd}
alter vda dc=0
dc vvc {low:.4f} {high + step_v / 100:.4f} {step_v:.4f}
wrdata pump_dn.txt i(vvc)
.endc
.end
"""


def run_pump(folder, vdd, band, vctrl, window, noise=True):
    run = spice.run(pump_deck(vdd, band, vctrl, window, noise), folder, "pump")
    up = spice.load_table(folder / "pump_up.txt")
    dn = spice.load_table(folder / "pump_dn.txt")
    sweep = up["v-sweep"]
    if sweep.size != len(window) or not np.allclose(sweep, window, atol=1e-3):
        raise measure.MeasureError(f"the pump sweep has {sweep.size} points, not the window's")
    found = {"window": sweep, "up": up["i(vvc)"], "dn": -dn["i(vvc)"]}
    if np.any(found["up"] <= 0) or np.any(found["dn"] <= 0):
        raise measure.MeasureError("a pump current has the wrong sign")
    for side in ("up", "dn") if noise else ():
        table = spice.load_table(folder / f"pump_noise_{side}.txt")
        found[f"noise_{side}"] = (table["frequency"], table["onoise_spectrum"] ** 2)
    return found, run.cpu_s


# RING
def ring_points(points, folder):
    """Frequencies of (band, vctrl) points and the CPU time, from the ring bench's decks."""
    corner = spice.corner()
    bands = {}
    for band, vctrl in points:
        bands.setdefault(band, []).append(vctrl)
    done = ring.run_all([(band, vctrls, False) for band, vctrls in bands.items()], corner, folder)
    found = {}
    for band, vctrls in bands.items():
        for vctrl, table in zip(vctrls, done[band][1]):
            frequency, _ = ring.analyse(table)
            if frequency is None:
                raise measure.MeasureError(f"band {band} at {vctrl:.3f} V does not oscillate")
            found[(band, vctrl)] = frequency
    cpu = sum(run.cpu_s for run, _ in done.values())
    return [found[point] for point in points], cpu


def fit_ring(folder, vdd, n=LOOP_N):
    """Band ratio from a few bands at the preset, the curve over the window of n's band."""
    preset = vdd / 2
    mids, cpu = ring_points([(band, preset) for band in SCALE_BANDS], folder / "bands")
    scale = fits.band_scale(SCALE_BANDS, mids)
    band = fits.search_band(scale, n * FREF)
    window = ring.window(vdd, WINDOW_POINTS)
    freqs, more = ring_points([(band, vctrl) for vctrl in window], folder / "window")
    return {"scale": scale, "band": band, "curve": fits.Curve(window, freqs),
            "mids": dict(zip(SCALE_BANDS, mids))}, cpu + more


def lock_points(fitted, bands=None):
    """Band, control voltage and k at the lock point of each modulus.

    bands gives the band of each modulus (the search's); without it the band
    nearest the target at the preset is taken.
    """
    _, exponent = fitted["scale"]
    curve = fitted["curve"]
    points = {}
    for n in MODULI:
        target = n * FREF
        band = bands[n] if bands else fits.search_band(fitted["scale"], target)
        ratio = ((fits.B0 + band) / (fits.B0 + fitted["band"])) ** exponent
        scaled = fits.Curve(curve.vctrls, curve.freqs * ratio)
        vctrl = scaled.control(target)
        points[n] = {"band": band, "vctrl": vctrl, "k": scaled.gain(vctrl)}
    return points


def write_curves(fitted, path):
    rows = fits.ring_table(fitted["curve"], fitted["band"], fitted["scale"])
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "vctrl", "f_mhz"])
        for band, vctrl, frequency in rows:
            writer.writerow([band, f"{vctrl:.4f}", f"{frequency / 1e6:.3f}"])


# LOOP FIGURES
def worst_bandwidth(bandwidths, limits=BW_LIMITS):
    """(n, bw) furthest outside the limits, or nearest an edge when all are inside."""
    if not bandwidths:
        raise ValueError("no bandwidths")
    low, high = limits

    def room(item):
        return min(item[1] - low, high - item[1])

    return min(bandwidths.items(), key=room)


def worst_margin(margins):
    if not margins:
        raise ValueError("no phase margins")
    return min(margins.items(), key=lambda item: item[1])


def pump_at(pump, vctrl):
    up = float(np.interp(vctrl, pump["window"], pump["up"]))
    dn = float(np.interp(vctrl, pump["window"], pump["dn"]))
    return up, dn


def loops(fitted_filter, pump, points, ring_response=None):
    """Small-signal loop of each modulus at its lock point.

    ring_response (model.response.RingResponse) gives the ring's pole and
    zero; k stays the curve's slope at each lock point. Without it k is flat.
    """
    built = {}
    for n, point in points.items():
        up, dn = pump_at(pump, point["vctrl"])
        built[n] = Loop(icp=(up + dn) / 2, r=fitted_filter["r"], c1=fitted_filter["c1"],
                        c2=fitted_filter["c2"], k=point["k"], fref=FREF, n=n,
                        **ring_taus(ring_response))
    return built


def ring_taus(ring_response):
    if ring_response is None:
        return {}
    return {"ring_zero_tau": ring_response.zero_tau, "ring_pole_tau": ring_response.pole_tau}


def step_loop(fitted_filter, pump, widths, div_delay, point, n=LOOP_N, ring_response=None):
    up, dn = pump_at(pump, point["vctrl"])
    return step.StepLoop(icp_up=up, icp_dn=dn, r=fitted_filter["r"], c1=fitted_filter["c1"],
                         c2=fitted_filter["c2"], k=point["k"], fref=FREF, n=n,
                         reset_up=widths["up"], reset_dn=widths["dn"], div_delay=div_delay,
                         **ring_taus(ring_response))


def run_vctrl(folder, found, point, n=LOOP_N):
    """The ring's response to vctrl at the lock point, fitted with the flat-k loop's weights."""
    from benches import vctrl

    flat = loops(found["filter"], found["pump"], {n: point})[n]
    fitted, figures, cpu = vctrl.lock_response(folder, spice.corner()["vdd"], point, flat, n * FREF)
    vctrl.print_figures("vctrl_", figures)
    print(f"vctrl_vs_curve_k_pct = {100 * (fitted.gain / point['k'] - 1):.2f}")
    return fitted, cpu


def lock_times(curves_path, fitted_filter, pump, points, vdd):
    """Cold start of the model's search on the fitted ring at each modulus.

    Returns {n: (lock time in us, the band the search settled on)}, with None
    where the model does not lock.
    """
    from model import search
    from model.ring import Ring

    ring_model = Ring.from_csv(curves_path)
    times = {}
    for n in MODULI:
        up, dn = pump_at(pump, points[n]["vctrl"])
        params = search.LoopParams(icp_a=(up + dn) / 2, r_ohm=fitted_filter["r"],
                                   c1_f=fitted_filter["c1"], c2_f=fitted_filter["c2"],
                                   vdd_v=vdd, preset_tau_s=fitted_filter["preset_tau"])
        result = search.cold_start(ring_model, params, n)
        if result.cal_fail or not result.bands or not np.isfinite(result.lock_us):
            times[n] = None
        else:
            times[n] = (float(result.lock_us), int(result.bands[-1][1]))
    return times


# RING BIAS
def bias_deck(vdd, band, vctrl):
    """The ring's bias lines at the lock point."""
    echo = "\n".join(f"let level = v(xvco.{node})\necho bias_{node} = $&level"
                     for node in BIAS_NODES)
    return f"""
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vddd vddd 0 {vdd}
{band_sources(band, vdd)}
vvc vctrl 0 dc {vctrl:.4f}
xvco vctrl b0 b1 b2 b3 b4 s1p s1n s2p s2n s3p s3n s4p s4n ibcp vdda 0 vco
xmcp ibcp ibcp vddc vddc sg13_lv_pmos w=16u l=4u ng=4
xc1 s1p s1n o1 vddd 0 c2c
xc2 s2p s2n o2 vddd 0 c2c
xc3 s3p s3n o3 vddd 0 c2c
xc4 s4p s4n o4 vddd 0 c2c
.control
set num_threads=1
op
{echo}
.endc
.end
"""


def run_bias(folder, vdd, point):
    """Bias line levels at the lock point, the held ring's sensitivity to each, and their noise.

    Every line that reaches the ring counts, through the held ring's d ln f / dV
    to it, in one .noise of their weighted sum; rbias's replica, swing
    reference and V-I converter act through the lines they set.
    """
    folder = Path(folder)
    run = spice.run(bias_deck(vdd, point["band"], point["vctrl"]), folder, "bias")
    levels = {node: _echoed(run.log, f"bias_{node}") for node in BIAS_NODES}
    ring_held = held.run_held(folder / "held", vdd, levels, LOOP_N * FREF)
    spectra, seconds = lines.run_lines_noise(folder / "noise", vdd, point, ring_held["slopes"],
                                             band_sources(point["band"], vdd))
    return ({"levels": levels, "held": ring_held, "noise": spectra},
            run.cpu_s + ring_held["cpu_s"] + seconds)


# RING NOISE
# The ring's kicked run and the lone-cell .noise runs are the raw material of
# its phase noise; the rest is model.noise.
KICKS = 16
KICK_CYCLES = 4               # ring cycles from one kick to the next
KICK_CHARGE = 1e-15           # C, about 2% of a stage's swing charge
KICK_WIDTH = 20e-12           # s, flat top; 5 ps edges
KICK_START = 12e-9            # the bias and swing have settled from the start by then
STEPS_PER_CYCLE = 200
NOISE_PHASES = 16


def kick_times(frequency):
    """Kick starts that walk once through the cycle, a 1/KICKS step of phase a kick."""
    period = 1 / frequency
    return KICK_START + np.arange(KICKS) * (KICK_CYCLES + 1 / KICKS) * period


def kick_source(times):
    current = KICK_CHARGE / (KICK_WIDTH + 5e-12)
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + 5e-12:.6e} {current:.6e}",
                   f"{start + 5e-12 + KICK_WIDTH:.6e} {current:.6e}",
                   f"{start + 10e-12 + KICK_WIDTH:.6e} 0"]
    return "ikick 0 s1p pwl(" + " ".join(points) + ")"


def isf_deck(vdd, levels, frequency, times):
    balanced = vdd - 0.15
    stages = [f"s{k}{side}" for k in range(2, 5) for side in "pn"]
    ic = " ".join(f"v({node})={balanced:.4f}" for node in stages)
    ic += f" v(s1p)={balanced + 0.005:.4f} v(s1n)={balanced - 0.005:.4f}"
    step_s = 1 / frequency / STEPS_PER_CYCLE
    stop = times[-1] + (KICK_CYCLES + 1) / frequency
    return f"""
{held.held_vco(spice.corner()["netlist"], levels)}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xring s1p s1n s2p s2n s3p s3n s4p s4n vdda 0 vco_held
{ring.buffers()}
{kick_source(times)}
.ic {ic}
.option method=trap
.control
set num_threads=1
{spice.WRDATA_SETUP}
tran {step_s:.4e} {stop:.4e} 0 {step_s:.4e}
wrdata isf.txt v(s1p) v(s1n) v(s4p) v(s4n)
.endc
.end
"""


def run_isf(folder, vdd, levels, frequency):
    times = kick_times(frequency)
    run = spice.run(isf_deck(vdd, levels, frequency, times), folder, "isf")
    waves = spice.load_table(folder / "isf.txt")
    return waves, times + 5e-12 + KICK_WIDTH / 2, run.cpu_s


def cycle_levels(waves, edges, start, phases):
    """Stage 1's inputs and outputs at the given phases of one clean cycle from start."""
    time = waves["time"]
    first = edges[edges >= start][0]
    period = edges[edges >= start][1] - first
    at = first + np.asarray(phases) * period
    return {name: np.interp(at, time, waves[f"v({name})"]) for name in ("s1p", "s1n", "s4p", "s4n")}


DCELL_SCHEMATIC = "build/netlist/dcell.spice"


def cell_noise_deck(vdd, levels, cycle, phases):
    """One dcell held at each bias point of the cycle.

    The noise is read as half the difference and half the sum of the
    currents into its held outputs.
    """
    holds = "\n".join(f"vh_{node} {node} 0 {levels[node]:.6f}" for node in BIAS_NODES)
    runs = []
    for index in range(len(phases)):
        runs.append(f"""alter vinp dc = {cycle['s4n'][index]:.6f}
alter vinn dc = {cycle['s4p'][index]:.6f}
alter voutp dc = {cycle['s1p'][index]:.6f}
alter voutn dc = {cycle['s1n'][index]:.6f}
noise v(ndiff) vdda dec 5 1k 1g
setplot previous
wrdata cell_diff_{index:02d}.txt onoise_spectrum
destroy all
noise v(ncommon) vdda dec 5 1k 1g
setplot previous
wrdata cell_common_{index:02d}.txt onoise_spectrum
destroy all""")
    return f"""
vdda vdda 0 {vdd} ac 1
{holds}
vinp inp 0 {cycle['s4n'][0]:.6f}
vinn inn 0 {cycle['s4p'][0]:.6f}
voutp outp 0 {cycle['s1p'][0]:.6f}
voutn outn 0 {cycle['s1n'][0]:.6f}
hdiff ndiff 0 poly(2) voutp voutn 0 0.5 -0.5
hcommon ncommon 0 poly(2) voutp voutn 0 0.5 0.5
xcell inp inn outp outn {' '.join(BIAS_NODES)} vdda 0 dcell
.control
set num_threads=1
{spice.WRDATA_SETUP}
{chr(10).join(runs)}
.endc
.end
"""


def run_ring_noise(folder, vdd, levels, frequency):
    """Impulse sensitivity of one stage node and that node's noise at NOISE_PHASES."""
    waves, kicks, cpu = run_isf(folder / "isf", vdd, levels, frequency)
    edges = measure.differential_crossings(waves["time"], waves["v(s1p)"], waves["v(s1n)"])
    period = 1 / frequency
    edges = edges[edges > kicks[0] - 3 * period]
    shifts, period = noise.edge_shifts(edges, kicks, 1.5 * period)
    kick_phase = noise.kick_phases(edges, kicks, period)
    phases = np.arange(NOISE_PHASES) / NOISE_PHASES
    cycle = cycle_levels(waves, edges, edges[0], phases)
    deck = cell_noise_deck(vdd, levels, cycle, phases)
    netlist = spice.corner()["netlist"]
    if spice.vco_is_flat(Path(netlist).read_text()):
        # The extracted vco has no dcell of its own. The noise sources are the
        # dcell's devices at the cycle's bias points, taken from its schematic
        # (the same devices, by LVS); the extraction's wiring acts through the ISF.
        deck = f".include {Path(DCELL_SCHEMATIC).resolve()}\n" + deck
    run = spice.run(deck, folder / "cell", "cell_noise")
    isf = noise.periodic(kick_phase, shifts / KICK_CHARGE, phases)
    modes = []
    for name, sensitivity in zip(("diff", "common"), noise.stage_modes(phases, isf)):
        white, flicker = [], []
        for index in range(NOISE_PHASES):
            table = spice.load_table(folder / "cell" / f"cell_{name}_{index:02d}.txt")
            floor, slope = noise.split_spectrum(table["frequency"], table["onoise_spectrum"] ** 2)
            white.append(floor)
            flicker.append(slope)
        modes.append((sensitivity, np.array(white), np.array(flicker)))
    return {"period": period, "isf": isf, "modes": modes}, cpu + run.cpu_s


# NOISE BY SOURCE
# Edge noise of the PFD and divider is estimated as kT/C on the node that
# carries the edge (its wire load in the top level) over the simulated slope.
FB_NODE_C = 15e-15
PUMP_SWITCH_C = 8e-15
STAGES = 4
PLOT_BAND = (1e3, noise.JITTER_BAND[1])
PLOT_POINTS = 201


def edge_sigma(capacitance, rate, temp_c):
    return float(np.sqrt(noise.BOLTZMANN * (temp_c + 273.15) / capacitance) / rate)


def log_interp(freqs, table_freqs, table_values):
    return np.exp(np.interp(np.log(freqs), np.log(table_freqs), np.log(table_values)))


def noise_sources(found, loop, temp_c, freqs):
    """Output time-noise spectrum of every source of the locked loop (model estimate)."""
    pump = found["pump"]
    up_f, up_s = pump["noise_up"]
    dn_f, dn_s = pump["noise_dn"]
    if not np.allclose(up_f, dn_f):
        raise measure.MeasureError("the pump's noise sweeps differ")
    duty = (found["pfd"]["up"] + found["pfd"]["dn"]) / 2 * FREF
    on_pump = fits.pulse_weighted(up_f, up_s + dn_s, duty, FREF)
    bias = found["bias"]["noise"]
    pfd_sigma = np.hypot(edge_sigma(PUMP_SWITCH_C, found["pfd"]["up_rate"], temp_c),
                         edge_sigma(PUMP_SWITCH_C, found["pfd"]["dn_rate"], temp_c))
    div_sigma = edge_sigma(FB_NODE_C, found["div"]["rate"], temp_c)

    ring_free = noise.ring_time_noise(found["ring_noise"]["modes"], STAGES, freqs)
    bias_free = noise.frequency_time_noise(freqs, log_interp(freqs, bias["freqs"], bias["sum"]))
    return {
        "ring": noise.ring_side(loop, freqs, ring_free),
        "ring_bias": noise.ring_side(loop, freqs, bias_free),
        "pump": noise.reference_side(
            loop, freqs, noise.pump_time_noise(on_pump(freqs), loop.icp, FREF)),
        "pfd": noise.reference_side(loop, freqs, noise.edge_time_noise(pfd_sigma, FREF)),
        "filter_r": noise.ring_side(loop, freqs, noise.resistor_time_noise(loop, freqs, temp_c)),
        "divider": noise.reference_side(loop, freqs, noise.edge_time_noise(div_sigma, FREF)),
    }, ring_free


def write_phase_noise(path, freqs, sources, carrier):
    """Phase noise of each source and of their sum, in dBc/Hz at the carrier."""
    columns = {"total": sum(sources.values()), **sources}
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["frequency_hz", *columns])
        for index, frequency in enumerate(freqs):
            levels = [noise.phase_noise_dbc(spectrum[index], carrier) for spectrum in columns.values()]
            writer.writerow([f"{frequency:.6g}", *(f"{level:.3f}" for level in levels)])


def bias_parts(found, loop, freqs):
    """The bias's jitter through each line alone and from each part of the vco."""
    bias = found["bias"]["noise"]

    def jitter(fractional):
        free = noise.frequency_time_noise(freqs, log_interp(freqs, bias["freqs"], fractional))
        return np.sqrt(noise.integrate(freqs, noise.ring_side(loop, freqs, free)))

    return ({line: jitter(spectrum) for line, spectrum in bias["lines"].items()},
            {group: jitter(spectrum) for group, spectrum in bias["groups"].items()})


def report_held(found):
    ring_held = found["bias"]["held"]
    print(f"held_ring_mhz = {ring_held['frequency'] / 1e6:.3f}")
    print(f"held_ring_power_mw = {ring_held['power'] * 1e3:.4f}")
    for line, slope in ring_held["slopes"].items():
        print(f"held_dlnf_{line}_per_v = {slope:.4f}")


def report_noise(found, loop, temp_c, folder):
    freqs = noise.grid()
    sources, ring_free = noise_sources(found, loop, temp_c, freqs)
    total, shares = noise.jitter(sources, freqs)

    # The table starts below the jitter band to show the flicker region, and stops with it at
    # half the reference frequency, beyond which a continuous-time model of the sampled loop fails.
    wide = noise.grid(PLOT_BAND, PLOT_POINTS)
    write_phase_noise(folder / "phase_noise.csv", wide,
                      noise_sources(found, loop, temp_c, wide)[0], loop.n * FREF)

    carrier = loop.n * FREF
    one_mhz = noise.ring_time_noise(found["ring_noise"]["modes"], STAGES, np.array([1e6]))
    cells = noise.phase_noise_dbc(one_mhz, carrier)[0]
    bound = noise.phase_noise_dbc(
        noise.ring_bound(found["bias"]["held"]["power"], temp_c, carrier, np.array([1e6])),
        carrier)[0]
    print(f"ring_period_ps = {found['ring_noise']['period'] * 1e12:.2f}")
    print(f"ring_pn_1mhz_dbc = {cells:.2f}")
    print(f"ring_pn_bound_1mhz_dbc = {bound:.2f}")
    print(f"ring_pn_above_bound_db = {cells - bound:.2f}")
    for name, share in shares.items():
        print(f"rj_{name}_ps = {share * 1e12:.3f}")
        print(f"rj_{name}_pct = {100 * (share / total) ** 2:.1f}")

    # The parts add in power to rj_ring_bias; the lines alone leave out their correlation.
    by_line, by_part = bias_parts(found, loop, freqs)
    for line, share in by_line.items():
        print(f"rj_line_{line}_ps = {share * 1e12:.3f}")
    quiet = [line for line in BIAS_NODES if line not in by_line]
    if quiet:
        print(f"not run alone: {', '.join(quiet)}, slopes under {lines.ALONE_MIN} /V "
              "(switched-off band lines, counted in the sum)", file=sys.stderr)
    for group, share in by_part.items():
        print(f"rj_part_{group}_ps = {share * 1e12:.3f}")
        print(f"rj_part_{group}_pct = {100 * (share / shares['ring_bias']) ** 2:.1f}")
    print(f"rj_n = {loop.n}")
    print(f"rj_ps = {total * 1e12:.3f}")


# BENCH
def first_blocks(folder, vdd):
    """The ring's curves, then the filter and the pump at the nearest band's lock point."""
    cpu = {}
    fitted_ring, cpu["ring"] = fit_ring(folder / "ring", vdd)
    lock = lock_points(fitted_ring)[LOOP_N]
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        jobs = {
            "filter": pool.submit(run_filter, folder / "filter", vdd),
            "pump": pool.submit(run_pump, folder / "pump", vdd, lock["band"], lock["vctrl"],
                                ring.window(vdd, WINDOW_POINTS)),
        }
        found = {name: job.result() for name, job in jobs.items()}
    for name, (result, seconds) in found.items():
        found[name] = result
        cpu[name] = seconds
    found["ring"] = fitted_ring
    return found, cpu


def lock_blocks(folder, vdd, point, found, cpu):
    """PFD, divider, and the ring's bias and noise at the loop bench's lock point."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        bias = pool.submit(run_bias, folder / "bias", vdd, point)
        pfd = pool.submit(run_pfd, folder / "pfd", vdd, point["vctrl"])
        found["bias"], cpu["bias"] = bias.result()
        ring_noise = pool.submit(run_ring_noise, folder / "ring_noise", vdd,
                                 found["bias"]["levels"], LOOP_N * FREF)
        found["pfd"], cpu["pfd"] = pfd.result()
        div = pool.submit(run_div, folder / "div", vdd)
        found["ring_noise"], cpu["ring_noise"] = ring_noise.result()
        found["div"], cpu["div"] = div.result()


def report_blocks(found):
    fitted_filter = found["filter"]
    print(f"r_kohm = {fitted_filter['r'] / 1e3:.3f}")
    print(f"c1_pf = {fitted_filter['c1'] * 1e12:.3f}")
    print(f"c2_pf = {fitted_filter['c2'] * 1e12:.4f}")
    print(f"preset_tau_us = {fitted_filter['preset_tau'] * 1e6:.3f}")
    print(f"ring_exponent = {found['ring']['scale'][1]:.4f}")
    for band, frequency in found["ring"]["mids"].items():
        print(f"f_b{band:02d}_mid_mhz = {frequency / 1e6:.2f}")


def report_lock_blocks(found):
    print(f"reset_up_ps = {found['pfd']['up'] * 1e12:.1f}")
    print(f"reset_dn_ps = {found['pfd']['dn'] * 1e12:.1f}")
    print(f"div_delay_ps = {found['div']['delay'] * 1e12:.1f}")


def report_loop(found, points):
    pump = found["pump"]
    built = loops(found["filter"], pump, points, found.get("vctrl"))
    bandwidths, margins = {}, {}
    for n, loop in built.items():
        point = points[n]
        up, dn = pump_at(pump, point["vctrl"])
        bandwidths[n] = loop.bandwidth_hz()
        margins[n] = loop.phase_margin_deg()
        print(f"n{n}_band = {point['band']}")
        print(f"n{n}_vctrl_v = {point['vctrl']:.4f}")
        print(f"n{n}_k_per_v = {point['k']:.4f}")
        print(f"n{n}_icp_up_ua = {up * 1e6:.3f}")
        print(f"n{n}_icp_dn_ua = {dn * 1e6:.3f}")
        print(f"n{n}_icp_r_k = {loop.icp * loop.r * loop.k:.4f}")
        print(f"n{n}_bw_mhz = {bandwidths[n] / 1e6:.4f}")
        print(f"n{n}_pm_deg = {margins[n]:.3f}")
        if "vctrl" in found:
            crossing = loop.crossover_hz()
            print(f"n{n}_crossover_mhz = {crossing / 1e6:.4f}")
            print(f"n{n}_excess_deg = {found['vctrl'].excess_phase_deg(crossing):.3f}")
    n_bw, bw = worst_bandwidth(bandwidths)
    n_pm, pm = worst_margin(margins)
    if "vctrl" in found:
        # the same loops with a flat k, for comparison
        flat = loops(found["filter"], pump, points)
        print(f"flat_bw_mhz = {worst_bandwidth({n: loop.bandwidth_hz() for n, loop in flat.items()})[1] / 1e6:.4f}")
        print(f"flat_pm_deg = {worst_margin({n: loop.phase_margin_deg() for n, loop in flat.items()})[1]:.3f}")
    print(f"bw_n = {n_bw}")
    print(f"bw_mhz = {bw / 1e6:.4f}")
    print(f"pm_n = {n_pm}")
    print(f"pm_deg = {pm:.3f}")
    return built


def compare_with_transistors(found, point, folder):
    """The whole transistor loop from the model's lock point, and the step response gap."""
    from benches import loop as transistor_loop

    if transistor_loop.N != LOOP_N or transistor_loop.FREF != FREF:
        raise measure.MeasureError("the loop bench runs another modulus or reference")
    fitted = step_loop(found["filter"], found["pump"], found["pfd"], found["div"]["delay"], point,
                       ring_response=found.get("vctrl"))
    result = transistor_loop.whole_loop(folder, start=(point["band"], point["vctrl"]))
    transistor_loop.print_whole(result)
    if result.get("slipped"):
        # the record then holds only the last ten cycles, so there is no step response
        print("not measured: step_err_pct, the transistor loop slipped a cycle", file=sys.stderr)
        return result["cpu_s"]
    errors = np.asarray(result["errors"])
    # The transistor loop is released with vctrl near the predicted level and
    # holds lock where its own ring reads N times the reference, so the model
    # starts that far off too.
    offset = result["vctrl_release_v"] - result["vctrl_lock_v"]
    print(f"start_offset_mv = {offset * 1e3:.2f}")
    predicted = step.simulate(fitted, errors.size, step=transistor_loop.PHASE_STEP,
                              start_offset=offset)
    for cycle, error in enumerate(predicted, 1):
        print(f"model_perr_{cycle:03d}_ps = {error * 1e12:.2f}")
    print(f"model_static_ps = {fitted.static_error * 1e12:.2f}")
    gap = step.step_gap_pct(predicted, errors, step=transistor_loop.PHASE_STEP)
    print(f"step_err_pct = {gap:.2f}")
    return result["cpu_s"]


def main():
    sys.stdout.reconfigure(line_buffering=True)
    here = spice.corner()
    folder = Path(here["dir"])
    vdd = here["vdd"]

    found, cpu = first_blocks(folder, vdd)
    report_blocks(found)

    # LOCK TIME
    # The band that the search settles on at each modulus is the lock point of
    # every figure below.
    curves_path = folder / "model_curves.csv"
    write_curves(found["ring"], curves_path)
    points = lock_points(found["ring"])
    times = lock_times(curves_path, found["filter"], found["pump"], points, vdd)
    locked = {n: time for n, time in times.items() if time is not None}
    for n, (lock_us, band) in locked.items():
        print(f"n{n}_lock_us = {lock_us:.3f}")
        print(f"n{n}_search_band = {band}")
    if len(locked) == len(times):
        n_lock, (lock_us, _) = max(locked.items(), key=lambda item: item[1][0])
        print(f"lock_n = {n_lock}")
        print(f"lock_us = {lock_us:.3f}")
        points = lock_points(found["ring"], {n: band for n, (_, band) in locked.items()})
    else:
        # a model that does not lock is a finding, so the other figures still print
        unlocked = sorted(set(times) - set(locked))
        print(f"not measured: lock time, no lock in the model at N = {unlocked}",
              file=sys.stderr)

    # LOOP AND NOISE
    # The ring's response to vctrl at N = 12's lock point sets the pole and
    # zero of every modulus; the bands lie a few apart.
    found["vctrl"], cpu["vctrl"] = run_vctrl(folder / "vctrl", found, points[LOOP_N])
    built = report_loop(found, points)
    lock_blocks(folder, vdd, points[LOOP_N], found, cpu)
    report_lock_blocks(found)
    report_held(found)
    report_noise(found, built[LOOP_N], here["temp"], folder)

    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")

    # TRANSISTORS
    if "--loop" in sys.argv[1:]:
        compare_with_transistors(found, points[LOOP_N], folder / "loop")

    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, fits.FitError, noise.NoiseError,
            ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
